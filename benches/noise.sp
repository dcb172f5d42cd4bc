First integrator in-band noise, narrow mode, input referred
.param narrow=1 osr=64
.param cu={cap_carea*51.84+40e-18*28.8}

* Estimate: .noise of the summing nodes in the p2 state, sampled white and
* folded into the band, plus the unfolded part below the band edge, referred to
* the input through (Cs1 + DAC)/Cs1, plus kT/C of Cs1 and of the DAC.
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref} ac 1
rref vrefsrc vref 10
iref vdd ibias 20u
rbias vdd ibias 10meg
vmode mode 0 {narrow*vdd}

* p2 state of the switches
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0

* input at the common mode through the source resistance
vcm cm 0 0.6
rinp cm inp 100
rinn cm inn 100

* DAC code 8
vson son 0 {vdd}
vsoff soff 0 0
rs0 son s0 1k
rs1 son s1 1k
rs2 son s2 1k
rs3 son s3 1k
rs4 son s4 1k
rs5 son s5 1k
rs6 son s6 1k
rs7 son s7 1k
rs8 soff s8 1k
rs9 soff s9 1k
rs10 soff s10 1k
rs11 soff s11 1k
rs12 soff s12 1k
rs13 soff s13 1k
rs14 soff s14 1k

* The summing nodes and the CMFB control node only touch capacitors, so
* noiseless resistors give them a DC level for .op. The input pair leaks up to
* 0.3 nA, so the paths are 1 Mohm from the summing nodes to vcmi and 10 Mohm across
* each Ci.
* The control node is held through 10 Mohm where the switched-capacitor loop
* holds it on average, vbn plus the output common-mode error.
rbp sump vcmi 1meg noisy=0
rbn sumn vcmi 1meg noisy=0
rfp sump outp 10meg noisy=0
rfn sumn outn 10meg noisy=0
ecm cmset 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
rcm cmfb cmset 10meg noisy=0

xbias vdd 0 ibias mode vbp vbpc vbnc vbn vcmi vcmo bias
xdut vdd 0 vref inp inn outp outn sump sumn cmfb vcmi vcmo s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int1

* load: adder and second integrator inputs
xlop outp 0 cap_cmim w=14.4u l=14.4u
xlon outn 0 cap_cmim w=14.4u l=14.4u

* temperature and unit capacitor for the kT/C terms
btemp tk 0 v=temper+273.15
bcu cunit 0 v={cu*1e15}

.control
op
let tk = v(tk)
let cs1 = 14*v(cunit)*1e-15
let cdac = 15*v(cunit)*1e-15
let gain = (cs1 + cdac)/cs1
print v(sump) v(sumn) v(outp) v(outn) v(cmfb) v(vcmo)

noise v(sump,sumn) vrefsrc dec 20 1k 10g
let total2 = onoise_total^2
setplot op1
noise v(sump,sumn) vrefsrc dec 20 1k 200k
let band2 = onoise_total^2
setplot op1

let v2ota = gain^2*(noise2.total2/64 + noise4.band2)
let v2ktc = 4*1.380649e-23*tk*(1/cs1 + cdac/cs1^2)/64
let ota_uvrms = 1e6*sqrt(v2ota)
let ktc_uvrms = 1e6*sqrt(v2ktc)
let noise_uvrms = 1e6*sqrt(v2ota + v2ktc)
print ota_uvrms ktc_uvrms
print noise_uvrms
.endc
.end
