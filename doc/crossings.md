# Corner crossings

The specification's corners tie each device corner to one supply and one passive corner. Slow devices run on the low supply with worst-case resistors and capacitors (ss_cold at -20 C, ss_hot at 85 C), fast devices on the high supply with best-case passives (ff_hot at 85 C), and tt at 1.2 V and 27 C. The crossings below take those pairings apart. They run once, outside CI, on the block benches only, because each whole-modulator bench takes 20 minutes to several hours a corner.

## Conditions

Every crossing keeps vref at 1.0 V and the 20 uA master current. The HBT corner follows the passives, and no HBT is used in the design. Passives that a crossing leaves typical are the kit's res_typ and cap_typ.

| Crossing | Devices | vdd | Temperature | Resistors and capacitors | What it adds |
|---|---|---|---|---|---|
| ss_cold_typ | ss | 1.14 V | -20 C | typical | The locked ss_cold apart from the passives, which are typical here so that the run adds a case the lock does not hold |
| ff_low | ff | 1.14 V | 85 C | bcs | Fast devices on the low supply. Only the supply moves from the locked ff_hot |
| ss_bcs_hot | ss | 1.14 V | 85 C | bcs | Slow devices with the smallest capacitors and resistors, hot and on the low supply where the devices are slowest. The small capacitors raise kT/C noise |
| ff_wcs_cold | ff | 1.26 V | -20 C | wcs | Fast devices with the largest capacitors on the high supply, cold |
| ff_wcs_hot | ff | 1.26 V | 85 C | wcs | As ff_wcs_cold, hot |

ss with best-case passives was run hot only. The cold case adds the comparator and both OTA benches again, about 40 CPU-minutes, and was left out of this first pass.

## Run

The crossings have their own configuration in sweeps/crossings.toml, of kind models like the sign-off configuration, with these five corners and the six block benches (tgate, ota1, ota2, comparator, settle, noise). It does not include the locked limits. It repeats the specification's block rows (noise_narrow, settle_wide, ota1_gain, ota2_gain, ota1_pm, ota2_pm) and the project's own rows on these benches (threshold_scale, input_switch) with their limits unchanged, so that the table of the run says met or missed. The two mismatch rows, offset_ota1 and offset_comparator, are left out, because ten samples of the comparator bench at five crossings would take most of a day. The figures with no row are given as printed, and the comparator delay is set against the design goal of the Results section of the project overview.

The run, called run X below, was `make crossings`, which is

```
signoff sim sweeps/crossings.toml tgate ota1 ota2 comparator settle noise -j 2 --out build/crossings
```

on the tree of commit 8d408e4, started at 09:59 UTC on 21 December 2026. It used two ngspice runs at a time, one thread each, beside about eight runs of other work on the same 8-core machine, and took 76 minutes of wall time. Its table is build/crossings/spec/table.md. make ends with an error, because signoff sim exits non-zero when a row is missed.

## Run H, on the benches of the corner work

The block benches changed after run X: each now runs at its own tolerance, the ota benches load their outputs with the adder's own branches, the settle bench starts from rest, and the comparator bench bisects its outer thresholds. Run H is

```
signoff sim sweeps/crossings.toml tgate ota1 ota2 comparator settle noise -j 5 --samples 0 --out build/crossings2
```

on the benches of commit dabe36f, with at most eight runs on the 8-core machine. It took 6 minutes of wall time and 29 CPU-minutes, and every row is met at every crossing. Two stops of the lighter settings came first, with ff devices at 1.26 V, -20 C and worst-case passives (ff_wcs_cold). The settle bench stopped at 147 ns and the comparator bench 2.3 ns after a clock edge, both with 'timestep too small', and both benches went back to reltol 1e-3 for the runs that stopped (failure notes). Wide mode comes first in each cell, then narrow mode, and the phase margins are those of the p1 and the p2 network.

