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
   step is now 5 ns, which lets the step control choose, and no reversal was reported in a
   1.5 us run at tt.
