Flash quantizer on its ladder, adder and clock generator: thresholds, offset and delay
.include spice/flash.spice

* The deck runs at the configuration's options (gear, reltol 1e-4). Reltol
* 1e-3 stopped with 'timestep too small' in the clock path at ss_cold and
* ss_hot, and with trtol 20 or a 1 ns step cap it let one step span the
* precharge edge and flip SR latches at ff_hot. Reltol 2e-3 moved the middle
* trip point by 14% of a level, and trapezoidal steps flip latched comparators.

.param fclk=64e6 tper={1/fclk} t0={tper/2+1n}
.param ucm=0.6 vcmoval=0.55

* u sweep, differential, as set at the clock edges t0 + n*tper: a coarse ramp
* from -umax to -ufine, a fine ramp through the middle threshold and a coarse
* ramp to +umax. The delay run sets sweep=0 and puts a square wave of +-uq,
* changing 1 ns after each edge, on the measured middle threshold.
.param umax=1.1 ufine=0.1 ncoarse=8 nfine=10
.param nb={ncoarse} nc={ncoarse+nfine} nd={2*ncoarse+nfine}
.param sweep=1 ucen=0 uq=0
.param ua={sweep*(-umax)+(1-sweep)*ucen} ub={sweep*(-ufine)+(1-sweep)*ucen}
.param uc={sweep*ufine+(1-sweep)*ucen} ud={sweep*umax+(1-sweep)*ucen}

* supplies, the flash on its own source for its current
vsup vdd 0 {vdd}
vflash vddq 0 {vdd}
vrefsrc vref 0 {vref}

* bench clock, high at the operating point so the adder starts in reset
vclksrc clksrc 0 pulse({vdd} 0 {t0-tper/2} 50p 50p {tper/2-50p} {tper})
xdrvn1 clkm clksrc 0 0 sg13_lv_nmos w=1u l=0.13u
xdrvp1 clkm clksrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrvn2 clk clkm 0 0 sg13_lv_nmos w=2u l=0.13u
xdrvp2 clk clkm vdd vdd sg13_lv_pmos w=4u l=0.13u
xclkgen vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen

* u input, 100 ohm each side
vrampp upr 0 pwl(0 {ucm+ua/2} {t0} {ucm+ua/2} {t0+nb*tper} {ucm+ub/2} {t0+nc*tper} {ucm+uc/2} {t0+nd*tper} {ucm+ud/2})
vrampn unr 0 pwl(0 {ucm-ua/2} {t0} {ucm-ua/2} {t0+nb*tper} {ucm-ub/2} {t0+nc*tper} {ucm-uc/2} {t0+nd*tper} {ucm-ud/2})
vsqp upx upr pulse({-uq/2} {uq/2} {t0+1n} 50p 50p {tper-50p} {2*tper})
vsqn unx unr pulse({uq/2} {-uq/2} {t0+1n} 50p 50p {tper-50p} {2*tper})
rup upx up 100
run unx un 100

* x1 and x2 held at vcmo
vvcmo vcmox 0 {vcmoval}
rvcmo vcmox vcmo 50
xx1p vcmo x1p 0 rppd w=1u l=4u
xx1n vcmo x1n 0 rppd w=1u l=4u
xx2p vcmo x2p 0 rppd w=1u l=4u
xx2n vcmo x2n 0 rppd w=1u l=4u

xadd vdd 0 up un x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb adder
xflash vddq 0 vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 flash

* output loads, a bridge input and some wire
xl0 d0 0 cparasitic c=10f
xl1 d1 0 cparasitic c=10f
xl2 d2 0 cparasitic c=10f
xl3 d3 0 cparasitic c=10f
xl4 d4 0 cparasitic c=10f
xl5 d5 0 cparasitic c=10f
xl6 d6 0 cparasitic c=10f
xl7 d7 0 cparasitic c=10f
xl8 d8 0 cparasitic c=10f
xl9 d9 0 cparasitic c=10f
xl10 d10 0 cparasitic c=10f
xl11 d11 0 cparasitic c=10f
xl12 d12 0 cparasitic c=10f
xl13 d13 0 cparasitic c=10f
xl14 d14 0 cparasitic c=10f

.save v(up) v(un) v(sump) v(sumn) v(clkq) v(vdd) v(vref) i(vflash)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)

.control
set num_threads=1
let tp = 1/64e6
let t0 = tp/2 + 1n
let nsweep = 26
let ntap = 15

* sweep, 27 decisions
* Samples sit 0.1 ns before each edge, where u and the sum node still track
* and d holds the decision of the edge before.
let tfirst = t0 - 0.1n
let tend = t0 + (nsweep + 1)*tp
tran $&tp $&tend $&tfirst 0.2n
meas tran iflash avg i(vflash) from=$&tfirst to=$&tend
let comparator_ua = -iflash/ntap*1e6
print comparator_ua
linearize v(up) v(un) v(sump) v(sumn) v(vdd) v(vref) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
let uin = v(up) - v(un)
let ssum = v(sump) - v(sumn)
let half = v(vdd)[0]/2
let vrefv = v(vref)[0]
let nd = length(uin) - 1

