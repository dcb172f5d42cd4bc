# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Wide single-finger switches conduct half as well as expected

The 20/40 um input transmission gate at L = 0.3 um measured 2.2 kohm worst case over the rail at ss_cold in the tgate bench, no better than a 5/10 um gate. The same widths split into 4 and 8 fingers gave 470 ohm. The fix is the ngn and ngp parameters of tgate, with fingers of about 5 um.

## Clock generator phases far too slow at first

The first clkgen used six inverters of L = 1 um for clkd and six more for the start of p1r, and two inverters in the non-overlap feedback. clkd came 3.4 ns after the clock, p1r started 6.8 ns after it (leaving 2 ns of reset at ss_hot) and the non-overlap was 0.95 ns at ss. The chains were cut to four and two long stages, the feedback now comes straight from the late phases, and the late-phase driver is a single stage. clkd is now 2.4 to 3.3 ns, p1r starts 3.8 to 5.3 ns after the clock and the non-overlap is 0.54 ns at tt and 0.78 ns at ss.

## vlnggen writes a hidden library for SystemVerilog sources

`ngspice vlnggen` names its library after the first `.v` argument, so with only `.sv` sources it wrote `.so` into the working folder. The Makefile runs it in build/vlnggen on a `dwa_cosim.v` link to the wrapper and moves the library into build/.

## Interpolated measures never equal an integer code

The cosim smoke test compared codes read back with `meas ... find ... at=` exactly, and 511 came back as 511.00000000000006. Codes are now compared to within half a step, and every result is preset to -1 so that a failed measure counts as an error.

## Hann window on a non-coherent tone

sndr.py read 34 dB on a non-coherent tone whose true SNDR was 60 dB, because of the Hann window's sidelobes. Hann with one leakage bin is kept for the coherent loop_sine record only, and the tests say so.

## Bubble generator made valid codes

The DWA bench's first bubble generator cleared the top one of a thermometer code, which gives a lower valid code rather than a bubble. It now sets a one above the edge or clears a zero below it.

## Folded cascode gain of 42 dB

The first ota1, a plain folded cascode, gave 42 dB at tt. The NMOS devices of this kit have an intrinsic gain of only 15 to 25, so the NMOS side sets the output resistance. The NMOS cascodes are now gain-boosted, each fold node held at vbnc (about 0.2 V) by a small amplifier, which brought the gain to 59 to 62 dB at tt.

## Slow boosters

The first boosters had 20 uA tails. They left a slow settling tail (about 2 ns at ss_hot) and cost 10 to 16 degrees at the p1 crossover, where the margin fell to 56 degrees at ss_cold. The tails went to 60 uA, the cascodes to 45/0.2 um and each cascode gate got 0.5 pF so that it stops following its source. The p1 margin is now 73 to 77 degrees.

## Flicker noise of ota1

A 30 um2 input pair gave about 22 uV of in-band flicker noise at the OTA input in narrow mode. A 160 um2 pair and 1 um sinks brought it to 12 uV, which is still 23 to 26 uV at the modulator input. It is not fixed. The noise row still passes at every corner run so far, with little margin at ff_hot.

## Operating point of the clocked OTA benches

With 1 Gohm from the summing nodes, the input pair's gate leakage (0.1 to 0.3 nA) moved the summing nodes by about 80 mV, so .op did not match the transient. The DC paths are 100 Mohm in the transient and 1 to 10 Mohm for .op, with their sources set from the settled transient.

## Gain at ss_hot in wide mode

The OTA alone gives 54 to 59 dB, but the clocked bench reads 50.9 dB at ss_hot in wide mode, because the switch RC leaves 0.1 to 1 mV on the summing nodes at the end of p2. It passes, with under 1 dB of margin. It is not fixed.

## vcmo pulled down at start-up

vcmo fell by about 0.1 V when the adder and CMFB capacitors were first reset. Its decoupling went from 2 pF to 4 pF.

## Second integrator's common mode drifted

With Cs2's bottom plates shorted to each other in p2, nothing held the summing nodes' common mode, since the second integrator has no DAC. It drifted 50 to 90 mV above vcmi within 14 clocks, and ota2 stops working above about 0.44 V of input common mode at ss_cold. The bottoms now go to vcmo in p2.

## Noise bench operating point

The first noise bench left the CMFB control node floating, so .op put both outputs at the rail and .noise did not converge. The control node is now held through 10 Mohm at vbn plus the output common-mode error, where the switched-capacitor loop holds it on average, and the summing nodes through 1 Mohm to vcmi and 10 Mohm across Ci.

## Whole-modulator run time

The first 32-clock run of the whole modulator took 944 s at tt (about 25 s a clock at reltol 1e-3), five times the plan's estimate. The time goes into about 1,250 PSP transistors at about 13 us an evaluation and about 390 time points a clock, most of them at the clock edges where 15 comparators regenerate and the DAC switches. Device bypass and trapezoidal integration came first, then reltol 2e-3 and trtol 20 for loop_sine (about 20% less) and 3e-3 for the DC runs (about 30% less). A tolerance of 5e-3 stopped with 'timestep too small'. loop_sine and loop_dc still run well over the 20 minutes that were planned, so their benches allow 90 minutes.

## First integrator settling at ss_hot

The settle bench read 2.4 to 2.6% at ss_hot against the 1% limit (0.4% at tt, 0.25% at ff_hot). The charge of Cs1 and the DAC, 29 Cu a side, passes through the p2e switch to the summing node, and its 8 um NMOS left about 190 ohm at ss_hot, a 0.43 ns time constant inside the loop. Widening it to 24 um in four fingers brought ss_hot to 0.84%.

## Settle bench operating point at ss_cold

The settle bench started from a DC operating point, which failed at ss_cold with 'timestep too small' on the vref node, so no figure came out. The supplies now ramp over the first 10 ns. The ramp added one p2 edge at power-up, which shifted the edge count of the measurement by a clock and read 99.9%, so each step's p2 edge is now found after a fixed time instead of by count. ss_cold then reads 0.16%.

## Whole-modulator run at ff_hot stopped

