* First integrator OTA: folded cascode, PMOS input, boosted NMOS cascodes
.subckt ota1 vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn

* tail, 0.75 mA
xtail tail vbp vdd vdd sg13_lv_pmos w=375u l=0.5u ng=50 $ 37.5x the bias replica, 2 uA/um

* input pair
* Large area for flicker noise. Weak inversion keeps gm/Id near 14 at ss_hot.
xinp foldn inp tail tail sg13_lv_pmos w=400u l=0.4u ng=80 $ 160 um2, 5.3 mS at ss_hot
xinn foldp inn tail tail sg13_lv_pmos w=400u l=0.4u ng=80 $ 160 um2, 5.3 mS at ss_hot

* NMOS sinks, 0.675 mA a side, half on vbn and half on the common-mode loop
xsbp foldp vbn vss vss sg13_lv_nmos w=150u l=1u ng=30 $ long for flicker, vdsat under the 0.2 V fold
xscp foldp cmfb vss vss sg13_lv_nmos w=150u l=1u ng=30
xsbn foldn vbn vss vss sg13_lv_nmos w=150u l=1u ng=30
xscn foldn cmfb vss vss sg13_lv_nmos w=150u l=1u ng=30

* NMOS cascodes, gates driven by the boosters
xncp outp gp foldp vss sg13_lv_nmos w=45u l=0.2u ng=10 $ 6.7 uA/um for a low vdsat, short for a light booster load
xncn outn gn foldn vss sg13_lv_nmos w=45u l=0.2u ng=10

* PMOS cascodes and sources, 0.3 mA a side
xpcp outp vbpc srcp vdd sg13_lv_pmos w=250u l=0.3u ng=50 $ 1.2 uA/um for headroom at the top of the swing
xpcn outn vbpc srcn vdd sg13_lv_pmos w=250u l=0.3u ng=50
xpsp srcp vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30 $ 15x the bias replica
xpsn srcn vbp vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30

* cascode boosters
* The NMOS cascodes alone give only about 45 dB on this kit, so each fold node
* is held at vbnc (about 0.2 V) by a small amplifier on the cascode gate. Source
* followers lift the fold node and vbnc to where an NMOS pair can compare them.
xsfr vss vbnc sr sr sg13_lv_pmos w=3.2u l=0.3u $ matches the fold-side followers
xsfrb sr vbp vdd vdd sg13_lv_pmos w=4u l=0.5u $ 8 uA
xsfp vss foldp sfp sfp sg13_lv_pmos w=3.2u l=0.3u $ own well, so the follower gain is near 1
xsfpb sfp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u
xsfn vss foldn sfn sfn sg13_lv_pmos w=3.2u l=0.3u
xsfnb sfn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u

* booster, P side
xb1p gp sfp tbp vss sg13_lv_nmos w=7.5u l=0.3u ng=2 $ 4 uA/um, booster bandwidth near 700 MHz
xb2p mbp sr tbp vss sg13_lv_nmos w=7.5u l=0.3u ng=2
xbtp tbp vbn vss vss sg13_lv_nmos w=26.7u l=1u ng=4 $ 60 uA
xb3p gp mbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 $ long for booster gain
xb4p mbp mbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

* booster, N side
xb1n gn sfn tbn vss sg13_lv_nmos w=7.5u l=0.3u ng=2
xb2n mbn sr tbn vss sg13_lv_nmos w=7.5u l=0.3u ng=2
xbtn tbn vbn vss vss sg13_lv_nmos w=26.7u l=1u ng=4
xb3n gn mbn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
xb4n mbn mbn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2

* booster compensation
* Without these the cascode gate follows its source through Cgs above the
* booster's bandwidth, which costs 10 to 15 degrees at the p1 crossover.
xcgp gp vss cap_cmim w=18u l=18u $ 0.5 pF, about 5x the cascode's Cgs
xcgn gn vss cap_cmim w=18u l=18u
.ends ota1