| Figure | Limit | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| tgate ron_max_ohm, input path | <= 500 ohm | 377.5 | 147.7 | 280.1 | 118.9 | 121.5 |
| ota1 gain_db | >= 50 dB | 60.0, 63.7 | 57.4, 60.1 | 56.8, 59.6 | 61.8, 64.3 | 60.3, 61.5 |
| ota1 pm_deg, wide | >= 60 deg | 75.8, 84.9 | 75.0, 81.9 | 76.0, 83.6 | 74.2, 82.2 | 75.5, 83.2 |
| ota1 pm_deg, narrow | >= 60 deg | 73.5, 80.8 | 73.6, 80.3 | 74.2, 81.1 | 72.3, 79.9 | 74.1, 81.2 |
| ota2 gain_db | >= 50 dB | 62.4, 66.5 | 56.7, 59.0 | 57.6, 61.6 | 63.9, 65.5 | 59.7, 61.3 |
| ota2 pm_deg, wide | >= 60 deg | 73.9, 86.6 | 70.6, 79.9 | 72.9, 82.9 | 71.1, 80.8 | 72.8, 81.4 |
| ota2 pm_deg, narrow | >= 60 deg | 69.5, 79.3 | 67.5, 77.9 | 69.1, 78.8 | 67.1, 77.9 | 69.3, 79.1 |
| threshold_scale, read to 0.82% | 0.9 to 1.1 | 0.999 | 1.023 | 0.990 | 1.015 | 0.990 |
| wrong_codes | no row | 0 | 0 | 0 | 0 | 0 |
| comparator delay_ns | 1 ns (design goal) | 0.916 | 0.489 | 0.805 | 0.483 | 0.423 |
| settle error_pct, rising and falling | <= 1% | 0.061, 0.040 | 0.127, 0.079 | 0.160, 0.139 | 0.109, 0.038 | 0.235, 0.162 |
| noise_uvrms | <= 50 uV | 24.2 | 29.8 | 30.8 | 22.8 | 28.1 |

The locked corners of the same benches, in CI run J of the README, read at worst 377 ohm, 57.7 dB and 73.2 deg for ota1, 55.7 dB and 67.0 deg for ota2, a threshold scale of 0.941 to 1.039, 0.95 ns, 0.32% and 29.6 uV. ss_bcs_hot still gives the highest noise, 30.8 uV, and ota1's lowest gain, 56.8 dB. ss devices with best-case passives at -20 C were not run in this pass either.

## Figures of run X

All figures are on the transistor schematic, from run X. Wide mode is narrow = 0. The locked-corner column gives the worst figure over tt, ss_cold, ss_hot and ff_hot from the Results section of the project overview (runs C and D, whose circuits are the ones run here).

### tgate

The bench holds no passive, so ss_cold_typ gives the locked ss_cold figures again.

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| ron_max_ohm, input path | <= 500 ohm (input_switch) | 377 (ss_cold) | 377.5 | 147.6 | 280.1 | 118.9 | 121.4 |
| ron_int2_ohm | no row | | 1,879 | 801 | 1,459 | 646 | 664 |
| ron_dac_short_ohm | no row | | 11,064 | 4,055 | 7,987 | 3,263 | 3,325 |
| ron_reset_ohm | no row | | 2,415 | 1,005 | 1,852 | 810 | 832 |

### ota1

Each cell gives wide mode, then narrow mode. The phase margins are those of the p1 and the p2 network.

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| gain_db | >= 50 dB (ota1_gain) | 57.5 (ss_hot, wide) | 59.9, 63.0 | 43.2, 39.1, missed in run X; 57.2, 59.5 in run Z | 57.2, 59.7 | 61.5, 63.8 | 60.1, 61.1 |
| pm_deg, wide | >= 60 deg (ota1_pm) | | 75.8, 86.9 | 74.9, 82.5 | 75.9, 84.8 | 74.2, 83.1 | 75.4, 83.9 |
| pm_deg, narrow | >= 60 deg (ota1_pm) | 73.2 (ff_hot) | 73.8, 82.3 | 73.8, 80.6 | 74.4, 81.9 | 72.4, 80.3 | 74.1, 81.5 |
| gbw_mhz, p2 network | no row | | 210, 99 | 169, 80 | 168, 79 | 199, 96 | 162, 75 |

The offset that the bench prints without mismatch stays under 0.04 mV in magnitude at every crossing.

### ota2

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| gain_db | >= 50 dB (ota2_gain) | 58.4 (ss_hot, wide) | 62.5, 66.1 | 56.1, 58.6 (run Z: 56.4, 58.9) | 57.5, 61.1 | 63.9, 65.1 | 59.5, 61.1 |
| pm_deg, wide | >= 60 deg (ota2_pm) | | 78.8, 86.7 | 75.6, 79.8 | 78.0, 83.0 | 76.0, 80.8 | 77.3, 81.5 |
| pm_deg, narrow | >= 60 deg (ota2_pm) | 72.0 (ff_hot) | 75.3, 80.1 | 72.6, 77.7 | 74.4, 79.1 | 72.4, 77.8 | 74.0, 79.0 |
| gbw_mhz, p2 network | no row | | 188, 84 | 152, 66 | 152, 67 | 174, 79 | 142, 62 |

### comparator

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| threshold_scale | 0.9 to 1.1 (threshold_scale) | 0.916 (ss_hot) | 1.011 | 1.043 | 0.979 | 1.043 | 0.979 |
| wrong_codes | no row | 0 | 0 | 0 | 0 | 0 | 0 |
| delay_ns | 1 ns (design goal) | | 0.913 | 0.489 | 0.808 | 0.484 | 0.425 |
| offset_mv, no mismatch | no row | | -0.24 | 0.24 | -0.72 | -0.24 | 0.25 |
| comparator_ua, each comparator | no row | | 10.5 | 10.8 | 9.3 | 14.5 | 12.3 |

