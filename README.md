# Dual-mode second-order delta-sigma modulator, IHP SG13G2

This IP is a second-order switched-capacitor delta-sigma modulator with a 4-bit flash quantizer, built at transistor level on the sg13_lv devices of IHP SG13G2 at 1.2 V. It digitises the I or Q baseband of a multi-mode cellular receiver. Wide mode clocks at 64 MHz and converts a 2 MHz band (OSR 16). Narrow mode clocks at 25.6 MHz and converts a 200 kHz band (OSR 64) with the OTA bias cut to about 0.3 of its wide-mode value. Full scale is 1.0 V peak differential around a 0.6 V common mode.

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

Figures come from two sets of runs, all on the transistor schematic (nothing is drawn or extracted yet, and the real-number model is not built yet):

- Run A: `signoff run signoff/sdm.toml` on commit f35e7fb in a clean clone, stopped after the block benches had finished (the whole-modulator runs of that commit were not used).
- Run B: `signoff sim signoff/sdm.toml BENCH --corner CORNER` on the tree of the commit that adds this table.

| Figure | Limit | Result | Worst corner | Source | Run |
|---|---|---|---|---|---|
| SNDR, -3 dBFS sine, wide mode, tt | >= 60 dB | 65.7 dB (x1 and x2 peaks 0.12 V and 0.18 V) | tt only | transistors | B* |
| Power, wide mode, tt | <= 4 mW | 2.90 mW | tt only | transistors | B |
| Power, narrow mode, tt | <= 1.2 mW | 1.08 mW | tt only | transistors | B |
| First integrator settling error at 7 ns, half-scale step | <= 1% | 0.84% | ss_hot | schematic | B |
| In-band noise, narrow mode, input referred (estimate) | <= 50 uV | 48.8 uV | ss_hot | schematic | A (B at ss_hot) |
| ota1 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 50.9 dB | ss_hot, wide | schematic | A |
| ota2 lowest DC gain over +-0.4 V, both modes | >= 50 dB | 51.9 dB | ss_hot, wide | schematic | A |
| ota1 phase margin, p1 and p2 networks | >= 60 deg | 73.1 deg | ff_hot, narrow | schematic | A |
| ota2 phase margin, p1 and p2 networks | >= 60 deg | 76.4 deg | ff_hot, narrow | schematic | A |
| ota1 input offset, sigma of 10 samples | stretch | 0.33 mV | tt | schematic | A |
| Input switch resistance over the rail | <= 500 ohm | 470 ohm | ss_cold | schematic | B |
| DWA bench failures, reset unknowns | 0, 0 | 0, 0 | RTL | Verilator, Icarus | B |
| Wide-mode peak SNDR, narrow-mode dynamic range | >= 62 dB, >= 76 dB | not measured | | model, not built | |
| Mean output error at half-scale DC, tt, ss_cold, ss_hot | <= 0.02 FS | 0.0011 FS | ss_hot | transistors | A* |
| Integrator output common mode against vcmo, same runs | <= 25 mV | 7.7 mV | ss_cold | transistors | A* |

B* is loop_sine run by `signoff sim` on commit aba621a, whose ladder taps were 14 mV apart where the ladder of this commit has 12.2 mV. It took 85 minutes on a loaded machine. A* marks the loop_dc runs of run A, which were left to finish after the signoff process was stopped (about 95 minutes each on a loaded machine), with loop_dc_post.py run on their records by hand. They used the comparator and ladder of commit f35e7fb. The run at ff_hot stopped at 150 ns with 'timestep too small', so the DC rows stay on the open list, and a 280-clock run takes longer than CI can hold. Every open item is listed in signoff/pending with its reason.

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
| rst_n | input | digital | low resets the DWA pointer and outputs and holds both integrators empty |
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
| doc/ | design review, failures and run times |
