* Comparator with a static two-pair preamp, StrongARM latch, SR latch and buffer
.subckt comparator vdd vss inp inn refp refn clkq q

* preamp bias, about 1.5 uA
xbd vb vb vdd vdd sg13_lv_pmos w=1u l=2u
xbs1 vb vdd bs1 vss sg13_lv_nmos w=0.3u l=10u
xbs2 bs1 vdd bs2 vss sg13_lv_nmos w=0.3u l=10u
xbs3 bs2 vdd vss vss sg13_lv_nmos w=0.3u l=10u

* preamp tails
* Each pair has its own tail, so a common-mode difference between the sum
* node and the ladder taps cannot shift the current split between the pairs.
xts0 ts vb vdd vdd sg13_lv_pmos w=1u l=2u
xts1 ts vb vdd vdd sg13_lv_pmos w=1u l=2u
xtr0 tr vb vdd vdd sg13_lv_pmos w=1u l=2u
xtr1 tr vb vdd vdd sg13_lv_pmos w=1u l=2u

* preamp pairs, drain currents summed on ca and cb
* Each device is two 4u/0.2u fingers (1.6 um2) drawn as separate instances,
* because the length error of each finger is independent.
xsigp0 ca inp ts vdd sg13_lv_pmos w=4u l=0.2u
xsigp1 ca inp ts vdd sg13_lv_pmos w=4u l=0.2u
xsign0 cb inn ts vdd sg13_lv_pmos w=4u l=0.2u
xsign1 cb inn ts vdd sg13_lv_pmos w=4u l=0.2u
xrefn0 ca refn tr vdd sg13_lv_pmos w=4u l=0.2u
xrefn1 ca refn tr vdd sg13_lv_pmos w=4u l=0.2u
xrefp0 cb refp tr vdd sg13_lv_pmos w=4u l=0.2u
xrefp1 cb refp tr vdd sg13_lv_pmos w=4u l=0.2u

* cascodes
* Gates at vss. They keep the latch kickback on pa and pb away from the
* input gates, which sit on the floating sum node and on the ladder taps.
xcasa pa vss ca vdd sg13_lv_pmos w=4u l=0.2u
xcasb pb vss cb vdd sg13_lv_pmos w=4u l=0.2u

* preamp loads, about 100 kohm, gain 3 to 4
xloada pa vss vss rppd w=0.5u l=195u
xloadb pb vss vss rppd w=0.5u l=195u

* clock inversion
xclkn clkb clkq vss vss sg13_lv_nmos w=1u l=0.13u
xclkp clkb clkq vdd vdd sg13_lv_pmos w=2u l=0.13u

* latch tail and input pair
xtail tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xina xa pb tail vdd sg13_lv_pmos w=2u l=0.2u
xinb xb pa tail vdd sg13_lv_pmos w=2u l=0.2u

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
xbufn q ql vss vss sg13_lv_nmos w=1u l=0.13u
xbufp q ql vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator
