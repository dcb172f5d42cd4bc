* Second integrator around its OTA: Cs2, Ci2, switches, common-mode loop
.subckt int2_network vdd vss inp inn outp outn sump sumn cmfb vcmi vcmo rst rstb vbn p1 p1b p1e p1eb p2 p2b p2e p2eb

* sampling and integrating caps, 2 Cu each
xcsp0 topp botp cap_cmim w=7.2u l=7.2u
xcsp1 topp botp cap_cmim w=7.2u l=7.2u
xcsn0 topn botn cap_cmim w=7.2u l=7.2u
xcsn1 topn botn cap_cmim w=7.2u l=7.2u
xcip0 sump outp cap_cmim w=7.2u l=7.2u
xcip1 sump outp cap_cmim w=7.2u l=7.2u
xcin0 sumn outn cap_cmim w=7.2u l=7.2u
xcin1 sumn outn cap_cmim w=7.2u l=7.2u

* bottom plates
* In p2 the bottoms go to vcmo rather than to each other. A floating pair of
* bottoms leaves the summing nodes' common mode with nothing to hold it, since
* this integrator has no DAC.
xinp inp botp p1 p1b vdd vss int2_switch
xinn inn botn p1 p1b vdd vss int2_switch
xshp botp vcmo p2 p2b vdd vss int2_switch
xshn botn vcmo p2 p2b vdd vss int2_switch

* top plates near vcmi
xtcp topp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xtcn topn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xtsp topp p2e sump vss sg13_lv_nmos w=2u l=0.13u
xtsn topn p2e sumn vss sg13_lv_nmos w=2u l=0.13u

* integrator reset
* As in the first integrator, the summing nodes go to vcmi and the outputs to
* each other, so the reset empties Ci2 of differential charge without moving
* the summing nodes' common mode.
xrsp sump rst vcmi vss sg13_lv_nmos w=2u l=0.3u
xrsn sumn rst vcmi vss sg13_lv_nmos w=2u l=0.3u
xrso outp outn rst rstb vdd vss tgate wn=1u wp=2u l=0.3u

* common-mode loop
xcmfb vdd vss outp outn cmfb vcmo vbn p1 p1b p2 p2b cmfb

* wire loads
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwsp sump vss cparasitic c=10f
xwsn sumn vss cparasitic c=10f
.ends int2_network

* bottom-plate switch of Cs2, also measured alone
.subckt int2_switch a b en enb vdd vss
xs a b en enb vdd vss tgate wn=5u wp=10u l=0.3u ngp=2
.ends int2_switch
