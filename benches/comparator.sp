Flash quantizer on its ladder, adder and clock generator: thresholds, offset and delay
.include spice/flash.spice

.param fclk=64e6 tper={1/fclk} t0={tper/2+1n}
.param ucm=0.6 vcmoval=0.55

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
* Each run sets its own u here. The delay run steps it 1 ns after the edge.
vup upx 0 pulse({ucm} {ucm} {t0} 50p 50p 1 2)
vun unx 0 pulse({ucm} {ucm} {t0} 50p 50p 1 2)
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

* SR latches low at the operating point
* The operating point may leave a NOR latch anywhere, and the first decision
* of a probe or of the delay run must start from a known output.
.ic v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0 v(d4)=0 v(d5)=0 v(d6)=0 v(d7)=0
+ v(d8)=0 v(d9)=0 v(d10)=0 v(d11)=0 v(d12)=0 v(d13)=0 v(d14)=0

.save v(up) v(un) v(sump) v(sumn) v(clkq) v(vdd) v(vref) i(vflash)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)

.control
set num_threads=1
let tp = 1/64e6
let t0 = tp/2 + 1n
let nsweep = 10
let nouter = 4
let nmiddle = 7
let ntap = 15

* run timing
* Every decision run starts from the operating point with the adder in reset,
* tracks u through one p2 and stops 3 ns after the edge, before p1r and the
* precharge. Runs that cross the precharge edge at a loose tolerance can stop
* with 'timestep too small' or flip SR latches there (ff_hot, and tt mismatch
* sample 4), so only the delay run crosses them, at reltol 3e-4.
let tsum = t0 - 0.1n
let tprobe = t0 + 3n
let tjump = t0 + 1n
let tclock = t0 + tp + 3n
let tstop = t0 + 2*tp + 3n
let pw = tp - 50p
let per = 2*tp

* results that outlive their runs
* A vector made before the first analysis stays visible from every later
* plot. One made after it is lost with its plot when the next run starts.
let nd = nsweep + 2*nouter + nmiddle
let uin = vector(nd)
let ssum = vector(nd)
let bits = vector(ntap*nd)
let tap = vector(3)
let tap[0] = 0
let tap[1] = ntap - 1
let tap[2] = 7
let ulo = vector(3)
let uhi = vector(3)
let slo = vector(3)
let shi = vector(3)
let bracket = 0*vector(3)
let j = 0
let k = 0
let m = 0
let u = 0
let upv = 0
let unv = 0
let half = 0
let vrefv = 0
let ucm = 0.6
let ucen = 0
let uqv = 0
let offset_mv = 1e4
let comparator_ua = 0
let delay_rise = 1
let delay_fall = 1
let delay_ns = 1e9

* decisions, one a run
* The first 10 sweep u from -1.1 V to +1.1 V in steps of 1.83 levels. The
* rest bisect the brackets that the sweep leaves around comparators 0, 14 and
* 7, four halvings for each outer one and seven for the middle one. u and the
* sum node are read 0.1 ns before the edge.
* Every operating point skips the plain Newton attempt, which always fails
* here and costs 100 iterations before gmin stepping.
* Gear at reltol 1e-3 took the same 25 decisions as reltol 1e-4 at the four
* corners (runs K6 and K9). Reltol 3e-3 saved a quarter of the time but
* stopped with 'timestep too small' at xclkgen.ckb 2.3 ns after the edge with
* ff devices at 1.26 V, -20 C and worst-case passives (run Q1), and moved one
* middle probe at ff_hot and one at ss_hot.
option method=gear reltol=1e-3 noopiter
while j < nd
  if j lt nsweep
    let u = -1.1 + 2.2*j/(nsweep - 1)
  else
    if j eq nsweep
      let m = 0
      while m < 3
        let k = tap[m]
        let ulo[m] = uin[0]
        let uhi[m] = uin[nsweep - 1]
        let slo[m] = ssum[0]
        let shi[m] = ssum[nsweep - 1]
        let n = 1
        while n < nsweep
          if bracket[m] lt 0.5
            if bits[k*nd + n] gt 0.5
              if bits[k*nd + n - 1] lt 0.5
                let ulo[m] = uin[n - 1]
                let uhi[m] = uin[n]
                let slo[m] = ssum[n - 1]
                let shi[m] = ssum[n]
                let bracket[m] = 1
              end
            end
          end
          let n = n + 1
        end
        let m = m + 1
      end
    end
    let m = 2
    if j lt nsweep + 2*nouter
      let m = 1
    end
    if j lt nsweep + nouter
      let m = 0
    end
    let u = (ulo[m] + uhi[m])/2
  end

  let upv = ucm + u/2
  let unv = ucm - u/2
  alter @vup[pulse] = [ $&upv $&upv $&t0 50p 50p 1 2 ]
  alter @vun[pulse] = [ $&unv $&unv $&t0 50p 50p 1 2 ]
  tran 0.1n $&tprobe 0 0.2n
  meas tran up_run find v(up) at=$&tsum
  meas tran un_run find v(un) at=$&tsum
  meas tran sump_run find v(sump) at=$&tsum
  meas tran sumn_run find v(sumn) at=$&tsum
  let uin[j] = up_run - un_run
  let ssum[j] = sump_run - sumn_run
  let half = v(vdd)[0]/2
  let vrefv = v(vref)[0]
  let last = length(v(d7)) - 1
  let bits[0*nd + j] = v(d0)[last] gt half
  let bits[1*nd + j] = v(d1)[last] gt half
  let bits[2*nd + j] = v(d2)[last] gt half
  let bits[3*nd + j] = v(d3)[last] gt half
  let bits[4*nd + j] = v(d4)[last] gt half
  let bits[5*nd + j] = v(d5)[last] gt half
  let bits[6*nd + j] = v(d6)[last] gt half
  let bits[7*nd + j] = v(d7)[last] gt half
  let bits[8*nd + j] = v(d8)[last] gt half
  let bits[9*nd + j] = v(d9)[last] gt half
  let bits[10*nd + j] = v(d10)[last] gt half
  let bits[11*nd + j] = v(d11)[last] gt half
  let bits[12*nd + j] = v(d12)[last] gt half
  let bits[13*nd + j] = v(d13)[last] gt half
  let bits[14*nd + j] = v(d14)[last] gt half

  * halve the bracket of this run's comparator
  * The bracket takes the u read back from the run, so that it agrees with
  * the trip points below.
  if j ge nsweep
    let k = tap[m]
    if bits[k*nd + j] gt 0.5
      let uhi[m] = uin[j]
      let shi[m] = ssum[j]
    else
      let ulo[m] = uin[j]
      let slo[m] = ssum[j]
    end
  end
  let j = j + 1
