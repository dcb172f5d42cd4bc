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

Every figure is on the transistor schematic, nothing is drawn or extracted yet, and the real-number model is not built yet. The runs are:

- Run C: `.ci/run` in a clean clone of commit 1f720bb, which ended SIGNOFF FAIL on two items. Its ota2 bench stopped on a stale bias port list, which commit 85870e6 mends, and reset_release missed at ss_cold and ss_hot, which now stands in signoff/pending.
- Run D: `signoff sim signoff/sdm.toml BENCH` on the sources of commit 1f720bb (loop_sine at tt, comparator and tgate at four corners) and of commit 85870e6 (ota2 at four corners).
- Run M: `signoff sim signoff/sdm.toml comparator` at four corners and for the ten mismatch samples at tt, on the comparator bench of commit 97fd047, which reads the trip points from one-decision runs and bisects the middle one.
- Run N: `signoff sim signoff/sdm.toml BENCH` on the sources of commit f41b331, which keeps a quarter of the bias bank on in narrow mode (power at tt, and settle, noise, ota1, ota2 and comparator at four corners).
- Run F: `.ci/run` in a clean clone of commit 407a707 with an empty HOME, which ended SIGNOFF OPEN with every failure on the open list.
- Run L: `signoff sim` of loop_dc at ss_cold and ff_hot on the circuit and benches of commit e722862, from a copy of signoff/sdm.toml whose only change lifts the bench's limit from 40 to 100 minutes. Each run took about 75 minutes with 8 to 12 other runs on the machine. Like run V, it predates the smaller booster compensation of ota2 in commit f41b331. The tt and ss_hot runs were stopped at 53 CPU-minutes to make room for CI.
- Run V: `signoff sim signoff/sdm.toml reset loop_mid` at four corners on the sources of commit e722862, which holds rst_n for 12 clocks of start-up, strengthens the first integrator's output short, squares up the ckl edge and runs the corner loops with trapezoidal steps.

The design targets are the margins that the schematic should keep before the first integrator is drawn. They are not rows.

| Figure | Limit | Target | Result | Worst corner | Margin to limit | Run |
|---|---|---|---|---|---|---|
| SNDR, -3 dBFS sine, wide mode, tt | >= 60 dB | | 63.7 dB (x1 and x2 peaks 0.119 V and 0.101 V), 72.5 dB in run D | tt only | 3.7 dB | F |
| Power, wide mode, tt | <= 4 mW | 3.2 mW | 2.96 mW | tt only | 1.04 mW | N |
| Power, narrow mode, tt | <= 1.2 mW | 0.96 mW | 0.94 mW | tt only | 0.26 mW | N |
| First integrator settling error at 7 ns, half-scale step | <= 1% | 0.7% | 0.27% | ss_hot | 0.73 | N |
| In-band noise, narrow mode, input referred (estimate) | <= 50 uV | 40 uV | 29.6 uV | ff_hot | 20.4 uV | N |
| ota1 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 53 dB | 57.7 dB | ss_hot, wide | 7.7 dB | N |
| ota2 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 53 dB | 57.3 dB | ss_hot, wide | 7.3 dB | N |
| ota1 phase margin, p1 and p2 networks, both modes | >= 60 deg | 65 deg | 73.1 deg | ff_hot, narrow | 13.1 deg | N |
| ota2 phase margin, p1 and p2 networks, both modes | >= 60 deg | 65 deg | 67.0 deg | ff_hot, narrow | 7.0 deg | N |
| Input path, fourteen unit switches in parallel, over the rail | <= 500 ohm | | 377 ohm | ss_cold | 123 ohm | D |
| Flash threshold scale | 0.9 to 1.1 | | 0.916 to 1.043, no wrong codes (read to within about 4.5%) | ss_hot | 0.016 | M, N |
| Comparator decision on a quarter level | 1 ns (goal) | | 0.95 ns | ss_cold | 0.05 ns | M, N |
| ota1 input offset, 10 samples at tt | stretch | | 0.77 mV rms | tt | | C |
| Comparator offset at the sum node, 10 samples at tt | stretch | 6.0 mV (a quarter level) | 7.3 mV sigma, 3.3 mV without one sample | tt | over the budget | M |
| Largest x1 or x2 after rst_n is released late in p1 or mid p2, 12 clocks after power-up | <= 0.4 V (own row) | | 0.28 V (settled states at the clock edges 0.25 V) | ss_hot | 0.12 V | V, F |
| Mean output error at 3/7 V DC over 64 clocks (own row dc_midlevel) | <= 0.02 FS | | 0.0022 FS at tt, 0.0000 FS at the other corners | tt | 0.018 FS | F |
| DWA bench failures, reset unknowns | 0, 0 | | 0, 0 | RTL | | C |
| Mean output error at half-scale DC, integrator common mode | <= 0.02 FS, <= 25 mV | | 0.0006 FS (ss_cold) and 13.1 mV (ff_hot), outside CI at two corners, times out in CI | ss_cold, ff_hot | 0.019 FS, 11.9 mV | L |
| Wide-mode peak SNDR, narrow-mode dynamic range | >= 62 dB, >= 76 dB | | not measured | | model, not built | |

