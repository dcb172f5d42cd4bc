First integrator settling after a half-scale input step, wide mode
.include spice/int2.spice
.include spice/flash.spice

* Clock: 24 warm-up cycles with the DAC code dithering between 7 and 8 at zero
* input, then cycle A (input -0.357 V, code 7) takes x1 to about -0.27 V, cycle B
* (+0.5 V, code 7) steps it to about +0.27 V and cycle C (-0.5 V, code 8) back.
* The low phases of B and C are stretched to 60 ns to find the final values.
* Every source ramps up from zero over the first 10 ns, so the operating point
* at time zero is the unpowered circuit at rest. With the selects, the input
* and the bias current at their levels from the start, only ngspice's transient
* fallback found an operating point at ss_cold.
vdd vdd 0 pwl(0 0 10n {vdd})
vrefsrc vrefsrc 0 pwl(0 0 10n {vref})
rref vrefsrc vref 10
iref vdd ibias pwl(0 0 10n 20u)
rbias vdd ibias 10meg
vmode mode 0 0
vclksrc clksrc 0 pwl(0.0000n 0 20.0000n 0 20.1000n {vdd} 27.8125n {vdd} 27.9125n 0 35.6250n 0 35.7250n {vdd} 43.4375n {vdd} 43.5375n 0 51.2500n 0 51.3500n {vdd} 59.0625n {vdd} 59.1625n 0 66.8750n 0 66.9750n {vdd} 74.6875n {vdd} 74.7875n 0 82.5000n 0 82.6000n {vdd} 90.3125n {vdd} 90.4125n 0 98.1250n 0 98.2250n {vdd} 105.9375n {vdd} 106.0375n 0 113.7500n 0 113.8500n {vdd} 121.5625n {vdd} 121.6625n 0 129.3750n 0 129.4750n {vdd} 137.1875n {vdd} 137.2875n 0 145.0000n 0 145.1000n {vdd} 152.8125n {vdd} 152.9125n 0 160.6250n 0 160.7250n {vdd} 168.4375n {vdd} 168.5375n 0 176.2500n 0 176.3500n {vdd} 184.0625n {vdd} 184.1625n 0 191.8750n 0 191.9750n {vdd} 199.6875n {vdd} 199.7875n 0 207.5000n 0 207.6000n {vdd} 215.3125n {vdd} 215.4125n 0 223.1250n 0 223.2250n {vdd} 230.9375n {vdd} 231.0375n 0 238.7500n 0 238.8500n {vdd} 246.5625n {vdd} 246.6625n 0 254.3750n 0 254.4750n {vdd} 262.1875n {vdd} 262.2875n 0 270.0000n 0 270.1000n {vdd} 277.8125n {vdd} 277.9125n 0 285.6250n 0 285.7250n {vdd} 293.4375n {vdd} 293.5375n 0 301.2500n 0 301.3500n {vdd} 309.0625n {vdd} 309.1625n 0 316.8750n 0 316.9750n {vdd} 324.6875n {vdd} 324.7875n 0 332.5000n 0 332.6000n {vdd} 340.3125n {vdd} 340.4125n 0 348.1250n 0 348.2250n {vdd} 355.9375n {vdd} 356.0375n 0 363.7500n 0 363.8500n {vdd} 371.5625n {vdd} 371.6625n 0 379.3750n 0 379.4750n {vdd} 387.1875n {vdd} 387.2875n 0 395.0000n 0 395.1000n {vdd} 402.8125n {vdd} 402.9125n 0 410.6250n 0 410.7250n {vdd} 418.4375n {vdd} 418.5375n 0 478.4375n 0 478.5375n {vdd} 486.2500n {vdd} 486.3500n 0)
rclk clksrc clk 50

* input, 100 ohm each side
vsrcp srcp 0 pwl(0.0000n 0 10.0000n 0.6000 391.0000n 0.6000 392.0000n 0.4215 406.6250n 0.4215 407.6250n 0.8500 448.4375n 0.8500 449.4375n 0.3500)
vsrcn srcn 0 pwl(0.0000n 0 10.0000n 0.6000 391.0000n 0.6000 392.0000n 0.7785 406.6250n 0.7785 407.6250n 0.3500 448.4375n 0.3500 449.4375n 0.8500)
rinp srcp inp 100
rinn srcn inn 100

