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
| others (bias, clkgen, adder) | 164 | 168 | two inverters that square up ckl |
| whole modulator | 1,251 | 933 | |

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

## Second study of the integration settings

Run S took the same 425 ns cut of loop_dc (half-scale DC, release at clock 4) on the tree of commit 32c8da0, one ngspice run a setting, with six to eleven other runs on the machine. The counts are from `rusage all`. Accepted points are counted over clocks 8 to 20, the iterations over the whole cut. The deviations are the largest over the first 16 clocks after the release, sampled 0.1 ns before each falling edge of p2, against trapezoidal steps at reltol 1e-4 (plain at tt, xmu 0.45 at ff_hot).

| Settings | Corner | Accepted points a clock | Rejected | Iterations a point | Iterations of the cut | Codes | x1 | x2 |
|---|---|---|---|---|---|---|---|---|
| trap, reltol 3e-3 | tt | 204 | 26% | 3.96 | 23,417 | same | 0.3 mV | 4.0 mV |
| trap, xmu 0.45 | tt | 203 | 25% | 4.07 | 23,858 | same | 0.3 mV | 3.5 mV |
| trap, xmu 0.45 | ss_hot | 197 | 25% | 4.13 | 23,262 | no reference | | |
| trap, xmu 0.45 | ff_hot | 199 | 26% | 4.12 | 23,935 | one decision differs, clock 12 | 0.2 mV | 2.1 mV |
| trap, xmu 0.4 | ss_hot | stopped at 229.6 ns | | | | | | |
| trap, xtrtol 2 | tt | 149 | 23% | 4.20 | 17,709 | one decision differs, clock 6 | 1.0 mV | 12.1 mV |
| trap, chgtol 1e-13 | tt | stopped at 119.1 ns | | | | | | |
| trap, abstol 1e-9 | tt | 204 | 26% | 3.86 | 22,734 | | | |
| trap, itl4 5 or 30 | tt | 204 | 26% | 3.96 | 23,417 | | | |
| gear, reltol 3e-3 | tt | 301 | 29% | 3.77 | 33,729 | same | 0.1 mV | 1.4 mV |
| gear, reltol 3e-3 | ff_hot | 301 | 28% | 3.74 | 33,084 | one decision differs, clock 12 | 1.1 mV | 8.5 mV |
| gear, xtrtol 2 | tt | 227 | 27% | 4.01 | 26,536 | same | 0.04 mV | 0.7 mV |
| gear, xtrtol 2 | ss_hot | 217 | 27% | 4.07 | 25,887 | no reference | | |
| gear, xtrtol 2 | ff_hot | 223 | 27% | 4.04 | 26,167 | one decision differs, clock 12 | 0.5 mV | 7.2 mV |
| gear, xtrtol 4 | tt | 162 | 23% | 4.27 | 19,435 | same | 0.2 mV | 1.3 mV |
| gear, xtrtol 4 | ff_hot | 164 | 25% | 4.24 | 20,131 | decisions differ from clock 1 | 1.2 mV | 11.2 mV |
| trap, reltol 1e-4 (reference) | tt | 729 | 29% | 3.43 | 73,478 | | | |
| trap, xmu 0.45, reltol 1e-4 (reference) | ff_hot | 705 | 28% | 3.44 | 70,592 | | | |
| gear, reltol 1e-4 (second reference) | ff_hot | 962 | 28% | 3.25 | 90,390 | | | |

The iteration limit of a time point (itl4) changed nothing, so the rejected quarter of the points are rejections on truncation error and not on Newton failures. abstol moved the iterations by 3%, and newtrunc changed nothing. The load time of an iteration ranged from 12.3 to 19.9 ms over these runs with the machine's load, so the seconds of a clock carry that spread too.

Gear steps at ff_hot drift from the trapezoidal reference by about 0.5 mV of x2 a clock at every setting, and already by up to 0.7 mV of x1 while the integrators are still held in reset. Part of that is the difference between the two methods rather than an error of the loose settings. A gear reference at reltol 1e-4 at ff_hot differs from the trapezoidal reference by 3.0 mV of x2 after 16 clocks, with one decision apart, so the 2 mV check sits at the edge of what two reltol 1e-4 runs agree on. Against the gear reference, gear at reltol 3e-3 reads 0.4 mV of x1 and 5.5 mV of x2 with one decision apart, gear with xtrtol 2 reads 0.4 and 4.1 mV with the same codes, and damped trapezoidal steps read 0.2 and 1.0 mV with the same codes. At tt every gear setting stays within 1.4 mV of the trapezoidal reference.

The settings that cost less than gear at reltol 3e-3 all stopped with 'timestep too small' on longer records. Damped trapezoidal steps (xmu 0.45) stopped in loop_dc at tt at 978 ns, at ss_hot at 667 ns and at ff_hot at 869 ns, and in loop_mid at ss_hot at 214 ns and at ff_hot at 994 ns. Gear with xtrtol 2 stopped in loop_mid at ss_cold at 104 ns and at ss_hot at 417 ns. Every stop falls 3.2 to 4.7 ns after a rising clock edge, where the delayed edge ckl of the clock generator turns the comparator clock off and the DAC selects have just moved (failure notes). None of these settings is used.

## Where the time points fall

Run T took the same 425 ns cut of loop_dc at tt with gear steps at reltol 3e-3, on the tree of commit c43a6f4, alone on the machine and with every node voltage saved. It took 454 s for 6,402 accepted and 2,554 rejected points and 33,729 iterations. Over clocks 8 to 19 a clock held 298 accepted points, spread as follows.