loop_dc at ff_hot stopped at 150 ns with 'timestep too small' at reltol 3e-3, while both integrators were still overloaded from power-up (x1p at the rail). The relaxed tolerance that saves a third of the run time is not safe at every corner. Not fixed: the tolerance that is safe everywhere makes the runs longer than CI can hold.

## Reset across Ci1 pumped common mode into vcmi

The first integrator reset was a switch across each Ci1. While it was closed the summing nodes followed the outputs to vcmo (about 0.57 V), and every p1 the top plates handed that level to vcmi. At tt vcmi rose from 0.41 to 0.49 V in three clocks, and after release the summing nodes needed about ten clocks to come back, still 50 mV high. The reset now ties each summing node to vcms (the lower vcmi tap, where the summing nodes sit in p2) and shorts the two outputs to each other. That empties Ci1 of differential charge and leaves its common-mode charge where it sits in operation. The second integrator got the same reset, with its own vcmi as the summing-node level.

## First reset variant looked dead

A reset that tied the summing nodes to a common level seemed unable to hold x1, and the settle bench read 14.3% at ss_hot with x1 at 0.56 to 1.04 V. The NMOS had its drain, gate and source in the wrong order. With the pins right it is the reset described above.

## ota1 bench released from reset

After the integrator reset was added, the ota1 bench's .ac operating point missed the transient by 0.19 to 0.24 V, because the common mode was still recovering from a reset one clock before the record. The bench now holds rst low and starts from its DC paths.

## Clocked ota2 gain was a settling artefact

At ss_hot in wide mode the first-cut ota2 read 52.6 dB in its clocked bench, against a static gain of 55.9 dB over +-0.4 V. The p2 loop (110 MHz crossover, about 1.4 ns) left about 0.8 mV on the summing nodes at the end of p2, and that residue changes with the output level, so it moved the p2 reading by several dB either way. A faster OTA read 65 to 71 dB, above its own static gain. With a clock twice as long the reading matched the static gain. The bench now also reads the settled states at the end of p1 and reports the lower of the two, and ota2 went to 187.5 uA with a 60 um input pair, which puts ss_hot at 58.4 dB.

## ota2 bench had drifted from int2

The ota2 bench shorted Cs2's bottom plates to each other in p2, where int2 ties them to vcmo, and its switches lacked int2's fingers. The bench and int2 now share one network subcircuit, and the same was done for ota1 and int1.

## Ratioed SR latch in the comparator

A six-device SR latch after the StrongARM gave 13 wrong codes and 1.07 ns at ss_cold, because the set device fought a keeper and the output rose through a 0.5 um PMOS. It was replaced by a NOR latch driven straight from the StrongARM outputs, with 1 um input NMOS and a weak qb stack, which decides in 0.96 ns at ss_cold.

## SR latches flipped at the precharge edge at ff_hot

With the NOR latch, the losing StrongARM output was pulled up through its latch PMOS while its inner node was still high when the comparator precharged, and the SR latch flipped. Long time steps made it worse. The inner-node precharge devices went from 0.5 to 2 um so that the inner nodes discharge before the outputs. It costs about 40 ps at ss_cold.

## Relaxed options in the comparator bench

The comparator bench cost 8 to 16 CPU-minutes a run at gear and reltol 1e-4. Reltol 1e-3 stopped with 'timestep too small' in the clock path at ss_cold and ss_hot, trtol 20 or a 1 ns step cap let one step span the precharge edge and flip SR latches at ff_hot, reltol 2e-3 moved the middle trip point by 14% of a level, and trapezoidal steps flipped latched comparators. The 14% was one step of the fine ramp, the resolution of that read-out. The bench was later rebuilt around a bisection and now sets its own tolerances (see the entries below).

## trtol had no effect on the whole modulator

The whole-modulator benches set trtol=20, but ngspice lowers trtol to 1 in any circuit with XSPICE 'A' devices ("Reducing trtol to 1 for xspice 'A' devices"), so every earlier run used trtol 1. The control variable xtrtol overrides that. At tt, xtrtol 7 cut the iterations of a 250 ns cut by 55% but stopped with 'timestep too small' after the reset release, and xtrtol 3 cut them by 40% but let x2 drift from a reltol 1e-4 run by 0.5 mV a clock (6.8 mV after 16 clocks), with the d_cosim instance warning that the analog time fell behind its own at every clkd. The benches keep trtol at ngspice's value and no longer name it.

## Damped trapezoidal steps stopped later in the run

Trapezoidal steps with xmu 0.45, a little damping toward backward Euler, got past the point where plain trapezoidal steps stop at ss_hot (151.5 ns) and cost 2% more iterations than plain trapezoidal steps at tt, so they looked like a way to drop gear from the corner loops. Over whole records they still stopped with 'timestep too small': loop_dc at tt at 978 ns, at ss_hot at 667 ns and at ff_hot at 869 ns, and loop_mid at ss_hot at 214 ns and at ff_hot at 994 ns. xmu 0.4 stopped at ss_hot at 230 ns. Every stop falls 3.2 to 4.6 ns after a rising clock edge. A record of all node voltages up to the ss_hot stop of loop_mid shows the last accepted step spanning 0.32 ns across the start of the ckl edge in the clock generator (ckl from 0.41 to 0.66 V, cq0 from 1.15 to 0.79 V in one step), with the stack nodes between the p2 and select devices of the DAC units still ringing by about 1.5 mV from step to step after the select edges. The corner loops kept gear then. The cause in the clock generator was mended later (the note on the slow ckl edge).

## Reset release swings too far at the slow corners

The reset bench read 0.53 V at ss_cold and 0.52 V at ss_hot against 0.21 V at tt. We reran its late-p1 case with the codes, selects, clock phases and inner nodes saved. The miss is a real integrator state and not an excursion of the charge transfer. At ss_cold the first code after the release is 15, so x1 ends the first p2 at -0.47 V and x2 ends the next one at -0.42 V. The 0.53 V peak is x1 swinging on from -0.47 V at the start of the second transfer. At tt the first code is 12 and x1 ends the first p2 at -0.12 V. The tt figure of 0.21 V is not from the release at all. It is the DAC's -1 kick during the last p2 in reset, which the bench's window also covers.

