* three fingers of one pair side, one with drain and source exchanged, and a wider one
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u
X1 s g d vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.4u
X2 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u
X3 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u
X4 d g s vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=6u l=0.4u
X5 d s cap_cmim w=7.2u l=7.2u
C0 d vss 1e-15
.ends pair
