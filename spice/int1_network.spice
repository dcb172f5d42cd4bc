* First integrator's switched-capacitor network: DAC, Ci1, switches and wire loads
.subckt int1_network vdd vss vref inp inn outp outn sump sumn topp topn vcmi rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p1e p1eb p2 p2b p2e p2eb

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
* Its junctions load the summing nodes, so it is only as wide as keeps x1 within
* a few millivolts of zero at the end of each p2 in reset, where the DAC's
* all-off code lands on Ci1. While rst is high the summing nodes follow vcmo,
* and the top plates carry that level into vcmi every clock (vcmi1 rose from
* 0.41 to 0.49 V in three clocks at tt).
xrsp sump outp rst rstb vdd vss tgate wn=4u wp=8u l=0.3u ngp=2
xrsn sumn outn rst rstb vdd vss tgate wn=4u wp=8u l=0.3u ngp=2

* wire loads
xwtp topp vss cparasitic c=40f
xwtn topn vss cparasitic c=40f
xwsp sump vss cparasitic c=15f
xwsn sumn vss cparasitic c=15f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
.ends int1_network
