# Run times of the whole modulator

A whole-modulator transient spends most of its time evaluating PSP devices, so its cost is the number of MOS devices times the Newton iterations a clock. The device evaluation of sg13_lv runs through OSDI, and `.option bypass` changes nothing there: a 200 ns cut at ss_hot took 10,816 iterations with bypass on and off. The first budget was 6 s a clock at every corner, so that a 280-clock run would take about 28 minutes. It is out of reach as an iteration count (last section), and CI is planned on the measured cost instead.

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

- Every whole-modulator bench runs trap at reltol 3e-3 with ngspice's own truncation tolerance.
- The corner loops (loop_dc, loop_mid, reset) used gear until the ckl edge of the clock generator was squared up, because trap stopped with 'timestep too small' at ss_hot where ckl drove the comparator-clock NOR with a slow edge (ckl, cq0 and cklb all mid-edge when the step collapsed, failure notes). Gear costs about 40% more iterations. In run U a 600 ns cut of loop_mid at ss_hot took 34,905 iterations with trap after that change, about 1,090 a clock, where a 430 ns cut of the reset bench at ss_hot with gear took 33,034, about 1,570 a clock.
- ngspice lowers trtol to 1 in any circuit with XSPICE 'A' devices, so the trtol=20 of the first cut never took effect. The control variable xtrtol overrides it. xtrtol 7 stopped with 'timestep too small' after the reset release at tt. xtrtol 3 is described in the next section. Neither is used.
- Run S found no cheaper setting that completes whole records. Damped trapezoidal steps (xmu 0.45) and gear with xtrtol 2 cost 21 to 30% fewer iterations than gear at the corners, and both stopped with 'timestep too small' within 1 us at three of the four corners.

## xtrtol 3 once more

xtrtol 3 was the one setting that cut the iterations a clock by more than a third, and it stopped at tt 2.7 ns after a rising clock edge. Runs Y1 to Y5 looked for the cause on cuts of loop_dc with the 12-clock hold, on the tree of commit 8947f65, each `signoff sim` of a study deck that writes out every accepted time point of clkd, the selects and the integrator outputs. The failure notes give the mechanism. In short, the loose truncation control lets the steps grow to 0.3 to 0.5 ns in the quiet stretch before clkd, the whole clkd edge falls inside one step, and the co-simulated logic is stepped into a step that the analog side then rejects.

| Run | Settings | Corner | Record | Points a clock, clocks 14 on | Step across the clkd edge | Iterations | Outcome |
|---|---|---|---|---|---|---|---|
| Y2 | trap, reltol 3e-3 | tt | 425 ns | 206 | 191 ps median, 220 ps at most | 23,059 | complete |
| Y1 | as Y2, xtrtol 3 | tt | 1 us | 121 | 372 ps median, 479 ps at most | 34,546 to the stop | stopped at 462.1 ns, 'XSPICE time is behind vtime' at every clock after the release |
| Y3 | as Y1, breakpoints every 40 ps from 1.6 to 3.6 ns after each rising edge | tt | 1 us | 286 | 16 ps | 64,245 | complete, no warning |
| Y4 | as Y3 | ff_hot | 1 us | 286 | 8 ps | 62,666 | complete, no warning |
| Y5 | as Y1, breakpoints every 0.2 ns from 1.6 to 3.8 ns | tt | 1 us | 164 | 95 ps median, 106 ps at most | 44,652 | complete, no warning |

Run Y5 needs about 18% fewer iterations a nanosecond of record than run Y2. The saving rests on a grid of breakpoints placed around the clkd edge of each corner, which is a bench workaround rather than a mend of the cause, and it would still have to pass the accuracy rule (the per-clock charge residuals of both integrators and the end-state-corrected mean against reltol 1e-4 over the first 16 clocks after the release) and complete whole loop_dc records at the four corners. That was not done, and the setting is not used. The selects moved about 3 ns after the rising edge even in run Y1, more than 4.5 ns before p2, so the late clock event never made the DAC late.

## Block benches

Each block bench now sets the tolerance that its own figures need. Every setting was checked once against reltol 1e-4 on the same deck, and the deck gives the difference in a comment. The CPU seconds are user time of one `signoff sim` run on a lightly loaded machine (runs B1 and B2 for the OTA, noise and tgate benches, runs K1, K2 and Q1 for the comparator and the settle bench). The settle and comparator benches first ran at looser settings, 52 to 65 s and about 62 s a run, and went back to reltol 1e-3 after stops at the ff_wcs_cold crossing (failure notes).

