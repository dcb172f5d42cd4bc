* Select and integrator-reset drivers after the dac_bridge outputs
.subckt dacdrv vdd vss a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 rst_int y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 rst rstb
* The output stage drives about 30 fF (a DAC unit's select inverter and two
* p2 gates, with 20 fF of wire) in under 100 ps at tt.

* select 0
xn1_0 m0 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_0 m0 a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_0 y0 m0 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_0 y0 m0 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 1
xn1_1 m1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_1 m1 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_1 y1 m1 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_1 y1 m1 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 2
xn1_2 m2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_2 m2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_2 y2 m2 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_2 y2 m2 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 3
xn1_3 m3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_3 m3 a3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_3 y3 m3 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_3 y3 m3 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 4
xn1_4 m4 a4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_4 m4 a4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_4 y4 m4 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_4 y4 m4 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 5
xn1_5 m5 a5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_5 m5 a5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_5 y5 m5 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_5 y5 m5 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 6
xn1_6 m6 a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_6 m6 a6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_6 y6 m6 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_6 y6 m6 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 7
xn1_7 m7 a7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_7 m7 a7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_7 y7 m7 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_7 y7 m7 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 8
xn1_8 m8 a8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_8 m8 a8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_8 y8 m8 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_8 y8 m8 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 9
xn1_9 m9 a9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_9 m9 a9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_9 y9 m9 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_9 y9 m9 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 10
xn1_10 m10 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_10 m10 a10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_10 y10 m10 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_10 y10 m10 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 11
xn1_11 m11 a11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_11 m11 a11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_11 y11 m11 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_11 y11 m11 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 12
xn1_12 m12 a12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_12 m12 a12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_12 y12 m12 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_12 y12 m12 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 13
xn1_13 m13 a13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_13 m13 a13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_13 y13 m13 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_13 y13 m13 vdd vdd sg13_lv_pmos w=5u l=0.13u

* select 14
xn1_14 m14 a14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1_14 m14 a14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2_14 y14 m14 vss vss sg13_lv_nmos w=2u l=0.13u
xp2_14 y14 m14 vdd vdd sg13_lv_pmos w=5u l=0.13u

* integrator resets
* rst_int is low while the logic is in reset, and rst high closes the reset
* switches of both integrators.
xrn rst rst_int vss vss sg13_lv_nmos w=1u l=0.13u
xrp rst rst_int vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xrbp rstb rst vdd vdd sg13_lv_pmos w=2.5u l=0.13u
.ends dacdrv
