* First integrator's switched-capacitor network: DAC, Ci1 and switches
.subckt int1_network vdd vss vref inp inn outp outn sump sumn topp topn vcmi vcms rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p1e p2 p2b p2e

* DAC, input sampled on units 0 to 13
xdac vdd vss vref inp inn topp topn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p2 p2b dac

* integrating capacitors, 15 Cu each side
xcip0 sump outp cap_cmim w=7.2u l=7.2u
xcip1 sump outp cap_cmim w=7.2u l=7.2u
xcip2 sump outp cap_cmim w=7.2u l=7.2u
xcip3 sump outp cap_cmim w=7.2u l=7.2u
xcip4 sump outp cap_cmim w=7.2u l=7.2u
xcip5 sump outp cap_cmim w=7.2u l=7.2u
xcip6 sump outp cap_cmim w=7.2u l=7.2u
xcip7 sump outp cap_cmim w=7.2u l=7.2u
xcip8 sump outp cap_cmim w=7.2u l=7.2u
xcip9 sump outp cap_cmim w=7.2u l=7.2u
xcip10 sump outp cap_cmim w=7.2u l=7.2u
xcip11 sump outp cap_cmim w=7.2u l=7.2u
xcip12 sump outp cap_cmim w=7.2u l=7.2u
xcip13 sump outp cap_cmim w=7.2u l=7.2u
xcip14 sump outp cap_cmim w=7.2u l=7.2u
xcin0 sumn outn cap_cmim w=7.2u l=7.2u
xcin1 sumn outn cap_cmim w=7.2u l=7.2u
xcin2 sumn outn cap_cmim w=7.2u l=7.2u
xcin3 sumn outn cap_cmim w=7.2u l=7.2u
xcin4 sumn outn cap_cmim w=7.2u l=7.2u
xcin5 sumn outn cap_cmim w=7.2u l=7.2u
xcin6 sumn outn cap_cmim w=7.2u l=7.2u
xcin7 sumn outn cap_cmim w=7.2u l=7.2u
xcin8 sumn outn cap_cmim w=7.2u l=7.2u
xcin9 sumn outn cap_cmim w=7.2u l=7.2u
xcin10 sumn outn cap_cmim w=7.2u l=7.2u
xcin11 sumn outn cap_cmim w=7.2u l=7.2u
xcin12 sumn outn cap_cmim w=7.2u l=7.2u
xcin13 sumn outn cap_cmim w=7.2u l=7.2u
xcin14 sumn outn cap_cmim w=7.2u l=7.2u

* top plates near vcmi, NMOS alone
* The 0.3 um channel has the lower threshold that vcmi needs, 0.1 V above the
* summing nodes. At 8 um the p1 time constant stays under 0.5 ns at ss_cold.
xtcp topp p1e vcmi vss sg13_lv_nmos w=8u l=0.3u ng=2
xtcn topn p1e vcmi vss sg13_lv_nmos w=8u l=0.3u ng=2
* The P side feeds the OTA's inverting input, so outp follows inp.
xtsp topp p2e sump vss sg13_lv_nmos w=24u l=0.13u ng=4
xtsn topn p2e sumn vss sg13_lv_nmos w=24u l=0.13u ng=4

* integrator reset
* The summing nodes go to vcms (vcmi less the 0.1 V step of the input units)
* and the outputs to each other, which empties Ci1 of differential charge and
* leaves its common-mode charge where it sits in operation. A switch across
* each Ci1 would hold the summing nodes at vcmo instead, and the top plates
* would pump that level into vcmi every clock (vcmi1 rose from 0.41 to 0.49 V
* in three clocks at tt, and the summing nodes took ten clocks to recover).
xrsp sump rst vcms vss sg13_lv_nmos w=8u l=0.3u ng=2 $ takes the DAC's p2 charge within 1 ns
xrsn sumn rst vcms vss sg13_lv_nmos w=8u l=0.3u ng=2
xrso outp outn rst rstb vdd vss int1_output_short

.ends int1_network

* reset switch across the outputs, also measured alone
.subckt int1_output_short outp outn rst rstb vdd vss
xs outp outn rst rstb vdd vss tgate wn=12u wp=24u l=0.3u ngn=3 ngp=6 $ low enough that ota1 barely amplifies a summing-node residue in reset
.ends int1_output_short
