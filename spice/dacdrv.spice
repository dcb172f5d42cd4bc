* Select and integrator-reset drivers after the dac_bridge outputs
.subckt dacdrv vdd vss a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 rst_int sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 rst rstb
* One inverter a select. Each drives about 30 fF (a DAC unit's select
* inverter and its four p2 gates, with 20 fF of wire) in under 100 ps at tt,
* and the unit's own inverter makes the true select.

xn0 sb0 a0 vss vss sg13_lv_nmos w=2u l=0.13u
xp0 sb0 a0 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn1 sb1 a1 vss vss sg13_lv_nmos w=2u l=0.13u
xp1 sb1 a1 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn2 sb2 a2 vss vss sg13_lv_nmos w=2u l=0.13u
xp2 sb2 a2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn3 sb3 a3 vss vss sg13_lv_nmos w=2u l=0.13u
xp3 sb3 a3 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn4 sb4 a4 vss vss sg13_lv_nmos w=2u l=0.13u
xp4 sb4 a4 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn5 sb5 a5 vss vss sg13_lv_nmos w=2u l=0.13u
xp5 sb5 a5 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn6 sb6 a6 vss vss sg13_lv_nmos w=2u l=0.13u
xp6 sb6 a6 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn7 sb7 a7 vss vss sg13_lv_nmos w=2u l=0.13u
xp7 sb7 a7 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn8 sb8 a8 vss vss sg13_lv_nmos w=2u l=0.13u
xp8 sb8 a8 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn9 sb9 a9 vss vss sg13_lv_nmos w=2u l=0.13u
xp9 sb9 a9 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn10 sb10 a10 vss vss sg13_lv_nmos w=2u l=0.13u
xp10 sb10 a10 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn11 sb11 a11 vss vss sg13_lv_nmos w=2u l=0.13u
xp11 sb11 a11 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn12 sb12 a12 vss vss sg13_lv_nmos w=2u l=0.13u
xp12 sb12 a12 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn13 sb13 a13 vss vss sg13_lv_nmos w=2u l=0.13u
xp13 sb13 a13 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn14 sb14 a14 vss vss sg13_lv_nmos w=2u l=0.13u
xp14 sb14 a14 vdd vdd sg13_lv_pmos w=5u l=0.13u

* integrator resets
* rst_int is low while the logic is in reset, rst high closes the switches
* across Ci1 and Ci2.
xrn rst rst_int vss vss sg13_lv_nmos w=1u l=0.13u
xrp rst rst_int vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xrbp rstb rst vdd vdd sg13_lv_pmos w=2.5u l=0.13u
.ends dacdrv