Two things raise the first code at ss. The reset does not hold x1 at zero. The summing-node reset switches drain the DAC's -1 charge with a time constant of about 3 ns at ss_cold, so x1 still reads +0.12 V when the comparators decide (+0.03 V at tt), and the adder gains two levels from it. The flash also decides three levels high at ss_cold and ss_hot when its input is right, and its decisions in the clocks before the release are worse (all ones, all zeros and inverted codes at ss_hot). This happens while the common-mode levels are still recovering from power-up. At the release vcmo sits at 0.75 to 0.80 V instead of 0.57 V, and the x1 common mode at 0.87 to 1.1 V. The outputs rise to the rail during the supply ramp, and we think the Cs2, adder and CMFB refresh caps then carry that level into vcmo every clock. The reset bench now also prints the largest x1 and x2 at the rising clock edges, where every p2 has settled (settled_v). They read 0.47 V at ss_cold and 0.43 V at ss_hot, against 0.14 V at tt and ff_hot. Six attempts follow, and the sixth is kept.

## Reset attempt 1: wider summing-node reset switches

The summing-node reset NMOS of the first integrator went from 8 um in 2 fingers to 24 um in 6. In a cut of the late-p1 case to 186 ns, x1 at the first decision fell from 0.117 V to 0.019 V at ss_cold and the kick in reset from 0.285 V to 0.167 V. The first code was still 15 at ss_cold and ss_hot (the adder read 108 mV, about 12 ones), so x1 would still step by about -0.5 V. The change was not kept, and the other rows were not rerun for it.

## Reset attempt 2: stronger output short

The first integrator's output short went from 4/8 um to 12/24 um in 3 and 6 fingers, with the summing-node switches as they were. x1 at the first decision fell to 0.024 V at ss_cold, but the first code was 14. Not kept.

## Reset attempt 3: outputs held at vcmo in reset

Each output of both integrators got a switch to vcmo in reset, beside the wide summing-node switches of attempt 1, so that the common modes would not run to the rail. The OTAs' common-mode current then flowed into vcmo, which rose to 1.09 V at ss_hot, and the ss_cold run stopped with 'timestep too small' in the supply ramp. The first code at ss_hot was 12, but with vcmo that far off it proves nothing. Not kept.

## Reset attempt 4: control node tied to the outputs in reset

Run U is a set of ngspice runs of the reset bench's late-p1 case, cut short and with every node saved, made from the decks that `signoff sim` writes. In its first pair an NMOS switch tied each integrator's common-mode control node to its shorted outputs during reset, so that the half sinks on that node would hold the outputs at their own gate voltage instead of the rail. The outputs then sat 0.17 V under vcmo for the whole reset, where the sinks balance. Through the adder that pulled the sum node's common mode to 0.03 V, and the first code was 15 again at ss_cold. Not kept.

## What the slow corners were waiting for

The same runs show why the common modes lagged. The bias lines come up slowly after the supply ramp. vbn sits at 0.10 to 0.27 V at the first clock edge and reaches its 0.42 V only about four clocks later at ss_cold, because a 20 uA replica branch charges the gates of every NMOS sink. Until then the sinks are starved and the outputs sit at the rail. A release only 4 clocks after the ramp catches the loop before it has started. Separately, x1 reads 0.18 to 0.20 V at every clock edge in reset at the slow corners, from a summing-node difference of only 15 to 26 mV. ota1 amplifies that difference into its outputs, which the 4/8 um output short holds apart by only about gm times its resistance. So Ci1 sees a Miller-multiplied capacitance, and the reset switches never quite drain the DAC's -1 charge.

## Reset attempt 5: release after start-up

rst_n was held for 12 clocks after the ramp instead of 4, with the circuit unchanged. The common modes had recovered by then, but x1 still carried 0.18 V (ss_cold) and 0.20 V (ss_hot) into the first decision, the first code was 15 at both, and x1 and x2 reached 0.46 and 0.47 V. Not enough alone.

## Reset attempt 6: start-up hold and a stronger output short

The 12-clock hold was kept, and the first integrator's output short went from 4/8 um to 12/24 um as in attempt 2. At ss_hot the run stopped with 'timestep too small' at 198.3 ns, 4.5 ns after a rising clock edge, with ckl halfway up its slow edge and cklb and the comparator-clock NOR switching inside one 0.29 ns step (next note). With that mended, run U reads 0.277 V at ss_hot and 0.271 V at ss_cold for the late-p1 case, x1 in reset falls to 0.06 V, and the first code is 13. Kept, and the reset bench now holds rst_n for those 12 clocks.

## Slow ckl edge stopped the simulator

ckl came straight from the second long inverter of the delay chain (L = 1 um) and drove the NOR of the comparator clock and the p1r gate. Its edge is slow, so the step control took 0.2 to 0.3 ns steps across it, and both fast gates switched inside one of them. Newton then failed at every smaller step down to 6e-22 s. This is the spot where trapezoidal steps stopped at ss_hot, and where damped trapezoidal steps and gear with xtrtol 2 stopped in run S. Two plain inverters now square the edge up before it reaches those gates. With them a 600 ns cut of loop_mid at ss_hot with trapezoidal steps ran to the end in run U, where plain trapezoidal steps had stopped at 151.5 ns before.

## ota1 gain at fast devices on the low supply

The corner crossings read 43.2 dB (wide) and 39.1 dB (narrow) for ota1_gain with ff devices at 1.14 V and 85 C, against at least 50 dB. The ota1 bench starts its transient from DC paths that hold the common-mode control node at a level computed from vdd alone, which fits the locked corners, where ss goes with 1.14 V and ff with 1.26 V. Fast devices on the low supply start with the output common mode 150 to 210 mV under vcmo, the first step of the ramp is taken before the switched-capacitor loop has brought it back, and the low output's NMOS cascode is in triode there. With the start-up level set for that corner the bench reads 57.6 and 59.5 dB. Both OTA benches now take that source from the bias, at 3 vbn - 2 vcmo, so the control node starts at vbn, where the CMFB holds it with the outputs at vcmo. ota1 then reads 57.2 dB wide and 59.5 dB narrow at that crossing, and the locked corners read as before.

