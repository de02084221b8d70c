Design notes
============

Each entry is a failure met while the blocks were built, with its cause and the fix. Figures are
from schematic simulations at the corner named, except under the layout of the first integrator,
where they come from its extracted view.

Ring amplifier
--------------

Limit cycle with a high-gain second stage
   The first cut (stage 2 of a 1/0.5 um nfet and an 8/0.5 um HVT pfet, 300 kohm dead-zone
   resistor, strong stage 3) ran into a limit cycle of about 10 ns period and +-70 mV at the
   output at tt. The gain of stages 1 and 2 was about 4000, and the dead zone referred to the
   output was far smaller than the overshoot. Shortening stage 2 and weakening stage 3 stopped it.

Constant residue from the second stage's trip point
   The stable first cut stopped about 3 mV from VCM at the summing node, so integ1_step read
   16.3 mV for every step size from 10 to 215 mV. Stage 1 was auto-zeroed but stage 2 was not,
   and stage 2 (HVT pfet, standard nfet) balanced 80 to 300 mV below the stage-1 trip point.
   Stage 1 had to move its output by that much, which cost the mismatch divided by the stage-1
   gain at the summing node. Stage 2 is now AC-coupled through a 32 fF MIM and auto-zeroed in
   phase 2 to the midpoint of its split dead-zone resistor, so the output-stage gates rest at its
   own trip point plus and minus I2 R/2 at every corner.

Long-channel gain stages
   Stage 1 at 4/1 um and stage 2 at L = 1 um put their poles near 5e7 rad/s, below the loop
   crossover, and the loop oscillated at 4.5 to 10 ns. Both stages now use L = 0.35 um.

Output stage in strong inversion
   An LVT output stage with 130 mV of I2 R/2 rested at about 20 uA in strong inversion and
   oscillated. A strong standard-Vt stage (1/0.15 um nfet, 4/0.15 um HVT pfet) rang in common mode
   at ss_cold (1.6 ns, +-50 mV), because it slewed faster than stages 1 and 2 recovered. The
   output stage is now a 0.42/0.3 um nfet and a 1/0.3 um pfet, which rest in weak inversion.

HVT output pfet at ss_cold
   An HVT pfet output device rested at 4 nA against 855 nA in the nfet at ss_cold, so stage 2 sat
   350 mV off its rest point in phase 3 and left about 0.8 mV at the summing node. A standard
   pfet replaced it, although the plan called for high-Vt devices in stages 2 and 3.

Second integrator without margin
   The same amplifier in integ2 had 15 to 37 degrees of margin at tt, limited by the phase-1
   common-mode loop, because integ2's 0.5 pF capacitors left the output pole above the
   crossover. At ss_cold, -40 C, it rang and left x2 about 200 mV off. A MIM load on each of
   x2p and x2n (3.2 pF) makes the output pole dominant.

Common-mode ringing in phase 1 at ss_cold
   At ss_cold, -40 C, the first integrator's amplifier kept ringing in common mode through
   phase 1 (85 mV peak-to-peak at the summing nodes, stage 2 swinging rail to rail), while the
   AC margin read 80 degrees there. A 2 pF MIM on each of x1p and x1n cut it to about 2 mV and
   raised the margin at ss_cold, 85 C, from 36 to 52 degrees. Smaller coupling (12.5 fF) and
   common-mode feedback (60 fF) capacitors raised it to 58 degrees.

Rejected output-stage sizes
   An LVT output pfet (0.42/0.7 um) balanced the output stage but dropped the margin at ss_cold,
   -40 C, below zero, and with longer dead-zone resistors it slewed too slowly (x1 10 mV short
   at 85 C). A wider standard pfet (2 or 3 um) raised the ss_cold, -40 C, step error to 3.7 to
   5.4 mV. Dead-zone resistors of 7 um cut the margin at ss_cold, 85 C, to 35 to 42 degrees, and
   13 um raised the tt, -40 C, step error to 2.1 mV.

