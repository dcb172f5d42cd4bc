* Flash quantizer, ladder and 15 comparators
.subckt flash vdd vss vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14

xladder vref vss r0 r1 r2 r3 r4 r5 r6 mid r8 r9 r10 r11 r12 r13 r14 ladder

* comparator k trips at (k - 7) threshold steps
xcomp0 vdd vss sump sumn r0 r14 clkq d0 comparator
xcomp1 vdd vss sump sumn r1 r13 clkq d1 comparator
xcomp2 vdd vss sump sumn r2 r12 clkq d2 comparator
xcomp3 vdd vss sump sumn r3 r11 clkq d3 comparator
xcomp4 vdd vss sump sumn r4 r10 clkq d4 comparator
xcomp5 vdd vss sump sumn r5 r9 clkq d5 comparator
xcomp6 vdd vss sump sumn r6 r8 clkq d6 comparator
xcomp7 vdd vss sump sumn mid mid clkq d7 comparator
xcomp8 vdd vss sump sumn r8 r6 clkq d8 comparator
xcomp9 vdd vss sump sumn r9 r5 clkq d9 comparator
xcomp10 vdd vss sump sumn r10 r4 clkq d10 comparator
xcomp11 vdd vss sump sumn r11 r3 clkq d11 comparator
xcomp12 vdd vss sump sumn r12 r2 clkq d12 comparator
xcomp13 vdd vss sump sumn r13 r1 clkq d13 comparator
xcomp14 vdd vss sump sumn r14 r0 clkq d14 comparator

* wire loads
xwsp sump vss cparasitic c=20f
xwsn sumn vss cparasitic c=20f
xwclk clkq vss cparasitic c=20f
.ends flash
