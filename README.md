# Dual-mode second-order delta-sigma modulator, IHP SG13G2

This IP is a second-order switched-capacitor delta-sigma modulator with a 4-bit flash quantizer, built at transistor level on the sg13_lv devices of IHP SG13G2 at 1.2 V. It digitises the I or Q baseband of a multi-mode cellular receiver. Wide mode clocks at 64 MHz and converts a 2 MHz band (OSR 16). Narrow mode clocks at 25.6 MHz and converts a 200 kHz band (OSR 64) with the OTA bias cut to a quarter of its wide-mode value. Full scale is 1.0 V peak differential around a 0.6 V common mode.

The loop is the low-distortion feed-forward (CIFF) form, so both integrators carry mostly shaped quantization error and the input reaches the quantizer through a passive adder. The 15-unit cap_cmim feedback DAC, which also samples the input, is driven through data weighted averaging (DWA). A rotating pointer in SystemVerilog selects the units, so their mismatch is shaped out of band and every unit is used equally often. The pointer logic runs inside the ngspice transient through d_cosim and Verilator.

```
 inp/inn ──┬──► DAC units 0-13 (sample u in p1) ─┐              ┌──[Cs2 2 Cu]──┐
           │    DAC units 0-14 (±vref in p2)      ├─ int1 (ota1) ─┤              ├─ int2 (ota2) ── x2
           │                                      ┘  x1           │              │
           │                                                      └──────────────┘
           │  adder  u : x1 : x2 = 1 : 2 : 1  ──► flash (15 StrongARM, rppd ladder)
           │                                                    │ raw code
           └────────────── DAC ◄── dacdrv ◄── dwa (SV, d_cosim) ◄┘  ──► t[14:0], s[14:0]
 clk ─► clkgen (p1, p2, early and late phases, clkq, clkd)   ibias, mode ─► bias (mirror bank, vcmi1, vcmi2, vcmo)
 rst_n ─► dwa ─► rst_int ─► integrator resets
```

The input is sampled on the DAC's own units. In p1 the bottom plates of units 0 to 13 take the input and unit 14's plates are shorted, and in p2 every unit goes to vref or vss by its select. Only 15 Cu sit on each summing node, which keeps the noise referred to the input low and the first integrator fast. While rst_n is low the pointer logic holds its outputs at zero and both integrators are held empty. The logic registers rst_n on clkd and hands it back as rst_int, so the integrators are released at the edge that registers the first code, which the comparators decided with both integrators at zero.

## Results

The first integrator and its OTA are now drawn, and their own configurations sign them off on the extracted netlists (signoff/int1.toml and signoff/ota1.toml, both SIGNOFF PASS in run E1). Run E1 is `.ci/run` in a clean clone of commit 50ff344 on an 8-core machine with an empty HOME. In that commit the whole modulator also ran on the extracted int1, and it missed cm_loops (26.3 mV at ss_hot against 25 mV) and stopped twice in loop_mid, so the modulator's benches run on the int1 schematic with its estimated wire loads again, and the whole-modulator figures below are still those of run J (commit dabe36f). The circuits of those benches are the same as in run J. The failure notes give the cause as far as it was traced. Run E2, `.ci/run` in a clean clone of commit 55a6eea with an empty HOME, ended SIGNOFF PASS on int1 and ota1 and SIGNOFF OPEN on sdm, with 17 of 23 spec items met and every failure on the open list, in 45.4 minutes and 260 CPU-minutes. Its whole-modulator figures equal run J's to the printed digit. The ota1 rows come from the extracted ota1 and the noise row from the extracted int1 (run E1). Runs C, D and F are the clean-clone and single-bench runs of earlier stages (commits 1f720bb, 85870e6 and 407a707), named where a figure is compared with them.

The design targets are the margins that the schematic should keep before the first integrator is drawn. They are not rows.

