Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported the faults below, each with its failing case. A second
set of cases (S1 to S4) came from a later reading of the plan and the specification. The table
gives the severity, the fix, and the test or run that covers each finding today. A finding whose
cover is not built yet says so.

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
     - ``benches/sar_zero.sp`` at ss_cold (figures in the README). The controller's bench with
       x and z on sar_d is not built yet and stands in signoff/pending.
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
     - The agree bench at the three inputs. It is not built yet and stands in signoff/pending.
   * - R8
     - The 86 dB stretch row is out of reach with the planned capacitors (about 83 dB at 27 C).
     - Cosmetic
     - None now. The row prints as unmet with its best figure.
     - The model bench's sndr_db at every corner. It is not built yet.
   * - S1
     - One 200 mV step cannot show a residue that follows the sign of the step. Taken as
       0.9 mV times sign(u - v), it passes integ1_step but folds shaped noise into the band and
       leaves about 73 dB SNDR.
     - Blocks the specification
     - integ1_step also prints the residue at steps of both signs from 10 to 215 mV, and the
       model will take that table.
     - integ1_step at every corner and temperature end. The model's use of the table is not
       built yet and stands in signoff/pending.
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
       integ1_gap_pm is missed at ss_cold, 85 C (36.6 degrees), and stands in signoff/pending.
   * - S4
     - An amplifier latched in a dead state at the end of the supply ramp stops changing when
       the ramp ends, so its settling time reads about 10 us and passes.
     - Costs margin
     - The startup deck also runs the same amplifiers from a settled supply and times the ramped
       run against those final values, not its own.
     - Row startup.
