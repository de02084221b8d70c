Design notes
============

Each entry is a failure met while the blocks were built, with its cause and the fix. Figures are
from schematic simulations at the corner named.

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

Step error at -40 C (open)
   integ1_step still reads 1.86 mV at ss_cold, -40 C, and 2.57 mV at ff_hot, -40 C. Each 200 mV
   step stops about 1 % short with about 0.5 mV left at the summing nodes, which is the dead zone
   of the weak-inversion output stage at cold, and a further 0.8 mV is lost over phases 1 and 2.
   The figure at ss_cold, -40 C, also moves by 1 to 2 mV with the simulator's step, because the
   solver takes few points over the last nanoseconds of phase 3 there.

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