| Bench | Steps and tolerance | Against reltol 1e-4 | CPU s a run, before | After | CI runs |
|---|---|---|---|---|---|
| ota1 | gear, reltol 3e-3 (was gear, 1e-4) | gain within 0.06 dB, p1 margin within 0.03 deg, offset within 2.3 uV | 77 to 86 | 26 to 32 | 18 |
| ota2 | gear, reltol 3e-4 | lowest gain within 0.37 dB, margins within 0.01 deg | 37 to 49 | 27 to 30 | 8 |
| settle | trap, reltol 1e-3, 0.1 ns steps, from rest (as before); reltol 3e-3 with 0.5 ns steps stopped at a crossing | errors within 0.001% | 117 to 139 | about 140 with seven other runs beside it | 4 |
| noise | reltol 1e-3 | every figure the same to 10 digits | 5 to 7 | 5 to 6 | 4 |
| tgate | reltol 1e-3 | every figure the same | 1 to 1.5 | 1 to 1.5 | 4 |
| comparator | 25 decisions at gear, reltol 1e-3, the delay run at 3e-4 (was 14 decisions at 3e-3, 6 at 1e-3 and the delay run at 1e-4) | the same 25 decisions; delays within 1.6 ps | 61 to 72 | about 88 with four other runs beside it | 14 |

The old comparator bench measured 61 to 72 s a run here, where the CI tables below give 40 minutes for its 14 runs. Those tables sum the wall time of run folders under heavier load on an earlier machine, so the two do not compare one to one.

## Record lengths

| Bench | Clocks | Steps | Time a run in run J | minutes |
|---|---|---|---|---|
| loop_sine | 280 after the 100 ns ramp (24 dropped, 12 of them in reset, and 256 kept) | trap | 28.7 minutes | 90 |
| loop_dc | 280 after the ramp (the mean over clocks 24 to 279) | trap | 27.7 to 29.9 minutes a corner | 90 |
| loop_mid | 88 after the ramp (the mean over clocks 24 to 87) | trap | 9.1 to 9.8 minutes a corner | 40 |
| reset | two runs of 21 clocks after the ramp, released 12.4 and 12.75 clocks after it | trap | 4.8 to 4.9 minutes a corner | 20 |
| power | 40 wide and 28 narrow | trap | 7.8 minutes | default |

## The run-time budget

A whole-modulator clock costs about 1,070 Newton iterations of the 933 MOS devices. In run J the four loop_dc runs took 27.7 to 29.9 minutes each for 287 clock periods (the ramp included), 5.8 to 6.3 s a clock, with seven other runs beside them on this session's 8-core machine. The same iterations took 13 to 16 s a clock on the machines of the earlier runs, because an iteration cost 10 to 14 ms there and about 5 to 6 ms here. So the seconds a clock follow the machine, and the iterations a clock are what the circuit and the simulator set. Held as an iteration count (6 s at 10 ms an iteration, about 600 a clock), the budget is out of reach after the attempts recorded on this page (fewer devices, xtrtol 7, xtrtol 3 twice, damped trapezoidal steps, gear with xtrtol 2, KLU, weaker phase drivers and slower bridge edges), and the best figure is 5.8 s a clock in run J (tt and ss_hot), with ss_cold at 6.3 s. Counted in seconds on this machine, the budget is met at three corners and missed at ss_cold. The 544-clock record is a make target and was not run.

## CI

Run J is `.ci/run` in a clean clone of commit dabe36f on this session's 8-core machine (`nproc` 8), with an empty HOME and nothing else running. It took 34.0 minutes of wall time and 252 CPU-minutes (user time of the whole run) and ended SIGNOFF OPEN with every failure on the open list. The start and end minutes are counted from the start of .ci/run, and the minutes of each bench are summed from the start and end times of its run folders. With at most eight runs on eight cores they equal its CPU-minutes to within a few percent.

| Bench | Runs | Minutes summed | Start | End |
|---|---|---|---|---|
| loop_dc | 4 | 114.1 | 0.3 | 30.3 |
| loop_sine | 1 | 28.7 | 0.3 | 29.1 |
| loop_mid | 4 | 38.3 | 14.9 | 33.8 |
| reset | 4 | 19.5 | 28.0 | 33.9 |
| power | 1 | 7.8 | 5.9 | 13.7 |
| comparator | 14 | 21.8 | 8.4 | 29.3 |
| ota1 | 18 | 8.7 | 2.8 | 8.8 |
| settle | 4 | 9.0 | 0.4 | 4.8 |
| ota2 | 8 | 4.0 | 4.5 | 6.3 |
| noise, tgate, dwa_sim and the planted fault | 14 | under 1 | 0.3 | 34.0 |
| sum | | about 252 | | |