end

* trip points from every decision
* Each lies halfway between the lowest high decision and the highest low one
* under it.
* A comparator that is high at the lowest input or never goes high keeps a
* trip point far outside the sweep, which spoils the scale and the code check.
let trip = vector(ntap)
let missing = 0
let k = 0
while k < ntap
  let uh = 10
  let ul = -10
  let j = 0
  while j < nd
    if bits[k*nd + j] gt 0.5
      if uin[j] lt uh
        let uh = uin[j]
      end
    end
    let j = j + 1
  end
  let j = 0
  while j < nd
    if bits[k*nd + j] lt 0.5
      if uin[j] lt uh
        if uin[j] gt ul
          let ul = uin[j]
        end
      end
    end
    let j = j + 1
  end
  let trip[k] = (ul + uh)/2
  if uh gt 9
    let trip[k] = 10
    let missing = missing + 1
  end
  if ul lt -9
    let trip[k] = 10
    let missing = missing + 1
  end
  let k = k + 1
end

* codes with a bubble or a bit that disagrees with the trip points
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

* threshold scale, span of the outer trip points against 28/15 vref
* This is the mean threshold spacing over the ideal one. Four halvings of
* the 244 mV sweep step leave each outer trip point within 7.6 mV of u, so
* the scale is read to within 0.82% (printed as scale_resolution).
let threshold_scale = (trip[ntap - 1] - trip[0])/(28/15*vrefv)
let scale_resolution = (uhi[0] - ulo[0] + uhi[1] - ulo[1])/2/(28/15*vrefv)

* sum-node swing per volt of u
let ubar = mean(uin)
let sbar = mean(ssum)
let attenuation = mean((uin - ubar)*(ssum - sbar))/mean((uin - ubar)*(uin - ubar))
print threshold_scale scale_resolution wrong_codes attenuation
print trip

* middle comparator offset at the sum node
* Seven halvings of the sweep's bracket leave 0.35 mV at the sum node. Without
* a bracket the offset and delay keep failing values.
let uqv = 0.25*2/15*vrefv
if bracket[2] gt 0.5
  let offset_mv = (slo[2] + shi[2])/2*1e3
  let ucen = (ulo[2] + uhi[2])/2
end
print offset_mv

* delay run, a quarter level either side of the middle trip point
* Edge 0 leaves d7 low, edge 1 takes it high and edge 2 low again. The first
* decision after the operating point rose 80 ps later than edge 1 at ss_cold,
* so it is not timed. The delay runs from clkq at half swing to d7 within 10%
* of its final level. Both delays start at a failing 1 s, because a measure
* that finds no crossing keeps its old value. The flash current is the
* average over the clock from 3 ns after edge 1.
* Reltol 3e-4 kept both delays within 1.6 ps of reltol 1e-4 on the same
* input at the four corners (run K4), with 70% of the time points.
option method=gear reltol=3e-4
if bracket[2] gt 0.5
  let upa = ucm + (ucen + uqv)/2
  let upb = ucm + (ucen - uqv)/2
  let una = ucm - (ucen + uqv)/2
  let unb = ucm - (ucen - uqv)/2
  alter @vup[pulse] = [ $&upb $&upa $&tjump 50p 50p $&pw $&per ]
  alter @vun[pulse] = [ $&unb $&una $&tjump 50p 50p $&pw $&per ]
  tran 0.1n $&tstop 0 0.2n
  let ta = t0 + tp - 1n
  let tb = t0 + 2*tp - 1n
  let hi = 1.8*half
  let lo = 0.2*half
  let tfrom = t0 + 3n
  meas tran iflash avg i(vflash) from=$&tfrom to=$&tclock
  let comparator_ua = -iflash/ntap*1e6
  meas tran delay_rise trig v(clkq) val=$&half rise=1 td=$&ta targ v(d7) val=$&hi rise=1 td=$&ta
  meas tran delay_fall trig v(clkq) val=$&half rise=1 td=$&tb targ v(d7) val=$&lo fall=1 td=$&tb
  let delay_ns = 1e9*delay_fall
  if delay_rise gt delay_fall
    let delay_ns = 1e9*delay_rise
  end
end
print comparator_ua delay_ns
.endc
.end
