* 15-unit capacitor DAC that also samples the input, both sides
.subckt dac vdd vss vref inp inn topp topn s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 p1 p1b p2 p2b

* units
xu0 vdd vss vref topp topn bp0 bn0 s0 p2 p2b dac_unit
xu1 vdd vss vref topp topn bp1 bn1 s1 p2 p2b dac_unit
xu2 vdd vss vref topp topn bp2 bn2 s2 p2 p2b dac_unit
xu3 vdd vss vref topp topn bp3 bn3 s3 p2 p2b dac_unit
xu4 vdd vss vref topp topn bp4 bn4 s4 p2 p2b dac_unit
xu5 vdd vss vref topp topn bp5 bn5 s5 p2 p2b dac_unit
xu6 vdd vss vref topp topn bp6 bn6 s6 p2 p2b dac_unit
xu7 vdd vss vref topp topn bp7 bn7 s7 p2 p2b dac_unit
xu8 vdd vss vref topp topn bp8 bn8 s8 p2 p2b dac_unit
xu9 vdd vss vref topp topn bp9 bn9 s9 p2 p2b dac_unit
xu10 vdd vss vref topp topn bp10 bn10 s10 p2 p2b dac_unit
xu11 vdd vss vref topp topn bp11 bn11 s11 p2 p2b dac_unit
xu12 vdd vss vref topp topn bp12 bn12 s12 p2 p2b dac_unit
xu13 vdd vss vref topp topn bp13 bn13 s13 p2 p2b dac_unit
xu14 vdd vss vref topp topn bp14 bn14 s14 p2 p2b dac_unit

* input sampling on units 0 to 13, bottom plates released with p1
* Fourteen in parallel give 380 ohm over the rail at ss_cold, so the input
* path with its 100 ohm source stays under 0.6 kohm.
xsp0 inp bp0 p1 p1b vdd vss dac_input_switch
xsn0 inn bn0 p1 p1b vdd vss dac_input_switch
xsp1 inp bp1 p1 p1b vdd vss dac_input_switch
xsn1 inn bn1 p1 p1b vdd vss dac_input_switch
xsp2 inp bp2 p1 p1b vdd vss dac_input_switch
xsn2 inn bn2 p1 p1b vdd vss dac_input_switch
xsp3 inp bp3 p1 p1b vdd vss dac_input_switch
xsn3 inn bn3 p1 p1b vdd vss dac_input_switch
xsp4 inp bp4 p1 p1b vdd vss dac_input_switch
xsn4 inn bn4 p1 p1b vdd vss dac_input_switch
xsp5 inp bp5 p1 p1b vdd vss dac_input_switch
xsn5 inn bn5 p1 p1b vdd vss dac_input_switch
xsp6 inp bp6 p1 p1b vdd vss dac_input_switch
xsn6 inn bn6 p1 p1b vdd vss dac_input_switch
xsp7 inp bp7 p1 p1b vdd vss dac_input_switch
xsn7 inn bn7 p1 p1b vdd vss dac_input_switch
xsp8 inp bp8 p1 p1b vdd vss dac_input_switch
xsn8 inn bn8 p1 p1b vdd vss dac_input_switch
xsp9 inp bp9 p1 p1b vdd vss dac_input_switch
xsn9 inn bn9 p1 p1b vdd vss dac_input_switch
xsp10 inp bp10 p1 p1b vdd vss dac_input_switch
xsn10 inn bn10 p1 p1b vdd vss dac_input_switch
xsp11 inp bp11 p1 p1b vdd vss dac_input_switch
xsn11 inn bn11 p1 p1b vdd vss dac_input_switch
xsp12 inp bp12 p1 p1b vdd vss dac_input_switch
xsn12 inn bn12 p1 p1b vdd vss dac_input_switch
xsp13 inp bp13 p1 p1b vdd vss dac_input_switch
xsn13 inn bn13 p1 p1b vdd vss dac_input_switch

* unit 14 P-N short at mid-rail
xsh14 bp14 bn14 p1 p1b vdd vss dac_short_switch
.ends dac

* input sampling switch of one unit and side, also measured alone
.subckt dac_input_switch in plate p1 p1b vdd vss
xs in plate p1 p1b vdd vss tgate wn=2u wp=4u l=0.3u
.ends dac_input_switch

.subckt dac_short_switch bp bn p1 p1b vdd vss
xs bp bn p1 p1b vdd vss tgate wn=1u wp=2u l=0.3u
.ends dac_short_switch

.subckt dac_unit vdd vss vref topp topn bp bn s p2 p2b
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
.ends dac_unit
