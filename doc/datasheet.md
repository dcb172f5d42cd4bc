# Datasheet

The modulator converts a differential baseband input into a 16-level thermometer code at the clock rate. It has two modes that share one set of capacitors and differ only in clock rate and OTA bias.

## Conditions

Unless a row says otherwise, figures are for vdd = 1.2 V, vref = 1.0 V, ibias = 20 uA, 27 C, typical process, a 100 ohm source on each input and 10 fF on each digital output. Corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C), with resistors and capacitors at their worst case at the slow corners and best case at the fast one.

## Modes

| Parameter | Wide mode | Narrow mode |
|---|---|---|
| mode pin | low | high |
| Clock | 64 MHz | 25.6 MHz |
| Signal band | 2 MHz | 200 kHz |
| Oversampling ratio | 16 | 64 |
| OTA currents (ota1, ota2) | 1.52 mA, 0.32 mA | 0.38 mA, 0.08 mA |

Narrow mode keeps a quarter of the bias bank on. Its OTA currents were read from a narrow-mode run of the whole modulator at tt with the bias of commit f41b331 and a separate supply for each block.

## Parameters

Each figure names where it comes from: the transistor schematic, the extracted layout of the first integrator or its OTA, or the model (not built yet), and the run that made it. Run J is `.ci/run` in a clean clone of commit dabe36f, which runs every bench below at every corner that its row names. Run E1 is the same on commit 50ff344, where the ota1 bench ran on the extracted ota1 and signoff/int1.toml ran the noise bench on the extracted int1. Typical values are at tt, wide mode where the mode is not fixed.

| Parameter | Min | Typ | Max | Limit | Source and run |
|---|---|---|---|---|---|
| Power, wide mode | | 2.96 mW | | <= 4.0 mW | schematic, run J, tt |
| Power, narrow mode | | 0.94 mW | | <= 1.2 mW | schematic, run J, tt |
| SNDR, -3 dBFS sine at 750 kHz, wide mode, 256-clock record | | 70.5 dB | | >= 60 dB | transistors with the DWA in d_cosim, run J, tt (the record's scatter is several dB, README) |
| Peak SNDR, wide mode, 2 MHz | | | | >= 62 dB | model, not built yet |
| Dynamic range, narrow mode, 200 kHz | | | | >= 76 dB | model, not built yet |
| Input-referred noise, narrow mode, 200 kHz (estimate) | 23.4 uV | 26.3 uV | 29.6 uV | <= 50 uV | extracted int1, run E1, all corners |
| First integrator error 7 ns after a half-scale step, wide mode | 0.09% | 0.13% | 0.32% | <= 1% | schematic, run J, all corners (0.27% at worst on the extracted int1, run L2) |
| ota1 DC gain, lowest over +-0.4 V output, both modes | 57.5 dB | 59.5 dB | 63.5 dB | >= 50 dB | extracted ota1, run E1, all corners |
| ota2 DC gain, lowest over +-0.4 V output, both modes | 55.7 dB | 61.7 dB | 64.1 dB | >= 50 dB | schematic, run J, all corners |
| ota1 phase margin, p1 and p2 networks, both modes | 69.0 deg | 71.6 deg | 83.4 deg | >= 60 deg | extracted ota1, run E1, all corners |
| ota2 phase margin, p1 and p2 networks, both modes | 67.0 deg | 72.5 deg | 88.0 deg | >= 60 deg | schematic, run J, all corners |
| ota1 input offset, untrimmed, sigma of 10 samples | | 0.64 mV | | reported | extracted ota1, run E1, tt |
| Input path (fourteen unit switches) over 0 to vdd | 121 ohm | 180 ohm | 377 ohm | <= 500 ohm | schematic, run J, all corners |
| Flash threshold scale, read to within 0.82% | 0.941 | 0.990 | 1.039 | 0.9 to 1.1 | schematic, run J, all corners |
| Comparator decision time on a quarter level | 0.40 ns | 0.59 ns | 0.95 ns | | schematic, run J, all corners |
| Comparator offset at the sum node, sigma of 10 samples | | 7.2 mV | | reported | schematic, run J, tt |
| Mean output error at half-scale DC, 256 clocks | 0.0000 FS | 0.0000 FS | 0.00056 FS | <= 0.02 FS | transistors, run J, all corners |
| Integrator output common mode against its target | 3.8 mV | 4.2 mV | 13.2 mV | <= 25 mV | transistors, run J, all corners |
| Mean output error at 3/7 V DC, 64 clocks | 0.0000 FS | 0.0000 FS | 0.0000 FS | <= 0.02 FS (project row) | transistors, run J, all corners |
| Largest x1 or x2 after rst_n is released 12 clocks after power-up | 0.13 V | 0.14 V | 0.28 V | <= 0.4 V (project row) | transistors, run J, all corners |

## Loop

The loop is the feed-forward second-order form with delaying integrators, x1[n+1] = x1[n] + (14/15) u[n] - v[n], x2[n+1] = x2[n] + x1[n], and v[n] the 16-level quantization of u[n] + 2 x1[n] + x2[n], all in units of the DAC's full scale (vref differential). Its noise transfer function is (1 - z^-1)^2. The unit capacitor Cu is a 7.2 um square cap_cmim of about 79 fF.

| Capacitor | Units each side |
|---|---|
| DAC | 15 x 1 Cu |
| input sampling, on DAC units 0 to 13 | 14 Cu |
| Ci1 | 15 Cu |
| Cs2, Ci2 | 2 Cu each |
| adder u, x1, x2 | 2, 4, 2 Cu |

## Timing

The clock generator makes non-overlapping phases from the input clock. p1 (clock high) samples the input on DAC units 0 to 13 and x1 on Cs2, with unit 14's plates shorted. p2 (clock low) integrates and drives every DAC unit to vref or vss by its select. At each rising clock edge the 15 comparators decide on the adder's sum node. clkd, about 2.4 ns after the edge at tt, registers the code in the DWA, and p1r, which starts after clkd, resets the adder and precharges the comparators. The thermometer output t is the registered code, so it always equals what the DAC used.

## Reset

While rst_n is low the pointer logic clears its outputs and both integrators are held empty, with the summing nodes tied to their p2 level and the two outputs of each OTA tied to each other. The logic registers rst_n on clkd and returns it as rst_int, which releases the integrators at the edge that registers the first code. rst_n may be released at any point of the clock.

After power-up rst_n must stay low for at least 12 clocks once the supplies have reached their level. The bias lines take about six clocks after the supply ramp, and the integrators must not take their first code before both common-mode loops have pulled the outputs down from the rail. A release after only four clocks swung x1 to 0.53 V at ss_cold.

The common mode is still settling at the 12-clock release, because the divider that makes vcmo, vcmi1 and vcmi2 charges its decoupling with a time constant of about 100 ns. The loop converts normally meanwhile, with the integrator outputs' common mode a little high.

| Corner | vcmo above its final level at the release | Output common modes above theirs | vcmo and both output common modes within 10 mV |
|---|---|---|---|
| tt | 19 mV | 28 mV | 18 clocks after the supply ramp (281 ns at 64 MHz) |
| ss_cold | 37 mV | 59 mV | 23 clocks (359 ns) |
| ss_hot | 40 mV | 72 mV | 24 clocks (375 ns) |

These are schematic figures from 800 ns cuts of loop_dc (run S3, failure notes). Released 12 clocks after a 100 ns ramp, late in p1 or in the middle of p2, x1 and x2 stay within 0.28 V at every corner (run J).
