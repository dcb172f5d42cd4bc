Design review
=============

The plan of the modulator was reviewed before any circuit was drawn. Each
finding below is a case that broke the plan, worked through by hand or by
equation runs, with the fix taken into the design and the bench or run that
shows it. Findings R1 to R15 come from the first round. C1 and C2 come from a
second reading of the plan and were checked against the first-cut circuits.
R16 to R26 come from the review of the first cut and of the plan as changed
for it, and R27 to R38 from the review of the corner work.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The adder's sum node was reset while a slow comparator was still
       deciding, so decisions near a threshold were pulled toward mid-code and
       the quantizer gain fell at the slow corners.
     - serious
     - The sum node and the adder plates are reset only in p1r, which starts
       after clkd has registered the code.
     - comparator bench, threshold_scale and wrong_codes at every corner
   * - R2
     - The sum node was reset from a supply divider while the reference pairs
       sat on ladder taps, so the two input pairs of each comparator worked at
       different common modes and the threshold scale moved with supply.
     - serious
     - The sum node is reset from the ladder's decoupled middle tap.
     - own row threshold_scale, 0.9 to 1.1 at every corner
   * - R3
     - Minimum-length transmission gates at mid-rail barely conduct at ss,
       -20 C, 1.14 V, which leaves signal-dependent residue in the samples.
     - serious
     - Mid-rail switches use L of 0.3 um or more and several fingers. The input
       switch is 20/40 um in 4 and 8 fingers.
     - tgate bench, own row ron_max_ohm at every corner
   * - R4
     - An OTA bench with a resistive CMFB and no clocking measures an
       operating point the circuit never has, and only one of its two loops.
     - serious
     - Gain and offset come from the clocked integrator in transient. The .ac
       operating point must match the transient within 5 mV, and phase margin
       is printed for the p1 and the p2 network.
     - ota1 and ota2 benches, pm_deg twice, both judged
   * - R5
     - Comparator offset was missing from the SNDR and swing budgets.
     - serious
     - PMOS input pairs of 1.5 um2 and adder units of 2 Cu, sized together for
       an offset sigma under a quarter level.
     - offset_comparator row (10 seeded samples); the model takes the sigma
       once it is built
   * - R6
     - The longest transistor runs could exceed the 30-minute limit of one
       run.
     - serious
     - A 32-clock run was timed first. It took 25 s a clock, five times the
       estimate, so the records were cut to what the rows need and the
       tolerances relaxed where x1 and x2 moved by under 1 mV. The runs still
       take 60 to 80 minutes, not 20. The 544-clock record is a make target.
     - doc/runtime.md, bench minutes; the 20-minute target is missed (see R16)
   * - R7
     - With Cs1 equal to the DAC a full-scale input overloads the loop.
     - serious
     - Cs1 is 14 Cu against 15 DAC units, and dynamic range is taken from a
       -60 dBFS record.
     - comes with the model (stable_fs)
   * - R8
     - The half-clock skew of the adder's input sample puts a first difference
       of the signal into x2.
     - minor
     - Swing budget of +-0.3 V differential for x1 and x2.
     - loop_sine prints x1_peak_v and x2_peak_v
   * - R9
     - A late comparator could make the thermometer output differ from the
       code the DAC used.
     - minor
     - The thermometer output is the DWA's registered code.
     - dwa_sim bench checks therm against sel every clock
   * - R10
     - The model agreement budget was nearly used up by start-up and the vref
       drop.
     - minor
     - The averaging window starts well after reset, and the model starts from
       the transistors' state and uses the vref seen at the DAC.
     - comes with the model (model_error_fs)
   * - R11
     - The OTA noise term was optimistic for a folded cascode.
     - minor
     - Cu of about 80 fF and a budget of 41 uV.
     - noise bench, noise_narrow at every corner
   * - R12
     - Nothing held the pointer logic's real delay, since d_cosim has none.
     - minor
     - The flow constrains clkd to sel within 4.5 ns at the slow corner.
     - comes with the DWA flow (dwa_setup)
   * - R13
     - The p2 window was overstated.
     - minor
     - ota1 is sized for the window that ends at p2e, about 6.9 ns at ss.
     - settle bench at ss_hot
   * - R14
     - With the DAC's top plates on the summing nodes, the p1 short returns
       the charge of p2 and the DAC adds nothing.
     - serious
     - The DAC's top plates share Cs1's switched top nodes.
     - loop_dc (a dead DAC fails it at once), settle bench DAC code
   * - R15
     - vcmo at 0.6 V sits off the centre of the OTA output range at ss, and
       the settling step did not fit.
     - serious
     - vcmo is set at the centre of the sized range, and the settle step is
       placed symmetric about zero differential.
     - settle bench at ss_cold and ss_hot
   * - C1
     - At half scale the correct mean is exactly a DAC level, so a loop whose
       integrators are dead still passes the DC test at every corner.
     - serious
     - A second whole-modulator run, loop_mid, holds the input at 3/7 V,
       where the correct mean lies midway between two levels. A separate run
       keeps each record short.
     - own row dc_midlevel (loop_mid error_fs) at every corner
   * - C2
     - A single gain figure measured at zero output hides an OTA whose gain
       collapses inside the swing that the loop needs.
     - serious
     - gain_db is the lowest incremental gain over +-0.4 V differential
       output. The model must also fail when x1 or x2 leaves that range,
       full-scale 2 MHz input included.
     - ota1 and ota2 benches at every corner; the model part is on the pending
       list until the model is built
   * - R16
     - A whole-modulator clock cost 18 to 25 s, so loop_dc timed out at every
       corner and loop_sine needed 85 minutes.
     - serious
     - One instance a transistor, one bias and one clock inverter for the 15
       comparators, NOR latches straight from the StrongARM outputs, and the
       thermometer outputs straight from the logic's bridges, which took the
       modulator from 1,251 to 933 MOS devices. Tolerance trials cut
       iterations but moved x2 by more than 2 mV, and the damped
       trapezoidal and loose gear settings that cost less stopped on whole
       records. With the ckl edge squared up, the corner loops run
       trapezoidal steps, about 30% fewer iterations a clock than gear. The
       budget of 6 s a clock is not reached. The comparator bench went from
       about 10 to under 3 CPU-minutes a run.
     - doc/runtime.md; dc_corners and cm_loops judged in CI since R27
   * - R17
     - The noise row had 2.4% of margin, because a separate Cs1 refers the
       OTA and kT/C noise through about 2.1.
     - serious
     - The input is sampled on DAC units 0 to 13, with unit 14's plates
       shorted in p1, and no separate Cs1. The referral ratio is 1.13 from
       the netlist.
     - noise_narrow at every corner (29.6 uV worst, ff_hot); tgate input
       path as fourteen switches in parallel
   * - R18
     - The whole modulator stopped at ff_hot with 'timestep too small' while
       both integrators were overloaded after power-up.
     - serious
     - Both integrators are held in reset and released by the logic (R23).
       The slow ckl edge that stopped trapezoidal steps at ss_hot is squared
       up by two inverters before it drives the comparator-clock and p1r
       gates, and every whole-modulator bench runs trapezoidal steps.
     - loop_mid completes and meets dc_midlevel at every corner; reset at
       every corner
   * - R19
     - An OTA bench printed no pm_deg for a network whose operating point was
       off, so one margin could pass alone.
     - serious
     - Every result is preset to a failing value, and a network whose .ac
       point misses the transient prints pm_deg = 0.
     - ota1 and ota2 benches print two pm_deg at every corner and mode
   * - R20
     - The ota1 bench no longer loaded the OTA as int1 does.
     - minor
     - Each integrator's switched-capacitor network is its own subcircuit,
       used by the integrator and by its OTA bench.
     - ota1 and ota2 benches
   * - R21
     - Each comparator split its pairs into separate instances, 90 devices
       in the flash that change no statistics.
     - minor
     - One instance a transistor with fingers, 25 devices a comparator.
     - device count in doc/runtime.md; offset_comparator
   * - R22
     - The clocked gain reading of ota1 had under 1 dB of margin.
     - minor
     - Schematic target of 53 dB. ota2 was raised to 187.5 uA after its own
       clocked reading fell to 52.6 dB, and its bench also reads the settled
       p1 states.
     - ota1_gain and ota2_gain at every corner
   * - R23
     - An integrator reset released at an arbitrary moment lets the DAC's -1
       of the reset logic step x1 by about 1.5 V.
     - serious
     - rst_int is rst_n registered on clkd and handed out by the logic. It
       drives the resets of both integrators, which tie the summing nodes to
       their p2 level and short the outputs together. rst_n is held for 12
       clocks of start-up after the supplies, and the first integrator's
       output short is strong enough that ota1 does not hold a summing-node
       residue across Ci1.
     - own row reset_release at every corner, 0.28 V worst (ss_hot)
   * - R24
     - Fewer devices alone cannot meet the run-time budget.
     - serious
     - Not fixed. The iteration count a clock was not cut without moving x2
       by more than 2 mV against reltol 1e-4, and the budget is recorded as
       out of reach (R27).
     - doc/runtime.md
   * - R25
     - A lower ota1 bandwidth would miss the settling row.
     - serious
     - ota1 is unchanged, and the network on the DAC units raises its p2
       crossover at ss_hot from 124 to 157 MHz.
     - settle_wide at every corner (0.23% worst, ss_hot)
   * - R26
     - Sampling on the DAC units moves common-mode charge, so a .ac biased
       at vcmi would be 0.1 V off.
     - minor
     - int1's top plates go to vcmi1, 0.1 V above int2's vcmi2. The OTA
       benches bias .ac at the summing nodes' transient level and check it.
     - ota1 and ota2 operating-point checks; cm_loops comes with loop_dc
   * - R27
     - loop_dc needs 55 to 75 minutes a corner and stopped at its 40-minute
       limit, so dc_corners and cm_loops could not be judged.
     - serious
     - CI is planned on the measured cost. loop_dc and loop_sine may take 90
       minutes and start first. The 6 s budget a clock is recorded as out of
       reach, and xtrtol 3 was tried once more (R24, doc/failures.md).
     - dc_corners and cm_loops at every corner in the clean-clone CI, wall
       time in doc/runtime.md
   * - R28
     - The block benches took about 250 of CI's 560 CPU-minutes at gear and
       reltol 1e-4, and loaded the machine that loop_dc runs on.
     - serious
     - Each block bench sets the tolerance that its figures need (ota1 gear
       at 3e-3, ota2 gear at 3e-4, settle trapezoidal at 1e-3 from rest, noise
       and tgate at 1e-3, the comparator's decisions at 1e-3 and its delay
       run at 3e-4), each checked once against reltol 1e-4 with the
       difference written in the deck.
     - doc/runtime.md, CI table bench by bench
   * - R29
     - The loop benches released rst_n 4 clocks after the supply ramp,
       against the 12 clocks of the datasheet.
     - serious
     - The fixture holds rst_n for 12 clocks, and every whole-modulator bench
       takes its start-up from it. The averaging windows still start at clock
       24.
     - loop_sine, loop_dc, loop_mid and power rows
   * - R30
     - threshold_scale was read to within about 4.5% and printed 0.916
       against the 0.9 limit.
     - minor
     - The outer thresholds are bisected inside their sweep brackets, so
       threshold_scale is the mean spacing of thresholds 0 and 14 read to
       within 0.82%. A run costs about a third more CPU than before (88
       against 66 s at tt, run Q1), because the looser setting that held
       the cost stopped at a crossing.
     - own row threshold_scale at every corner
   * - R31
     - A 256-clock record cannot tell 63.7 from 72.5 dB, because the ideal
       loop on the same stimulus reads 61 to 80 dB when its start moves by
       1%.
     - minor
     - None in the circuit. The README states the scatter, and the SNDR claim
       rests on the model.
     - comes with the model, code for code against the transistors' record
   * - R32
     - The ota1 bench copied the adder's x1 branch by hand.
     - minor
     - The adder's branches are subcircuits of the adder, and the ota1 and
       ota2 benches load their outputs with them. ota2's lowest gain then
       reads 55.7 dB (ss_cold, narrow, run J).
     - ota1 and ota2 benches
   * - R33
     - CI would overrun once the drawn core and the model land, because
       loop_dc waited behind the block benches and configurations ran one
       after another.
     - serious
     - The locked rows list the whole-circuit rows first, so their five runs
       start at minute 0. make check runs the configurations side by side on
       shares of the cores.
     - clean-clone CI under 100 minutes, wall time in doc/runtime.md
   * - R34
     - model_error_fs would either fall outside loop_dc's time-out or read
       another bench's folder.
     - serious
     - loop_dc will simulate only the few parameters that the DC comparison
       needs, inside its own time-out.
     - comes with the model (model_agreement); held on the model's pending
       entry
   * - R35
     - A figure-based accuracy rule cannot judge a loosened tolerance on a
       chaotic record.
     - serious
     - A setting is judged by each integrator's charge residual per clock and
       by the end-state-corrected mean against reltol 1e-4.
     - no loosened setting was adopted (doc/runtime.md)
   * - R36
     - sine_typical gates CI on a figure that its record cannot resolve.
     - serious (risk)
     - The row and its limit stay. A miss on scatter is answered with a
       longer record or a steadier estimator.
     - sine_typical at tt; the model's SNDR rows
   * - R37
     - The plan still described a switch across each Ci.
     - minor
     - None needed in the circuit, which shorts the outputs and ties the
       summing nodes to their p2 level.
     - reset_release and cm_loops
   * - R38
     - vcmo was still 0.12 V above its settled value when rst_n was released
       at ss_cold.
     - minor
     - The bias is unchanged, because settling inside the hold needs the
       divider's slowest pole twice as fast and that costs more than the
       narrow-mode target leaves. The datasheet gives the time from the
       supply ramp to a settled common mode, 18 clocks at tt and 24 at
       ss_hot (run S3). The 0.677 V came from a start through ngspice's transient
       fallback, which the fixture no longer takes.
     - reset bench prints vcmo's distance from its settled value at the
       release
