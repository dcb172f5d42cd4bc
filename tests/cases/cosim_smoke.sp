* DWA pointer logic through d_cosim, smoke test

.param vdd=1.2

* cosim instance and bridges
.model dwa_model d_cosim simulation="$ROOT/build/dwa_cosim.so" delay=100p
.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model dwa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

abridge_in [rst_n clk raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0]
+ [d_rst_n d_clk d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0] dwa_in

* d_cosim takes each vector MSB first, din = {rst_n, clk, raw} and dout = {rst_int, therm, sel}
adwa [d_rst_n d_clk d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0]
+ [d_rst_int d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] dwa_model

abridge_out [d_rst_int d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+  d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [rst_int t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+  s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] dwa_out

* clock and reset, rising edges at 10 ns + 20 ns k
vclk clk 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})

* raw codes 0x0007 0x001f 0x01ff 0x002b 0x7fff 0x0000 0x0001, changed at the falling edges
vraw0 raw0 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd})
vraw1 raw1 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
vraw2 raw2 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw3 raw3 0 pwl(0 0 40n 0 40.1n {vdd} 120n {vdd} 120.1n 0)
vraw4 raw4 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw5 raw5 0 pwl(0 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0)
vraw6 raw6 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw7 raw7 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw8 raw8 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw9 raw9 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw10 raw10 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw11 raw11 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw12 raw12 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw13 raw13 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vraw14 raw14 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)

.control
set num_threads=1
tran 50p 160n

* codes read back
let tcode = 0
let scode = 0
let weight = 1
let bit = 0
while bit < 15
  let tcode = tcode + weight * (v(t{$&bit}) gt 0.6)
  let scode = scode + weight * (v(s{$&bit}) gt 0.6)
  let weight = weight * 2
  let bit = bit + 1
end

* expected therm and sel 9 ns after each rising edge
* meas interpolates, so compare to within half a code. A failed meas keeps
* the old value, so each result is preset to -1 first.
compose at values 19n 39n 59n 79n 99n 119n 139n 159n
compose therm_expected values 0 7 31 511 43 32767 0 1
compose sel_expected values 0 7 248 32515 60 32767 0 64
compose rst_int_expected values 0 1 1 1 1 1 1 1

let errors = 0
let k = 0
while k < length(at)
  let now = at[k]
  let therm_seen = -1
  let sel_seen = -1
  let rst_int_seen = -1
  meas tran therm_seen find tcode at=$&now
  meas tran sel_seen find scode at=$&now
  meas tran rst_int_seen find v(rst_int) at=$&now
  if abs(therm_seen - therm_expected[k]) gt 0.5
    let errors = errors + 1
  end
  if abs(sel_seen - sel_expected[k]) gt 0.5
    let errors = errors + 1
  end
  if abs(rst_int_seen/vdd - rst_int_expected[k]) gt 0.5
    let errors = errors + 1
  end
  let k = k + 1
end
echo "smoke_errors = $&errors"
quit
.endc

.end
