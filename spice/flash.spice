* Flash quantizer, ladder and 15 comparators
.subckt flash vdd vss vref sump sumn clkq mid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14

xladder vref vss r0 r1 r2 r3 r4 r5 r6 mid r8 r9 r10 r11 r12 r13 r14 ladder

* preamp bias, about 1.5 uA into the 30 tails
xbd vb vb vdd vdd sg13_lv_pmos w=1u l=2u
xbs vb vdd vss vss sg13_lv_nmos w=0.3u l=30u

* comparator clock, inverted once for every latch tail and precharge gate
xclkn clkb clkq vss vss sg13_lv_nmos w=15u l=0.13u ng=8
xclkp clkb clkq vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16

* comparator k trips at (k - 7) threshold steps
xcomp0 vdd vss sump sumn r0 r14 clkb vb d0 comparator
xcomp1 vdd vss sump sumn r1 r13 clkb vb d1 comparator
xcomp2 vdd vss sump sumn r2 r12 clkb vb d2 comparator
xcomp3 vdd vss sump sumn r3 r11 clkb vb d3 comparator
xcomp4 vdd vss sump sumn r4 r10 clkb vb d4 comparator
xcomp5 vdd vss sump sumn r5 r9 clkb vb d5 comparator
xcomp6 vdd vss sump sumn r6 r8 clkb vb d6 comparator
xcomp7 vdd vss sump sumn mid mid clkb vb d7 comparator
xcomp8 vdd vss sump sumn r8 r6 clkb vb d8 comparator
xcomp9 vdd vss sump sumn r9 r5 clkb vb d9 comparator
xcomp10 vdd vss sump sumn r10 r4 clkb vb d10 comparator
xcomp11 vdd vss sump sumn r11 r3 clkb vb d11 comparator
xcomp12 vdd vss sump sumn r12 r2 clkb vb d12 comparator
xcomp13 vdd vss sump sumn r13 r1 clkb vb d13 comparator
xcomp14 vdd vss sump sumn r14 r0 clkb vb d14 comparator

* wire loads
xwsp sump vss cparasitic c=20f
xwsn sumn vss cparasitic c=20f
xwclk clkb vss cparasitic c=20f
xwvb vb vss cparasitic c=20f
.ends flash