Slow phase 3 at -40 C
   At -40 C the weak-inversion output pair rested at 28 to 41 nA (ss, tt and ff, from its
   balance point), against 330 to 690 nA at 85 C, because its current follows
   exp((Vgs - Vth)/nVt) and both the thresholds and the dead zone move the wrong way at cold.
   Phase 3 then crossed over at 4.6 MHz at ff_hot, -40 C, against 55 MHz at ss_cold, 85 C, and a
   200 mV step stopped 1.6 mV short (ff_hot, -40 C; 0.98 mV at ss_cold, -40 C, measured from the
   end of phase 2). Making the whole output stage stronger moves every corner alike and costs the
   margin at ss_cold, 85 C. A long-channel LVT pair in parallel with the output pair rests near
   its threshold, where its current moves far less with temperature (0.4 to 1.8 uA for a 0.42/2 um
   nfet over every corner and both temperature ends, at the second stage's rest voltages). It is
   switched on only where the loop needs it, and the weak pair alone sets the gaps. Five attempts
   led there, all on the schematic:

   1. An LVT 0.42/4 um pair, on in every phase but phase 2, with the 10 um dead-zone resistors:
      0.027 mV at ff_hot, -40 C, and 0.37 mV at ss_cold, -40 C, but at ss_cold, 85 C, the gap
      margin fell to -5 deg and phase 1 to 16 deg. Its 1.7 um2 gates put a pole on the second
      stage's outputs near the crossover.
   2. A 0.42/1 um pair, a quarter of that gate, on in the same phases: -1.6 deg in the gap at
      ss_cold, 85 C (crossover 208 MHz) with 10 um resistors, 7.9 deg with 14 um. At -40 C it
      settled to 0.06 mV (ff_hot) and 0.15 mV (ss_cold). Its current at 85 C raised the crossover
      in the gaps.
   3. The 0.42/1 um pair switched on in phase 3 only, 14 um resistors: 50 deg in the gap and 59
      deg in phase 3 at ss_cold, 85 C, and 0.07 mV at ff_hot, -40 C. The weak pair alone then
      left x1 5 % short of its value at the end of phase 1 at ff_hot, -40 C (the sampling kick of
      the SAR and integ2 not yet recovered), and the phase-2 reset froze it: the loss of one
      cycle reached 1.4 mV for 200 mV steps.
   4. The weak pair made narrower rather than the dead zone longer: a 0.42 um pfet with 10 um
      resistors gave 35 to 37 deg in the gap at ss_cold, 85 C, and 12 um with a 0.6 um pfet 43.4
      deg. 13 um with a 0.6 um pfet gave 48.0 deg and was kept.
   5. With the floor in phase 3 only, tt at -40 C showed a step-independent loss of 0.41 mV
      (integ1_step loss_fixed_uv), which the 75 uV line cannot take: phase 1 ended with the error
      of the weak pair's dead zone on the summing node. The floor now also runs in phase 1,
      through 0.42/8 um switches that weaken it there: through 0.42/0.15 um switches phase 1 kept
      only 28.8 deg at ss_cold, 85 C, through 0.42/4 um 45.3 deg, through 0.42/8 um 49.1 deg, and
      the loss at tt, -40 C, fell to 22 uV.

   The step error is now 0.43 mV at worst (ff_hot, 85 C), under 0.2 mV at the other eight points,
   with integ1_pm at 47.9 deg and the gap at 47.8 deg at worst (both ss_cold).

Wire-load estimates inside the drawn integ1
   The ring amplifier held six ideal capacitors, which would fail the drawn integ1's LVS, and
   deleting them would have stripped integ2 of its estimates on the first-stage gates, which it
   could not reach. The ring amplifier now holds none, its gate nets gp and gn are ports, and
   integ2 holds all ten of its estimates at its own level. integ1 holds no estimate; its wiring
   comes from the extraction.

Integrators
-----------

Second integrator settling
   A scratch check had given 14.4 mV for an x2 step against the x1 sampled before it at
   ss_cold, -40 C. The integ2_step bench, which measures each step from the end of phase 2 against
   x1 at the fall of ph1e with integ2 fed by a first integrator and loaded by the SAR's x2 part,
   read 0.74 mV on the design before this change at that point (0.2 ns maximum step), and 1.16
   mV with the step taken from the end of the previous phase 3. x1 at the fall of ph1e stayed
   within 0.7 mV of its nominal level. The 14.4 mV figure was therefore not reproduced; its deck
   is not in the tree, so what it measured could not be checked.

Limit of the second integrator's step row
   A per-cycle error e of integ2 is referred to the input shaped once: V = U + z^-1 (1 - z^-1) E
   + (1 - z^-1)^2 Q. If the whole error at a 100 mV step (x1 stays within about +-107 mV in the
   loop) followed the step's sign, with the same factor of about two that the first integrator's
   loss line allows for a sign-following error, it would cost about 2 pi^2/(3 OSR^3) e^2 = 2.5e-5 e^2
   in band. Half of the 0.5e-10 V^2 line for integ2, the SAR and the comparator then allows
   e = 1.0 mV, which is the row's limit. A part that scales with the step is only a gain error
   of integ2, so the bound is conservative.

Second integrator's bench with the drawn driver
   integ2_step drives integ2 from a copy of the first integrator, which is now its extracted
   netlist. Before the step decks were cut to their rows, the driver delivered x1 levels of
   129.5 and 132.9 mV at ss_cold, -40 and 27 C where the schedule asked for 150 mV, and
   step_post refused the p150 entry. The schedule's deck (before the cut) was rerun at ss_cold,
   -40 C, and the waveforms show the cause. The schedule was shared with integ1's deck, where
   its entries are steps, while integ2's deck took them as levels of x1. The entry before the
   150 mV block put x1 at -375 mV, so the driver had to step x1 from +100 to -375 mV and then
   to +150 mV, steps of 475 and 525 mV. In phase 3
   of each, the output-stage pfet of the rising side had its gate at 0 V for the whole phase
   and the rising output slewed at about 6.4 mV/ns, about 220 mV in the 34 ns that were left.
   x1 was still moving in the next phase 1 (-287 mV at its start and -325 mV at its end,
   against -375 mV), and the phase-2 reset then froze what the summing nodes still held. The driver
   integrates, so the shortfall stayed in every later level: x1 read -323 mV and then +130.9 mV,
   and the m150 entry read -165.8 mV. integ1_step meets at the same point because its steps are
   200 mV. The cut deck asks the driver for steps of 200 mV at most, and with the shared
   top-plate node below it reads 0.309 mV at ss_cold, -40 C and 0.179 mV at 27 C.
   The crossing ss, 1.62 V, -40 C with low R and C was not rerun with the old schedule.

Output common mode below VCM
   In the loop at tt, x1 sat 20 mV and x2 61 mV below VCM at the end of phase 1, and at ff_hot
   50 and 158 mV. Halving the top-plate and summing switches of integ2 moved x2 by only 1.5 mV,
   but halving those of integ1 moved x1 by 9 mV and x2 by 22 mV. The pfet of integ1's top-plate
   switch holds several times the channel charge of the nfet and leaves it on Cs1 (7 mV at tt
   and 16 mV at ff_hot on Cs1 alone), which sets x1 low. integ2 then integrates the common mode
   of x1 as well as its difference, because each Cs2 bottom plate goes to VCM in phase 3, and
   only the slow common-mode feedback of its ring amplifier pulls x2 back. Joining the two Cs2
   bottom plates in phase 3, in place of the two switches to VCM, took x2 to +11 mV at tt and
   +17 mV at ff_hot in 47-sample runs on an earlier ring amplifier.

Joined Cs2 bottom plates (tried, not kept)
   With the drawn first integrator in the loop, the joined bottom plates took x2 from -197.0 to
   -3.7 mV at ff_hot (96-cycle loop run). The plates then float for the common mode in phase 3,
   so Cs2 no longer loads integ2's summing nodes in that loop and its feedback factor about
   doubles. integ2_pm fell to 23.3 degrees at ss_cold, -40 C (phase-3 common-mode loop, 27.9 at
   85 C) and 44.7 degrees at tt, -40 C, and the loop bench's AC run at ff_hot, 27 C returned no
   usable crossing. The change was taken back, and loop_x2_cm stays open. Keeping it would need
   a common-mode load on the summing nodes in phase 3 that the differential loop does not see.

Bottom plates on a held node (tried, not kept)
   The two Cs2 bottom plates went in phase 3 to a shared node held only by a capacitor Cb to
   VCM, in place of VCM. That node settles where the plates' common mode is the same in phase 3
   as in phase 1, so Cs2 stops carrying the common mode of x1, and the summing nodes' common
   mode sees Cs2 in series with half of Cb. In the integ2_cm deck at ff_hot, x2 read -12.6 mV
   with Cb = 2 pF and -13.0 mV with 4 pF (still settling at the deck's end), against -185.3 mV
   before. The lighter common-mode load on the summing nodes raised the feedback factor of the
   phase-3 common-mode loop, as the joined plates had: integ2_pm at ss_cold, -40 C fell from
   48.6 to 42.5 degrees (2 pF) and 44.8 degrees (4 pF). Larger output capacitors gave it back
   (XCL 46 um with 4 pF 52.7 degrees, 50 um 57.1, 50 um with 2 pF 54.4), but XCL 50 um took
   integ2_settling at ff_hot, 85 C from 0.47 to 3.66 mV, with a step error that follows the
   step. It was not kept.

Shared top-plate node
   Cs2 carries into integ2's summing nodes in phase 3 the charge that its top plate took in
   phase 1, and with each top plate sampling onto VCM that charge held the common mode of x1
   as well as its difference. Both top plates now sample onto one node, jt, which only a 4 pF
   capacitor (XCT) to VCM holds. jt settles where the top plates' charge is the same at the end
   of phase 1 as at the end of phase 3, so no common-mode charge reaches the summing nodes,
   whatever the common mode of x1. For the difference, jt lies on the axis and Cs2 samples as
   it did. In phase 3 the bottom plates still go to VCM, so integ2's own loops are unchanged
   (integ2_loop at ss_cold, -40 C reads 48.649 degrees, as before). x1's common mode sees Cs2
   in series with half of XCT in phase 1, 0.8 of Cs2, so integ1's phase-1 common-mode loop
   loses a little margin: 1.4 degrees at ss_cold, 85 C with XCT at 4 pF, and 2.6 degrees with
   2 pF before the DC path below.

   In the loop bench's operating point, jt had only switches and capacitors on it and sat at
   0.24 V (ss_cold, 85 C), which cost 0.45 degrees in integ1's phase-1 differential loop. A
   0.42/10 um pfet, on in phase 1, now gives jt a DC path. It moved x2 by 0.1 mV in the
   integ2_cm deck at ff_hot.

   The integ2_cm deck drives integ2 from ideal sources 61.6 mV below VCM (x1's common mode in
   the loop at ff_hot) with a +-40 mV difference, and averages x2's common mode at the end of
   phase 1 over cycles 20 to 39. On the design before this change it read -185.3 mV at ff_hot,
   where the loop bench read -197.3 mV, and it settled within about 15 cycles. With the shared
   node, x2's common mode settles more slowly and still moved by 0.1 to 0.2 mV a cycle at cycle
   39. The top plates no longer return to VCM each cycle, which took part of x2's common mode
   away with them, and that is the likely cause; it was not checked further. The loop bench
   averages samples 33 to 96.

   The table gives the figures before and after. integ2 is its schematic throughout; the loop,
   integ1_loop and integ2_step runs use the extracted first integrator. The loop figures are
   from one 96-cycle run at each corner, +0.4 FS.

   ==================  ==================  ===========  ======================
   Figure              Point               Before       Shared top-plate node
   ==================  ==================  ===========  ======================
   loop_x2_cm          ff_hot              -197.3 mV    -15.3 mV
   loop_x2_cm          tt                  -100.8 mV    -6.7 mV
   loop_x2_cm          ss_cold             -46.5 mV     -0.6 mV
   loop_x1_cm          ff_hot              -61.6 mV     -62.8 mV
   loop_x1_cm          tt                  -33.0 mV     -33.4 mV
   loop_x1_cm          ss_cold             -16.6 mV     -16.7 mV
   integ2_cm x2        tt                  -164.1 mV    -13.6 mV
   integ2_cm x2        ss_cold             -150.2 mV    -8.4 mV
   integ2_cm x2        ff_hot              -185.3 mV    -21.8 mV
   integ2_pm           ss_cold, -40 C      48.649 deg   48.649 deg
   integ1_pm           ss_cold, -40 C      52.748 deg   52.636 deg
   integ1_pm           ss_cold, 85 C       50.881 deg   49.498 deg
   integ2_settling     ss_cold, -40 C      0.342 mV     0.309 mV
   integ2_settling     ff_hot, 85 C        0.449 mV     0.559 mV
   ==================  ==================  ===========  ======================

   integ2_settling at ff_hot, 85 C rose by 0.11 mV, and the error there follows the step: x2's
   step is 0.54 to 0.61 % short of x1 as sampled, against 0.44 to 0.48 % before. x1 as sampled
   by integ2 also came out 0.6 to 0.9 mV (about 1 %) smaller on the same steps, so the drawn
   first integrator, which settles short at ff_hot, 85 C (integ1_step), delivers a different x1
   with the lighter common-mode load. integ2's own part is the phase-1 settling below.

   The model's integ2 gain (g2, from the model bench's block runs without mismatch) moved from
   0.99515 to 0.99244 at tt, 27 C (-0.27 %), from 0.99524 to 0.99604 at ss_cold, -40 C and from
   0.96791 to 0.95817 at ff_hot, 85 C (-1.0 %, against the aim of 0.5 %). At ff_hot, 0.42 % of
   it is the sampling kick (x1 as sampled over x1 settled, 0.96722 to 0.96319) and 0.59 %
   integ2's own steps. In that block run x1's common mode is VCM, and x2's common mode at the
   end of phase 1 sits near +6 mV with the shared node against -28 mV before. integ2's ring
   amplifier then ends phase 1, after the SAR's x2 part has sampled, with 0.98 mV on its summing
   nodes against 0.44 mV, and the phase-2 reset freezes it into x2. The block run's integ2 deck
   on the design before this change, with x1 11 mV above VCM, which took x2's common mode to
   about -7 mV, moved its per-cycle losses the same way (-173 and +230 uV on the third 100 mV
   step of each sign, against +101 and -83 uV at VCM and -393 and +371 uV with the shared
   node). The
   ring amplifier's phase-1 settling at ff_hot, 85 C depends on the output's common mode, and
   that is open. The model's SNDR moved from 81.5 to 82.7 dB at tt, from 77.8 to 78.5 dB at
   ss_cold, -40 C and from 66.5 to 66.1 dB at ff_hot, 85 C.

   Over the rest of the grid, integ1_pm reads at least 59.1 degrees (tt, 1.62 V, -40 C) and
   integ1_gap_pm at least 55.7 degrees (ss, 1.98 V, 85 C), and integ1_pm reads 48.0 degrees at
   ss, 1.62 V, -40 C with low R and C (its phase-3 common-mode loop, as before). The gap loop
   does not see the change, and integ1_gap_pm at ss_cold, 85 C stays 43.418 degrees. integ2_pm and
   integ2_gap_pm read the same as before at the nine locked points (48.649 and 64.945 degrees
   at worst, both ss_cold). integ2_settling reads 0.02 mV at ff, 1.62 V, 85 C, 0.059 mV at tt,
   1.98 V, 85 C and 0.742 mV at ss, 1.62 V, -40 C with low R and C.

   The ring amplifier's new bias is expected to raise its loop gain by about 1.35 times at ss,
   1.62 V, -40 C. Scaling the bench's loop gain by 1.35 at ss_cold, -40 C (a flat scaling, not
   a run of the new bias) gives 40.6 degrees in integ2's phase-3 common-mode loop and 44.4 in
   its phase-1 common-mode loop, the same before and after this change, and 50.2 degrees in
   integ1's phase-1 common-mode loop (51.7 before). integ2's phase-3 common-mode loop is the
   lowest of its loops (48.6 degrees at ss_cold, -40 C and 39.4 at ss, 1.62 V, -40 C with low R
   and C), and it is not mended here.