| Figure | Limit | Target | Result | Worst corner | Margin to limit | Source, run |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS sine, wide mode, tt | >= 60 dB | | 70.5 dB (x1 and x2 peaks 0.119 V and 0.103 V) | tt only | 10.5 dB | schematic, J |
| Mean output error at half-scale DC over 256 clocks | <= 0.02 FS | | 0.00056 FS | ss_hot, ff_hot | 0.019 FS | schematic, J |
| Integrator output common mode against vcmo | <= 25 mV | | 13.2 mV | ff_hot | 11.8 mV | schematic, J |
| Mean output error at 3/7 V DC over 64 clocks (own row dc_midlevel) | <= 0.02 FS | | 0.0000 FS | every corner | 0.02 FS | schematic, J |
| Power, wide mode, tt | <= 4 mW | 3.2 mW | 2.96 mW | tt only | 1.04 mW | schematic, J |
| Power, narrow mode, tt | <= 1.2 mW | 0.96 mW | 0.94 mW | tt only | 0.26 mW | schematic, J |
| First integrator settling error at 7 ns, half-scale step | <= 1% | 0.7% | 0.32% (extracted: 0.27%) | ss_hot | 0.68 | schematic, J (extracted, L2) |
| In-band noise, narrow mode, input referred (estimate) | <= 50 uV | 40 uV | 29.6 uV | ff_hot | 20.4 uV | extracted int1, E1 (schematic 29.6 uV, J) |
| ota1 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 53 dB | 57.5 dB | ss_hot, wide | 7.5 dB | extracted ota1, E1 |
| ota2 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 53 dB | 55.7 dB | ss_cold, narrow | 5.7 dB | schematic, J |
| ota1 phase margin, p1 and p2 networks, both modes | >= 60 deg | 65 deg | 69.0 deg | tt, narrow | 9.0 deg | extracted ota1, E1 |
| ota2 phase margin, p1 and p2 networks, both modes | >= 60 deg | 65 deg | 67.0 deg | ff_hot, narrow | 7.0 deg | schematic, J |
| Input path, fourteen unit switches in parallel, over the rail | <= 500 ohm | | 377 ohm | ss_cold | 123 ohm | schematic, J |
| Flash threshold scale (read to within 0.82%), no wrong codes | 0.9 to 1.1 | | 0.941 to 1.039 | ss_hot | 0.041 | schematic, J |
| Comparator decision on a quarter level | 1 ns (goal) | | 0.95 ns | ss_cold | 0.05 ns | schematic, J |
| Largest x1 or x2 after rst_n is released late in p1 or mid p2, 12 clocks after power-up (own row) | <= 0.4 V | | 0.28 V (settled states at the clock edges 0.26 V) | ss_hot | 0.12 V | schematic, J |
| DWA bench failures, reset unknowns | 0, 0 | | 0, 0 | RTL | | RTL, J |
| ota1 input offset, 10 samples at tt | stretch | | 0.64 mV sigma | tt | | extracted ota1, E1 |
| Comparator offset at the sum node, 10 samples at tt | stretch | 6.0 mV (a quarter level) | 7.2 mV sigma | tt | over the budget | schematic, J |
| Wide-mode peak SNDR, narrow-mode dynamic range | >= 62 dB, >= 76 dB | | not measured | | model, not built | |

A level is 23.9 mV at the comparators, so the plan's budget of a quarter level is 6.0 mV, and the comparator sigma of 7.2 mV is over it. The ten samples of run J trip between -12.5 and +8.4 mV, and six of them lie within 6.5 mV. The preamplifier has a gain of only about 1.0, so it does not reduce the latch offset. In an earlier draw, a sample at 18.4 mV split into about 10 mV from the latch and 8.5 mV from the input pairs (failure notes). Mismatch sample 4 also puts comparators 0 and 1, and 13 and 14, out of order, which the bench counts as two wrong codes of that sample, and the ten samples read threshold scales of 0.941 to 1.064. The offset row judges only the middle comparator, so the outer comparators' spread has no sigma yet. The threshold scale is the mean spacing of the two outer thresholds, each bisected to a bracket of about 0.11 levels, which leaves the figure within 0.82% of the true scale. The ota1 offset is the sigma of the ten signed offsets, 0.81 mV on the schematic in run J.