## Gear with a looser truncation tolerance stopped

Gear steps with xtrtol 2 cost 21% fewer iterations than gear alone on a 425 ns cut and kept x1 and x2 within 0.7 mV of the reltol 1e-4 run at tt, so they were tried on whole loop_mid records at every corner. They stopped with 'timestep too small' at ss_cold at 104 ns, 3.6 ns after the first rising clock edge, and at ss_hot at 417 ns, 4.7 ns after a rising clock edge. The corner loops keep gear at ngspice's own truncation tolerance.

## Comparator bench threshold scale locked to its ramp

The first comparator bench stepped u by 125 mV a clock in its coarse ramps, close to one level of 133 mV, so every trip point fell at nearly the same place between two decisions and the fit returned the ramp's own spacing. It read 0.99376 at tt, ss_cold and ss_hot alike. A 60-clock ramp at ss_hot, 37 mV a clock, reads 0.951, and its trip points are not evenly spaced. The inner thresholds sit at about 0.84 of their ideal places and the outer ones at 0.96. The sweep now reads 14 inputs 169 mV (1.27 levels) apart, so the thresholds fall at spread places between decisions. A model of the read-out with evenly spaced thresholds puts its error within 4.5% for any scale from 0.9 to 1.1 (1.4% rms), against 7.4% for the first bench, so the figure is still coarse. At ss_hot it reads 0.916 against the 0.951 of the fine ramp, which passes the 0.9 limit with less margin than the circuit has.

## Comparator offset quantised by the fine ramp

The fine ramp stepped u by 20 mV, 3.7 mV at the sum node, so offset_mv could only read halfway points 3.7 mV apart. The bench now bisects the middle trip point in six one-decision runs inside the bracket that the sweep found, which leaves a bracket of 0.5 mV at the sum node. At tt the middle comparator trips at -0.24 mV, where the first bench read 1.82 mV. The bisection uses the first decision after the operating point. In a run with edges 1 and 2 at 0.6 mV (sum node) either side of the bisected trip point, after a low decision at edge 0, both decided the right way at tt and ss_cold, so the trip point of a running comparator lies within 0.6 mV of the bisected one.

## Comparator delay measured off centre

The first bench centred its quarter-level square wave on the quantised trip point, up to 1.8 mV at the sum node away from the true one, so one side had up to 30% more overdrive than the other. The delay run is now centred on the bisected trip point. A version that timed the first decision after the operating point read 1.026 ns at ss_cold against 0.948 ns at a later edge (13 ps more at tt), so edge 0 is again left untimed and the delays are taken at edges 1 and 2.

## Loose tolerances at the precharge edge

A 14-clock sweep at gear and reltol 3e-3 read comparators 9, 12 and 14 high at u = -1.1 V at ff_hot. Their SR latches flipped at the precharge edge after a low decision, and the next decision set them right. At reltol 1e-3 the same sweep stopped with 'timestep too small' at xclkgen.ckb 3.5 ns after an edge, and at reltol 3e-3 the tt mismatch sample 4 stopped the same way at clkm 3.7 ns after an edge. Reltol 1e-4 shows neither, nor does a run that ends before the precharge. The sweep and the bisection are therefore one-decision runs that stop 3 ns after their edge, and only the delay run crosses a precharge edge, at reltol 1e-4. The flips suggest that the latch has little margin against the precharge glitch at ff_hot.

## Probe measures lost their times

Each transient makes a new plot, and a vector made in one plot is no longer found once the next analysis has run. The probe measures asked for a time computed after the sweep and failed with 'no such variable'. Vectors made before the first analysis live in the constants plot and stay visible, so every value that crosses from one run to the next is now made there first.

## Baseline runs took the edited deck

The first bench's runs at ss_hot and ff_hot were started as separate commands while the deck was being rewritten, and each command reads the deck when it starts, so they ran an unfinished new deck. They were repeated from an export of the committed tree.

## PSP missing in direct ngspice runs

A deck run with plain `ngspice -b` outside signoff stopped with 'Unknown model type psp103va', because the kit's OSDI files are loaded by the start-up file that signoff writes. The tolerance experiments ran with SPICE_USERINIT_DIR pointing at a copy of that file.

## The 29.6 mV comparator offset sample

The first mismatch sample at tt read 29.6 mV and its delay measure failed. With the bisection the same sample (seed 1) trips at 18.4 mV at the sum node, so the offset is real and the bench misread its size. The trip lay just past the end of the fine ramp (u = 0.1 V, 18.4 mV at the sum node), so the first bench took the halfway point to the next coarse decision, at u = 0.225 V. Its delay run was then centred 62 mV of u above the trip, both halves of the square wave stayed above it, and d7 never fell. The held and the tracked sum differ by under 2 uV at the trip, so the adder adds nothing to it. The preamplifier output is -10 mV at the trip, and its gain is about 1.0, so about 10 mV of the offset comes from the latch and 8.5 mV from the two input pairs. The preamplifier does not reduce the latch offset, which the small latch devices make large. Ten samples now give a sigma of 7.3 mV, and 3.3 mV without the first, against the quarter-level budget of 6.0 mV.


## ota1 bench loaded x1 with the adder's smaller switches

The ota1 bench drew the adder's x1 branch with 5/10 um switches, the size of the adder's u and x2 branches, where the adder's x1 branch has 10/20 um, so ota1 saw a lighter p2 load than in the modulator. The bench now draws the x1 branch at the adder's size and takes Cs2's switches from the second integrator's netlist. `signoff sim signoff/sdm.toml ota1` at the four corners on the mended bench reads a lowest gain of 57.8 dB (ss_hot, wide) and a lowest phase margin of 73.3 deg (ff_hot, narrow), against 57.6 dB and 73.2 deg before. The adder's switch size is still written twice, in the adder and in this bench.

