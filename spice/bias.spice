* OTA bias: mirror bank from the master current, and the common-mode taps
.subckt bias vdd vss ibias mode vbp vbpc vbnc vbn vcmi1 vcmi2 vcmo

* mode inverter, modeb high in wide mode
xmi modeb mode vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u

* master: self-cascoded NMOS, 20 uA in ibias, ten 2 uA units
* The upper device is four times wider, so the lower one sits in triode and
* the pair behaves as one long cascoded device without a separate bias.
xm0t ibias ibias m0 vss sg13_lv_nmos w=40u l=1u ng=8
xm0b m0 ibias vss vss sg13_lv_nmos w=10u l=1u ng=2

* narrow-mode switch: the 7.5-unit halves of the bank lose their gate
xsw ibias modeb gsw vss sg13_lv_nmos w=1u l=0.3u $ passes the 0.3 to 0.42 V gate line
xsoff gsw mode vss vss sg13_lv_nmos w=1u l=0.3u

* bank branch to the PMOS source replica, 2.5 units fixed and 7.5 switched
* Narrow mode keeps a quarter of the bank, because with three units the
* modulator drew more than its 0.96 mW narrow-mode target.
xaft vbp ibias afix vss sg13_lv_nmos w=10u l=1u ng=2 $ 2.5 units of 1u/4u, 2 uA each
xafb afix ibias vss vss sg13_lv_nmos w=2.5u l=1u
xast vbp gsw asw vss sg13_lv_nmos w=30u l=1u ng=6
xasb asw gsw vss vss sg13_lv_nmos w=7.5u l=1u ng=2

* bank branch to the PMOS cascode bias
xbft vbpc ibias bfix vss sg13_lv_nmos w=10u l=1u ng=2
xbfb bfix ibias vss vss sg13_lv_nmos w=2.5u l=1u
xbst vbpc gsw bsw vss sg13_lv_nmos w=30u l=1u ng=6
xbsb bsw gsw vss vss sg13_lv_nmos w=7.5u l=1u ng=2

* PMOS source replica, 2 uA/um like the OTA tails and sources
xp vp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ ota1 tail 37.5x, sources 15x
xpc vbp vbpc vp vdd sg13_lv_pmos w=16.7u l=0.3u ng=2 $ 1.2 uA/um like the OTA cascodes

* PMOS cascode bias: triode device under a replica of the OTA cascode,
* holds the PMOS sources about 0.2 V below vdd
xpcb vpcb vbpc vdd vdd sg13_lv_pmos w=2.8u l=0.5u $ sets 0.2 to 0.23 V across the sources
xpct vbpc vbpc vpcb vdd sg13_lv_pmos w=16.7u l=0.3u ng=2

* PMOS copies feeding the NMOS side
xq1 vq1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xq1c vbn vbpc vq1 vdd sg13_lv_pmos w=16.7u l=0.3u ng=2
xq2 vq2 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xq2c vcn vbpc vq2 vdd sg13_lv_pmos w=16.7u l=0.3u ng=2

* NMOS sink replica, 2.25 uA/um like the OTA sinks, drain near the fold level
xn vn vbn vss vss sg13_lv_nmos w=8.9u l=1u ng=2 $ ota1 sinks are 33.7x
xnc vbn vcn vn vss sg13_lv_nmos w=4u l=0.3u $ 5 uA/um
xncb vncb vcn vss vss sg13_lv_nmos w=0.6u l=0.5u $ sets vn near 0.2 V
xnct vcn vcn vncb vss sg13_lv_nmos w=4u l=0.3u

* common-mode taps across vdd, about 20 uA
* vcmo 0.475 vdd, vcmi1 0.343 vdd, vcmi2 0.26 vdd, vbnc 0.175 vdd (the OTA fold level)
* vcmi1 sits 0.1 V above vcmi2, because the first integrator's input units move
* from the 0.6 V input common mode to vref/2 each p2 and pull its summing nodes
* that far below the top-plate level.
xr1 vdd vcmo vss rppd w=1u l=121.1u
xr2a vcmo vcmi1 vss rppd w=1u l=30.4u
xr2b vcmi1 vcmi2 vss rppd w=1u l=19.2u
xr3 vcmi2 vbnc vss rppd w=1u l=19.6u
xr4 vbnc vss vss rppd w=1u l=40.4u

* decoupling
* vcmo feeds the refresh caps of both common-mode loops and the adder reset.
xdo1 vcmo vss cap_cmim w=36u l=36u
xdo2 vcmo vss cap_cmim w=36u l=36u
xdi1 vcmi1 vss cap_cmim w=36u l=36u
xdi2 vcmi2 vss cap_cmim w=20u l=20u
xdn vbnc vss cap_cmim w=20u l=20u
.ends bias
