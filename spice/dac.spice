* 15-unit capacitor DAC, one unit per select, both sides
.subckt dac vdd vss vref topp topn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p2 p2b
xu0 vdd vss vref topp topn s0 p1 p1b p2 p2b dac_unit
xu1 vdd vss vref topp topn s1 p1 p1b p2 p2b dac_unit
xu2 vdd vss vref topp topn s2 p1 p1b p2 p2b dac_unit
xu3 vdd vss vref topp topn s3 p1 p1b p2 p2b dac_unit
xu4 vdd vss vref topp topn s4 p1 p1b p2 p2b dac_unit
xu5 vdd vss vref topp topn s5 p1 p1b p2 p2b dac_unit
xu6 vdd vss vref topp topn s6 p1 p1b p2 p2b dac_unit
xu7 vdd vss vref topp topn s7 p1 p1b p2 p2b dac_unit
xu8 vdd vss vref topp topn s8 p1 p1b p2 p2b dac_unit
xu9 vdd vss vref topp topn s9 p1 p1b p2 p2b dac_unit
xu10 vdd vss vref topp topn s10 p1 p1b p2 p2b dac_unit
xu11 vdd vss vref topp topn s11 p1 p1b p2 p2b dac_unit
xu12 vdd vss vref topp topn s12 p1 p1b p2 p2b dac_unit
xu13 vdd vss vref topp topn s13 p1 p1b p2 p2b dac_unit
xu14 vdd vss vref topp topn s14 p1 p1b p2 p2b dac_unit
.ends dac

.subckt dac_unit vdd vss vref topp topn s p1 p1b p2 p2b
xcp topp bp cap_cmim w=7.2u l=7.2u
xcn topn bn cap_cmim w=7.2u l=7.2u

* select inverter
xin sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
xip sb s vdd vdd sg13_lv_pmos w=1u l=0.13u

* p2 drive, s high: bp to vref, bn to vss
* The p2 device sits next to the plate so that select edges in p1 never reach it.
xp1 bp p2b mp1 vdd sg13_lv_pmos w=4u l=0.13u
xp2 mp1 sb vref vdd sg13_lv_pmos w=4u l=0.13u
xn1 bn p2 mn1 vss sg13_lv_nmos w=2u l=0.13u
xn2 mn1 s vss vss sg13_lv_nmos w=2u l=0.13u

* p2 drive, s low: bp to vss, bn to vref
xp3 bn p2b mp3 vdd sg13_lv_pmos w=4u l=0.13u
xp4 mp3 s vref vdd sg13_lv_pmos w=4u l=0.13u
xn3 bp p2 mn3 vss sg13_lv_nmos w=2u l=0.13u
xn4 mn3 sb vss vss sg13_lv_nmos w=2u l=0.13u

* p1 short at mid-rail
xsh bp bn p1 p1b vdd vss tgate wn=1u wp=2u l=0.3u
.ends dac_unit
