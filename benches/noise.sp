First integrator in-band noise, narrow mode, input referred
.param narrow=1 osr=64 fclk=25.6meg record=32768

* Estimate: .noise of the summing nodes in the p2 state, sampled white and
* folded into the band, plus the unfolded part from the record's first bin to
* the band edge, referred to the input through the top-plate capacitance over
* Cs1, plus the kT/C of the top-plate switches in both phases.
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref} ac 1
rref vrefsrc vref 10
iref vdd ibias 20u
rbias vdd ibias 10meg
vmode mode 0 {narrow*vdd}

* switch phases, p2 state
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* input at the common mode through the source resistance
vcm cm 0 0.6
vip srcp cm 0
vin srcn cm 0
rinp srcp inp 100
rinn srcn inn 100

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

* DC paths for .op
* The summing nodes and the CMFB control node only touch capacitors. The
* summing nodes go through 1 Mohm to their own p2 level, which lies below vcmi1
* by the common-mode step of the input units, and 10 Mohm across each Ci. The
* control node is held through 10 Mohm where the switched-capacitor loop holds
* it on average, vbn plus the output common-mode error.
vsum sumdc 0 0.3
rbp sump sumdc 1meg noisy=0
rbn sumn sumdc 1meg noisy=0
rfp sump outp 10meg noisy=0
rfn sumn outn 10meg noisy=0
ecm cmset 0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
rcm cmfb cmset 10meg noisy=0
rtp topp vcmi1 1g noisy=0
rtn topn vcmi1 1g noisy=0

* top-plate probe, off except for the capacitance run
itop topn topp dc 0 ac 0

xbias vdd 0 ibias mode vbp vbpc vbnc vbn vcmi1 vcmi2 vcmo bias
xdut vdd 0 vref inp inn outp outn sump sumn topp topn cmfb vcmi1 vcmi2 vcmo rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e int1

* load: adder and second integrator inputs
xlop outp 0 cap_cmim w=14.4u l=14.4u
xlon outn 0 cap_cmim w=14.4u l=14.4u

btemp tk 0 v=temper+273.15

* Against reltol 1e-4 every printed figure is the same to five digits at
* tt and ff_hot.
.option reltol=1e-3

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = $&vddv
let vsumdc = v(vcmi1)
let vrefv = v(vref)
let tk = v(tk)
let flicker_edge_hz = 25.6e6/32768
set edge = $&flicker_edge_hz

* top-plate capacitance with both top switches open and the bottoms on the
* input (p1 state), then Cs1 from the input's share of the top voltage
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
alter itop acmag = 1
ac lin 1 1meg 1meg
let ctop = 2/(2*pi*1e6*abs(v(topp) - v(topn)))
alter itop acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
ac lin 1 1meg 1meg
let share = abs(v(topp) - v(topn))/abs(v(inp) - v(inn))
let cs1 = share*ac1.ctop
let gain = 1/share
let ctop_ff = 1e15*ac1.ctop
let cs1_ff = 1e15*cs1
print ctop_ff cs1_ff gain
alter vip acmag = 0
alter vin acmag = 0

* p2 state, summing nodes at their own level
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vp2 dc = $vddv
alter vp2b dc = 0
alter vp2e dc = $vddv
alter vp2eb dc = 0
let vsumdc = op1.vsumdc - share*(0.6 - op1.vrefv/2)
set vsumdc = $&vsumdc
alter vsum dc = $vsumdc
op
let vsumdc = $vsumdc + 1.1*($vsumdc - (v(sump) + v(sumn))/2)
alter vsum dc = $&vsumdc
op
print $vsumdc v(sump) v(sumn) v(outp) v(outn) v(cmfb) v(vcmo) v(vcmi1)

noise v(sump,sumn) vrefsrc dec 20 $edge 10g
let total2 = onoise_total^2
set total2 = $&total2
noise v(sump,sumn) vrefsrc dec 20 $edge 200k
let band2 = onoise_total^2

let v2ota = ac2.gain^2*($total2/64 + band2)
let v2ktc = 4*1.380649e-23*op1.tk*ac1.ctop/ac2.cs1^2/64
let ota_uvrms = 1e6*sqrt(v2ota)
let ktc_uvrms = 1e6*sqrt(v2ktc)
let noise_uvrms = 1e6*sqrt(v2ota + v2ktc)
let flicker_edge_hz = op1.flicker_edge_hz
print ota_uvrms ktc_uvrms
print flicker_edge_hz
print noise_uvrms
.endc
.end
