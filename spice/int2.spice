* Second integrator: switched-capacitor network and ota2
.include int2_network.spice
.subckt int2 vdd vss inp inn outp outn vcmi vcmo rst rstb vbp vbpc vbnc vbn p1 p1b p1e p1eb p2 p2b p2e p2eb
xnet vdd vss inp inn outp outn sump sumn cmfb vcmi vcmo rst rstb vbn p1 p1b p1e p1eb p2 p2b p2e p2eb int2_network
xota vdd vss sumn sump outp outn cmfb vbp vbpc vbnc vbn ota2
.ends int2