A level is 23.9 mV at the comparators, so the plan's budget of a quarter level is 6.0 mV. The comparator sigma of 7.3 mV is over that budget. Nine samples lie within 6.5 mV, and the first trips at 18.4 mV. That offset is real: about 10 mV of it comes from the latch, which the preamplifier (gain about 1.0) does not reduce, and 8.5 mV from the input pairs. The earlier bench read that sample as 29.6 mV, because its trip point lay past the end of the fine ramp. The threshold scale is read from 14 decisions 1.27 levels apart, which leaves the figure within about 4.5% of the true scale. A 60-decision sweep at ss_hot reads 0.951 where the bench reads 0.916, so the row has more margin than it shows. The ota1 offset is the rms of the ten samples' offsets. Run C printed them without their sign, so the row's own sigma of that run (0.44 mV) describes the spread of their magnitudes, and the bench now keeps the sign.

The -3 dBFS sine read 63.7 dB in run F and 72.5 dB in run D, and these are one result. A 256-clock record leaves about four noise bins in band, mostly at the band edge. On the exact stimulus of loop_sine (280 clocks, the tone in bin 3, 24 clocks dropped, Hann window) the ideal loop reads 61.3 to 79.5 dB, with a median of 68.8 dB and a tenth percentile of 65.0 dB, over 200 draws of a 1% offset and small start states (equation runs of the design review, R31). A swing of 9 dB between two commits is therefore no finding, and a real loss of a few dB can hide in it too. The sine row shows that the whole circuit converts on transistors. The SNDR itself rests on the model, which will run the same input from the same state beside the transistor record, code for code. If the row ever misses on scatter alone, the answer is a longer record (`make loop-long`, 544 clocks, not run yet) or a steadier estimator, never a lower limit.

rst_n must be held low for 12 clocks after the supplies reach their level. The bias lines take about six clocks after the supply ramp, and the common-mode loops must pull the integrator outputs down from the rail before the first code is taken. A release after only four clocks swung x1 to 0.53 V at ss_cold, and the failure notes give the six attempts that led to the hold and to the stronger output short of the first integrator. The common mode itself settles later. vcmo and both integrators' output common modes come within 10 mV of their final levels 18 clocks after the supply ramp at tt and 24 clocks at ss_hot, because the bias divider charges its decoupling with a time constant of about 100 ns, and the datasheet gives the figures. Faster settling would need that divider at about twice its current, more than the narrow-mode target leaves.

Narrow mode keeps 2.5 of the bias bank's ten units on, where three units drew 1.08 mW (run C). The OTAs then run on a quarter of their wide-mode current, and ota2's boosters became too slow for its main loop at the slow corners, so their compensation capacitors were made smaller (the failure notes give the attempt). ota2's lowest phase margin fell from 72.0 to 67.0 deg (ff_hot, narrow mode). The corner crossings in doc/crossings.md were run before this change.

The block benches were also run at five corner crossings outside CI (doc/crossings.md). Every row holds there. ota1_gain first missed with ff devices on the 1.14 V supply, because the ota1 bench started its common-mode loop too far from its settled level, and both OTA benches now start it from the bias. Every open item is listed in signoff/pending with its reason, and doc/runtime.md gives the run times.

## Commands

The main job, the whole modulator on transistors converting a -3 dBFS sine at the typical corner, and its SNDR:

```
make && signoff sim signoff/sdm.toml loop_sine --corner tt
```

The tests, which build everything, run the Python tests and run `signoff run` on every configuration in signoff/:

```
make check
```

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
| rtl/ | DWA pointer logic and its d_cosim wrapper |
| benches/ | ngspice decks that signoff runs |
| python/ | SNDR and whole-modulator measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | Python tests, the DWA testbenches, the cosim smoke test and the planted faults |
| doc/ | design review, failures, run times, corner crossings and the datasheet |
| sweeps/ | configurations run by make targets outside CI: the long record and the corner crossings |
