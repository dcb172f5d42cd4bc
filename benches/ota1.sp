First OTA in its own integrator: gain, offset, loop phase margins
.include spice/int1_network.spice
.include spice/int2_network.spice
.include spice/adder.spice

* Against reltol 1e-4 runs at tt, ss_cold and ss_hot in both modes and at
* ff_hot in narrow mode, gear at reltol 3e-3 moved the lowest gain by at most
* 0.06 dB, the p1 phase margin by at most 0.03 deg and the offset by at most
* 2.3 uV (1.2 uV in three mismatch samples at tt). The p2 margin rose by 0.15
* to 0.27 deg, because the adder branch now resets on p1r as in the adder
* (0.21 deg at tt at reltol 1e-4). On the drawn ota1 the gain moved by 0.08 dB
* at ss_hot in wide mode and by 0.02 dB or less at tt (run O5). Every operating point of
* this bench ends in gmin stepping, so noopiter skips the plain Newton attempt.
.option method=gear reltol=3e-3 noopiter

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
* With code 7 every p2 adds 14/15 of the input and 1/15 of vref to x1, so
* -71.4 mV holds x1 at its starting -0.55 V for 4 clocks and 35.7 mV then
* climbs 0.1 V a clock to +0.45 V. The step lands in p2, while the input
* switches are open.
vcm cm 0 0.6
vsrcp srcp cm dc -35.71m pwl(0 -35.71m {3.75*tclk} -35.71m {3.75*tclk+100p} 17.86m)
vsrcn srcn cm dc 35.71m pwl(0 35.71m {3.75*tclk} 35.71m {3.75*tclk+100p} -17.86m)
rinp srcp inp 100
rinn srcn inn 100

* reference, DAC code 7, reset off
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 10
vson son 0 {vdd}
vsoff soff 0 0
rs0 son s0 1k
rs1 son s1 1k
rs2 son s2 1k
rs3 son s3 1k
rs4 son s4 1k
rs5 son s5 1k
rs6 son s6 1k
rs7 soff s7 1k
rs8 soff s8 1k
rs9 soff s9 1k
rs10 soff s10 1k
rs11 soff s11 1k
rs12 soff s12 1k
rs13 soff s13 1k
rs14 soff s14 1k
vrst rstsrc 0 0
vrstb rstbsrc 0 {vdd}
rrst rstsrc rst 1k
rrstb rstbsrc rstb 1k

xbias vdd 0 ibias mode vbp vbpc vbnc vbn vcmi1 vcmi2 vcmo bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd clkgen

* the first integrator's own network
xnet vdd 0 vref inp inn x1p x1n sump sumn topp topn vcmi1 vcmi2 rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p1e p2 p2b p2e int1_network
* wire loads of the network, estimated before it was drawn
xwtp topp 0 cparasitic c=40f
xwtn topn 0 cparasitic c=40f
xwsp sump 0 cparasitic c=15f
xwsn sumn 0 cparasitic c=15f
xwop x1p 0 cparasitic c=30f
xwon x1n 0 cparasitic c=30f

* device under test, loop probes between its outputs and the network
xdut vdd 0 sumn sump op on cmfb vbp vbpc vbnc vbn ota1
vprp op x1p dc 0 ac 0
vprn on x1n dc 0 ac 0 180
iprp 0 x1p dc 0 ac 0
iprn 0 x1n dc 0 ac 0 180
xcm vdd 0 x1p x1n cmfb vcmo vbn p1 p1b p2 p2b cmfb

* next stages: Cs2 samples x1 in p1 and goes to vcmo in p2, the adder's x1
* branch tracks it in p2
xl2p x1p c2p p1 p1b vdd 0 int2_switch
xl2n x1n c2n p1 p1b vdd 0 int2_switch
xl2sp c2p vcmo p2 p2b vdd 0 int2_switch
xl2sn c2n vcmo p2 p2b vdd 0 int2_switch
xc2p c2p vcmi2 cap_cmim w=7.2u l=7.2u m=2
xc2n c2n vcmi2 cap_cmim w=7.2u l=7.2u m=2
xadp 0 x1p vcmo p2 p2b p1r p1rb vdd 0 adder_x1_branch
xadn 0 x1n vcmo p2 p2b p1r p1rb vdd 0 adder_x1_branch