* decisions as bits, bit k of decision j at k*nd + j
let bits = vector(ntap*nd)
let j = 0
while j < nd
  let bits[0*nd + j] = v(d0)[j + 1] gt half
  let bits[1*nd + j] = v(d1)[j + 1] gt half
  let bits[2*nd + j] = v(d2)[j + 1] gt half
  let bits[3*nd + j] = v(d3)[j + 1] gt half
  let bits[4*nd + j] = v(d4)[j + 1] gt half
  let bits[5*nd + j] = v(d5)[j + 1] gt half
  let bits[6*nd + j] = v(d6)[j + 1] gt half
  let bits[7*nd + j] = v(d7)[j + 1] gt half
  let bits[8*nd + j] = v(d8)[j + 1] gt half
  let bits[9*nd + j] = v(d9)[j + 1] gt half
  let bits[10*nd + j] = v(d10)[j + 1] gt half
  let bits[11*nd + j] = v(d11)[j + 1] gt half
  let bits[12*nd + j] = v(d12)[j + 1] gt half
  let bits[13*nd + j] = v(d13)[j + 1] gt half
  let bits[14*nd + j] = v(d14)[j + 1] gt half
  let j = j + 1
end

* trip points, halfway between the last low and the first high decision
* A comparator that is high at the first decision or never goes high keeps a
* trip point far outside the sweep, which spoils the fit and the code check.
let trip = vector(ntap)
let strip = vector(ntap)
let missing = 0
let k = 0
while k < ntap
  let trip[k] = 10
  let strip[k] = 10
  let found = 0
  if bits[k*nd] gt 0.5
    let missing = missing + 1
    let found = 1
  end
  let j = 1
  while j < nd
    if found lt 0.5
      if bits[k*nd + j] gt 0.5
        let trip[k] = (uin[j - 1] + uin[j])/2
        let strip[k] = (ssum[j - 1] + ssum[j])/2
        let found = 1
      end
    end
    let j = j + 1
  end
  if found lt 0.5
    let missing = missing + 1
  end
  let k = k + 1
end

* clocks with a bubble or a bit that disagrees with the trip points
let wrong_codes = missing
let j = 0
while j < nd
  let bad = 0
  let k = 0
  while k < ntap
    let expect = uin[j] gt trip[k]
    if abs(bits[k*nd + j] - expect) gt 0.5
      let bad = 1
    end
    if k lt ntap - 1
      if bits[(k + 1)*nd + j] gt bits[k*nd + j]
        let bad = 1
      end
    end
    let k = k + 1
  end
  let wrong_codes = wrong_codes + bad
  let j = j + 1
end

* threshold scale, slope of the trip points against 2m/15 vref
let sxx = 0
let sxt = 0
let st = 0
let k = 0
while k < ntap
  let x = 2*(k - 7)/15*vrefv
  let sxx = sxx + x*x
  let sxt = sxt + x*trip[k]
  let k = k + 1
end
let threshold_scale = sxt/sxx

* sum-node swing per volt of u, from the tracked samples
let ubar = mean(uin)
let sbar = mean(ssum)
let attenuation = mean((uin - ubar)*(ssum - sbar))/mean((uin - ubar)*(uin - ubar))

* middle comparator trip point at the sum node
let offset_mv = strip[7]*1e3
let uqv = 0.25*2/15*vrefv
let hi = 1.8*half
let lo = 0.2*half
let t7 = trip[7]
set ucenv = "$&t7"
set uqset = "$&uqv"
set halfv = "$&half"
set hiv = "$&hi"
set lov = "$&lo"
print threshold_scale wrong_codes offset_mv attenuation

* delay run, a quarter level either side of the middle trip point
* Edge 1 takes d7 high and edge 2 takes it low. The delay runs from clkq at
* half swing to d7 within 10% of its final level. Both delays start at a
* failing 1 s, because a measure that finds no crossing keeps its old value.
alterparam sweep=0
alterparam ucen=$ucenv
alterparam uq=$uqset
reset
let tp = 1/64e6
let t0 = tp/2 + 1n
let tstop2 = t0 + 2*tp + 3n
tran 0.1n $&tstop2 0 0.1n
let delay_rise = 1
let delay_fall = 1
let ta = t0 + tp - 1n
let tb = t0 + 2*tp - 1n
meas tran delay_rise trig v(clkq) val=$halfv rise=1 td=$&ta targ v(d7) val=$hiv rise=1 td=$&ta
meas tran delay_fall trig v(clkq) val=$halfv rise=1 td=$&tb targ v(d7) val=$lov fall=1 td=$&tb
let delay_ns = 1e9*delay_fall
if delay_rise gt delay_fall
  let delay_ns = 1e9*delay_rise
end
print delay_ns
.endc
.end