SAR quantizer
-------------

Kick on the held bottom plates
   Switching a group of units kicked the bottom plates held at VCM, and the next comparison came
   0.3 ns later, which gave 18 wrong codes of 46 at tt. The VCM switches are now 1 um per unit
   (0.5 ns at ss_cold) and an RC hold-off delays the comparator clock after each decision.

Comparator restarting early
   The comparator clock could restart before the next bit was armed. The hold-off and a capture
   gated by "not yet decided" make a lost comparison repeat instead of setting a wrong bit.

Ready line at ss_cold
   rdy did not clear at ss_cold, because two series pfets lost to the 0.42/1 um keeper and the
   node stalled at 0.45 V. The pfets are now 2 um wide and the keeper nfet is 2 um long.

Capture load on the latch
   At ff_hot four codes near full scale were wrong. The latch drove the capture stacks
   directly, and their load depends on which bits are already set, which biased it by more than
   13 mV. Two inverters now buffer the latch.

Time step of the comparator decision
   With a maximum step of 0.1 to 0.5 ns, or with the step left to the truncation-error control
   at the default trtol of 7, ngspice resolved 19 to 32 of the 46 conversions of sar_levels
   wrongly at tt, because the decisive differential signal is below the tolerance that the step
   control keeps. The SAR decks use a 50 ps maximum step. With trtol = 1 the step control alone
   gave no wrong code.

SAR deck run time
   sar_levels forced a 50 ps step through 46 searches and took 6.1 CPU minutes a run, against
   the 4 minutes that CI can give it. With trtol = 1 and the step left to the truncation-error
   control it takes 3.3 minutes, and all 36 threshold and mid-code conversions give the same
   codes at every corner and temperature. At ff_hot, 27 and 85 C, the two offset points 1 mV
   either side of zero changed, and there the 50 ps run had given a code order that is not
   monotonic.

Clock generator
---------------

Non-overlap at ff_hot
   With 4 um MIM delay capacitors the gap between phases was 0.889 ns and the early Φ1e lead
   0.478 ns at ff_hot, under the 1 ns and 0.5 ns the switches need. The delay MIMs are now 4.7 um
   (gaps) and 4.4 um (Φ1 late fall), which give 1.211 ns and 0.655 ns.

Helper subcircuits defined twice
   Inverter and NOR subcircuits kept inside cells/clkgen.spice were defined twice in the decks,
   because sign-off replaces only the listed cell's own subcircuit in an included file. clkgen is
   now written flat, in transistors.

Non-overlap with the core as load
   The short clkgen bench, with the core as load in place of lumped estimates and the
   co-simulated controller as driver, gave 0.84 ns from phase 1 off to phase 2 on at ff_hot,
   -40 C, under the 1 ns that the switches need. Phase 1's complement line carries the
   bottom-plate pfets of the first integrator and rises last, while the delay that gates phase 2
   starts from phase 1's own line. Phase 1's delay MIM is now 5.6 um in place of 4.7 um, which
   gives 1.27 ns there and leaves the other gaps and the early-phase-1 lead as they were.

Non-overlap with the extracted first integrator
   With the drawn first integrator's extracted netlist as load, the phase lines carry its
   wiring too, and the clkgen bench read gaps of 0.90 ns (phase 3 to 1 and phase 1 to 2) and
   0.98 ns (phase 2 to 3) at ff_hot, -40 C. The delay MIMs grew from 5.6 to 6.6 um (phase 1),
   4.7 to 5.4 um (phase 2) and 4.7 to 5.6 um (phase 3), and the gaps read 1.30 to 1.45 ns there
   and at most 3.55 ns at ss_cold.

Model
-----

Step schedule of the model's block run
   A first schedule of the model's integ1 steps started from zero and climbed, so the 100 and
   25 mV steps of each sign were taken at different levels of x1. x1 moves by about 0.9 % of
   its level each cycle at tt, and that term read as a loss that follows the sign of the step
   and gave 69 dB. The steps are now placed symmetrically about zero, so the level-dependent
   part reads as gain (g1) and only the loss of one cycle stays in the table.

Loss of the first integrator sets the modulator's SNDR
   On the extracted first integrator, the part of the per-cycle loss that follows the sign of
   the step (the loss table less gain and offset) is about +-65 uV at tt, 27 C, which gives
   82.0 dB in the model. It is about +-220 uV at tt, -40 C (76.1 dB), 200 to 560 uV at ss_cold
   (73.4 dB) and 0.4 to 1.4 mV at ff_hot (63 to 65 dB). It enters x1 unshaped, and it also sets
   the largest in-band harmonic at -74 to -81 dBc, above the harmonics that the unit mismatch
   leaves (0.05 to 0.07 % a unit), so DWA has little to remove and model_dwa misses. The cause
   is that of the open integ1_step and integ1_loss rows: the ring amplifier's settling at ff and
   at -40 C, and the coupling of the unit bottom plates into the Ci1 straps. It is not mended.
   Read apart from the unit weights (Unit 7 in the loss table, below), the sign-following part
   is +-74 uV at tt, 27 C, where the model now meets 78 dB, and about +-660 uV at ff_hot, where
   it reads 65 to 66 dB.

Unit 7 in the loss table
   The step decks drove code 7 for rising steps and code 8 for falling ones, so only unit 7
   switched, and its weight error read as a loss that follows the sign of the step. The model
   applied that loss as sign(u - v) on every cycle, where DWA cannot shape it. Each entry of the
   model bench's step run is now read twice, once with units 0 to 6 and once with units 7 to 14
   selected, each after an equal step with the same units, because a cycle's units also move
   the next cycle's reading by about 200 uV. The two sets give equal and opposite DAC levels
   whatever the weights, so their mean holds no unit weight. At tt, 27 C the sign-following part
   is now +-74 uV about a constant of -152 uV, where the code 7 and 8 readings had given +-65 uV
   about -21 uV, and units 7 to 14 alone read a constant near -230 uV. With this and the drawn
   unit weights below, the model reads 81.5 dB there without mismatch and 79.6 to 80.4 dB in the
   three samples, where it read 82.0 and 77.4 to 79.4 dB.

Unit weights of the drawn array
   The model took its unit weights from bare MIMs, whose mismatch is 0.05 to 0.07 % a unit. In
   the extracted first integrator each unit's bottom-plate track adds 6.2 to 7.5 fF into its
   summing node, in a pattern that repeats every third unit (+-0.44 % on the p side, less on
   the n side). The weights now come from the charge that each bottom plate delivers into the
   summing node of the extracted block in phase 3, with the summing nodes, the first-stage
   gates and x1 held by sources. With x1 left free the ring amplifier carried a plate's coupling
   to x1 back in, and the n-side weights moved by 0.17 fF with the sample's transistor mismatch.
   The pattern sets the 7th harmonic at -79 dBc with DWA off at tt, and DWA takes it to -95 dBc.

One die a sample
   ngspice hands out the draws of AGAUSS in the order in which it expands the devices of a
   deck, so each block deck of one mismatch sample drew other values for the same device (the
   loss of one entry moved from 155 to 317 uV over three tt samples). Placing every block in
   every deck would keep the order, but an idle integ1 took the bisection deck from 23 to 129 s
   of one core. A die deck now holds the three blocks once and runs no analysis, and every
   block deck of the sample alters its devices to those values (threshold shift, MIM
   capacitance, resistor head and body) before its first analysis. The model bench fails a
   run whose decks do not hold the die's values.

Model against the transistors, cycle by cycle
   Replayed with the transistor loop's own codes, the model's x1 steps were 3 % (tt) and 4.3 %
   (ff_hot) larger than the transistors' at the instant that the next stages sample x1, and
   1.1 % and 0.8 % larger at the end of phase 2, where the step run reads them. The model takes
   the sampling kick (x1 as sampled over x1 settled, 0.989 at tt and 0.967 at ff_hot in the
   block run) into the second integrator's gain but not into the quantizer's input. The
   transistors also integrate a further 1.06 mV (tt) and 3.7 mV (ff_hot) a cycle at +0.4 FS,
   where u and v are both near 0.4 FS, while the block run's steps take v at +-1/15 FS. The
   largest x1 difference is 7.3 mV at tt and 12.2 mV at ff_hot against the 1 mV that the
   replay row allows, and the mean of 64 codes, which resolves one code in 64, does not show
   either effect. Neither is mended yet.

Controller
----------

SAR budget against the DWA logic
   The first routed run of the controller missed setup by 3.49 ns at the slow corner (ss, 1.60 V,
   -40 C) and by 0.24 ns at the fast one, on the path from sar_d to the DWA pointer and sel. Its
   constraints gave the SAR the whole 30 ns after phase 2 rises, and phase 2 rises 9.13 ns after
   its request at ss_cold, -40 C, so the code could settle 0.87 ns before the capture edge. The
   rotation and the pointer's wrap need about 4.6 ns at the slow corner. The SAR now gets 25 ns
   (row sar_done, 16.6 ns measured at ss_cold, -40 C), the code's input delay is 14.13 ns, and
   the routed controller meets setup with 0.505 ns at slow and 1.356 ns at fast. The worst path
   at slow is now the sel output against phase 3.

Loop bench
----------

Cost of a loop run
   One 96-cycle loop run at tt, +0.4 FS (extracted first integrator, port buffers, KLU with
   device bypass) took 3090 s of one core beside five to seven other simulations. ngspice's
   ``rusage all`` gave 6341 equations with 54,526 non-zeroes after fill-in, 94,659 time points,
   of which 24,721 (26 %) were rejected, and 401,420 Newton iterations, 4.2 a time point.
   Device evaluation took 2096 s (69 %), factorisation 476 s, solve 112 s and the truncation
   error control 150 s. The time goes into the devices and into the time points that the
   SAR's decisions and the phase edges force at trtol = 1, which the XSPICE bridges hold. A
   25-sample run with vntol 1e-5 and abstol 1e-11 gave the same codes as the default
   tolerances but only 2.7 % fewer iterations and 2 % less time (778 against 793 s), which is
   within the spread of a shared machine, so it was not taken. Of the settings tried before
   (xtrtol 2, 4 and 7, reltol 2e-3, gear, the sparse solver, a 20 ns maximum step), none that
   keeps every device was both faster and gave the same codes, so the deck is unchanged.

