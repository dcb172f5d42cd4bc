* Comparator with a static two-pair preamp, StrongARM latch, SR latch and buffer
.subckt comparator vdd vss inp inn refp refn clkq q

* preamp bias, about 1.5 uA
xbd vb vb vdd vdd sg13_lv_pmos w=1u l=2u
xbs1 vb vdd bs1 vss sg13_lv_nmos w=0.3u l=10u
xbs2 bs1 vdd bs2 vss sg13_lv_nmos w=0.3u l=10u
xbs3 bs2 vdd vss vss sg13_lv_nmos w=0.3u l=10u

* preamp tails, about 3 uA each
* Each pair has its own tail, so a common-mode step on the floating sum node
* cannot move the current split between the signal pair and the reference pair.
xts0 ts vb vdd vdd sg13_lv_pmos w=1u l=2u
xts1 ts vb vdd vdd sg13_lv_pmos w=1u l=2u
xtr0 tr vb vdd vdd sg13_lv_pmos w=1u l=2u
xtr1 tr vb vdd vdd sg13_lv_pmos w=1u l=2u

* preamp pairs, drain currents summed on pa and pb
* 1.6 um2 a device for matching, and W/L 0.6 for about 0.2 V of overdrive,
* so a pair stays linear over the +-0.2 V of the outer thresholds. Each device
* is two fingers drawn as separate instances.
xsigp0 pa inp ts vdd sg13_lv_pmos w=0.5u l=1.6u
xsigp1 pa inp ts vdd sg13_lv_pmos w=0.5u l=1.6u
xsign0 pb inn ts vdd sg13_lv_pmos w=0.5u l=1.6u
xsign1 pb inn ts vdd sg13_lv_pmos w=0.5u l=1.6u
xrefn0 pa refn tr vdd sg13_lv_pmos w=0.5u l=1.6u
xrefn1 pa refn tr vdd sg13_lv_pmos w=0.5u l=1.6u
xrefp0 pb refp tr vdd sg13_lv_pmos w=0.5u l=1.6u
xrefp1 pb refp tr vdd sg13_lv_pmos w=0.5u l=1.6u

* preamp loads, about 85 kohm, gain near 1.3
xloada pa vss vss rppd w=0.5u l=170u
xloadb pb vss vss rppd w=0.5u l=170u

* clock inversion
xclkn clkb clkq vss vss sg13_lv_nmos w=1u l=0.13u
xclkp clkb clkq vdd vdd sg13_lv_pmos w=2u l=0.13u

* latch tail and input pair
xtail tail clkb vdd vdd sg13_lv_pmos w=6u l=0.13u
xina0 xa pb tail vdd sg13_lv_pmos w=4u l=0.2u
xina1 xa pb tail vdd sg13_lv_pmos w=4u l=0.2u
xinb0 xb pa tail vdd sg13_lv_pmos w=4u l=0.2u
xinb1 xb pa tail vdd sg13_lv_pmos w=4u l=0.2u

* regenerative latch
xlpa outa outb xa vdd sg13_lv_pmos w=2u l=0.13u
xlpb outb outa xb vdd sg13_lv_pmos w=2u l=0.13u
xlna outa outb vss vss sg13_lv_nmos w=1u l=0.13u
xlnb outb outa vss vss sg13_lv_nmos w=1u l=0.13u

* precharge low
xrxa xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrxb xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xroa outa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrob outb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* set and reset, active low
xsbn sb outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsbp sb outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrbn rb outa vss vss sg13_lv_nmos w=0.5u l=0.13u
xrbp rb outa vdd vdd sg13_lv_pmos w=1u l=0.13u

* NAND SR latch
xq1n qh sb n1 vss sg13_lv_nmos w=1u l=0.13u
xq2n n1 ql vss vss sg13_lv_nmos w=1u l=0.13u
xq1p qh sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2p qh ql vdd vdd sg13_lv_pmos w=1u l=0.13u
xqb1n ql rb n2 vss sg13_lv_nmos w=1u l=0.13u
xqb2n n2 qh vss vss sg13_lv_nmos w=1u l=0.13u
xqb1p ql rb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqb2p ql qh vdd vdd sg13_lv_pmos w=1u l=0.13u

* output buffer
xbufn q ql vss vss sg13_lv_nmos w=2u l=0.13u
xbufp q ql vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends comparator
