# Run times of the whole modulator

The whole modulator is about 1,250 sg13_lv transistors, every one a PSP model, with the pointer logic in Verilator through d_cosim. All runs below are ngspice 45 on one thread at the typical corner, on this project's design machine.

## 32-clock timing run

The first whole-modulator run was 32 clocks at 64 MHz after a 100 ns supply ramp, with a -3 dBFS sine at the input (the loop_sine bench cut to 600 ns).

| Settings | Wall time | Time points | Newton iterations | Per clock |
|---|---|---|---|---|
| trap, bypass, reltol 1e-3 | 944 s | 14,808 | 55,993 | 24.6 s |

About 390 time points fall in each clock, most of them around the two clock edges, where the 15 comparators regenerate, the phases switch and the DAC moves its plates. One Newton iteration costs about 17 ms, about 13 us per transistor.

## Tolerance trials

The same deck was cut to 200 ns (6.4 clocks after the ramp) to compare settings. x1 and x2 are the integrator outputs at the end of each of the first six clocks.

| Settings | Wall time | Time points | Largest change of x1 and x2 against reltol 1e-3 |
|---|---|---|---|
| reltol 1e-3 | 153 s | 3,121 | reference |
| reltol 1e-3, itl4 40 | 159 s | 3,121 | none |
| reltol 2e-3, trtol 20 | 122 s | 2,269 | 0.6 mV |
| reltol 3e-3, trtol 20 | 106 s | 1,916 | 0.4 mV |
| reltol 5e-3, trtol 20 | stopped | | 'timestep too small' after 4 clocks |

The whole-modulator benches run at reltol 3e-3 and trtol 20, with device bypass and trapezoidal integration.

## Record lengths

| Bench | Clocks | Expected time | minutes |
|---|---|---|---|
| loop_sine | 280 (24 dropped, 256 kept) | 85 min measured on a loaded machine | 110 |
| loop_dc | 280 (24 dropped, 256 averaged) | about 95 min measured on a loaded machine | 60, so it times out and its rows stay open |
| loop_mid | 88 (24 dropped, 64 averaged) | about 20 min | 40 |

These miss the 20 minutes a bench that the plan set. The 544-clock record would take about 2.5 hours and is not run.