## A quarter of the bias bank left x2 unsettled in narrow mode

The narrow-mode power was brought down by keeping 2.5 of the ten bank units on in narrow mode, a quarter of the wide-mode bias where three units had given 0.3. A narrow-mode run of the whole modulator at tt with a separate supply for each block drew 0.94 mW, against 1.08 mW with three units. The ota2 bench then missed in narrow mode (`signoff sim signoff/sdm.toml ota2` at the four corners, with the bias change alone). It read 49.7 dB at ss_cold and 51.7 dB at ss_hot from the states at the end of p2, where the p1 states of the same runs gave 66.4 and 61.4 dB. So this was residue, not gain. At the top of the ramp x2 overshot by about 15 mV and came back over several nanoseconds, and 0.34 mV was left on the summing nodes when p2 ended. The boosters run on a quarter of their wide-mode current in narrow mode, and their 0.12 pF compensation made them too slow for the main loop there. ota2's compensation capacitors were cut to 0.074 pF. That brought the p2 reading back to 57.8 dB at ss_cold and left 67.0 deg of phase margin at ff_hot in narrow mode, the lowest of the bench (run N in the README). In single runs of the same decks, 0.061 pF gave 60.7 dB at ss_cold but only 65.5 deg at ff_hot. Doubling the booster tails with the old capacitors gave 58.5 dB at ss_cold, but would have cost about 12 uW in narrow mode.

## Operating point of the unpowered modulator

The whole-modulator benches reached their first time point only through ngspice's transient fallback at ss_cold (dynamic and true gmin stepping and source stepping all failed). At t = 0 the supply and vref were still 0 V, but the 20 uA bias source and the input sources already stood at their levels. The input at 0.85 V then back-powered the chip through the PMOS halves of the input switches, whose gates sat at 0 V, and through their junctions, drawing 0.27 mA at ss_cold and 1.1 mA at tt. In the fallback's solution vcmo sat at 0.64 V and ibias at 0.42 V with vdd at 11 uV. Run S1 is `signoff sim` of 30 ns cuts of loop_dc at the four corners from a study configuration (build/study), on the tree of commit 8947f65 and on variants of it. Ramping the bias current alone left the fallback at ss_cold. Ramping the inputs alone removed it at every corner. With both ramped, every node starts at 0 V and the operating point converges at once. The fixture now ramps the bias current with the supply, and every whole-modulator deck ramps its input (the DC decks with a ramp of their own, the sine decks on a common mode that ramps).

## xtrtol 3 stopped one step after the clkd edge

