# Run times of the whole modulator

A whole-modulator transient spends most of its time evaluating PSP devices, so its cost is the number of MOS devices times the Newton iterations a clock. The device evaluation of sg13_lv runs through OSDI, and `.option bypass` changes nothing there: a 200 ns cut at ss_hot took 10,816 iterations with bypass on and off. The budget is 6 s a clock at every corner, so that a 280-clock run takes about 28 minutes.

All figures below are ngspice 45 on one thread, on this project's 8-core design machine with six to ten other runs beside them, so the seconds carry about 20% of load noise. The iteration and point counts do not.

## Devices

Counted by expanding spice/*.spice from sdm (MOS only).

| Block | First cut | Now | Change |
|---|---|---|---|
| flash (15 comparators and their bias) | 675 | 379 | one instance a transistor, one bias and one clock inverter for all 15, NOR latch straight from the StrongARM outputs, no output buffer |
| dacdrv | 120 | 64 | thermometer outputs straight from the logic's bridges; select drivers and the reset buffer stay |
| int1 (DAC, ota1, switches) | 235 | 261 | fourteen input switch pairs on the DAC units, no separate input switches, reset devices |
| int2 | 57 | 61 | reset devices |
| others (bias, clkgen, adder) | 164 | 164 | |
| whole modulator | 1,251 | 929 | |

The load time a Newton iteration went from about 16 ms to about 11 ms, 12 us a device.

## Time points and iterations

Each figure is the steady part of a 425 ns run (clocks 8 to 19 after power-up, the integrators released by the logic at clock 4) at half-scale DC, on the tree of the commit that adds this page.

| Settings | Corner | Points a clock | Rejected | Iterations a point | Iterations a clock | Seconds a clock |
|---|---|---|---|---|---|---|
| trap, reltol 3e-3 (first cut, 1,251 devices) | tt | 165 | 25% | 3.96 | 873 | 16.7 |
| trap, reltol 3e-3 | tt | 204 | 26% | 3.95 | 1,094 | 14.7 |
| trap, reltol 3e-3 | ff_hot | 200 | 26% | 4.02 | 1,092 | 14.6 |
| trap, reltol 3e-3 | ss_hot | stopped | | | | 'timestep too small' at 151.5 ns in the clock generator |
| gear, reltol 3e-3 | tt | 299 | 29% | 3.76 | 1,577 | 19.1 |
| gear, reltol 3e-3 | ss_cold | 298 | 28% | 3.75 | 1,559 | 21.2 |
| gear, reltol 3e-3 | ss_hot | 289 | 27% | 3.79 | 1,511 | 18.7 |
| gear, reltol 3e-3 | ff_hot | 297 | 28% | 3.74 | 1,548 | 19.7 |
| trap, reltol 3e-3, xtrtol 3 | tt | 122 | 20% | 4.26 | 643 | 8.6 |
| trap, reltol 1e-4 (reference) | tt | 723 | 29% | 3.43 | 3,487 | 49.0 |

The first-cut row is from its own 360 ns run with the integrators overloaded after power-up, so its point count is lower than a settled loop's.

## Accuracy of the settings

Every setting was checked against the reltol 1e-4 run from the same state over the first 20 clocks after power-up (4 in reset, 16 converting), comparing the codes and x1 and x2 at the end of each p2.

| Settings | Corner | Codes | x1 | x2 |
|---|---|---|---|---|
| trap, reltol 3e-3 | tt | same for 15 clocks, one decision differs at clock 16 | 0.2 mV | 1.6 mV |
| trap, reltol 3e-3 | ff_hot | same | 0.2 mV | 1.9 mV |
| gear, reltol 3e-3 | tt | same for 15 clocks, as trap | 0.8 mV | 3.2 mV |
| gear, reltol 3e-3 | ff_hot | same | 0.4 mV | 3.2 mV |
| trap, reltol 3e-3, xtrtol 3 | tt | same for 15 clocks | 0.6 mV | 6.8 mV |

x2 drifts steadily from the reference, about 0.1 mV a clock with trap and 0.25 mV with gear, and the drift grows with the tolerance. An error that enters the second integrator is shaped by the first, so it does not move the mean output, but it misses the 2 mV check after about 8 clocks with gear.

## Choices

- loop_sine (tt only) and power (tt only) run trap at reltol 3e-3.
- loop_dc, loop_mid and reset run at every corner and use gear at reltol 3e-3, because trap stopped with 'timestep too small' at ss_hot in the clkq path of the clock generator (ckl, cq0 and cklb all mid-edge when the step collapsed). Gear costs about 40% more iterations.
- ngspice lowers trtol to 1 in any circuit with XSPICE 'A' devices, so the trtol=20 of the first cut never took effect. The control variable xtrtol overrides it. xtrtol 7 stopped with 'timestep too small' after the reset release at tt, and xtrtol 3 moved x2 too far (table above). Neither is used.

## Record lengths

| Bench | Clocks | Steps | Expected time | minutes |
|---|---|---|---|---|
| loop_sine | 280 (24 dropped, 256 kept) | trap | about 70 minutes | 110 |
| loop_dc | 280 (24 dropped, 256 averaged) | gear | about 90 minutes | 40, so it times out and its rows stay open |
| loop_mid | 88 (24 dropped, 64 averaged) | gear | about 30 minutes | 40 |
| reset | two runs of 21 clocks | gear | about 12 minutes | 20 |
| power | 40 wide and 28 narrow | trap | about 17 minutes | default |

The budget of 6 s a clock is not reached. The best figures are 14.6 s a clock with trap and 18.7 s with gear. Three attempts are recorded above: fewer devices (load time an iteration down by about 30%), xtrtol 7 (stopped) and xtrtol 3 (x2 off by 6.8 mV). The 544-clock record is a make target and was not run.

## CI

Run C, `.ci/run` in a clean clone of commit 1f720bb on this 8-core machine, took 89 minutes of wall time and 620 CPU-minutes (user time of the whole run). The minutes of each bench are summed from the start and end times of its run folders.

| Bench | Runs | Minutes summed |
|---|---|---|
| loop_dc | 4 | 160 (each stopped at its 40-minute limit) |
| comparator | 14 | 141 |
| loop_mid | 4 | 125 |
| ota1 | 18 | 73 |
| loop_sine | 1 | 72 |
| reset | 4 | 47 |
| settle | 4 | 25 |
| power | 1 | 20 |
| noise, tgate, dwa_sim, ota2 | 17 | about 2 (ota2 stopped at once on a stale port list) |
| sum | | about 665 |

The sum is more than three times the 200 CPU-minutes that a 2-core machine could hold within CI's two hours, so this CI fits only on the 8-core machine. ota2 adds about 15 minutes once its bench runs.