| Time after the rising clock edge | Accepted points | What moves |
|---|---|---|
| 0 to 1.25 ns | 84 | comparator clock and regeneration, p2e and p2 falling, p1e and p1 rising |
| 2.25 to 3.0 ns | 30 | clkd, the selects and the stack nodes of the DAC units |
| 3.5 to 4.0 ns | 33 | comparator precharge, start of p1r |
| 7.75 to 9.0 ns | 80 | falling clock edge, p1e and p1 falling, p2e and p2 rising |
| 9.0 to 11.5 ns | 32 | falling edges of the clkd and ckl delay chain |
| rest of the clock, about 9 ns | 40 | nothing fast, steps at their 0.5 ns ceiling (the print step of the run) |

Inside the busy parts the steps stay between 7 and 20 ps for up to a nanosecond at a time. Taking at each step the node with the largest curvature, the clock generator's own nodes (p1eb, p2eb, the non-overlap NOR gates and the gates of the phase drivers) lead in every busy part, ahead of the comparator tails and inner nodes. The phase edges take 35 to 65 ps (10 to 90%) on p1e, p1eb, p2eb and clkq. A `perf` profile of a 160 ns cut put 54% of the CPU time in the PSP model's evaluation code, 15% in the maths library that it calls and 26% in ngspice itself.

So the points a clock are set by how many separate edges the clock generator spreads over a clock and how sharp they are. The next cut in run time lies there: phase edges only as fast as the switches need, and the falling edges of the delay chain moved into the falling-edge cluster, where they would add few points of their own. Neither has been tried.

## Choices

- Every whole-modulator bench runs trap at reltol 3e-3.
- The corner loops (loop_dc, loop_mid, reset) used gear until the ckl edge of the clock generator was squared up, because trap stopped with 'timestep too small' at ss_hot where ckl drove the comparator-clock NOR with a slow edge (ckl, cq0 and cklb all mid-edge when the step collapsed, failure notes). Gear costs about 40% more iterations. In run U a 600 ns cut of loop_mid at ss_hot took 34,905 iterations with trap after that change, about 1,090 a clock, where a 430 ns cut of the reset bench at ss_hot with gear took 33,034, about 1,570 a clock. Run V, `signoff sim` of loop_mid and reset at the four corners on the tree that squares ckl up, completed every record with trap.
- ngspice lowers trtol to 1 in any circuit with XSPICE 'A' devices, so the trtol=20 of the first cut never took effect. The control variable xtrtol overrides it. xtrtol 7 stopped with 'timestep too small' after the reset release at tt, and xtrtol 3 moved x2 too far (table above). Neither is used.
- Run S found no cheaper setting that completes whole records. Damped trapezoidal steps (xmu 0.45) and gear with xtrtol 2 cost 21 to 30% fewer iterations than gear at the corners, and both stopped with 'timestep too small' within 1 us at three of the four corners.

## Record lengths

| Bench | Clocks | Steps | Expected time | minutes |
|---|---|---|---|---|
| loop_sine | 280 (24 dropped, 256 kept) | trap | about 70 minutes | 110 |
| loop_dc | 280 (24 dropped, 256 averaged) | trap | about 75 minutes a corner in run L, with 8 to 12 other runs beside it | 40, so it times out and its rows stay open |
| loop_mid | 88 (24 dropped, 64 averaged) | trap | 24 minutes a corner in run V, with 6 to 9 other runs beside it | 40 |
| reset | two runs of 21 clocks, rst_n held for 12 clocks after the supply ramp | trap | 11 to 12 minutes a corner in run V | 20 |
| power | 40 wide and 28 narrow | trap | about 17 minutes | default |

The budget of 6 s a clock is not reached. The best figures are 14.6 s a clock with trap and 18.7 s with gear. The attempts are recorded above: fewer devices (load time an iteration down by about 30%), xtrtol 7 (stopped), xtrtol 3 (x2 off by 6.8 mV), and in run S damped trapezoidal steps and gear with xtrtol 2 (both stopped on longer records). The 544-clock record is a make target and was not run.

## CI

Run F, `.ci/run` in a clean clone of commit 407a707 on this 8-core machine with an empty HOME, took 81 minutes of wall time and 497 CPU-minutes (user time of the whole run) and ended SIGNOFF OPEN. For its first 32 minutes two to four loop_dc runs of run L shared the machine with it, so its block benches read longer than in run E. The minutes of each bench are summed from the start and end times of its run folders. Run E, on commit 766762c, is beside it.

| Bench | Runs | Minutes summed, run F | Minutes summed, run E |
|---|---|---|---|
| loop_dc | 4 | 160 (each stopped at its 40-minute limit) | 160 (the same) |
| ota1 | 18 | 90 | 66 |
| loop_mid | 4 | 82 (trap) | 119 (gear) |
| loop_sine | 1 | 69 | 65 |
| comparator | 14 | 42 | 40 |
| reset | 4 | 39 (trap, 21 clocks a case) | 44 (gear, 15 clocks a case) |
| settle | 4 | 33 | 24 |
| power | 1 | 23 | 17 |
| ota2 | 8 | 23 | 14 |
| noise, tgate, dwa_sim | 9 | about 2 | about 1 |
| sum | | about 560 | about 550 |

The sum is still more than twice the 200 CPU-minutes that a 2-core machine could hold within CI's two hours, so this CI fits only on the 8-core machine. The whole-modulator benches make up about 350 of the 560 minutes, and the 160 minutes of loop_dc buy no figure.
