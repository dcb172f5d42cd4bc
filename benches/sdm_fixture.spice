* Bench fixture of the whole modulator: supplies, clock, bias, mode, reset and loads
* Decks set fclk, tramp and narrow, and drive inp and inn. The reset deck
* also sets its own release time, trst.

* start-up
* rst_n is held for 12 clocks after the supply ramp, as the datasheet asks.
* The release lands on a rising clock edge, so the logic registers it at the
* next clkd.
.param trst={tramp+12/fclk}

* supplies
* Every source starts at 0 V and ramps with the supply, so the operating point
* at t = 0 is the unpowered circuit at rest. Decks ramp their inputs the same
* way, because an input that stands at its level before the supply back-powers
* the chip through the PMOS switches and the operating point fails at ss_cold.
* The power deck runs at tt only and keeps a fixed input (see there).
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vrefsrc vrefsrc 0 pwl(0 0 {tramp} {vref})
rref vrefsrc vref 10

* master bias, 20 uA with finite output resistance
iref vdd ibias pwl(0 0 {tramp} 20u)
rbias vdd ibias 10meg

* clock driver, real edges
vclksrc clksrc 0 pulse(0 {vdd} {tramp} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clksrc clk 50

* mode and reset
vmodesrc modesrc 0 {narrow*vdd}
rmode modesrc mode 1k
vrstsrc rstsrc 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rstsrc rst_n 1k

xdut vdd 0 vref ibias clk mode rst_n inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 sdm

* output loads, a few gates each
xlt0 t0 0 cparasitic c=10f
xlt1 t1 0 cparasitic c=10f
xlt2 t2 0 cparasitic c=10f
xlt3 t3 0 cparasitic c=10f
xlt4 t4 0 cparasitic c=10f
xlt5 t5 0 cparasitic c=10f
xlt6 t6 0 cparasitic c=10f
xlt7 t7 0 cparasitic c=10f
xlt8 t8 0 cparasitic c=10f
xlt9 t9 0 cparasitic c=10f
xlt10 t10 0 cparasitic c=10f
xlt11 t11 0 cparasitic c=10f
xlt12 t12 0 cparasitic c=10f
xlt13 t13 0 cparasitic c=10f
xlt14 t14 0 cparasitic c=10f