These figures are from run W, `signoff sim sweeps/crossings.toml comparator --samples 0 -j 2` on the tree of commit c43a6f4, with the reworked comparator bench that reads each trip point from its own one-decision runs. The locked worst threshold scale is that of the same bench in CI run E. Every crossing lies inside the range of the locked corners, and the comparator makes no wrong code anywhere.

### settle

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| error_pct, rising step | <= 1% (settle_wide) | 0.28 (ss_hot) | 0.064 | 0.124 | 0.159 | 0.158 | 0.247 |
| error_pct, falling step | <= 1% (settle_wide) | | 0.043 | 0.093 | 0.140 | 0.039 | 0.131 |

### noise

| Figure | Limit | Locked worst | ss_cold_typ | ff_low | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| noise_uvrms | <= 50 uV (noise_narrow) | 29.6 (ff_hot) | 24.2 | 29.8 | 30.8 | 22.8 | 28.1 |
| ota_uvrms | no row | | 19.0 | 23.2 | 24.4 | 17.8 | 22.4 |
| ktc_uvrms | no row | | 14.9 | 18.7 | 18.7 | 14.2 | 16.9 |

ss_bcs_hot gives the highest noise of any corner run so far, 30.8 uV, because the best-case capacitors raise kT/C and the hot slow OTA adds the most of its own. It keeps 19 uV of margin.

## Misses

Run X missed one row. ota1_gain read 43.2 dB in wide mode and 39.1 dB in narrow mode at ff_low, against at least 50 dB. Every other row is met at every crossing, and the comparator makes no wrong code anywhere. The miss came from the bench and is mended (below).

We believe the miss is the bench's and not the OTA's. The ota1 bench starts from an operating point whose DC paths hold the common-mode control node at a source of 0.07 - 3.6 (vdd - 1.14) - 0.2 narrow volts. That formula ties the control level to the supply, which is right where slow devices sit on the low supply and fast ones on the high supply, as at the locked corners. Fast devices on the low supply need a lower control level. At ff_low the transient therefore starts with the outputs' common mode 150 mV (wide) and 210 mV (narrow) under vcmo, the switched-capacitor loop pulls it back with a time constant of about 3.5 clocks, and the first step of the ramp is still 85 mV low. The low output then sits 50 mV above its fold node, its NMOS cascode is in triode, and that step reads 43 dB. The later steps read 57 to 60 dB.

Run Y shows it. It is three runs of ngspice, made on the same day after run X, on copies of run X's ota1 decks at ff_low with prints of each step added. The unchanged wide-mode deck reads 43.2 dB again. With only the start-up source of the control node moved (-0.228 V in wide mode, -0.479 V in narrow mode), so that the common mode starts at vcmo, the bench reads 57.6 dB in wide mode and 59.5 dB in narrow mode at ff_low. The ramp of the unchanged deck, taken at the end of each p2, is below.

| Step | x1, differential | Output common mode | Fold node under the low output | Incremental gain to the next step |
|---|---|---|---|---|
| 0 | -0.414 V | 0.460 V | 0.204 V | 43 dB |
| 1 | -0.311 V | 0.494 V | 0.198 V | 60 dB |
| 4 | -0.012 V | 0.522 V | 0.202 V | 59 dB |
| 8 | 0.385 V | 0.536 V | 0.202 V | outside +-0.4 V |

ota2's bench takes its control level from the same formula and starts 170 to 220 mV low at ff_low as well. It passes there, at 56.1 dB, the lowest gain of the crossings, and the share of start-up error in that reading was not measured. Both benches now take the control-node source from the bias itself, at 3 vbn - 2 vcmo, which puts the control node at vbn, where the CMFB holds it with the outputs at vcmo. Run Z is `signoff sim` of the ota1 and ota2 benches at the four locked corners and at ff_low on the tree of commit 1112444. At ff_low ota1 reads 57.2 dB wide and 59.5 dB narrow, and ota2 56.4 and 58.9 dB. At the locked corners the worst figures are as before: ota1 57.6 dB (ss_hot, wide) and 73.2 deg (ff_hot, narrow), ota2 58.4 dB (ss_hot, wide) and 72.0 deg (ff_hot, narrow). No circuit was changed.

## Not run

- The mismatch rows offset_ota1 and offset_comparator (ten samples each), for their cost.
- ss devices with best-case passives at -20 C.
- The whole-modulator benches (power, loop_sine, loop_dc, loop_mid, reset) and the pointer logic, which stay at the specification's corners.