xtrtol 3 cuts the iterations of a whole-modulator clock by about a third, but it stopped at tt 2.7 ns after a rising clock edge. Run Y1 is `signoff sim` of a 1 us cut of loop_dc at tt from a study configuration, with `set xtrtol=3` and every time point of clkd, the selects and the thermometer outputs written out, on the tree of commit 8947f65 (12-clock hold). It stopped at 462.085 ns with 'timestep too small' and no node named, after 1,414 iterations at the last time point. The written points show the cause. The looser truncation control lets the quiet stretch between the comparator decisions and clkd grow to 0.3 to 0.5 ns steps, so the whole clkd edge falls inside one step at every clock (372 ps median, 479 ps at most, against 191 and 220 ps in run Y2, the same cut at ngspice's own tolerance). The bridge into the logic sees the clock only at the end of that step. The co-simulation is then stepped to the event time inside a step that the analog side rejects and retries shorter, and since the co-simulated logic cannot step back, d_cosim reported 'XSPICE time is behind vtime' at every clock after the release, 40 to 60 ps behind. The selects still moved 0.1 ns after the logic's clock event, about 3 ns after the rising edge and more than 4.5 ns before p2, so they never reached the DAC late. The stop came at the first clock where the step after such an edge could not be completed.

As a test of that cause, runs Y3 and Y4 added breakpoints every 40 ps from 1.6 to 3.6 ns after each rising edge (ten pulse sources on 1 Mohm loads in the study deck, not in the IP). Both ran 1 us at tt and ff_hot with no warning, with the clkd edge crossed in 8 to 16 ps steps, but at 286 points a clock against 206 for the plain setting, because every breakpoint restarts the step control. Run Y5 put the breakpoints 0.2 ns apart. It ran 1 us at tt with no warning at 164 points a clock and 44,652 iterations, about 18% fewer iterations a nanosecond than run Y2. That saving needs a grid of breakpoints tied to the clkd delay of each corner, which is a bench workaround and not a mend in the circuit, and it would still have to pass the accuracy rule and complete whole loop_dc records at four corners (about four CPU-hours). It was not adopted, and every whole-modulator bench keeps trapezoidal steps at reltol 3e-3 and ngspice's own truncation tolerance.


## Settle bench operating point at time zero

signoff noted that the settle bench reached its operating point only through ngspice's transient fallback. The supply and vref ramps start at 0 V, but the DAC selects, the input common mode and the 20 uA bias current were at full value from time zero, so the operating point was that of an unpowered circuit fed through its switches and junctions. At ss_cold dynamic gmin stepping, true gmin stepping and source stepping all failed on it, and only the transient fallback converged (run B1). Every source now ramps up from zero over the first 10 ns, and the transient starts with uic from every node at zero. The integrators are released at the third clock while the bias lines are still settling, so the new start moved the levels of x1 in the measured cycles by about 4 mV at ss_hot, and the rising error from 0.28% to 0.33% (run B2). A release after 12 clocks put x1 at -0.264 and +0.267 V, the symmetric levels that the bench aims at, and read 0.37% rising and 0.26% falling at ss_hot (run B3). It was not taken, because it moves the figure by more than a tenth of its margin.

## Settle warm-up cut to 14 clocks

With 14 warm-up clocks instead of 24, the settle bench read 0.34% rising at ss_hot at reltol 1e-4, against 0.28% for the bench as it was (run B3). Most of that came from the new start, but the shorter warm-up saved only 10 to 15 s a run, so the bench keeps 24 clocks.

## Cheaper settings that the ota1 bench did not take

Three settings were tried against the bench at gear and reltol 3e-3 (run B3). A 0.5 ns step with a 1 ns cap (at reltol 1e-3) saved no time against the 0.2 ns cap, because the truncation error sets the steps, and it moved the gain at tt from 59.96 to 60.48 dB. Trapezoidal steps at reltol 3e-3 saved a fifth of the time and read 59.60 dB at tt against 59.97 dB at reltol 1e-4. Gear at reltol 1e-2 saved a fifth as well, but read 57.49 and 60.96 dB at ss_hot in wide and narrow mode, against 57.71 and 61.43 dB at reltol 1e-4.

## signoff sim ran the offset samples

`signoff sim signoff/sdm.toml ota1 --corner tt` also runs the ten mismatch samples of the offset row, and it ran them at ss_hot and ff_hot as well. The first baseline runs were stopped in their samples, and every single-corner run after them used `--samples 0`.

## ota2 bench load resets on p1, the adder on p1r

The ota2 bench draws its load, the adder's x2 branch, by hand and resets it on p1, where the adder resets its branches on p1r, the late part of p1. With the adder's own branch subcircuit in its place, the bench read 55.98 dB from the p2 states at ss_cold in narrow mode at reltol 1e-4, against 57.74 dB with the hand-drawn copy, and the p2 phase margins rose by 0.3 to 0.4 deg (run B3). The lowest gain moved by 0.05 dB or less at tt in wide mode and at ff_hot in narrow mode. The bench keeps the hand-drawn copy for now, and the cause has not been looked into.

## ota2 bench at reltol 1e-3

Gear at reltol 1e-3 halved the run time of the ota2 bench, but it read 56.96 dB from the p2 states at ss_cold in narrow mode against 57.74 dB at reltol 1e-4 (run B3), a tenth of the margin to the 50 dB limit. Those states end before the loop has settled, so the reading follows the small residue. The bench runs at 3e-4, which read 57.37 dB there.

## ota2 bench takes the adder's own x2 branch

The hand-drawn copy of the x2 branch in the ota2 bench reset on p1, so ota2 was judged against a load that the modulator does not have. The bench now loads x2 with the adder's own branch subcircuit, which resets on p1r. Run A1 is `signoff sim signoff/sdm.toml ota2` at the four corners in both modes on that bench (gear at reltol 3e-4). The lowest gain reads 55.71 dB at ss_cold in narrow mode, from the states at the end of p2, where the p1 states of the same run read 66.60 dB. The reading at the end of p2 follows the small residue that the loop has not yet settled, as in the earlier note on the clocked ota2 gain, and the later reset of the branch leaves a little more of it. Every other corner and mode reads 57.23 dB or more, and the lowest phase margin is 66.98 deg at ff_hot in narrow mode, as before. The row (50 dB) and the 53 dB target still hold with the real load.

## Threshold scale read from a fit to coarse trip points

The comparator bench fitted a line through trip points that each lay halfway between two of 14 decisions 1.27 levels apart, so its threshold scale was known only to within about 4.5%. It read 0.916 at ss_hot (run K2), where a 60-decision sweep had read 0.951, and 0.979 at both tt and ss_cold (runs K1 and K2). The bench now sweeps 10 inputs, bisects comparators 0 and 14 inside the brackets that the sweep leaves, and takes the scale from the span between those two trip points over its ideal of 28/15 vref. That is the mean threshold spacing, and four halvings read it to within 0.82%. It reads 0.941 at ss_hot, 0.974 at ss_cold, 0.990 at tt and 1.039 at ff_hot (run K7), between 0.5% below and 2.7% above the old figures, which is within the old read-out's error.

The extra bisections were paid for by a sweep of 10 inputs instead of 14, the middle bisection at reltol 3e-3 instead of 1e-3 and the delay run at reltol 3e-4 instead of 1e-4, so a run costs about what it did. With the two decks side by side (run K6), the new one took 64.6 CPU-seconds against 65.2 at tt and 67.6 against 67.4 at ss_cold, and the 14 runs that CI makes took about 871 CPU-seconds against 918 (runs K1, K2, K7 and K8). At reltol 3e-3 the middle bisection at six halvings let a probe in tt mismatch sample 4 go the other way, so that the offset read 6.60 mV against 7.08 mV at reltol 1e-4 (run K5). Such a probe lies on the trip point itself, and the reading stays within half a step of it, so the bisection takes a seventh halving (0.35 mV at the sum node, against 0.49 mV before) rather than the slower tolerance.

## Outer comparators out of order in mismatch sample 4

In tt mismatch sample 4, comparator 1 trips below comparator 0, and comparator 13 is still low at u = 0.932 V, where comparator 14 is already high. Both pairs of neighbours are therefore further apart in offset than a level (23.9 mV at the sum node). The rebuilt bench reads 2 wrong codes in that sample (runs K6 and K8), where the old one read 1 (run K1), because none of its 14 decisions fell between the lower two trip points. The middle comparator of that sample is 6.9 mV off. The outer comparators, whose reference pairs sit about 0.2 V apart, seem to carry larger offsets than the offset row shows, since that row reads only the middle one. The comparator was not changed. The sample's threshold scale reads 0.941, inside its limits.

The whole-modulator benches reached their first time point only through ngspice's transient fallback at ss_cold (dynamic and true gmin stepping and source stepping all failed). At t = 0 the supply and vref were still 0 V, but the 20 uA bias source and the input sources already stood at their levels. The input at 0.85 V then back-powered the chip through the PMOS halves of the input switches, whose gates sat at 0 V, and through their junctions, drawing 0.27 mA at ss_cold and 1.1 mA at tt. In the fallback's solution vcmo sat at 0.64 V and ibias at 0.42 V with vdd at 11 uV.

Run S1 is `signoff sim` of 30 ns cuts of loop_dc at the four corners from a study configuration that includes the project's limits, on the tree of commit 8947f65 and on variants of it. Ramping the bias current alone left the fallback at ss_cold. Ramping the inputs alone removed it at every corner. With both ramped, every node starts at 0 V and the operating point converges at once. The fixture now ramps the bias current with the supply, and every whole-modulator deck ramps its input (the DC decks with a ramp of their own, the sine decks on a common mode that ramps). The 30 ns cuts of loop_sine, power and reset at ss_cold start the same way. Run S2, 425 ns cuts of loop_dc at tt and ss_hot on commit 23340b0, ran to the end without the fallback in 22,959 and 22,586 iterations, against 23,417 for the same cut at tt in run S of the run-time notes.

The old start was also fragile. Run S9 is the reset bench of commit e191c02 on the start of commit 8947f65 (bias current and inputs at their levels from t = 0). With only the second bias cell of the new bench added beside the modulator, it stopped with 'timestep too small' at 52.5 ns in the supply ramp at tt.

## vcmo still settling at the release

The review found vcmo at 0.677 V at the release at ss_cold, against 0.560 V settled. The reset bench now prints vcmo's distance from the divider's DC level at each release (vcmo_error_mv). On the old start it read 81.2 mV (late p1) and 83.7 mV (mid p2) at ss_cold (run S9). Run R1 is `signoff sim signoff/sdm.toml reset` at the four corners on commit e191c02. From the defined start of the previous note it reads 38.6 and 40.1 mV at ss_cold, 44.8 and 46.9 mV at ss_hot, 15.2 and 17.8 mV at tt and 3.6 and 0.2 mV at ff_hot.

Run S3 took 800 ns cuts of loop_dc at ss_cold, ss_hot and tt on commit 23340b0, and printed vcmo, vcmi1, vbn and both integrators' output common modes at every rising clock edge. At ss_cold vcmo lags the supply by 0.27 V at the end of the ramp, then overshoots to 0.71 V at 178 ns while both integrators' outputs still sit near the rail (x1 common mode 1.13 V) and vbn is still below its level. From there vcmo, vcmi1 and both output common modes fall together with a time constant of 100 ns (ss_cold) to 115 ns (ss_hot), close to the slowest pole of the bias divider (82 ns from the typical resistor and capacitor values, 99 ns with wcs resistors and capacitors). The final levels below are fitted to the samples after 350 ns.

| Corner | vcmo above its final level at the release | Output common modes above theirs | Within 10 mV of the final levels | Final vcmo above the divider's DC level |
|---|---|---|---|---|
| tt | 19 mV | 27 and 28 mV | 18 clocks after the ramp | 1.1 mV |
| ss_cold | 37 mV | 59 and 51 mV | 23 clocks | 7.7 mV |
| ss_hot | 40 mV | 72 and 58 mV | 24 clocks | 10.2 mV |

Bringing vcmo within 10 mV by the release at the slow corners would need that pole about twice as fast, because the overshoot and its decay both scale with it. Halving the divider's resistance draws another 24 uW, more than the 17 uW left under the narrow-mode power target. Smaller decoupling trades against the kicks of the refresh and adder reset switches. Splitting each tap's decoupling between vdd and vss in the tap's own ratio removes only the lag of the ramp, and we expect that to make the overshoot larger, because the lag now partly offsets it. The bias was left as it is, and the time to a settled common mode goes to the datasheet instead.

## Power deck stopped in the clock generator's delay chain

Run P1, `signoff sim signoff/sdm.toml power --corner tt` on commit 3951b9c, stopped with 'timestep too small' at 149.9 ns, 3.0 ns after the third rising clock edge after the ramp, with the input ramped and the bias current ramped. A record of every node up to the stop shows e1, e2 and e3 of the clock generator's delay chain all switching inside the last 0.13 ns step, the same kind of stop as the slow ckl edge above. Run S6 took 200 ns cuts of the deck's wide run at tt. With either ramp alone the cut ran to the end in about 8,400 iterations, and with both it stopped at the same 149.9 ns. The power deck runs at tt only, where the operating point converges with the input at its level, so it keeps its fixed input. Run P2, the same command on the commit that restores it, read 2.955 mW wide and 0.943 mW narrow, as in run N. Run S7, a 425 ns cut of loop_sine at tt, and run S8, a 425 ns cut of loop_mid at ss_hot, both with the ramped input, ran to the end in 23,382 and 22,606 iterations. Which start trips this stop looks like chance, and the other whole-modulator decks may meet it on records longer than the ones run here.

## Lighter settle and comparator benches stopped at a crossing

The corner crossings, rerun on the lighter block benches, stopped twice with ff devices at 1.26 V, -20 C and worst-case passives (ff_wcs_cold). The settle bench at trapezoidal steps, reltol 3e-3, 0.5 ns steps and uic stopped with 'timestep too small' at 147 ns, at node s8. The comparator bench stopped at 11.08 ns, 2.3 ns after the edge, at xclkgen.ckb, first in an outer bisection at gear and reltol 3e-3, and with the middle bisection at 1e-3 in the delay run. Run Q1 is `signoff sim` of variants of both decks from a study configuration with the crossing corners, tt and ss_hot. For the comparator, a smaller step cap or trapezoidal steps in the delay run did not help, and all 25 decisions at reltol 1e-3 ran at every crossing. For the settle bench, reltol 1e-3 or gear with 0.5 ns steps stopped at the same crossing, 0.2 ns steps with uic stopped at tt at 83 ns, and 0.2 ns steps without uic ran at the five corners tried. Both benches went back to their earlier settings, gear at 1e-3 for the comparator's decisions (the delay run keeps 3e-4) and trapezoidal steps at 1e-3 with 0.1 ns steps for the settle bench, without uic because every source now ramps from zero. The comparator then takes about 88 s a run and the settle bench about 140 s, against 62 and 60 s at the looser settings, and the settle bench reads within 0.001% of reltol 1e-4 at tt and ss_hot. Where these stops come from was not looked into beyond the nodes named. They fall at the clock generator's input buffer and at a select input, which suggests the same kind of fast edge inside a long step as the ckl and delay-chain stops above.

## Capacitor array row order left the two sides unequal

The first int1_caps (commit 9e95ef5) put one net in each row of eight, in the order sump, topn, topp, sumn, sumn, topp, topn, sump from the top. Both sump rows then lay against the dummy ring and both sumn rows against each other in the middle, so the two sides saw different neighbours. Run CA1 is `signoff extract` of that array from a study configuration of the array alone. It read sump 41.1 fF and sumn 34.8 fF of wiring in all, with 10.2 fF and 2.9 fF of it to vss, and outp 97.2 fF against outn 73.3 fF, most of the difference being outp's Metal5 beside the ring's Metal5 at 0.24 um.

Rows of one net cannot fix this, because in a pattern mirrored about the centre line the P and N rows always sit at different distances from the ring. The array now splits every row at the channel: the upper half holds the P side on the left and the N side on the right, and the lower half the reverse. The two sides are then mirror images of each other, and each DAC row lies between a Ci row and a DAC row of its own net. Run CA2, the same extraction of that array at a row pitch of 8.64 um, read topp and topn 35.1 fF, sump 41.9 fF and sumn 41.5 fF, and outp and outn 85.8 and 85.5 fF. Run CA3 spread the rows to 9.64 um and took the outputs to 54.4 fF each with little change elsewhere.

## ota1 input pair drawn in the tail's well

The first drawing of ota1 put the input pair and the tail device in one NWell tied to vdd. LVS of the block alone found the pair's bodies on vdd and an unmatched tail net, because the schematic ties the bodies of xinp and xinn to their common source (tail), so the pair has no body effect. The pair now sits in a well of its own, tied to tail by tap rows above and below it, and its shorted dummies sit on tail as well. The tail device keeps a vdd well 3 um away. The tail net carries 0.29 pF of wiring in the extracted netlist of run O6 (`signoff run signoff/ota1.toml` on the drawing of commit 903ed21), most of it the source tracks under the pair's rows, which only the common-mode path sees.

## Magic's finger-by-finger netlist doubled the cost of the loop benches

Magic extracts each finger of a multi-finger device as a device of its own, so the extracted int1 holds 797 MOS devices where the schematic holds 327, and the 80-finger input pair alone becomes 160. Run C2, a 425 ns cut of loop_dc at tt through a study configuration that gives int1 its layout, took 230 s of analysis against 129 s on the schematic (run C1) for the same 23,000 iterations. The circuit grew from 3,727 to 5,375 equations, and the matrix load, which is the device evaluation, from 110 to 194 s. loop_dc would then have taken about 50 minutes a corner in CI.

Fingers that share all four nets and every size are one device with m fingers, exactly, because the kit's model passes m to the device as its multiplier and scales the mismatch with it. python/merge_fingers.py merges them in Magic's netlist, with drain and source exchanged where that makes two fingers equal, and the sign-off simulates the merged netlist through the cell's extracted key. int1 then holds 284 devices. Run C3, the same cut on the merged netlist, took 139 s for 23,340 iterations and 3,836 equations. Run N2, the noise bench at tt on the merged netlist, read 26.269 uV as on Magic's own netlist (run N1). ota1 alone goes from 548 fingers to 47 devices, and its bench reads its lowest gain, 57.47 dB at ss_hot, as on Magic's netlist (57.46 dB, run O1).

## The whole modulator on the extracted int1 missed cm_loops

Run E1, `.ci/run` in a clean clone of commit 50ff344, ran every whole-modulator bench on the extracted int1. cm_loops read 24.3 to 26.3 mV against its 25 mV limit (26.3 mV at ss_hot), where the schematic reads 3.8 to 13.2 mV (run J). loop_sine read 73.6 dB and loop_dc's mean error stayed at 0.00056 FS. loop_mid stopped with 'timestep too small' at tt (52.6 ns, in the supply ramp) and at ss_hot (276 ns). With xmu 0.45 in that deck the tt and ss_hot runs completed and ff_hot and ss_cold stopped instead (run M3), and gear steps completed 320 ns cuts at tt and ss_hot (run M2).

Run W0 and run W1 are 700 ns cuts of loop_dc at tt on the schematic and on the extracted int1, with the integrator nodes recorded. On the schematic the summing nodes sit at 0.315 V late in p1 and 0.324 V in p2, and x1's common mode stays within 5 mV of vcmo. On the extracted int1 the top plates settle 8.5 mV higher in p1 (vcmi rose with them), the summing nodes droop to 0.308 V while the CMFB pulls x1 down in p1, and when p2 joins the two the summing nodes jump by 29 mV to 0.337 V. x1's common mode follows that step through Ci, because its own common-mode loop acts only through the sense capacitors onto 2.3 pF of sink gates, and ends p2 at 25.6 mV above vcmo. The charge that the top plates return to vcmi each p1 keeps vcmi high, which closes the loop. Taking the wiring of the CMFB nets, of the summing nodes and top plates, or of the outputs out of the extracted netlist left the error at 24 to 26 mV (runs V2 to V4), and so did the kit's pre-layout device parameters or the model's own junction sizes (runs V5 and V6), so no single parasitic was found to cause it. The whole modulator runs on the int1 schematic with its estimated wire loads until the common-mode path is mended, and int1-extracted stays on the open list.

## CMFB capacitors at 0.21 um of Metal5

The CMFB's four capacitors stood at a pitch of 8.61 um, which left 0.21 um between their 8.4 um bottom plates on Metal5. That meets the plain Metal5 space (M5.b, 0.21 um) but not M5.e, 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um, at two gaps of int1. The kit's KLayout deck, as the sign-off runs it, reports no M5.e there, because its separation check between the metal and its own wide part is shielded by the plate's coinciding edge. Run DR1 is the deck's M5.e steps in KLayout on the int1 drawing of commit 4fb5e5c, once as the deck has them and once with the separation check transparent: the first counted no violation and the second the two gaps. The CMFB's capacitors now stand at 8.64 um, as the array's columns do. The transparent check with the M5.e values on Metal1 to Metal5 of the new int1 and ota1 drawings counts none (run DR2), and `signoff run signoff/int1.toml` on the new drawing ends SIGNOFF PASS with noise_narrow at 29.6 uV (run DR3).
