* Two-phase clock generator with early, late and comparator phases
.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb p1r p1rb clkq clkd

* input buffer
xin1 clk ckb vdd vss clkgen_inv wn=1u wp=2u
xin2 ckb ck vdd vss clkgen_inv wn=2u wp=4u

* non-overlap latch
* Each early phase waits for the other side's late phase to fall, so
* every pair of top and bottom switches is open before the next phase.
xnor1 ckb p2 p1ei vdd vss clkgen_nor2 wn=1u wp=4u
xnor2 ck p1 p2ei vdd vss clkgen_nor2 wn=1u wp=4u

* late phases
* p1 = p1e or p1e delayed, so it rises with p1e and falls about 0.3 ns later
xd1a p1ei d1a vdd vss clkgen_inv wn=0.5u wp=1u l=0.2u
xd1b d1a d1b vdd vss clkgen_inv wn=0.5u wp=1u l=0.2u
xo1 p1ei d1b p1lb vdd vss clkgen_nor2 wn=3u wp=12u
xd2a p2ei d2a vdd vss clkgen_inv wn=0.5u wp=1u l=0.2u
xd2b d2a d2b vdd vss clkgen_inv wn=0.5u wp=1u l=0.2u
xo2 p2ei d2b p2lb vdd vss clkgen_nor2 wn=3u wp=12u

* clkd, clk delayed about 2 ns
xc1 ck c1 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u
xc2 c1 c2 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u
xc3 c2 c3 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u
xc4 c3 c4 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u
xc7 c4 c7 vdd vss clkgen_inv wn=1u wp=2u
xc8 c7 clkd vdd vss clkgen_inv wn=2u wp=4u

* ck delayed about 3.5 ns, ends evaluation and starts p1r
xe1 c4 e1 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u
xe2 e1 e2 vdd vss clkgen_inv wn=0.3u wp=0.6u l=1u

* The slow edge of e2 is squared up before it reaches the NOR of the comparator
* clock. Driven straight from the long inverter, that NOR and the p1r gate
* switched halfway through one long time step, and ngspice stopped there with
* 'timestep too small'.
xe3 e2 e3 vdd vss clkgen_inv wn=0.5u wp=1u
xe4 e3 ckl vdd vss clkgen_inv wn=1u wp=2u
xe7 ckl cklb vdd vss clkgen_inv wn=0.5u wp=1u

* comparator clock, high from the rising clock edge until p1r
xq1 ckb ckl cq0 vdd vss clkgen_nor2 wn=1u wp=4u
xq2 cq0 cq1 vdd vss clkgen_inv wn=1u wp=2u
xq3 cq1 cq2 vdd vss clkgen_inv wn=2u wp=4u
xq4 cq2 cq3 vdd vss clkgen_inv wn=4u wp=8u
xq5 cq3 clkq vdd vss clkgen_inv wn=8u wp=16u

* p1r, late part of p1
xr1 cklb p1lb r0 vdd vss clkgen_nor2 wn=1u wp=4u
xr2 r0 r1 vdd vss clkgen_inv wn=2u wp=4u
xr3 r1 p1r vdd vss clkgen_inv wn=6u wp=12u
xr4 r1 r2 vdd vss clkgen_inv wn=2u wp=4u
xr5 r2 p1rb vdd vss clkgen_inv wn=6u wp=12u

* phase drivers
* The switch gates add up to about 1 pF on each main phase.
xp1a p1lb p1 vdd vss clkgen_inv wn=12u wp=24u
xp1b p1lb p1bi vdd vss clkgen_inv wn=3u wp=6u
xp1c p1bi p1b vdd vss clkgen_inv wn=12u wp=24u
xp2a p2lb p2 vdd vss clkgen_inv wn=12u wp=24u
xp2b p2lb p2bi vdd vss clkgen_inv wn=3u wp=6u
xp2c p2bi p2b vdd vss clkgen_inv wn=12u wp=24u
xe1a p1ei p1ebi vdd vss clkgen_inv wn=2u wp=4u
xe1b p1ebi p1e vdd vss clkgen_inv wn=8u wp=16u
xe1c p1ebi p1ebii vdd vss clkgen_inv wn=2u wp=4u
xe1d p1ebii p1eb vdd vss clkgen_inv wn=8u wp=16u
xe2a p2ei p2ebi vdd vss clkgen_inv wn=2u wp=4u
xe2b p2ebi p2e vdd vss clkgen_inv wn=8u wp=16u
xe2c p2ebi p2ebii vdd vss clkgen_inv wn=2u wp=4u
xe2d p2ebii p2eb vdd vss clkgen_inv wn=8u wp=16u
.ends clkgen

.subckt clkgen_inv a y vdd vss wn=1u wp=2u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss wn=1u wp=4u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nor2