* DAC code: units 0 to 6 on, unit 7 toggles, 8 to 14 off
vson son 0 pwl(0 0 10n {vdd})
vsoff soff 0 0
vs7 s7src 0 pwl(0.0000n 0 21.0000n 0 21.1000n {vdd} 36.6250n {vdd} 36.7250n 0 52.2500n 0 52.3500n {vdd} 67.8750n {vdd} 67.9750n 0 83.5000n 0 83.6000n {vdd} 99.1250n {vdd} 99.2250n 0 114.7500n 0 114.8500n {vdd} 130.3750n {vdd} 130.4750n 0 146.0000n 0 146.1000n {vdd} 161.6250n {vdd} 161.7250n 0 177.2500n 0 177.3500n {vdd} 192.8750n {vdd} 192.9750n 0 208.5000n 0 208.6000n {vdd} 224.1250n {vdd} 224.2250n 0 239.7500n 0 239.8500n {vdd} 255.3750n {vdd} 255.4750n 0 271.0000n 0 271.1000n {vdd} 286.6250n {vdd} 286.7250n 0 302.2500n 0 302.3500n {vdd} 317.8750n {vdd} 317.9750n 0 333.5000n 0 333.6000n {vdd} 349.1250n {vdd} 349.2250n 0 364.7500n 0 364.8500n {vdd} 380.3750n {vdd} 380.4750n 0 396.0000n 0 396.1000n 0 479.4375n 0 479.5375n {vdd})
rs7 s7src s7 1k
rs0 son s0 1k
rs1 son s1 1k
rs2 son s2 1k
rs3 son s3 1k
rs4 son s4 1k
rs5 son s5 1k
rs6 son s6 1k
rs8 soff s8 1k
rs9 soff s9 1k
rs10 soff s10 1k
rs11 soff s11 1k
rs12 soff s12 1k
rs13 soff s13 1k
rs14 soff s14 1k

* integrators reset until the third clock's p1
* The bias lines are still settling at the release, so the levels of x1 in
* cycles A to C depend on the start by a few mV, and the error with them.
vrst rstsrc 0 pwl(0 0 10n {vdd} 53.5n {vdd} 53.6n 0)
vrstb rstbsrc 0 pwl(0 0 53.5n 0 53.6n {vdd})
rrst rstsrc rst 1k
rrstb rstbsrc rstb 1k

* device under test and its loads
xbias vdd 0 ibias mode vbp vbpc vbnc vbn vcmi1 vcmi2 vcmo bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen
xdut vdd 0 vref inp inn x1p x1n sum1p sum1n top1p top1n cmfb1 vcmi1 vcmi2 vcmo rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e int1
xint2 vdd 0 x1p x1n x2p x2n vcmi2 vcmo rst rstb vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int2
xadd vdd 0 inp inn x1p x1n x2p x2n sump sumn mid vcmo p2 p2b p1r p1rb adder
xflash vdd 0 vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 flash

.save v(x1p) v(x1n) v(p2) v(clk)

* Against reltol 1e-4 runs at tt and ss_hot, trapezoidal steps at reltol 1e-3
* and 0.1 ns moved the settling errors by at most 0.001%. Reltol 3e-3 with 0.5 ns
* steps took half the time but stopped with 'timestep too small' with ff
* devices at 1.26 V, -20 C and worst-case passives, and with uic also at tt
* (run Q1).
.option bypass=1 method=trap reltol=1e-3

.control
tran 0.1n 548.2500n
let x1 = v(x1p) - v(x1n)
let half = v(p2)[0]*0 + 0.5*vecmax(v(p2))

* rising step, cycle B
meas tran tp2b when v(p2)=$&half rise=1 td=418n
meas tran xinitb find x1 at=418.4375n
meas tran xfinb find x1 at=477.4375n
let t7 = tp2b + 7n
meas tran x7b find x1 at=$&t7
let error_rise = 100*abs(x7b - xfinb)/abs(xfinb - xinitb)

* falling step, cycle C
meas tran tp2c when v(p2)=$&half rise=1 td=486n
meas tran xinitc find x1 at=486.2500n
meas tran xfinc find x1 at=545.2500n
let t7 = tp2c + 7n
meas tran x7c find x1 at=$&t7
let error_fall = 100*abs(x7c - xfinc)/abs(xfinc - xinitc)

let step_rise_v = xfinb - xinitb
let step_fall_v = xfinc - xinitc
print step_rise_v step_fall_v xinitb xfinb xfinc
let error_pct = error_rise
print error_pct
let error_pct = error_fall
print error_pct
.endc
.end
