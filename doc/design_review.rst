Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported the faults below, each with its failing case. A second
set of cases (S1 to S4) came from a later reading of the plan and the specification, and a review
of the first landing, with simulations, gave R9 to R17. A review of the drawn integrator and the
model, with simulations, gave R18 to R27, and a review of the plan for the ring amplifier's bias
gave R28 to R31. A reading of the results tables gave R32. The table gives the severity, the
fix, and the test or run that covers each finding today. A finding whose cover is not built yet
says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard-Vt transmission gate passing 0.9 V measures about 250 kohm at ss, 1.62 V,
       -40 C. The first integrator's sample then goes stale and a -6 dBFS sine drops to 26 dB
       SNDR.
     - Blocks the specification
     - Every switch with a terminal between 0.6 and 1.2 V is built of LVT devices. The
       shared top-plate switch of Cs1 is at most 0.5 kohm and each unit's bottom-plate switch
       at most 3 kohm at ss_cold.
     - The switch deck ``benches/switch_ron.sp`` at ss_cold over 0.5 to 1.3 V (figures in the
       README), and integ1_step at ss with temp -40.
   * - R2
     - The kT/C estimate left out the noise frozen on the auto-zero capacitor Cc, which is not
       cancelled because Cs1 samples against VCM. With Cc = 0.5 pF the margin is 4.4 dB, not
       6 dB.
     - Blocks the specification
     - Both terms are counted, 4kT/(OSR Cs1) + 2kT(1 + Cg/Cc)/(OSR Cc), and Cc is at least
       1.5 pF per side.
     - The ktc bench (row ktc_margin at every corner). Its unit test checks the formula against
       a hand value.
   * - R3
     - A self-biased standard-Vt first stage spreads its current 195-fold over corners, so a
       stage sized for ss_cold costs about 450 uW at tt.
     - Costs margin
     - Stage 1 of the ring amplifier uses long-channel LVT devices, sized at ss_cold against the
       real Cc.
     - integ1_offset and integ1_step at ss with temp -40, and row power.
   * - R4
     - Releasing reset inside the start-up window measures the bench, not the self-bias, and
       makes the start-up run a loop run.
     - Costs margin
     - The startup deck holds the reset phase to 17 us on both integrators' ring amplifiers and
       clkgen. The loop bench covers the release.
     - The startup bench at every corner and both temperature ends.
   * - R5
     - A search cut short at the end of phase 2 returned an end code, or a D line mid-swing
       that Icarus reads as x.
     - Costs margin
     - Each bit starts at its trial value, so a cut-short search leaves the middle of the open
       range. Every D line is at a rail at capture, and adc_bridge has in_low equal to in_high.
     - ``benches/sar_zero.sp`` at ss_cold (figures in the README), and the controller's
       testbench, which drives x and z on sar_d and checks that sel and the pointer stay known
       (rows ctrl_bench and ctrl_reset).
   * - R6
     - The CI time did not add up with the start-up run costed as a loop, and a 6-minute loop
       run would take CI past 120 minutes on 2 cores.
     - Blocks on 2 cores
     - Every bench has a ``minutes`` limit, the startup bench is short, and the loop's CPU time
       is reported with every landing.
     - The CI wall time and the loop's CPU time in the README's table of results.
   * - R7
     - The 64-code window leaves up to 0.0042 FS of residue in each loop, so the agreement row
       has almost no room if the model lacks the quantizer's offset.
     - Costs margin
     - The model takes the quantizer's offset and thresholds from a SAR run, and both loops start
       from the same reset state.
     - The loop bench at the three inputs at tt (row agreement), which runs the model from the
       transistor loop's reset state and also prints the triangular-window difference.
   * - R8
     - The 86 dB stretch row is out of reach with the planned capacitors (about 83 dB at 27 C).
     - Cosmetic
     - None now. The row prints as unmet with its best figure.
     - The model bench's sndr_db at every corner and sample (stretch row model_sndr_86).
   * - R9
     - integ1_step took each step from the end of the previous phase 3, so each entry mixed two
       cycles' summing-node errors (1.86 mV read at ss_cold, -40 C, where the settled state
       gave 0.96 mV), and its 0.5 ns maximum step read 0.15 mV high.
     - Blocks the specification
     - Each step is measured from the settled state at the end of its own phase 2, at a 0.2 ns
       maximum step at which the figure has converged. The loss of one cycle is read from the
       settled state too, in the model bench and in ``make loss_table`` (10 to 215 mV).
     - integ1_step (``benches/step_post.py``) at every corner and temperature end, and the unit
       tests of ``tests/test_step_post.py`` on a synthetic integrator with a known error.
   * - R10
     - The weak-inversion output stage of the ring amplifier rests at a few tens of nanoamperes
       at -40 C, and a 200 mV step stopped 1.75 mV short at ff, -40 C.
     - Blocks the specification
     - A long-channel LVT floor pair beside the output pair, on in phase 3 and weakly in phase 1,
       with longer dead-zone resistors and a narrower output pfet for margin at ss_cold, 85 C.
     - integ1_step and integ1_loop at both temperature ends of every corner on the extracted
       block, and integ1_step of ``signoff/integ1.toml``. The step misses at ff_hot and stands
       in signoff/pending with the attempts in the design notes.
   * - R11
     - A loss that does not scale with the step passes integ1_step but fails 78 dB: 0.32 mV of it
       costs about 73 dB.
     - Blocks the specification
     - The model bench prints that part of the loss, taken to a zero step through the 25 and
       100 mV steps of each sign, and the project's own row holds it to 75 uV.
     - Row integ1_loss at both temperature ends and 27 C of every corner, and the project's own
       row model_sndr_ends, which runs the model on block figures taken at -40 and at 85 C at
       every corner.
   * - R12
     - The extracted integ1 is flat and renumbered, so benches that found devices by instance or
       subcircuit name found nothing there.
     - Blocks the specification
     - integ_loop, ktc and switch_ron flatten every netlist and find their devices by net. The
       planted auto-zero fault changes the layout script as well as the schematic.
     - Unit tests on a flat, renumbered case, a wired case and their hierarchical twin in
       ``tests/cases/``, and every bench of the modulator's configuration, which simulates the
       extracted integ1 in CI.
   * - R13
     - The ring amplifier's six ideal wire-load capacitors would fail integ1's LVS, and deleting
       them would strip integ2 of estimates on nets that it cannot reach.
     - Costs margin
     - The ring amplifier and integ1 hold no ideal element. The first-stage gate nets are ports
       of the ring amplifier, so integ2 holds all its estimates at its own level.
     - LVS of integ1 in ``signoff/integ1.toml``, and integ2_pm with its estimates.
   * - R14
     - CI would take 80 to 95 minutes on 8 cores once the model, agreement and faults are added.
     - Costs margin
     - sar_levels leaves its step to the truncation-error control at trtol = 1 (same codes at
       every threshold), and the configurations run side by side. The model bench takes its
       thresholds from an AC run on the SAR's units and the offset from a 7-step bisection at the
       MSB threshold, and its integ1 step deck runs 15 cycles, so a run takes under 3 minutes of
       one core. The model fault aims at a one-run row at tt.
     - The CI wall time and every bench's run time in the README.
   * - R15
     - x1 and x2 sat 22 and 60 mV below VCM in the loop at tt, and nothing bounded it.
     - Costs margin
     - The loop bench prints both common modes. The cause is the charge that integ1's top-plate
       switch leaves on Cs1, and integ2 integrating the common mode of x1 through Cs2.
     - Rows loop_x1_cm and loop_x2_cm at every corner. integ2's top plates now sample onto a
       shared node held by a capacitor, so Cs2 no longer carries x1's common mode (design
       notes, Shared top-plate node). One loop run at each corner read -15.3 mV (ff_hot),
       -6.7 mV (tt) and -0.6 mV (ss_cold) for x2.
   * - R16
     - The clock generator's non-overlap was checked only outside CI, with 1.21 ns at ff_hot.
     - Costs margin
     - A short clkgen bench with the core as load and the co-simulated controller as driver.
       Phase 1's delay capacitor grew to hold 1 ns there.
     - Rows clkgen_gap_31, clkgen_gap_12, clkgen_gap_23, clkgen_gap_reset and clkgen_lead at
       both temperature ends of every corner.
   * - R17
     - The controller drives the core through ideal bridge edges, not through the kit's cells.
     - Costs margin
     - Every controller output reaches the core through the kit's sky130_fd_sc_hd__buf_4 at
       transistor level, the cell that the stock flow places on each output port. The flow's
       constraints hold each sel port to 1.73 ns from its register's clock pin, which is the
       2.03 ns from the p3 request to phase 3 at ff_hot, -40 C less a 0.3 ns margin.
     - The loop and clkgen benches (rows loop_typ, loop_corners and the clkgen rows) with the
       buffers, and the routed controller's setup slack at both corners (rows ctrl_setup_slow
       and ctrl_setup_fast).
   * - S1
     - One 200 mV step cannot show a residue that follows the sign of the step. Taken as
       0.9 mV times sign(u - v), it passes integ1_step but folds shaped noise into the band and
       leaves about 73 dB SNDR.
     - Blocks the specification
     - The model takes the loss of one cycle at steps of both signs, and ``make loss_table``
       prints it from 10 to 215 mV.
     - The model bench at every corner and temperature end, whose loss of one cycle comes from
       25 and 100 mV steps of each sign on the extracted block.
   * - S2
     - A SAR that never decides its last bit gives only odd codes and still passes the loop
       rows, because the 64-code mean errs by at most 0.0083 FS.
     - Costs margin
     - The SAR reports rdy. A short SAR deck checks all 15 thresholds and the conversion time at
       every corner and temperature end. The loop post script counts unfinished conversions, and
       codes that differ from the ideal code of u + 2 x1 + x2 where that sum lies more than a
       quarter step from every threshold.
     - Rows sar_code_errors, sar_done and loop_unfinished of the project's own configuration, and
       the loop's quantizer_errors figure.
   * - S3
     - No bench broke the common-mode feedback loop, which could ring while every differential
       row passes.
     - Costs margin
     - integ1_loop and integ2_loop also break the common-mode loop in phase 3 and phase 1 with
       the CMFB connected, and in the non-overlap gap where the amplifier drives its output with
       no sampling load. pm_deg is the lowest margin of phases 3 and 1, as the rows define it,
       and gap_pm_deg the lowest in the gap.
     - Rows integ1_pm and integ2_pm, and the project's own rows integ1_gap_pm and integ2_gap_pm.
   * - S4
     - An amplifier latched in a dead state at the end of the supply ramp stops changing when
       the ramp ends, so its settling time reads about 10 us and passes.
     - Costs margin
     - The startup deck also runs the same amplifiers from a settled supply and times the ramped
       run against those final values, not its own.
     - Row startup.
   * - R18
     - The extracted integ1_step reads 12.0 mV at ff_hot, 85 C and 5.1 mV at -40 C. At ff and
       1.98 V the dead-zone resistor drops 0.82 V, so stage 2 leaves saturation and its gain
       falls from 20 to 4, and the weak output pair rests at 3 to 9 nA at -40 C and about
       170 nA at 85 C.
     - Blocks the specification
     - A bias that holds the ring amplifier's loop gain over process, supply and temperature.
       Two regulated local supplies were built and judged on the drawn block's wiring, and
       neither met the ff step with the ss margins (design notes, Ring amplifier bias), so the
       amplifier is unchanged.
     - ``make grid`` on the extracted integ1 at tt, ss and ff, 1.62 and 1.98 V, -40 and 85 C,
       with its table in the README, and the rows at the locked corners. integ1_step,
       integ1_gap_pm and integ1_loss stand in signoff/pending.
   * - R19
     - The step decks drove code 7 for rising steps and code 8 for falling ones, so unit 7's
       weight error read as a loss that follows the sign, which the model applied on every
       cycle where DWA cannot shape it.
     - Costs margin
     - The loss tables are measured in the model bench's integ1 step run, where each entry is
       read once with units 0 to 6 and once with units 7 to 14 selected. The two sets give equal
       and opposite DAC levels whatever the unit weights, so their mean holds no unit weight,
       and their difference is printed beside the unit weights that the model takes.
     - ``tests/test_model_losses.py`` (a synthetic integrator with a unit weight error and a
       sign-following loss of known sizes, in both orders), and the model bench at every corner
       (row integ1_loss at both temperature ends and 27 C).
   * - R20
     - The agreement row resolves one code in 64 (0.0021 FS), so a model with gains 20 % off
       and five times the loss still passes it.
     - Costs margin
     - The loop bench replays the transistor loop's codes through the model's equations, a cycle
       at a time from the transistors' own sampled x1 and x2, and prints the largest x1 and x2
       differences over cycles 33 to 96, beside the same for a g1 2 % off and for doubled loss
       tables.
     - The project's own rows loop_replay_x1 and loop_replay_x2 at every corner, and
       ``tests/test_loop_replay.py``, in which a model with g1 = 0.8 fails and the nominal model
       passes. Both rows miss today and stand in signoff/pending with their analysis.
   * - R21
     - The model's unit weights came from bare MIMs, without the drawn array's column coupling
       (about +-0.47 %), and each block deck drew its own mismatch, so one sample was not one
       die.
     - Costs margin
     - The unit weights are the charges that each unit's bottom plate delivers into the
       summing node of the extracted integ1 in phase 3. A deck that holds every block once
       draws the sample's mismatch, and each block deck of the sample takes those values
       before its analysis. Each deck's log is checked against the draw.
     - ``tests/test_die.py``, and the model bench's die check, which fails a run whose decks
       do not hold the sample's values.
   * - R22
     - dwa_drop_db compares the largest harmonics with DWA on and off, which can have different
       causes (the 13th, a loss tone, against the 2nd).
     - Cosmetic
     - The locked row is kept, and the model bench also prints every in-band harmonic order
       with DWA on and off.
     - The model bench at every corner and sample.
   * - R23
     - Every model run in the tests used nominal parameters, so a flipped sign of the loss, o1
       or oq, or a factor of 2 in a gain, passed them.
     - Costs margin
     - Known-answer runs with an asymmetric loss table, non-zero o1 and oq and gains away from
       one, which check each x1 and x2 step, the DAC level with unequal units and the DC shift
       against hand values.
     - ``tests/test_model_known.py``.
   * - R24
     - The RTL turns an unknown bit of sar_d into 0, but the synthesised netlist passes it to
       the outputs, and the reset test runs on RTL only.
     - Costs margin
     - The reset and unknown-input tests also run on the synthesised netlist.
     - Not built yet.
   * - R25
     - The controller's constraints count the SAR's time from the phase request, not from CLK,
       and no bench prints the delays that they cite.
     - Costs margin
     - The clkgen bench prints the delay from CLK to each phase, and the constraints take their
       budgets from those figures.
     - Not built yet.
   * - R26
     - Two clean CI runs of one commit took 104.4 and 116.6 minutes of the 120-minute limit. The
       agree runs waited behind about 80 short runs, the step decks spent 240 core-minutes on
       loss tables that no locked row reads, and the tt loop at +0.4 FS ran twice.
     - Blocks landing
     - One loop bench runs the transistor loop and the model beside it, and the agreement row
       sits next to the loop rows, so the five loop runs start first. The step decks run only
       the steps that their rows read, and the loss rows read the model bench.
     - The CI wall time and every bench's core-minutes in the README.
   * - R27
     - The documents lag the project: the rows generator labels built benches as not built, and
       the agreement row was called met without its one-code resolution.
     - Cosmetic
     - The README gives the agreement's resolution and the replay rows beside it, and signoff's
       pending list matches this run's figures.
     - Partly built. The rows generator's labels and the datasheet's grid and harmonic tables
       are not built yet.
   * - R28
     - The weak and the floor output pairs share their gates, so one replica cannot bias both.
     - Blocks the specification
     - The phase-3 current is a switched copy of the weak device, or the floor pair gets its own
       replica. A copy of 3 to 20 weak devices held the ratio (3.8 to 9.8) and met the ff step
       at 10 (0.95 mV), but left 28.1 deg at ss, 1.62 V, 85 C, so the LVT floor stays.
     - The patched extracted view of the design notes (Floor at a fixed ratio of the weak pair).
       Open.
   * - R29
     - Goals stated on the schematic pass today's failing design, because the wiring on dp cuts
       the coupling into stage 2 from 0.71 to 0.48.
     - Blocks the specification
     - The bias goals hold on the extracted view, or on the schematic with the extracted wiring
       of dp, gp, bnp, bpp and mp. The wired schematic read 5.94 mV where the extracted block
       reads 12.0 mV, so candidates were judged on the extracted netlist with the bias's supply
       patched in.
     - ``make grid`` on the extracted integ1, and the design notes (Views for judging the bias).
   * - R30
     - A bias that sets the output gates directly leaves the dead-zone resistor inert.
     - Blocks the specification
     - A regulated local supply for stages 2 and 3, which keeps the resistor as the dead-zone
       element.
     - Both attempts kept the resistor as the only element between the output gates. Neither
       is in the design (R18).
   * - R31
     - Holding the loop gain where ff, 85 C needs it raises it most at ss, -40 C, where integ2
       has 3.65 degrees to spare.
     - Costs margin
     - integ2 gets its own set point, and its loops are in the grid.
     - integ2's loops and operating point are in ``make grid`` (48.6 deg at ss, 1.62 V, -40 C).
       No bias is in the design, so integ2 has no set point of its own yet.
   * - R32
     - The results tables named integ1_offset the first integrator's input-referred offset; its
       bench reads the ring amplifier's offset at the summing node, without switch charge
       injection.
     - Cosmetic
     - The tables' conditions say so.
     - ``tests/test_rows.py``, which checks the note in the datasheet's row.