Run J2, the same on commit b10e136, whose reset deck runs its two releases in one loop, took 38.9 minutes and 290 CPU-minutes with every figure as in run J. The block benches (ota1, ota2, comparator, settle, noise and tgate) sum about 44 CPU-minutes, against about 190 in run F. Run G, the same CI on commit 9e85c5a with the lighter settle and comparator settings, took 34.4 minutes and 251 CPU-minutes, with 36 CPU-minutes of block benches. The whole-modulator runs take the rest. loop_dc and loop_sine start at minute 0, because the locked rows list them first. The other benches take the remaining three cores in the order of the rows, so loop_mid at ff_hot and the reset bench, which start last, end about 3.5 minutes after loop_dc.

A 2-core machine could not hold this CI. Its 252 CPU-minutes would need about 126 minutes on two cores, past CI's 120, and more again once the drawn core and the model bring their own benches.

Run F, the clean-clone run of commit 407a707 on an earlier machine, is kept below for comparison. It took 81 minutes of wall time and 497 CPU-minutes, with loop_dc stopped at its old 40-minute limit. For its first 32 minutes two to four loop_dc runs of run L shared the machine with it. Run E, on commit 766762c, is beside it.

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

## Drawn blocks

Magic gives one device a finger, which nearly doubled the cost of a clock of the whole modulator on the extracted int1, so the sign-off simulates netlists with the equal fingers merged (failure notes). The whole modulator runs on the int1 schematic for now, and only the ota1 bench and signoff/int1.toml's noise bench simulate drawn blocks. The cuts below are 425 ns of loop_dc at tt through a study configuration, one ngspice run each, two at a time, counted with `rusage all`.

| Run | int1 | Equations | Iterations | Analysis time | Matrix load |
|---|---|---|---|---|---|
| C1 | schematic | 3,727 | 23,044 | 129 s | 110 s |
| C2 | Magic's netlist, finger by finger | 5,375 | 23,087 | 230 s | 194 s |
| C3 | the same with equal fingers merged | 3,836 | 23,340 | 139 s | 116 s |

The ota1 bench ran 2.5 to 3 times slower on Magic's netlist of ota1 than on the schematic (70 to 101 s a run against 28 to 40 s, run O4), and the merged netlist takes it back near the schematic's cost. The two analog configurations, int1 and ota1, run beside sdm in `make check` on one core each. Their DRC takes 15 to 30 s alone and up to about 3 minutes beside the loop benches.

## Runs of this stage