* DC paths for the operating points
* The summing nodes see 100 Mohm to a source and 100 Mohm across Ci, and the
* control node 100 Mohm to each output and to a source, so that .op starts x1
* at -0.55 V with the summing nodes at their p2 level, 0.093 V under vcmi1, and
* the outputs near vcmo. The control node's source follows 3 vbn - 2 vcmo, which
* puts the node at vbn, where the CMFB holds it with the outputs at vcmo; a
* level set from vdd alone fitted only the locked pairs of device corner and
* supply. 1 Gohm would not do, because the input pair leaks 0.1 to 0.3 nA
* through its gates.
vbsp bsp 0 {0.211*vdd+0.089}
vbsn bsn 0 {0.211*vdd-0.461}
* The .ac passes set the source by hand through vbcm, with vstart at 0.
bbcm bcm 0 v=v(start)*(3*v(vbn)-2*v(vcmo))+(1-v(start))*v(bcmset)
vstart start 0 dc 1
vbcm bcmset 0 dc 0
rbsp sump bsp 100meg
rbsn sumn bsn 100meg
rfbp sump x1p 100meg
rfbn sumn x1n 100meg
rcmp x1p cmfb 100meg
rcmn x1n cmfb 100meg
rcmt cmfb bcm 100meg
rb2p c2p vcmo 100meg
rb2n c2n vcmo 100meg

.tran 0.1n {14*tclk} 0 0.2n

.control
set num_threads=1
save op on sump sumn cmfb vdd
run

* settled p2 states, just before each clock edge, from x1 = -0.4 V on
let nst = 10
let vo = vector(nst)
let vi = vector(nst)
let k = 0
while k < nst
  let t2 = (k + 5)*tc - 0.1n
  meas tran mop find v(op) at=$&t2
  meas tran mon find v(on) at=$&t2
  meas tran msp find v(sump) at=$&t2
  meas tran msn find v(sumn) at=$&t2
  let vo[k] = mop - mon
  let vi[k] = msn - msp
  unlet mop mon msp msn
  let k = k + 1
end

* lowest incremental gain over +-0.4 V, and the input at zero output
let gmin = 1e9
let offset = 1
let kz = 0
let k = 0
while k < nst - 1
  let dvo = vo[k+1] - vo[k]
  let dvi = vi[k+1] - vi[k]
  let mid = (vo[k+1] + vo[k])/2
  if abs(mid) <= 0.4
    let g = abs(dvo/dvi)
    if g < gmin
      let gmin = g
    end
  end
  if vo[k] <= 0
    if vo[k+1] > 0
      let offset = vi[k] - vo[k]*dvi/dvo
      let kz = k
    end
  end
  let k = k + 1
end
* The offset keeps its sign, because the offset_ota1 row takes the sigma of
* the samples.
let gain_db = db(gmin)
let offset_mv = 1e3*offset
print gain_db
print offset_mv

* states to reproduce, end of p1 and end of p2 of the clock nearest zero
let vddv = v(vdd)[0]
let t1 = (kz + 4.5)*tc - 0.1n
let t2 = (kz + 5)*tc - 0.1n
meas tran op1 find v(op) at=$&t1
meas tran on1 find v(on) at=$&t1
meas tran sp1 find v(sump) at=$&t1
meas tran sn1 find v(sumn) at=$&t1
meas tran cm1 find v(cmfb) at=$&t1
meas tran op2 find v(op) at=$&t2
meas tran on2 find v(on) at=$&t2
meas tran sp2 find v(sump) at=$&t2
meas tran sn2 find v(sumn) at=$&t2
meas tran cm2 find v(cmfb) at=$&t2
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

* p1 network (Ci alone across the OTA), then p2 (Cs1, DAC, Ci and the p2 load)
* The sources are set from the settled transient and the DC paths drop to 1 to
* 10 Mohm, so that .op lands on that state. One pass corrects the output common
* mode, because the control node is not quite at rest at the end of p1.
* Loop gain by Tian's probe, T = (Tv Ti - 1)/(Tv + Ti + 2), from a differential
* voltage injection and a differential current injection.
save all
alter vstart dc = 0
alter rbsp = 1meg
alter rbsn = 1meg
alter rfbp = 1meg
alter rfbn = 1meg
alter rcmp = 10meg
alter rcmn = 10meg
alter rcmt = 10meg
alter rb2p = 1meg
alter rb2n = 1meg
let ph = 0
let b = 0
let err = 0
while ph < 2
  setplot const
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
  echo op against transient, phase $&ph: $&err V

  alter vprp acmag = 1
  alter vprn acmag = 1
  alter iprp acmag = 0
  alter iprn acmag = 0
  ac dec 20 1meg 20g
  let tv = -(v(op) - v(on))/(v(x1p) - v(x1n))
  set vrun = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0
  alter iprp acmag = 1
  alter iprn acmag = 1
  ac dec 20 1meg 20g
  let id = i(vprp) - i(vprn)
  let ti = -id/(id + 2)
  let tl = ({$vrun}.tv*ti - 1)/({$vrun}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fu = 0
  let pu = -180
  meas ac fu when tdb=0 fall=1
  meas ac pu find tph when tdb=0 fall=1
  let pm_deg = 180 + pu
  if err >= 0.005
    echo operating point off the transient, phase margin printed as 0
    let pm_deg = 0
  end
  print pm_deg
  if ph = 1
    let gbw_mhz = fu/1e6
    print gbw_mhz
  end
  setplot const
  let ph = ph + 1
end
.endc
.end
