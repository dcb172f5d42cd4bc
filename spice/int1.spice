* First integrator: input sampling, DAC and ota1
.subckt int1 vdd vss vref inp inn outp outn sump sumn cmfb vcmi vcmo s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb

* input sampling, 14 Cu each side
xcsp0 topp botp cap_cmim w=7.2u l=7.2u
xcsp1 topp botp cap_cmim w=7.2u l=7.2u
xcsp2 topp botp cap_cmim w=7.2u l=7.2u
xcsp3 topp botp cap_cmim w=7.2u l=7.2u
xcsp4 topp botp cap_cmim w=7.2u l=7.2u
xcsp5 topp botp cap_cmim w=7.2u l=7.2u
xcsp6 topp botp cap_cmim w=7.2u l=7.2u
xcsp7 topp botp cap_cmim w=7.2u l=7.2u
xcsp8 topp botp cap_cmim w=7.2u l=7.2u
xcsp9 topp botp cap_cmim w=7.2u l=7.2u
xcsp10 topp botp cap_cmim w=7.2u l=7.2u
xcsp11 topp botp cap_cmim w=7.2u l=7.2u
xcsp12 topp botp cap_cmim w=7.2u l=7.2u
xcsp13 topp botp cap_cmim w=7.2u l=7.2u
xcsn0 topn botn cap_cmim w=7.2u l=7.2u
xcsn1 topn botn cap_cmim w=7.2u l=7.2u
xcsn2 topn botn cap_cmim w=7.2u l=7.2u
xcsn3 topn botn cap_cmim w=7.2u l=7.2u
xcsn4 topn botn cap_cmim w=7.2u l=7.2u
xcsn5 topn botn cap_cmim w=7.2u l=7.2u
xcsn6 topn botn cap_cmim w=7.2u l=7.2u
xcsn7 topn botn cap_cmim w=7.2u l=7.2u
xcsn8 topn botn cap_cmim w=7.2u l=7.2u
xcsn9 topn botn cap_cmim w=7.2u l=7.2u
xcsn10 topn botn cap_cmim w=7.2u l=7.2u
xcsn11 topn botn cap_cmim w=7.2u l=7.2u
xcsn12 topn botn cap_cmim w=7.2u l=7.2u
xcsn13 topn botn cap_cmim w=7.2u l=7.2u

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

* DAC on the sampling caps' top plates
xdac vdd vss vref topp topn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p2 p2b dac

* bottom plates
* Input path below 0.6 kohm with a 100 ohm source at ss_cold, so long L and wide.
xinp inp botp p1 p1b vdd vss tgate wn=20u wp=40u l=0.3u ngn=4 ngp=8
xinn inn botn p1 p1b vdd vss tgate wn=20u wp=40u l=0.3u ngn=4 ngp=8
xsh botp botn p2 p2b vdd vss tgate wn=20u wp=40u l=0.3u ngn=4 ngp=8

* top plates near vcmi, NMOS alone
* The P side feeds the OTA's inverting input, so outp follows inp.
xtcp topp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xtcn topn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u
xtsp topp p2e sump vss sg13_lv_nmos w=24u l=0.13u ng=4
xtsn topn p2e sumn vss sg13_lv_nmos w=24u l=0.13u ng=4

* amplifier and common-mode loop
xota vdd vss sumn sump outp outn cmfb vbp vbpc vbnc vbn ota1
xcmfb vdd vss outp outn cmfb vcmo vbn p1 p1b p2 p2b cmfb

* wire loads
xwtp topp vss cparasitic c=40f
xwtn topn vss cparasitic c=40f
xwsp sump vss cparasitic c=15f
xwsn sumn vss cparasitic c=15f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
xwbp botp vss cparasitic c=20f
xwbn botn vss cparasitic c=20f
.ends int1