Layout of the first integrator
------------------------------

Ring amplifier nets too long in the first layout
   In the first cut, every local track of the amplifier row ran from its link at the row's left
   end to the caps at its right end, and gp and dp lay on neighbouring tracks. dp carried 40 fF,
   16 fF of it to gp, and integ1_step on the extracted block read 117 mV at tt, where the
   schematic of the same cells read 0.33 mV. In the schematic, 40 fF from dp to ground alone
   gave 8 mV. The amplifier's devices were regrouped around its links and its caps placed beside
   them. Sensitive tracks got a free track between them, and no local track was extended to the
   row's end. dp fell to 13 fF and the figure to 12 mV.

Miller capacitance of the second stage
   The links of bnp, bpp and mp stood next to dp's link, and the drain stubs of XN9/XP9 (dp
   beside mp) ran side by side for 6.6 um. Between them, 1.9 fF from bnp and 1.5 fF from mp
   reached dp, where the second stage's gain multiplies them. dp's link was moved away, dp's
   tracks were put nearest the row, and every device was top-aligned in its row to keep drain
   stubs short. dp to mp fell to 0.5 fF and the figure to 3.5 mV (with the ring amplifier before its fix for
   -40 C).

Integrator outputs side by side
   The x1p and x1n tracks under the array rows were neighbours and coupled 85 fF. Placed 2 um
   apart, they couple 44 fF.

Phase lines beside the top-plate buses
   The ph3 and ph3_b metal4 lines ran 4 um from the sp metal5 bus for its full 185 um. They
   coupled 1.0 fF into sp against 0.1 fF into sn, and step_post reported a fixed loss of 885 uV
   a cycle at tt (ring amplifier before its fix for -40 C). The lines were moved 12 um away with vssa and vdda between. With
   the present ring amplifier the fixed loss at tt is 46 to 48 uV. The vcm feed from the dummy ring used to
   cross the p side's XCC and XCL, and now runs along the axis.