| Run | What was run |
|---|---|
| E3 | `.ci/run` in a clean clone of commit 46cab0f, empty HOME, with the CMFB's capacitors at their new pitch: exit 0, SIGNOFF PASS on int1 and ota1, SIGNOFF OPEN on sdm with 17 of 23 spec items met and its figures equal to E2's, 58.7 minutes and 335 CPU-minutes; loop_dc ended at minute 40. The loop benches simulate the same circuits as in E2, and why they ran slower was not looked into |
| DR1, DR2 | the kit deck's M5.e steps in KLayout, as the deck has them and with the separation check transparent, on the int1 drawing of commit 4fb5e5c (DR1), and transparent with the M5.e values on Metal1 to Metal5 of the int1 and ota1 drawings of commit 8207430 (DR2) |
| DR3 | `signoff run signoff/int1.toml` on the tree of commit 8207430: SIGNOFF PASS, noise_narrow 29.6 uV, int1.area_um2 57,644 |
| E2 | `.ci/run` in a clean clone of commit 55a6eea, empty HOME, with the whole modulator back on the int1 schematic: exit 0, SIGNOFF PASS on int1 and ota1, SIGNOFF OPEN on sdm, 45.4 minutes and 260 CPU-minutes; loop_dc ended at minute 31.2, and the 18 ota1 runs on the merged extracted ota1 took 9.9 minutes of run time in all (8.7 on the schematic in run J) |
| E1 | `.ci/run` in a clean clone of commit 50ff344, empty HOME, with the whole modulator on the extracted int1: SIGNOFF FAIL on cm_loops and loop_mid (failure notes), 56.6 minutes and 328 CPU-minutes |
| M0, M1 | 700 ns cuts of loop_dc at tt printing the integrators' common modes, on the int1 schematic and on the extracted int1 |
| M2, M3 | 320 ns cuts of loop_mid at tt and ss_hot at plain trapezoidal steps, with xmu 0.45 and with gear steps, and loop_mid with xmu 0.45 at the four corners |
| V2 to V6 | M1 again on the extracted int1 without the wiring of one group of nets, with the kit's pre-layout device parameters, and without Magic's junction sizes |
| W0, W1 | 700 ns cuts of loop_dc at tt recording the integrator's nodes, on the schematic and on the extracted int1 |
| C1 to C3 | 425 ns cuts of loop_dc at tt on the int1 schematic, on Magic's netlist of the drawn int1 and on that netlist with its fingers merged, on the blocks and schematics of commit 729b3bb, C1 and C2 before that commit added the merge |
| N1, N2 | `signoff sim signoff/sdm.toml noise --corner tt` on Magic's netlist of int1 and on the merged one |
| L1, L2 | `signoff sim signoff/sdm.toml settle` at tt on Magic's netlist of int1, and at the four corners on the merged one |
| O1, O2 | `signoff sim signoff/sdm.toml ota1` at the four corners in both modes on Magic's netlist of ota1, and the same with `--schematic` |
| O3 | the ota1 bench with `--schematic --samples 10` at tt |
| O4 | the run decks of O1 and O2 again in plain ngspice under /usr/bin/time, two at a time |
| O5 | the run decks of O1 at reltol 1e-4 at tt in both modes and at ss_hot in wide mode |
| O6, O7 | `signoff run signoff/ota1.toml` on Magic's netlist and on the merged one, both SIGNOFF PASS with the planted layout fault caught |
| I1 | `signoff run signoff/int1.toml` on Magic's netlist, SIGNOFF PASS |
| CA1 to CA4 | `signoff extract` of the capacitor array alone from a study configuration, for each row order and pitch tried |
| G | `.ci/run` in a clean clone of commit 9e85c5a, empty HOME (settle and comparator at their lighter settings) |
| J | `.ci/run` in a clean clone of commit dabe36f, empty HOME |
| J2 | `.ci/run` in a clean clone of commit b10e136, empty HOME |
| Y1 to Y5 | study decks of loop_dc with xtrtol 3, with and without breakpoints, through `signoff sim` on commit 8947f65 |
| B1 | `signoff sim` of ota1, ota2, settle, noise and tgate at single corners on commit 8947f65 (the benches before this stage) |
| B2 | the same benches on commits 159d054 and 70149d5 (the lighter settings) |
| B3 | copies of those benches with one setting changed each, through study configurations |
| A1 | `signoff sim signoff/sdm.toml ota2` at the four corners in both modes with the adder's own x2 branch as the load |
| K1, K2 | `signoff sim` of the old comparator bench at tt with its ten samples, and at the other three corners, on commit 8947f65 |
| K3 | the old comparator deck in plain ngspice at tt with `rusage` after each analysis, and option trials on single decisions |
| K4 | the comparator's delay run alone at four corners and four tolerances |
| K5, K6 | the first and the final new comparator deck against the same deck at reltol 1e-4, at four corners and mismatch sample 4 |
| K7, K8 | `signoff sim` of the comparator bench of commit b45f929 (decisions at reltol 3e-3) at the four corners, and at tt with its ten samples |
| K9 | `signoff sim signoff/sdm.toml comparator` at the four corners with the decisions at reltol 1e-3, compared decision by decision with the reltol 1e-4 runs of K6 |
| Q1 | `signoff sim` of variants of the settle and comparator decks from a study configuration with the crossing corners, tt and ss_hot, and the settle bench against itself at reltol 1e-4 at tt and ss_hot |
| H | `signoff sim sweeps/crossings.toml` of the six block benches at the five crossings on the benches of commit dabe36f |
| S1 to S9 | cuts of the whole-modulator decks for the defined start and the common-mode settling (failure notes name each) |
| R1 | `signoff sim signoff/sdm.toml reset` at the four corners on commit e191c02 |
| R2 | the same command on the reset bench whose two releases run in one loop, after run J; every figure as in run J |
| P1, P2 | `signoff sim signoff/sdm.toml power --corner tt` on commits 3951b9c (stopped) and eab3870 |