The -3 dBFS sine read 70.5 dB in run J, 63.7 dB in run F and 72.5 dB in run D, and these are one result. A 256-clock record leaves about four noise bins in band, mostly at the band edge. On the exact stimulus of loop_sine (280 clocks, the tone in bin 3, 24 clocks dropped, Hann window) the ideal loop reads 61.3 to 79.5 dB, with a median of 68.8 dB and a tenth percentile of 65.0 dB, over 200 draws of a 1% offset and small start states (equation runs of the design review, R31). A swing of 9 dB between two commits is therefore no finding, and a real loss of a few dB can hide in it too. The sine row shows that the whole circuit converts on transistors. The SNDR itself rests on the model, which will run the same input from the same state beside the transistor record, code for code. If the row ever misses on scatter alone, the answer is a longer record (`make loop-long`, 544 clocks, not run yet) or a steadier estimator, never a lower limit.

rst_n must be held low for 12 clocks after the supplies reach their level. The bias lines take about six clocks after the supply ramp, and the common-mode loops must pull the integrator outputs down from the rail before the first code is taken. A release after only four clocks swung x1 to 0.53 V at ss_cold, and the failure notes give the six attempts that led to the hold and to the stronger output short of the first integrator. The common mode itself settles later. vcmo and both integrators' output common modes come within 10 mV of their final levels 18 clocks after the supply ramp at tt and 24 clocks at ss_hot, because the bias divider charges its decoupling with a time constant of about 100 ns, and the datasheet gives the figures. Faster settling would need that divider at about twice its current, more than the narrow-mode target leaves.

Narrow mode keeps 2.5 of the bias bank's ten units on, where three units drew 1.08 mW (run C). The OTAs then run on a quarter of their wide-mode current, and ota2's boosters became too slow for its main loop at the slow corners, so their compensation capacitors were made smaller (the failure notes give the attempt). ota2's lowest phase margin is 67.0 deg (ff_hot, narrow mode). The ota2 bench now loads x2 with the adder's own branch, which resets on p1r as in the modulator, and its lowest gain reads 55.7 dB from the states at the end of p2 at ss_cold in narrow mode, where the p1 states give 66.6 dB.

The block benches were also run at five corner crossings outside CI (doc/crossings.md). In run H, on the benches of this stage, every row holds there. The lighter settle and comparator settings first stopped with 'timestep too small' with ff devices on 1.26 V at -20 C and worst-case passives, so both benches went back to reltol 1e-3 for those runs. An earlier pass found ota1_gain missed with ff devices on the 1.14 V supply, because the ota1 bench started its common-mode loop too far from its settled level, and both OTA benches now start it from the bias.

Every open item is listed in signoff/pending with its reason, and doc/runtime.md gives the run times. Run J took 34 minutes of wall time and 252 CPU-minutes, which a 2-core machine could not hold within CI's two hours.

## Layout

The first integrator (int1) is drawn with klayout.db and the PDK's PCells by layout/int1.py, which `make` runs. It holds ota1, its CMFB, the top-plate and reset switches, Ci1 and the 15-unit DAC of both sides with its drivers and input switches, in 203.5 x 283.2 um (57,644 um², `signoff run signoff/int1.toml` in run DR3). ota1 alone is 100 x 124.7 um (12,468 um², run E3).

![int1 as drawn](doc/int1_layout.png)

The capacitor array sits in the middle, with the DAC driver row above it and ota1 below it, so the summing nodes run straight down a channel at the array's centre into the OTA's inputs. The integrator switches sit left of ota1 and the CMFB right of it. Each block is a short script of its own (layout/caps.py, dacrow.py, switches.py, cmfb.py and ota1.py), and int1.py joins them through channels of Metal3 tracks, with Metal2 rising from the row below and Metal4 dropping from the row above, so that no two drops can cross. Nets that several channels need (the supplies and the p1 and p2 clocks) meet on Metal4 trunks at the left edge. `klayout -zz -rd block=caps -r layout/int1.py` writes one block alone for its own DRC and LVS.

