* First integrator with the wire loads estimated before it was drawn
.include int1_network.spice
.include dac.spice
.include tgate.spice
.include cmfb.spice
.include ota1.spice
.subckt int1 vdd vss vref inp inn outp outn sump sumn topp topn cmfb vcmi vcms vcmo rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e
xnet vdd vss vref inp inn outp outn sump sumn topp topn vcmi vcms rst rstb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p1e p2 p2b p2e int1_network
xota vdd vss sumn sump outp outn cmfb vbp vbpc vbnc vbn ota1
xcmfb vdd vss outp outn cmfb vcmo vbn p1 p1b p2 p2b cmfb

* wire loads
xwtp topp vss cparasitic c=40f
xwtn topn vss cparasitic c=40f
xwsp sump vss cparasitic c=15f
xwsn sumn vss cparasitic c=15f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f
.ends int1