Row height
   The switches' 6 um fingers set a 6 um row, so the amplifier's gate stubs were long. Folding
   every device in the amplifier rows to fingers of 2 um or less cut dp from 11.0 to 9.6 fF and
   integ1_step at tt from 1.45 to 0.87 mV. The long PT then needed a tap between it and PS
   (Magic's LU.3: p-diffusion within 15 um of an n-tap).

Resistor implant lost from the GDS
   When the dead-zone resistors were subcells, Magic wrote their RPM implant (86/20) into no
   cell, and they extracted as res_generic_po. Each resistor is now flattened into its row
   (``flatten -doinplace``), which keeps the implant.

MIM cell geometry
   The kit's cap_mim_m3_1 cell brings the bottom plate up to a metal4 strip on its right even
   with ``bconnect 0``. The first top-plate stubs and straps on that side crossed that strip or
   came within 0.3 um of it (met4.2, met4.5a and met4.5b), so the straps now run in the gap to
   the left of each column. Magic requires 1.34 um from a MIM to unrelated metal3 (capm.11).
   This sets the 1.8 um turn of every top-plate stub and the 9.5 um pitch of the axis caps.
   Magic also refuses a via4 over a MIM contact, so each dummy reaches the ring through its
   bottom-plate strip. The generator limits a MIM to 30 um, so the script calls the generator's
   draw procedure directly for XCL (31.6 um). Neither deck has a rule against that size.

Gate stubs
   A gate stub that started 0.1 um below its pad stood 0.03 um proud of the pad, and so 0.13 um
   from the strip above it (met1.2). Stubs now start 0.15 um below the pad's top.

Why the extracted integrator settles short at ff_hot, 85 C (open)
   Short runs of the extracted step deck (its first four cycles in ngspice, maximum step 0.2 ns,
   the same worst step error as the full deck, 13.61 against 13.6 mV) show the summing-node
   difference falling from 40 mV 10 ns into phase 3 to 6 mV at its end, with a time constant of
   about 14 ns against about 6 ns on the schematic. Only the side whose output rises is slow.
   Its pull-up, the regular-threshold pfet XP3p, is driven only to bpp = 1.15 to 1.23 V against
   a 1.98 V supply during the tail, because ap sits 95 to 145 mV above its rest level but dp
   only 45 to 70 mV. The coupling into the second stage keeps about 0.48 of ap's swing, where
   the schematic keeps about 0.71: dp carries 9.6 fF of wiring against the 12.5 fF XCD.

What on dp costs what
   Groups of wiring capacitors were deleted from the ff_hot 85 C netlist and the short deck
   rerun. With none deleted it reads 13.6 mV. Without dp to bnp, bpp and mp (1.2 fF, multiplied
   by the second stage's gain) it reads 6.5 mV, without dp to gp (1.5 fF) 10.7 mV, and without
   dp to the supplies and ph2/ph2_b (3.8 fF) 7.7 mV. A larger XCD in the same netlist gave 7.8
   mV at 3.0 um, 4.8 at 3.5, 3.2 at 4.0, 1.9 at 5.0, 1.5 at 6.0 and 1.4 at 7.0 um. With XCD at
   4.0 um, deleting the wiring on gp/gn as well gave 2.6 mV, and on sp, sn, tp and tn 2.1 mV. A
   larger XCL made it worse (17.2 mV at 36 um, 21.9 mV at 40 um). With all of dp's wiring
   removed the figure is still 2.2 mV, so the row cannot be met at this point through dp alone.

Wiring on x1p/x1n balances the gain
   Deleting the wiring on x1p/x1n (with XCD at 4.0 um) raised the figure from 3.2 to 10.0 mV.
   That wiring holds Magic's metal4-over-metal3 artefact between sp and x1p (105 fF), which
   balances the one between tp and the unit bottom plates (102 fF). Removed alone, it leaves a
   gain error of about 5 %.

XCD cannot grow
   A larger coupling cap raises the loop gain on the schematic, where the margins are thin. With
   XCD at 5.0 um the schematic read integ1_pm 38.3 deg at ss_cold -40 C (phase 1, common mode)
   and integ1_gap_pm 40.6 deg at ss_cold 85 C. At 3.0 um it read 44.3 and 45.2 deg. Both runs
   opened the loop at the first-stage gates, where the bench read 47.9 and 47.8 deg on the 2.5
   um design. XCD stays at 2.5 um.

Coupling cap turned
   The kit's MIM cell puts its metal3 bottom plate over the substrate, and XCD had it on dp. XCD
   was turned, so its top plate is on dp and its bottom plate on ap. dp to vssa fell from 2.96
   to 2.19 fF. The short deck read 12.0 mV at ff_hot 85 C (13.6 before) and 0.70 mV at tt 27 C.
   The full extracted runs read 12.05 mV at ff_hot 85 C, 0.703 mV at tt 27 C and 0.182 mV at
   ss_cold -40 C. The schematic does not change, because the model has no plate order.

Auto-zero cap turned, and taken back
   Turning XCC as well put its bottom plate, 11 fF to the substrate, on the summing node, and gp
   to vssa fell from 22.0 to 10.9 fF. But the full extracted runs read 1.114 mV at tt 27 C
   (missed, 0.868 before), 0.925 mV and 198 uV at ss_cold -40 C, and 12.4 mV at ff_hot 85 C.
   With XCC alone turned, the short deck read 1.31 mV at tt 27 C and 13.95 mV at ff_hot 85 C.
   XCC keeps sp on its top plate.

Spacing between the gp and dp links
   The space between the two links was widened from 0.8 to 2.4 um. dp to gp stayed at 1.35 fF
   and dp to vssa rose by 0.15 fF, so that coupling is not at the links. The change was taken
   back.

Common-mode margin on the extracted view
   In the extracted phase-1 common-mode loop deck at ss_cold -40 C (both caps turned), deleting
   groups of wiring capacitors and rerunning the AC sweep gave these margins: none 34.7 deg, the
   wiring on cp/cn 59.2 deg, cp/cn to the second-stage outputs bnp, bpp, bnn and bpn alone (1.1
   and 0.7 fF a side) 57.1 deg, the second-stage nets 56.2 deg, gp/gn 40.7 deg, cp/cn to gp/gn
   35.0 deg, x1p/x1n 34.3 deg. The sense plate follows the output in phases 1 and 3, so its
   coupling into the second stage's outputs closes a local loop around the output stage. A first
   try moved cp/cn to tracks beyond all others, but cp picked up 2 fF to sp and the margins fell,
   so it was taken back.

   The sense plate's drain track now runs between vdda and vcm, its gate track at the far end
   of the gate tracks, and its link 0.8 um further from the resistors. cp to bnp fell from 1.08 to
   0.06 fF. The extracted integ1_loop at ss_cold then read integ1_pm 43.7 deg at -40 C and
   integ1_gap_pm 35.7 deg at 85 C (29.2 and 27.2 before). The sense switches were widened from
   0.42 to 1.5 um (nfet) and 2 um (pfet), because the drawn plate carries about 30 fF: 47.5 and
   38.9 deg. A smaller feedback capacitor (4.5 um) gave only 0.9 deg and was not kept.

Second-stage outputs and the first-stage gate
   Deleting wiring capacitors from the extracted gap common-mode loop deck at ss_cold 85 C (38.9
   deg) gave: the six between bnp, bpp, mp (and the n side) and gp/gn 54.1 deg, those between
   the second-stage outputs and the supplies 54.4 deg, and those between the second-stage outputs
   and dp/ap 11.1 deg. A femtofarad from bnp to gp closes a positive loop around both gain
   stages. The dead-zone resistors stood 1.9 um from the auto-zero capacitor's plate on gp; they
   now stand beside XCD, 4.3 um further away (at 6.2 um their links came within 0.04 um of the
   pfet row's tap, met1.2). A vssa track now lies between the g and bn tracks on both sides of
   the row. gp to bnp, bpp and mp fell from 1.54 to 0.71 fF a side, and the extracted
   integ1_loop at ss_cold reads integ1_pm 50.9 deg and integ1_gap_pm 43.4 deg at 85 C. The gap
   row is still missed (below). Deleting every remaining capacitor between the
   second-stage outputs and the supplies would give 61.6 deg, so the rest of the margin sits in
   the wiring of bnp, bpp and mp themselves (about 9 to 12 fF each, much of it the tracks'
   neighbours and the resistor bodies). A fold of each resistor into two halves, so that no end
   reaches down 25 um, shorted bpp and then mp to vdda stubs of the pfet row at every free
   position with metal1 links and was not finished.

Attempts at the ff_hot step and the gap margin (open)
   The extracted block misses integ1_step at ff_hot (about 12 mV, 85 C) and integ1_gap_pm at
   ss_cold 85 C (43.4 deg). Each fix below was tried on the extracted netlist of the layout above,
   the step in a short deck of the step bench's first four cycles (maximum step 0.2 ns) and the
   margins in the loop bench's AC decks or full integ1_loop runs. The short deck reads the
   figure within 0.3 mV of the full bench (12.0 mV both at ff_hot 85 C).

   - A larger XCD: 3.2 um gives 5.5 mV, 3.8 um 3.3 mV at ff_hot 85 C, but integ1_pm 30.0 and
     22.3 deg and integ1_gap_pm 23.2 and 16.1 deg at ss_cold (full integ1_loop runs, before the
     gp shield). With 0.5 fF of added Miller capacitance from the second-stage outputs to dp,
     XCD of 6 um gives 1.4 to 1.7 mV but 20.8 deg in the gap.
   - Dead-zone resistors of 9 um: 0.37 to 0.91 mV at ff_hot, but 37.3 and 24.9 deg.
   - XP2 at 0.42 um: 0.38 to 0.92 mV at ff_hot, but 23.0 and 9.9 deg.
   - XP2 of regular threshold, so that it cuts off at ff_hot: 0.12 to 0.61 mV at ff_hot, but
     17 mV at ss_cold -40 C, where the second stage has no headroom at 1.62 V, and 1.4 deg.
   - A second stage at half the resistance and twice the width, with XCD at 3.2 um: 10.9 mV.
   - An HVT pfet (1/0.15 um) beside each output pfet as a slewing booster: 0.62 to 1.15 mV at
     ff_hot 85 C, but 1.8 mV at ss_cold -40 C, where the fast side leaves the other in the dead
     zone, and at ss_cold 85 C the booster conducts at rest: 29.3 deg in the gap.
   - Longer output-stage switches (source degeneration, 6 um) raise the gap margin to 47.9 deg,
     but the step reads 26 mV at ff_hot and 35 mV at ss_cold -40 C. With the HVT booster beside
     them on its own supply it reads 0.72 to 1.22 mV at ff_hot and 0.26 to 0.66 mV at ss_cold.
   - Miller capacitance alone (1 fF from each second-stage output to dp) gives 80.8 deg in the
     gap, but 25 mV at ff_hot and 5.2 mV at tt.

   Every change that speeds the ff_hot step raises the loop gain that sets the margin at ss_cold
   85 C, because the first stage's gain, the second stage's swing and the weak-inversion output
   current all move the same way with process, supply and temperature. The extracted wiring on
   bnp, bpp and mp adds the pole that takes the margin. Both rows stay open with these figures.
   Meeting them needs a bias that holds the loop gain over the corners (a replica-biased or
   supply-independent second stage), or a ring amplifier with much less capacitance on its
   second-stage outputs, which this layout style cannot give.

Step-independent loss of the drawn integrator (open)
   The extracted integ1_step reads a step-independent loss of 108 to 258 uV a cycle at tt and
   ff_hot, and up to 169 uV at ss_cold -40 C, against 75 uV (the schematic reads under 50 uV).
   At tt 27 C the zero-step residue is 47 uV for rising steps and 148 uV for falling ones.
   Capacitors were deleted from the extracted netlist and the whole step deck rerun at tt 27 C.
   Without every capacitor to the phase lines (640 of them) it read 85 and 185 uV, without the
   wiring on cp/cn 96 and 189 uV, and without the cross couplings sp to x1n and sn to x1p and
   both summing nodes to vcm 47 and 154 uV. The metal4 straps of the Ci1 groups couple 0.62 to
   0.66 fF a unit into a summing node from the bottom plates of one slice column: the p plates
   of column 1 and the n plates of column 0 into sp, the p plates of column 2 into sn. That is a
   unit weight error of about +-0.47 % that follows the slice column, and the step bench toggles
   unit 7 (column 1) between rising and falling steps. Without those 45 capacitors the residues
   read -166 and 53 uV, so they add about 213 and 95 uV, and another term of the opposite sign
   remains that is not located yet. A shield against the first was drawn and taken back (next
   entry).

Shield beside the Ci1 straps (tried, taken back)
   The coupling does not come from the bottom-plate tracks under the straps. The kit's MIM cell
   carries each bottom plate on a metal4 strip at its right (MIM cell geometry, above), and
   that strip ran 0.86 um beside the strap of the next column over the unit's full height
   (moving the straps 0.2 um further away alone took the coupling from 0.66 to 0.58 fF).
   Metal3 over the tracks cannot reach under a strap, because m3.3cd (0.4 um from a plate wider
   than 3 um) and capm.11 leave it a 0.4 um space beside the strap. A metal3 line there alone
   took the coupling in the extracted netlist only from 0.66 to 0.60 fF a unit.

   The shield that was drawn is a vcm line on metal4 between each Ci1 strap and the strip on
   its left, with metal3 under it in that 0.4 um space, both tied to the dummy of the row at
   the strap's free end. The straps moved 0.2 um right to make room. The Ci1 strap beside the
   dummy centre column got a line as well, so that both summing nodes carry the same load.
   Both DRC decks and LVS passed, and LVS still caught the planted unit fault. In the extracted
   netlist no unit plate then couples more than 0.07 fF into sp or sn, the spread of the unit
   weights at tt falls from 0.30 to 0.14 %, and each summing node gains about 17 fF (27 to 31
   fF more to vcm, 5.5 fF less to vssa).

   The loss grew at every corner. These are integ1_loss_fixed_uv and o1 from the model bench's
   block runs on the extracted block, before and after the shield (``signoff sim`` of the bench
   model at each corner, mismatch samples left out at ss_cold and ff_hot):

   =========  ======  =============  =============  ==============  ==============
   Corner     Temp    Loss before    Loss after     o1 before       o1 after
   =========  ======  =============  =============  ==============  ==============
   tt         -40 C   287 uV         347 uV         -141 uV         -202 uV
   tt         27 C    227 uV         347 uV         -152 uV         -267 uV
   tt         85 C    198 uV         351 uV         -142 uV         -305 uV
   ss_cold    -40 C   235 uV         273 uV         -155 uV         -203 uV
   ss_cold    27 C    430 uV         507 uV         -268 uV         -350 uV
   ss_cold    85 C    529 uV         641 uV         -252 uV         -366 uV
   ff_hot     -40 C   753 uV         924 uV         -98 uV          -242 uV
   ff_hot     27 C    768 uV         982 uV         -74 uV          -271 uV
   ff_hot     85 C    714 uV         976 uV         -66 uV          -324 uV
   =========  ======  =============  =============  ==============  ==============

   Deleting only the 45 coupling capacitors from the unshielded netlist and rerunning the model
   bench at tt, 27 C gave 320 uV and o1 -249 uV, so the shield's own capacitance is not the
   cause. The coupling had been cancelling part of a larger negative constant, which is still
   not located. It comes from the drawn block, because the same bench on the schematic reads 20
   uV and o1 +16 uV at tt, 27 C. It is not in the similar coupling of the bottom plates of
   column 0 into the Cs1 strap of tn: deleting that from the shielded netlist flattened the
   unit weights to 0.05 % but moved o1 only to -257 uV. The extracted integ1_step read 0.47,
   0.58 and 1.49 mV at tt (0.57, 0.68 and 1.55 mV before) and 5.20, 7.88 and 12.19 mV at ff_hot
   (5.10, 7.73 and 11.99 mV) at -40, 27 and 85 C. With the column pattern gone, DWA has little
   left to shape, and model_dwa at tt fell from 8.0 to 9.9 dB over its three samples to -0.7 to
   6.4 dB. The shield was taken back, because integ1_loss and integ1_step at ff_hot got worse.
   It is worth drawing again once the negative constant is found.

Ring amplifier bias
-------------------

The plan gives each ring amplifier a local supply for its second and output stages, regulated
from a replica, so that the excess of vdda drops outside the dead-zone resistor (hoopring
architecture, Ring amplifier bias). Two such biases were built as a cell of their own and judged
on the drawn block's wiring. Neither met the step at ff, 1.98 V, 85 C together with the margins
at ss, 85 C, so neither is in the ring amplifier, and both integrators keep the amplifier that
takes its bias from vdda through the dead-zone resistor. The notes below keep both attempts, the
floor at a fixed ratio, and the grid before and after.

The first attempt has a pfet pass device from vdda, regulated so that a sense stack on the
local supply carries the current of a replica of the output stack, which 280 kohm of
res_high_po (4 x 0.35/70 um) feeds from vdda. The stacks are the weak pair's devices at L = 1 um
(0.6/1 um pfet, 0.42/1 um nfet), copies of both meet at the error node, and the pass device is an
LVT pfet of 24/0.35 um with 0.5 pF from the error node to vssa and 4 pF of decoupling on the
local supply. Where vdda is too low to regulate, the pass device turns fully on. The dead-zone
resistor is still the only element between the two output gates.

Views for judging the bias
   The schematic meets integ1_step at every locked point, so a bias is judged with the drawn
   wiring. Two views were built in scratch configurations (not committed). The first is the
   schematic with the extracted capacitances of dp, gp, bnp, bpp and mp (both sides) added
   inside the ring amplifier of integ1, 145 capacitors, couplings to the supplies, phase lines,
   cp, ap, the summing nodes and the outputs included. It reads 5.94 mV on integ1_step at ff,
   1.98 V, 85 C, where the extracted block reads 12.0 mV, and 39.1 deg on integ1_gap_pm at ss,
   1.62 V, 85 C, against 43.4 deg. With every ring-amplifier net's wiring (240 capacitors) it
   reads 6.05 mV and 37.0 deg. The wiring outside the amplifier (summing nodes, top plates,
   x1p/x1n) sets the rest of the step, so this view was not used to judge. The second view is
   the extracted netlist of the drawn integ1 itself, with the sources of the stage-2 pfets and
   the output-stage switches (XP2, XP4, XP4L, XP4M, 10 devices) moved from vdda onto the local
   supply of an instance of the bias cell, whose own devices carry no wiring. With nothing moved it reads
   the extracted block's 11.995 mV. Every figure below comes from this patched extracted view
   unless it says otherwise.

Operating point of the ring amplifier
   ringamp_op (benches/ringamp_op.py) finds the amplifier by net, so it runs on the extracted
   integ1 and on the schematic, and stops with an error when a stage's device is missing. It
   takes the gains from the auto-zeroed state (phase 2 with the integrator reset) and the output
   stage from the settled gap and phase 3, with every capacitor held at its phase-2 charge as in
   integ1_loop. Each figure is printed for the p and the n side (p_a1, n_a1 and so on), and
   product is the worse side's.

   ============== ===============================================================
   Figure         Definition
   ============== ===============================================================
   a1, a2         (gm_n + gm_p)/(gds_n + gds_p) of the first and second stage
   k              XCD against XCD, the wiring on dp and the stage-2 gate capacitance
   i2r_mv         bpp - bnp at the auto-zeroed state
   supply_v       source of the stage-2 pfet (vdda without a local supply)
   gap_rest_na    output nfet current in the gap, weak pair alone
   phase3_rest_na output nfet current in phase 3, weak and floor pairs
   phase3_gm3_us  sum of the output devices' gm in phase 3 (uS)
   product        a1 k a2 phase3_gm3_us (uS), the worse side
   ============== ===============================================================

   On the extracted block at ff, 1.98 V, 85 C it reads a1 15.86, k 0.499, a2 4.14, I2 R 822 mV,
   173.8 nA in the gap and 1305 nA in phase 3, and a product of 830 uS. At ss, 1.62 V it reads
   3397 uS at -40 C and 3210 uS at 85 C.

Local supply from a native follower (not kept)
   A native nfet (nfet_03v3_nvt, 20/0.5 um) followed a replica of the output stack fed by
   300 kohm from vdda, with 2 pF of decoupling. The native threshold is about +0.1 V at ss,
   -40 C, so the supply sat at 1.49 V under a 1.62 V vdda, and integ1_step read 17.6 mV there.
   At ff, 1.98 V, 85 C it read 10.1 mV, and integ1_gap_pm 45.3 deg at ss, 1.62 V, 85 C.
   A diode-connected native replica sits in triode (its Vgs is near zero) and tracked nothing.
   A pfet pass device replaced the follower.

Local supply against the step at ff, 1.98 V, 85 C (open)
   With an ideal local supply the ff step reads 31.7 mV at 1.35 V, 16.4 mV at 1.5 V and 11.1 mV
   at 1.65 V (12.0 mV at 1.98 V). The product rises as the supply falls (1363, 1329 and 1181 uS,
   against 830), because a2 recovers from 4.1 to 12.6, but the phase-3 rest current falls from
   1305 to 579 nA and the output's pull-up with it, and the step is large-signal. The regulated
   supply gives 9.3 to 9.5 mV at 1.75 to 1.8 V. The step needs a stronger phase-3 output stage
   there, which the margins at ss cannot take (Wider floor pair).

Set point of the local supply
   With an ideal local supply at ss, 1.62 V, 85 C, integ1_step read 0.25 mV at 1.56 V and 0.27 mV
   at 1.58 V, and integ1_gap_pm 46.6 and 45.4 deg (43.4 at vdda, 50.1 at 1.5 V), so both rows
   hold there from 1.56 to 1.58 V at least (the step at 1.5 V was not run). A replica of 0.3 um
   devices put the supply at 1.49 to 1.51 V at 85 C and 1.62 V (integ1_step 3.09 mV at ss, 7.25
   mV at tt and 16.9 mV at ff, 1.62 V, 85 C, against 0.57, 2.32 and 10.4 mV on the extracted
   block) and 1.81 V at ff, 1.98 V, -40 C (1.88 mV, 5.10 before). At L = 1 um the replica falls
   less with temperature: 1.55 to 1.56 V at 85 C and 1.62 V, 1.61 V at -40 C and 1.62 V, and 1.78
   to 1.89 V at 1.98 V (the bias alone with a 25 uA load). That is the first attempt's set point.

Wider floor pair (not kept)
   With the first pfet regulator (0.3 um replica, 8 um pass device, 2 pF of decoupling), the
   floor pair three times as wide read 0.60 mV at ff, 1.98 V, 85 C, but 36.6 deg in phase 3 and
   44.4 deg in the gap at ss, 1.62 V, 85 C, and 1.67 mV at ss, 1.62 V, -40 C. Twice as wide read
   1.28 mV, 35.8 deg (phase 3, common mode), 2.04 mV and 31.0 deg at ss, -40 C. The product a1 k
   a2 is about four times higher at ss, 85 C than at ff, 85 C (221 against 57), so a floor
   current that meets the ff step overdrives the ss loops. A floor at a fixed width ratio of the
   weak pair (design review, R28) was not tried: at -40 C the weak pair rests at 8 to 11 nA, so
   any ratio that holds phase 3 at cold is far too strong at 85 C.

Slow start of the regulator
   With the regulator's compensation capacitor from vx to vdda, vx followed the supply ramp and
   held the pass device off, and at ss, 1.62 V, -40 C the replica current (about 70 nA there)
   discharged 2 pF at 35 mV/us. The start-up bench (schematic) read 48.0 against 59.5 uA at its
   end, 7 us after the ramp. The capacitor now goes to vssa, 0.5 pF, so the pass device is on
   from the start and the regulator comes into regulation from above. The start-up bench
   (schematic, both ring amplifiers with the bias) now reads 9.88 us at ss, 1.62 V, -40 C
   against its 15 us row.

Droop of the local supply at ss, 1.62 V, -40 C
   There the regulator sits in dropout and the 8 um pass device and 2 pF of decoupling let the
   supply dip 30 mV during slewing and end phase 3 up to 8 mV low. The auto-zero of the second
   stage was taken 8 mV higher, and integ1_step read 0.79 mV (0.245 mV on the extracted block
   with vdda). A 24 um pass device gave 0.41 mV, and 4 pF of decoupling beside it 0.42 mV with
   1.7 deg more in the gap at ss, 85 C (49.0 against 47.7 deg), so both stayed in the first attempt. A replica
   current twice the sense current, which lifts the set point 40 to 60 mV, gave 0.37 mV but
   45.2 deg in the gap at ss, 85 C.

Grid before and after the bias (open)
   Each cell reads before / after: before is the extracted integ1 as drawn (with integ2's
   schematic), after is the patched extracted view with the first attempt's bias in both ring
   amplifiers. The
   supply, I2 R, rest currents and product are integ1's ring amplifier, from ringamp_op. Runs
   of signoff sim, one a point, with the bench defaults.

   =============== ============== ============= ============== ============== ============== ======== ========= ========= =========== ===========
   Point           integ1_step mV integ1_pm deg integ1 gap deg integ2_pm deg  integ2 gap deg Supply V I2 R mV   Gap nA    Phase 3 nA  Product uS 
   =============== ============== ============= ============== ============== ============== ======== ========= ========= =========== ===========
   tt 1.62 V -40 C 0.36 / 0.30    59.1 / 57.4   102.0 / 102.2  54.3 / 52.9    92.1 / 92.3    1.611    299 / 290 6 / 6     425 / 419   3417 / 3411
   tt 1.62 V 85 C  2.32 / 4.32    67.7 / 62.9   70.2 / 69.4    67.3 / 62.5    81.1 / 79.3    1.547    415 / 352 143 / 112 906 / 799   2048 / 2112
   tt 1.98 V -40 C 1.20 / 0.56    83.1 / 73.6   104.7 / 108.5  77.1 / 69.2    93.2 / 94.3    1.878    681 / 549 5 / 5     384 / 399   1840 / 2235
   tt 1.98 V 85 C  2.57 / 1.89    84.7 / 72.9   84.5 / 79.6    82.1 / 71.9    87.6 / 83.9    1.782    739 / 534 192 / 131 1076 / 904  1314 / 1694
   ss 1.62 V -40 C 0.24 / 0.32    52.7 / 51.5   86.3 / 86.1    48.6 / 47.8    87.6 / 87.6    1.614    197 / 192 9 / 8     312 / 306   3397 / 3367
   ss 1.62 V 85 C  0.57 / 0.86    50.9 / 51.4   43.4 / 46.2    51.7 / (a)     64.9 / (a)     1.557    320 / 270 171 / 132 769 / 660   3210 / 3055
   ss 1.98 V -40 C 0.65 / 0.74    70.2 / 64.0   95.2 / 91.1    67.3 / 61.9    90.2 / 87.3    1.891    532 / 425 12 / 11   380 / 370   2577 / 2758
   ss 1.98 V 85 C  0.49 / 0.39    62.2 / 58.9   55.7 / 56.0    66.8 / (a)     74.6 / (a)     1.783    618 / 425 284 / 177 1062 / 817  2538 / 2745
   ff 1.62 V -40 C 1.35 / 1.39    69.4 / 67.3   110.4 / 111.0  64.1 / 62.1    94.7 / 94.9    1.608    398 / 386 5 / 5     554 / 547   2786 / 2812
   ff 1.62 V 85 C  10.37 / 13.09  84.7 / 77.7   90.5 / 89.1    81.8 / 76.3    89.3 / 87.6    1.539    492 / 421 136 / 104 1135 / 1010 1216 / 1278
   ff 1.98 V -40 C 5.10 / 2.68    93.6 / 83.8   105.2 / 110.5  85.5 / 77.4    94.3 / 95.3    1.866    800 / 652 3 / 3     455 / 474   1187 / 1594
   ff 1.98 V 85 C  11.99 / 9.52   93.1 / 85.1   93.9 / 92.3    88.4 / 82.0    91.4 / 89.1    1.798    822 / 636 174 / 120 1305 / 1124 830 / 1010 
   =============== ============== ============= ============== ============== ============== ======== ========= ========= =========== ===========

   (a) integ2_loop printed no usable margin at ss, 85 C after the change: its loop gain shows a
   resonance from 4 MHz up and crossings in the GHz. The bench holds every MIM capacitor that it
   reaches from the amplifier's gates, and so holds the bias's two capacitors as well. The same
   phase-3 differential deck with those two holds deleted reads a clean loop with its crossover
   near 60 MHz and about 63 deg, and integ2_step reads 0.167 mV there (0.176 mV before), so the
   figure is the bench's and not the amplifier's. MOS gate capacitors in place of the two MIMs
   are not held, but the AC sweep returned the same resonance with them, and ideal capacitors of
   the same values gave the clean loop. The MIMs stayed in the first attempt.

   The bias meets integ1_gap_pm at ss, 1.62 V, 85 C (46.2 deg, the row is 45 deg and the goal
   50) and improves integ1_step at every 1.98 V point, but it misses the step at ff, 1.98 V,
   85 C (9.52 mV), and at 85 C and 1.62 V it takes the step from 2.32 to 4.32 mV at tt and from
   10.4 to 13.1 mV at ff, because the supply sits 0.07 to 0.08 V under vdda there. Every margin
   of integ1 stays above 45 deg, and integ1_pm falls by up to 12 deg at 1.98 V, where the second
   stage has its gain back. integ2_pm at ss, 1.62 V, -40 C falls from 48.6 to 47.8 deg
   (phase 3, common mode), under the 50 deg goal before and after. integ2 runs at the same set
   point as integ1 (design review, R31, open).

   At the locked points that the grid leaves out, integ1_step reads 0.51, 0.40 and 1.83 mV at tt,
   1.8 V, -40, 27 and 85 C (0.69 mV at 27 C and 1.55 mV at 85 C before, the pending list's
   figures from the extracted block). The model bench's block run at ff, 1.98 V, 85 C reads the
   zero-step loss as -712.5 and +616.6 uV for the two signs (-714.3 and +588.0 uV before), so the
   part that follows the sign stays near 660 uV against the 50 uV goal. integ1's ring amplifier
   draws 320 uW at tt, 1.8 V, 27 C in the step deck against 331 uW before, because its second
   stage runs from 1.71 V, and the bias itself draws about 1.2 uA. The loop bench's power row was
   not run. integ2_step reads 0.35 mV at ss, 1.62 V, -40 C (0.34 mV before), 0.167 mV at ss, 1.62
   V, 85 C (0.176 mV) and 0.103 mV at ff, 1.98 V, 85 C (0.449 mV). The start-up bench (schematic)
   reads 9.85 us at tt, 1.8 V, 27 C and 9.87 us at ff, 1.98 V, 85 C. Not run: the 30 mismatch
   samples of the replica at ss, 85 C and ff, 85 C, the whole loop, and integ2_step at the other
   grid points.

Local supply regulated to the output stack's rest current (second attempt)
   The output pair does not see the local supply. Its gates rest at the second stage's trip point
   plus and minus I2 R/2, so a supply regulated to the voltage of an output stack leaves that
   voltage less I2 R across the pair, and the pair's rest current still follows process, supply and
   temperature (104 to 177 nA in the gap at 85 C with the first attempt). This candidate regulates the
   supply to the rest current itself. It was judged on the patched extracted view described above,
   with the candidate in both ring amplifiers (scratch, not committed). It is not kept: it holds
   the rest current, but it is worse than the first attempt at both ff, 1.98 V
   points.

   The sense side is a replica of the second stage at its auto-zeroed state on the local supply:
   XP2 and XN2 of the amplifier's sizes (LVT, 0.84/0.35 and 0.42/0.35 um), with their gates on the
   midpoint of a split 2 x 0.35/13 um res_high_po, so its I2 R is the amplifier's. Ten copies of
   the output pfet (0.6/0.3 um), gated by the replica's upper resistor end, feed the error node,
   and an nfet of the reference sinks the reference current from it. A higher supply raises the
   copies' current and lifts the pass device's gate, so the loop is negative. The pass device, the
   0.5 pF on the error node and the 4 pF of decoupling are those of the first attempt. The reference is
   a beta multiplier in weak inversion (nfets of 2/1 um and 8 x 2/1 um, 350 kohm of res_high_po, a
   pfet mirror of 1/2 um). Its start-up path is an nfet between the two mirrors, held on by a 40 um
   long pfet until the reference's own gate voltage takes it off. Alone on a DC load of 80 kohm
   (schematic) it gives 220, 241 and 267 nA at ss, tt and ff, 85 C.

   In the amplifier the loop's input offset balances the output pfet's and nfet's currents, so in
   weak inversion the rest current lies near the geometric mean of the two at zero offset. A DC
   sweep of the replica with the output drains at 0.8 V (schematic) puts the nfet's zero-offset
   current at 1.2 to 1.6 uA at the 85 C points near their set points. There the n side moves the
   rest current by under 8 %, so the candidate gives it no term of its own. At -40 C the pfet's
   zero-offset current is 0.2 to 1.1 nA even at full supply, so the regulator is in dropout at
   every cold point, and the gap's rest current there (3 to 9 nA) is set by the devices alone.

   Each cell reads extracted as drawn / kept bias / candidate, from runs of signoff sim, one a
   point. The supply, I2 R, rest currents and product are the candidate's, from ringamp_op. A dash
   marks a run that was not made.

   =============== ===================== ================== ================== ======== ======= ====== ========== ==========
   Point           integ1_step mV        integ1_pm deg      integ1 gap deg     Supply V I2 R mV Gap nA Phase 3 nA Product uS
   =============== ===================== ================== ================== ======== ======= ====== ========== ==========
   ff 1.98 V 85 C  11.99 / 9.52 / 10.77  93.1 / 85.1 / 90.9 93.9 / 92.3 / 94.1 1.912    751     151.3  1237       892
   ss 1.62 V 85 C  0.57 / 0.86 / 0.81    50.9 / 51.4 / 51.2 43.4 / 46.2 / 46.1 1.553    267     130.4  654        3045
   tt 1.62 V 85 C  2.32 / 4.32 / 2.69    67.7 / 62.9 / 65.0 70.2 / 69.4 / 69.5 1.597    394     132.6  872        2073
   ff 1.62 V 85 C  10.37 / 13.09 / 10.73 84.7 / 77.7 / -    90.5 / 89.1 / -    1.604    478     128.8  1110       1230
   ss 1.62 V -40 C 0.24 / 0.32 / 0.27    52.7 / 51.5 / 52.2 86.3 / 86.1 / 86.3 1.616    194     8.6    309        3381
   ff 1.98 V -40 C 5.10 / 2.68 / 4.76    93.6 / 83.8 / -    105.2 / 110.5 / -  1.967    784     3.1    457        1229
   =============== ===================== ================== ================== ======== ======= ====== ========== ==========

   The candidate holds the gap's rest current at 129 to 151 nA over the four 85 C points run,
   against 104 to 132 nA with the first attempt and 136 to 174 nA without a bias at the same points. It
   restores the 1.62 V, 85 C steps near their figures without a bias (2.69 mV at tt, 10.73 mV at
   ff), and it keeps integ1_gap_pm at ss, 1.62 V, 85 C at 46.1 deg. At 1.98 V it leaves the supply
   near vdda (1.91 V at ff, 85 C, 1.97 V at -40 C), so the second stage gets back less of its gain
   (a product of 892 uS at ff, 1.98 V, 85 C against 1010 uS with the first attempt), and the ff steps
   read 10.77 and 4.76 mV against 9.52 and 2.68 mV. integ2_pm at ss, 1.62 V, -40 C reads 48.1 deg
   (48.6 without a bias, 47.8 with the first attempt).

   On the schematic the start-up bench reads 9.88 us at ss, 1.62 V, -40 C with the candidate in
   both amplifiers. The candidate alone at ss, -40 C leaves its zero-current state on the bench's
   10 us ramp and on a 1 ms ramp: the start-up path turns on at a supply of 1.0 to 1.3 V and lets
   go between 1.44 and 1.62 V, once the reference's gate nears its 0.6 V, and the pass device stays
   fully on throughout (error node under 0.4 V).

Floor at a fixed ratio of the weak pair (open)
   The weak and the floor pairs share their gates, so one replica cannot set both. With the
   candidate above, the floor pair of integ1's ring amplifier was replaced by a copy of the weak
   pair (0.42/0.3 um nfets and 0.6/0.3 um pfets, K devices a side) on the same switches. The ratio
   of the phase-3 to the gap current then stays at 3.8 to 3.9 (K = 3) and 9.3 to 9.8 (K = 10) at ss
   and ff, 85 C, where with the LVT floor it runs from 5.0 to 147 over the six points of the table
   above. The step at ff, 1.98 V, 85 C falls from 10.77 to 0.95 mV while the phase-3 rest current
   there grows only from 1237 to 1483 nA. In the waveform (x1p - x1n, the second step) the slewing
   takes about as long, and the tail after it lasts about 10 ns with the LVT floor and about 4 ns
   with ten weak devices. The step is therefore set by the floor's drive while the tail holds its
   gates part way on, where the 0.3 um devices carry far more than the 1.2 um LVT pair, and not by
   its rest current. The margins at ss, 1.62 V, 85 C fall as fast. The product there is 3.4 to 4.8
   times that at ff, 85 C (a2 15.2 against 4.6), and the held rest current does not change that
   ratio. The larger floor's gate capacitance on bpp and bnp also costs the gap's margin, although
   the floor is off there.

   =================== ============================== =================== =================== ============================= ==============================
   Floor               integ1_step mV, ff 1.98 V 85 C Phase 3 nA, ff / ss Product uS, ff / ss integ1_pm deg, ss 1.62 V 85 C integ1 gap deg, ss 1.62 V 85 C
   =================== ============================== =================== =================== ============================= ==============================
   LVT 0.42/1.2 (kept) 10.77                          1237 / 654          892 / 3045          51.2                          46.1
   3 weak devices      5.71                           587 / 499           685 / 3279          49.8                          44.5
   5 weak devices      2.55                           -                   -                   40.4                          42.3
   10 weak devices     0.95                           1483 / 1219         1736 / 8040         28.1                          37.3
   20 weak devices     0.91                           -                   -                   17.9                          29.4
   =================== ============================== =================== =================== ============================= ==============================

   A lower supply at ss does not give the margins back. With ten weak devices and an ideal local
   supply at ss, 1.62 V, 85 C, integ1_loop reads 30.5 deg in phase 3 and 43.2 deg in the gap at
   1.45 V, and 33.4 and 49.2 deg at 1.35 V, where integ1_step reads 2.46 and 4.49 mV. A set point
   that follows the process would therefore not reconcile the two corners either.

   No ratio meets the ff step and the ss margins together, so the LVT floor is kept. At -40 C the
   weak pair rests at 3 to 9 nA even at full supply, so a floor at a fixed ratio would also need
   a ratio of 35 to 150 to hold phase 3 at cold as the LVT floor does. The loss that follows the
   step's sign at ff, 85 C and the remaining grid points were not run for the candidate.

   Result: open. The supply regulated to the rest current does not meet integ1_step at ff, 1.98 V,
   85 C (10.77 mV), tt and ff, 1.62 V, 85 C (2.69 and 10.73 mV), ss, 1.62 V, 85 C (0.81 mV against
   the 0.5 mV goal) or ff, 1.98 V, -40 C (4.76 mV), nor 50 deg in the gap at ss, 1.62 V, 85 C (46.1
   deg). It meets the step at ss, 1.62 V, -40 C (0.27 mV) and 50 deg in every loop of integ1_loop
   there (52.2 deg). The ff step needs a phase-3 stage that drives harder at ff, 85 C than the ss
   loops at 85 C can take, and holding one current does not separate the two.

Benches
-------

Loop gain of a loop closed inside the integrator
   The ring amplifier's feedback runs through nets inside integ1, which a deck cannot reach. The
   loop benches are therefore command benches that rewrite a copy of the netlist. The first
   version held the floating nodes with 1 Tohm resistors, which left the output of the AC-coupled
   second stage undefined at DC, and the loop gain read -5 to -9 dB at 10 Hz. Every capacitor of
   the amplifier is now held at the voltage that a phase-2 operating point leaves on it, through
   an ideal inductor and a source, and the sweep starts at 1 kHz.

Loops of holding sources
   Holding every capacitor made loops of ideal sources through the four common-mode feedback
   capacitors, a singular matrix, and a loop gain of -81 dB. A capacitor is now held only if no
   path of holds already fixes its voltage, and never where a hold would tie the two sides'
   loops together.

Failed operating point in the loop decks
   With integ2's top plates sampling onto the shared node jt, the phase-3 decks of integ2_loop
   at ss, -40 C (1.62 and 1.98 V) found no operating point: jt is reached only through
   capacitors and off switches outside phase 1, and gmin and source stepping failed. ngspice
   printed the error on stderr, which the bench did not read, and ran the AC sweep anyway, so
   the grid printed margins from those decks. The bench now fails a deck whose log holds an
   error on either stream, and every loop and operating-point deck holds each node to ground
   through 1 Pohm (``rshunt``). Removing any one of jt's four devices also let the operating
   point converge, and the loop gain of the failed deck agreed with the converged ones to five
   digits at 7.9 GHz, so the failure was numerical. With the shunt the decks converge at every
   grid point, and integ2_pm at ss, 1.62 V, -40 C reads 48.649 deg, as before the shared node.

Loop run time and time reversal in the co-simulation
   With a print step of 0.2 ns the loop deck's maximum internal step was 0.2 ns, and Icarus
   reported a time reversal each time ngspice rejected the step that held a clock edge. The print
   step is now 5 ns, which lets the step control choose, and the three schematic loop runs (tt,
   ss_cold, ff_hot) reported no reversal and no error. A run took about 25 CPU minutes at tt on
   the first build machine, about 800 time points a sample at about 20 ms each for some 800
   transistors, five times the plan's 5 minutes. ngspice holds trtol at 1 wherever XSPICE devices
   are present (its option xtrtol sets another value), and trtol of 2, 4 or 7 cut the points of a
   2.5 us run by 27, 47 and 60 %; the loop keeps 1, because the SAR decks showed that larger
   values change the comparator's decisions on small inputs (Time step of the comparator decision,
   and the next note). Forcing 50 ps steps through the SAR search added half or more to the run
   time. Its post script checks every code against u + 2 x1 + x2 sampled at the same instant, and
   no code away from a threshold was wrong at any corner.

Bench time-outs on a slower machine
   On a machine with 2.0 GHz cores, CI failed: the three loop runs had not finished after their 45
   minutes, and all nine sar_levels runs had not finished after their 5 minutes (352 s at tt
   beside other runs, with 50 ps steps through 46 searches). On that machine a loop run at tt
   beside five other runs took 31.3 minutes (1879 s); device evaluation took two thirds of it and
   the matrix factorisation a fifth. The loop deck now uses KLU and device bypass, which took the
   tt run to 21.5 minutes (1288 s), and the ss_cold and ff_hot runs to 25.4 and 23.0 minutes, with
   no unfinished search and no wrong code. The time-outs are now 60 minutes for the loop and 15
   for sar_levels, which took up to 7.9 minutes a run in CI. KLU was tried in the SAR deck too and
   is not used there: with 50 ps steps it stalled the run in steps of a few picoseconds at the
   first searches, and with trtol = 1 and 0.2 ns it stopped with a time step too small. trtol = 2
   with 0.2 ns halved the SAR deck's time with the same codes at tt, ss_cold -40 C and ff_hot 85
   C, but it moved the near-zero decisions of the offset points at ff_hot 85 C, so the deck keeps
   50 ps.

Step measured from the end of the previous phase 3
   integ1_step took each step from the end of one phase 3 to the end of the next, so every entry
   mixed two cycles' summing-node errors, and the 0.5 ns maximum step read 0.15 mV high at
   ss_cold, -40 C. The deck now takes each step from the end of phase 2 of its own cycle, and the
   residue table is the loss of one cycle (end of phase 2 to the end of the next phase 2), each
   entry the third of three equal steps. At a 0.2 ns maximum step the figures have converged:
   halving the step to 0.1 ns moved err_mv by 0.002 mV at ss_cold, -40 C (0.196 and
   0.198 mV) and no entry of the loss table by more than 0.015 mV.

Benches on the extracted first integrator
   integ_loop, ktc and switch_ron found the ring amplifier by its instance XRA, Cs1 and Cc by
   their instance names and the switches inside the integ1 subcircuit. The extracted integ1 is
   flat and its devices are renumbered, so they found nothing there. Each block is now
   flattened first, which leaves an extracted netlist as it is and names the inner nets of a
   schematic by their path (xra_gp). Devices are then found by net. The summing node is the far
   plate of the MIM on each output, the first-stage gate is the far plate of the MIM on the
   summing node, the top plate is the net switched onto the summing node, and the ring
   amplifier's capacitors are those reached from the gate nets without crossing a port or a
   summing node. On the schematic every figure of integ1_loop and integ2_loop at tt, 85 C, and
   of ktc and switch_ron at tt and ss_cold, is the same as before. The loop bench held its
   capacitors in netlist order, which in a renumbered netlist can leave an auto-zero capacitor
   unheld, so the auto-zero capacitors are now held first and the sense plates go to the p-side
   gate, as the schematic order did. On an extraction of the drawn integ1, ktc stopped because
   Magic names the rail as the drain of some first-stage devices, and either channel terminal
   is now taken as the rail.

Loop break of the extracted first integrator
   On the extracted integ1 the loop bench read -141 at 1 kHz in phase 3, the sign of positive
   feedback, where the schematic reads +71 dB. The nets, the held capacitors, the phase-2
   voltages and the phase-3 operating point were the same as on the schematic. The
   second-stage gate of the ring amplifier floats in the amplification phases, and in the
   layout it picks up under 2 fF a side of wiring capacitance from gp, the sense plate, the
   summing node and the output. With the loop opened at gp those nets carry the returned
   signal, so they formed a second loop through the second and output stages with a gain of
   about 12 and no inversion. That loop bypassed the break, and it turned the forward path
   over. Removing those 8 wire capacitors restored the sign, and removing the 49 capacitors on
   gp and gn did not. The bench now opens the loop at the second-stage gates, which every
   loop through the first stage and the output stages crosses. Each moved device leaves a replica on the
   return net, with its other terminals copied through ideal buffers, so the return net keeps
   its gate and Miller load. On the schematic this break reads 3 to 6 degrees more than the
   first-stage break (integ1_pm 68.7 against 65.3 degrees at tt, -40 C), because the second
   stage's Miller loop is no longer closed inside the forward path.

Probes into the extracted first integrator
   signoff maps a schematic probe such as v(xint1r.xra.ap) onto the flat net xint1r.xra_ap,
   and the written column keeps the mapped name. The start-up script takes either name.

Injection capacitor of the loop bench
   With the first integrator drawn, integ1_loop at ff_hot, 27 C stopped with "loop gain never
   falls through 0 dB": every mode at that temperature returned noise up to 20 dB at 10 GHz,
   while -40 and 85 C were clean. The same deck run by hand gave 99.3 deg, and with the
   ``.spiceinit`` that signoff writes (``ngbehavior=hsa``) the noise came back. The 1 F injection
   capacitor against femtofarad wiring left the AC matrix too ill-conditioned for that mode's
   pivoting. At 1 uF the deck reads 99.34 deg in both modes, and 1 uF is still a short at the
   sweep's 1 kHz start.
