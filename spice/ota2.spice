* Second integrator OTA: ota1's circuit, scaled down
.subckt ota2 vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn

* tail, 187.5 uA
* Sized for the settling of p2 at ss_hot rather than for DC gain. At 125 uA the
* loop still carried about 1 mV of residue at the end of p2 in wide mode.
xtail tail vbp vdd vdd sg13_lv_pmos w=93.75u l=0.5u ng=15 $ 9.4x the bias replica, 2 uA/um

* input pair
* Small, because its gate loads Ci2 = Cs2 = 2 Cu. Its flicker noise is shaped
* by the first integrator.
xinp foldn inp tail tail sg13_lv_pmos w=60u l=0.2u ng=12 $ 1.6 uA/um, keeps Vsg low for the input common mode
xinn foldp inn tail tail sg13_lv_pmos w=60u l=0.2u ng=12

* NMOS sinks, 134 uA a side, half on vbn and half on the common-mode loop
xsbp foldp vbn vss vss sg13_lv_nmos w=29.7u l=1u ng=5 $ 2.25 uA/um like the bias replica
xscp foldp cmfb vss vss sg13_lv_nmos w=29.7u l=1u ng=5
xsbn foldn vbn vss vss sg13_lv_nmos w=29.7u l=1u ng=5
xscn foldn cmfb vss vss sg13_lv_nmos w=29.7u l=1u ng=5

* NMOS cascodes, gates driven by the boosters
xncp outp gp foldp vss sg13_lv_nmos w=6u l=0.2u $ 6.7 uA/um as in ota1
xncn outn gn foldn vss sg13_lv_nmos w=6u l=0.2u

* PMOS cascodes and sources, 40 uA a side
xpcp outp vbpc srcp vdd sg13_lv_pmos w=33.3u l=0.3u ng=6 $ 1.2 uA/um as in ota1
xpcn outn vbpc srcn vdd sg13_lv_pmos w=33.3u l=0.3u ng=6
xpsp srcp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ 2x the bias replica
xpsn srcn vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* cascode boosters, as in ota1
xsfr vss vbnc sr sr sg13_lv_pmos w=0.8u l=0.3u
xsfrb sr vbp vdd vdd sg13_lv_pmos w=1u l=0.5u $ 2 uA
xsfp vss foldp sfp sfp sg13_lv_pmos w=0.8u l=0.3u
xsfpb sfp vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
xsfn vss foldn sfn sfn sg13_lv_pmos w=0.8u l=0.3u
xsfnb sfn vbp vdd vdd sg13_lv_pmos w=1u l=0.5u

* booster, P side
xb1p gp sfp tbp vss sg13_lv_nmos w=2.5u l=0.3u $ 4 uA/um as in ota1
xb2p mbp sr tbp vss sg13_lv_nmos w=2.5u l=0.3u
xbtp tbp vbn vss vss sg13_lv_nmos w=8.9u l=1u ng=2 $ 20 uA
xb3p gp mbp vdd vdd sg13_lv_pmos w=4u l=0.5u
xb4p mbp mbp vdd vdd sg13_lv_pmos w=4u l=0.5u

* booster, N side
xb1n gn sfn tbn vss sg13_lv_nmos w=2.5u l=0.3u
xb2n mbn sr tbn vss sg13_lv_nmos w=2.5u l=0.3u
xbtn tbn vbn vss vss sg13_lv_nmos w=8.9u l=1u ng=2
xb3n gn mbn vdd vdd sg13_lv_pmos w=4u l=0.5u
xb4n mbn mbn vdd vdd sg13_lv_pmos w=4u l=0.5u

* booster compensation, holds the cascode gates above the booster's bandwidth
* Kept smaller than ota1's ratio. In narrow mode the boosters run on a quarter
* of their current, and 0.12 pF left x2 with a slow tail at the end of p2.
xcgp gp vss cap_cmim w=7u l=7u $ 0.074 pF, about 3x the cascode's Cgs
xcgn gn vss cap_cmim w=7u l=7u
.ends ota2
