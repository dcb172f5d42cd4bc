* StrongARM comparator with a two-pair preamp and SR latch
.subckt comparator vdd vss inp inn refp refn clkb vb q

* preamp tails, about 3 uA each
* Each pair has its own tail, so a common-mode step on the floating sum node
* cannot move the current split between the signal pair and the reference pair.
xts ts vb vdd vdd sg13_lv_pmos w=2u l=2u ng=2
xtr tr vb vdd vdd sg13_lv_pmos w=2u l=2u ng=2

* preamp pairs, drain currents summed on pa and pb
* 1.6 um2 a device for matching, and W/L 0.6 for about 0.2 V of overdrive,
* so a pair stays linear over the +-0.2 V of the outer thresholds.
xsigp pa inp ts vdd sg13_lv_pmos w=1u l=1.6u ng=2
xsign pb inn ts vdd sg13_lv_pmos w=1u l=1.6u ng=2
xrefn pa refn tr vdd sg13_lv_pmos w=1u l=1.6u ng=2
xrefp pb refp tr vdd sg13_lv_pmos w=1u l=1.6u ng=2

* preamp loads, about 85 kohm, gain near 1.3
xloada pa vss vss rppd w=0.5u l=170u
xloadb pb vss vss rppd w=0.5u l=170u

* latch tail and input pair, 1.6 um2 a device
xtail tail clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xina xa pb tail vdd sg13_lv_pmos w=8u l=0.2u ng=4
xinb xb pa tail vdd sg13_lv_pmos w=8u l=0.2u ng=4

* regenerative latch
xlpa outa outb xa vdd sg13_lv_pmos w=2u l=0.13u
xlpb outb outa xb vdd sg13_lv_pmos w=2u l=0.13u
xlna outa outb vss vss sg13_lv_nmos w=1u l=0.13u
xlnb outb outa vss vss sg13_lv_nmos w=1u l=0.13u

* precharge low, inner nodes too, so no charge carries into the next decision
* The inner nodes discharge first. Otherwise the losing output is pulled up
* through its latch PMOS while its source is still high, which set the SR
* latch at ff_hot.
xrxa xa clkb vss vss sg13_lv_nmos w=2u l=0.13u
xrxb xb clkb vss vss sg13_lv_nmos w=2u l=0.13u
xroa outa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrob outb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch on the latch outputs
* The outputs precharge low, so they set and reset the latch directly, and
* each drives the outer PMOS and one NMOS of a stack so that both load alike.
* The devices on q and qb are small and the stack on qb is weak, so qb falls
* early and q rises fast into the output wire.
xsa1 q outa vss vss sg13_lv_nmos w=1u l=0.13u
xsa2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsap1 sa outa vdd vdd sg13_lv_pmos w=2u l=0.13u
xsap2 q qb sa vdd sg13_lv_pmos w=2u l=0.13u
xsb1 qb outb vss vss sg13_lv_nmos w=1u l=0.13u
xsb2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbp1 sb outb vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbp2 qb q sb vdd sg13_lv_pmos w=0.5u l=0.13u
.ends comparator
