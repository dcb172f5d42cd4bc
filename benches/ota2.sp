Second OTA in its own integrator: gain, loop phase margins
.include spice/int2_network.spice
.include spice/adder.spice

* Against reltol 1e-4 runs at tt in both modes, ss_hot in wide mode and ss_cold
* and ff_hot in narrow mode, gear at reltol 3e-4 moved the lowest gain by at
* most 0.37 dB (ss_cold, narrow), the p1 reading at ff_hot in narrow mode by
* 0.63 dB and the phase margins by at most 0.01 deg, with the earlier
* hand-drawn load. With the adder's own branch the lowest gain reads 55.71 dB
* at 3e-4 against 55.98 dB at 1e-4 (ss_cold, narrow). Every operating point of
* this bench ends in gmin stepping, so noopiter skips the plain Newton attempt.
.option method=gear reltol=3e-4 noopiter

.param narrow=0
.param tclk={15.625n + narrow*23.4375n}
.csparam tc={tclk}

* supplies, master current and mode
vdd vdd 0 {vdd}
iref vdd ibias 20u
rbias vdd ibias 10meg
vmodesrc modesrc 0 {narrow*vdd}
rmode modesrc mode 1k

* clock, high (p1) for the first half period
vclksrc clksrc 0 dc {vdd} pulse({vdd} 0 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clk 50

* input around 0.6 V, 100 ohm each side
* Zero for 4 clocks, then 100 mV differential, so x2 climbs 0.1 V a clock
* from -0.55 V to +0.45 V. The step lands late in p2, while the bottom plates
* are on vcmo.
vcm cm 0 0.6
vsrcp srcp cm dc 0 pwl(0 0 {3.75*tclk} 0 {3.75*tclk+100p} 50m)
vsrcn srcn cm dc 0 pwl(0 0 {3.75*tclk} 0 {3.75*tclk+100p} -50m)
rinp srcp inp 100
rinn srcn inn 100

xbias vdd 0 ibias mode vbp vbpc vbnc vbn vcmi1 vcmi vcmo bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen

* integrator network with the device under test outside it, loop probes
* between the OTA's outputs and the network
xnet vdd 0 inp inn x2p x2n sump sumn cmfb vcmi vcmo 0 vdd vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int2_network
xdut vdd 0 sumn sump op on cmfb vbp vbpc vbnc vbn ota2
vprp op x2p dc 0 ac 0
vprn on x2n dc 0 ac 0 180
iprp 0 x2p dc 0 ac 0
iprn 0 x2n dc 0 ac 0 180

* next stage: the adder's own x2 branch, top plates on ground
xadp 0 x2p vcmo p2 p2b p1r p1rb vdd 0 adder_branch
xadn 0 x2n vcmo p2 p2b p1r p1rb vdd 0 adder_branch

* DC paths for the operating points
* The summing nodes see 100 Mohm to a source near vcmi and 100 Mohm across Ci,
* and the control node 100 Mohm to each output and to a source, so that .op
* starts x2 at -0.55 V with the summing nodes at vcmi and the outputs near
* vcmo. The control node's source follows 3 vbn - 2 vcmo, which puts the node
* at vbn, where the CMFB holds it with the outputs at vcmo. 1 Gohm would not
* do, because of the input pair's gate leakage.
vbsp bsp 0 {0.045*vdd+0.275}
vbsn bsn 0 {0.045*vdd-0.275}
* The .ac passes set the source by hand through vbcm, with vstart at 0.
bbcm bcm 0 v=v(start)*(3*v(vbn)-2*v(vcmo))+(1-v(start))*v(bcmset)
vstart start 0 dc 1
vbcm bcmset 0 dc 0
rbsp sump bsp 100meg
rbsn sumn bsn 100meg
rfbp sump x2p 100meg
rfbn sumn x2n 100meg
rcmp x2p cmfb 100meg
rcmn x2n cmfb 100meg
rcmt cmfb bcm 100meg

.tran 0.1n {14.5*tclk} 0 0.2n

.control
set num_threads=1
save op on sump sumn cmfb vdd
run

* states at the end of each p2 and of the p1 after it
* The first p2 follows a clock without an input step and settles differently,
* so it is left out. At the slow corners p2 ends before the loop has settled,
* and the residue can move the p2 reading either way, so the p1 states, where
* the same charge has settled on Ci alone, are read as well.
let nst = 10
let vo2 = vector(nst)
let vi2 = vector(nst)
let vo1 = vector(nst)
let vi1 = vector(nst)
let k = 0
while k < nst
  let t2 = (k + 5)*tc - 0.1n
  let t1 = (k + 5.5)*tc - 0.1n
  meas tran mop find v(op) at=$&t2
  meas tran mon find v(on) at=$&t2
  meas tran msp find v(sump) at=$&t2
  meas tran msn find v(sumn) at=$&t2
  let vo2[k] = mop - mon
  let vi2[k] = msn - msp
  unlet mop mon msp msn
  meas tran mop find v(op) at=$&t1
  meas tran mon find v(on) at=$&t1
  meas tran msp find v(sump) at=$&t1
  meas tran msn find v(sumn) at=$&t1
  let vo1[k] = mop - mon
  let vi1[k] = msn - msp
  unlet mop mon msp msn
  let k = k + 1
end

* lowest incremental gain over +-0.4 V in either set, and the clock nearest
* zero output
* A ramp that does not reach both ends of the range reads as 0 dB, so that a
* dead integrator cannot pass with no step in range.
let gmin1 = 1e9
let gmin2 = 1e9
let lo1 = 1
let hi1 = -1
let lo2 = 1
let hi2 = -1
let kz = 0
let k = 0
while k < nst - 1
  let mid = (vo2[k+1] + vo2[k])/2
  if abs(mid) <= 0.4
    let lo2 = min(lo2, mid)
    let hi2 = max(hi2, mid)
    let g = abs((vo2[k+1] - vo2[k])/(vi2[k+1] - vi2[k]))
    if g < gmin2
      let gmin2 = g
    end
  end
  let mid = (vo1[k+1] + vo1[k])/2
  if abs(mid) <= 0.4
    let lo1 = min(lo1, mid)
    let hi1 = max(hi1, mid)
    let g = abs((vo1[k+1] - vo1[k])/(vi1[k+1] - vi1[k]))
    if g < gmin1
      let gmin1 = g
    end
  end
  if vo2[k] <= 0
    if vo2[k+1] > 0
      let kz = k
    end
  end
  let k = k + 1
end
if lo1 > -0.3 or hi1 < 0.3
  let gmin1 = 1
end
if lo2 > -0.3 or hi2 < 0.3
  let gmin2 = 1
end
let gain_p1_db = db(gmin1)
let gain_p2_db = db(gmin2)
let gain_db = db(min(gmin1, gmin2))
print gain_p1_db gain_p2_db
print gain_db

* states to reproduce, averaged over the last nanosecond of p1 and of p2 of
* the clock nearest zero output
let vddv = v(vdd)[0]
let t1 = (kz + 4.5)*tc - 0.1n
let t2 = (kz + 5)*tc - 0.1n
let t1a = t1 - 1n
let t2a = t2 - 1n
meas tran op1 avg v(op) from=$&t1a to=$&t1
meas tran on1 avg v(on) from=$&t1a to=$&t1
meas tran sp1 avg v(sump) from=$&t1a to=$&t1
meas tran sn1 avg v(sumn) from=$&t1a to=$&t1
meas tran cm1 avg v(cmfb) from=$&t1a to=$&t1
meas tran op2 avg v(op) from=$&t2a to=$&t2
meas tran on2 avg v(on) from=$&t2a to=$&t2
meas tran sp2 avg v(sump) from=$&t2a to=$&t2
meas tran sn2 avg v(sumn) from=$&t2a to=$&t2
meas tran cm2 avg v(cmfb) from=$&t2a to=$&t2
setplot const
let vop = vector(2)
let von = vector(2)
let vsp = vector(2)
let vsn = vector(2)
let vcf = vector(2)
let clkdc = vector(2)
let vop[0] = tran1.op1
let vop[1] = tran1.op2
let von[0] = tran1.on1
let von[1] = tran1.on2
let vsp[0] = tran1.sp1
let vsp[1] = tran1.sp2
let vsn[0] = tran1.sn1
let vsn[1] = tran1.sn2
let vcf[0] = tran1.cm1
let vcf[1] = tran1.cm2
let clkdc[0] = tran1.vddv
let clkdc[1] = 0
echo summing nodes, p1 and p2: $&vsp $&vsn V

* p1 network (Ci alone across the OTA), then p2 (Cs2, Ci and the adder load)
* The sources are set from the settled transient and the DC paths drop to 1 to
* 10 Mohm, so that .op lands on that state. One pass corrects the output common
* mode, because the control node is not quite at rest at the end of p1.
* Loop gain by Tian's probe, T = (Tv Ti - 1)/(Tv + Ti + 2), from a differential
* voltage injection and a differential current injection.
* Every result is preset to a failing value, because a failed op, ac or meas
* leaves the previous one in place. A network whose operating point is off the
* transient prints a phase margin of zero.
save all
alter vstart dc = 0
alter rbsp = 1meg
alter rbsn = 1meg
alter rfbp = 1meg
alter rfbn = 1meg
alter rcmp = 10meg
alter rcmn = 10meg
alter rcmt = 10meg
let ph = 0
let b = 0
let err = 1
let pm_deg = 0
let gbw_mhz = 0
while ph < 2
  setplot const
  let err = 1
  let pm_deg = 0
  let gbw_mhz = 0
  let b = clkdc[ph]
  alter vclksrc dc = $&b
  let b = 2*vsp[ph] - vop[ph]
  alter vbsp dc = $&b
  let b = 2*vsn[ph] - von[ph]
  alter vbsn dc = $&b
  let b = 3*vcf[ph] - vop[ph] - von[ph]
  alter vbcm dc = $&b
  op
  let bc = 3*vcf[ph] - vop[ph] - von[ph] + v(op) + v(on) - vop[ph] - von[ph]
  alter vbcm dc = $&bc
  op
  let e1 = max(abs(v(op) - vop[ph]), abs(v(on) - von[ph]))
  let e2 = max(abs(v(sump) - vsp[ph]), abs(v(sumn) - vsn[ph]))
  let const.err = max(e1, e2)
  echo op against transient, phase $&ph: $&const.err V

  alter vprp acmag = 1
  alter vprn acmag = 1
  alter iprp acmag = 0
  alter iprn acmag = 0
  ac dec 20 1meg 20g
  let tv = -(v(op) - v(on))/(v(x2p) - v(x2n))
  set vrun = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0
  alter iprp acmag = 1
  alter iprn acmag = 1
  ac dec 20 1meg 20g
  let fu = 0
  let pu = -180
  let id = i(vprp) - i(vprn)
  let ti = -id/(id + 2)
  let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0 fall=1
  meas ac pu find tph when tdb=0 fall=1
  if const.err < 0.005
    let const.pm_deg = 180 + pu
    let const.gbw_mhz = fu/1e6
  else
    echo operating point off the transient
  end
  setplot const
  print pm_deg
  if ph = 1
    print gbw_mhz
  end
  let ph = ph + 1
end
.endc
.end