- The array holds the 30 Ci1 units and the 30 DAC units in 8 rows of 8, four of them dummies, inside a ring of dummies. Every row is split at the central channel, the P side on the left in the upper half and on the right in the lower half, so P and N are mirror images and share one centroid. The rows run Ci, DAC, DAC, Ci from each edge to the middle, so every DAC row lies between a Ci row and a DAC row of its own net.
- The input pair of ota1 is two rows of ABBA units with shorted dummies at the ends, in a well of its own on the tail node, because the schematic ties the pair's bodies to its sources. Every other pair is mirrored about the OTA's centre line.
- The DAC row repeats one slice of a unit's drivers and its two input switches fifteen times on continuous rails, so every unit sees the same drive and the same input path.

Magic extracts capacitance only. In its netlist of the layout of commit 55a6eea (`make layout`), the drawn int1 adds 146 fF of wiring to each summing node, against the 15 fF that the schematic estimated, and the two sides differ by 0.2 fF. Of that, about 83 fF is the gate wiring of ota1's input pair, and about 40 fF lies in the array (16 fF of it to the output beside Ci1). Only 15 fF of the total goes to ground. The top plates carry 57 fF each and the outputs 150 and 143 fF. signoff/int1.toml simulates the noise bench on this extracted int1, and the sdm configuration simulates the ota1 bench on the extracted ota1 alone. Both netlists have their parallel fingers merged (python/merge_fingers.py), which gives the same figures at about half the cost (failure notes). The whole modulator on the extracted int1 kept the integrator's output common mode 24 to 26 mV above its target at every corner, against 4 to 13 mV on the schematic, so it stays on the schematic until that is mended (signoff/pending).

## Commands

The main job, the whole modulator on transistors converting a -3 dBFS sine at the typical corner, and its SNDR:

```
make && signoff sim signoff/sdm.toml loop_sine --corner tt
```

The tests build everything, run the Python tests and then run `signoff run` on every configuration in signoff/, side by side with the machine's cores shared out between them (sdm takes all but one core for each other configuration):

```
make check
```

`make layout` draws int1 and ota1 into build/gds and writes their merged extracted netlists into build/extracted, and `make doc/int1_layout.png` redraws the picture above.

The project needs `signoff`, the sign-off command installed on the design machines. It judges every figure against the specification's limits over the corners. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Type | Range and function |
|---|---|---|---|
| vdd, vss | | power, ground | 1.14 to 1.26 V |
| vref | input | analog | DAC and ladder reference, 1.0 V, decoupled inside by 20 pF |
| ibias | input | analog | master bias current, 20 uA into the pin |
| clk | input | digital | 64 MHz (wide) or 25.6 MHz (narrow), 50% duty |
| mode | input | digital | low for wide mode, high for narrow mode |
| rst_n | input | digital | low resets the DWA pointer and outputs and holds both integrators empty, and must stay low for 12 clocks after power-up |
| inp, inn | input | analog | 0.6 V common mode, 1.0 V peak differential full scale |
| t0 to t14 | output | digital | thermometer code that the DAC used |
| s0 to s14 | output | digital | DAC unit selects |

## Files

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit per block |
| layout/ | the klayout.db scripts that draw int1 and its blocks, and the script that draws doc/int1_layout.png from the GDS |
| rtl/ | DWA pointer logic and its d_cosim wrapper |
| benches/ | ngspice decks that signoff runs |
| python/ | SNDR and whole-modulator measurements, and the finger merge of extracted netlists |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | Python tests, the DWA testbenches, the cosim smoke test and the planted faults |
| doc/ | design review, failures, run times, corner crossings and the datasheet |
| sweeps/ | configurations run by make targets outside CI: the long record and the corner crossings |
