* Ring amplifier

.subckt ringamp sp sn op on gp gn vcm ph1 ph1_b ph2 ph2_b ph3 ph3_b vdda vssa

* p side, sp inverted to op
* 1.5 pF auto-zero cap, set by the kT/C budget
XCCp sp gp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* first stage, self-biased LVT
* Short channel keeps its output pole above the loop crossover, and the gain of about 20 is enough
* because the second stage is auto-zeroed as well.
XN1p ap gp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1p ap gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* couple into the second stage, 12.5 fF against about 5 fF of gate
* The small coupling cap trims the loop gain, which holds the phase margin at 85 C.
* Top plate on dp, so that the bottom plate's capacitance to the substrate loads ap instead.
XCDp dp ap sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* second stage, dead-zone resistor split at its midpoint
* The pfet runs from the local supply, so the excess of vdda drops in the bias, not in the resistor.
XN2p bnp dp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2p bpp dp vreg vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2pa bpp mp vssa sky130_fd_pr__res_high_po w=0.35 l=13
XR2pb mp bnp vssa sky130_fd_pr__res_high_po w=0.35 l=13

* output stage, weak-inversion rest bias
* L = 0.3 raises the thresholds, so the stage rests in weak inversion and its pole dominates.
* The 0.6 um pfet and the 13 um dead-zone resistors hold the margin in the gaps at ss_cold, 85 C.
XN3p op bnp fp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3p op bpp hp vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* floor, long LVT pair
* Its rest current moves far less with temperature than the weak-inversion pair's, which alone
* left phase 3 with a time constant of 25 ns at -40 C. It is off in the gaps, where it would
* cost the margin at ss_cold, 85 C.
XN3Lp op bnp flp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3Lp op bpp hlp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cut the output stage off in reset
* The integrating capacitor then keeps its charge while both gain stages auto-zero.
XN4p fp ph2_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4p hp ph2 vreg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floor on in phase 3, and through 8 um switches in phase 1
* The long switches weaken the floor in phase 1, where the feedback factor is near one. Without
* the floor there the weak pair left up to 0.3 mV at tt, -40 C, which the phase-2 reset froze into x1.
XN4Lp flp ph3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4Lp hlp ph3_b vreg vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4Mp flp ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4Mp hlp ph1_b vreg vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero the first stage
XN5p gp ph2 ap vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5p gp ph2_b ap vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero the second stage
* Its gate is shorted to the resistor midpoint, so the output-stage gates rest at its own trip
* point plus and minus I2 R/2 at every corner.
XN9p dp ph2 mp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9p dp ph2_b mp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* summing node to vcm in reset
XN6p sp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6p sp ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sense plate
* The wide switches keep the pole of the drawn plate, about 30 fF, well above the common-mode crossover.
XN7p cp ph2_b op vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7p cp ph2 op vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8p cp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8p cp ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n side, sn inverted to on
* 1.5 pF auto-zero cap, set by the kT/C budget
XCCn sn gn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* first stage, self-biased LVT
* Short channel keeps its output pole above the loop crossover, and the gain of about 20 is enough
* because the second stage is auto-zeroed as well.
XN1n an gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1n an gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* couple into the second stage, 12.5 fF against about 5 fF of gate
* The small coupling cap trims the loop gain, which holds the phase margin at 85 C.
* Top plate on dn, so that the bottom plate's capacitance to the substrate loads an instead.
XCDn dn an sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* second stage, dead-zone resistor split at its midpoint
* The pfet runs from the local supply, so the excess of vdda drops in the bias, not in the resistor.
XN2n bnn dn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2n bpn dn vreg vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2na bpn mn vssa sky130_fd_pr__res_high_po w=0.35 l=13
XR2nb mn bnn vssa sky130_fd_pr__res_high_po w=0.35 l=13

* output stage, weak-inversion rest bias
* L = 0.3 raises the thresholds, so the stage rests in weak inversion and its pole dominates.
* The 0.6 um pfet and the 13 um dead-zone resistors hold the margin in the gaps at ss_cold, 85 C.
XN3n on bnn fn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3n on bpn hn vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* floor, long LVT pair
* Its rest current moves far less with temperature than the weak-inversion pair's, which alone
* left phase 3 with a time constant of 25 ns at -40 C. It is off in the gaps, where it would
* cost the margin at ss_cold, 85 C.
XN3Ln on bnn fln vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3Ln on bpn hln vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cut the output stage off in reset
* The integrating capacitor then keeps its charge while both gain stages auto-zero.
XN4n fn ph2_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4n hn ph2 vreg vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floor on in phase 3, and through 8 um switches in phase 1
* The long switches weaken the floor in phase 1, where the feedback factor is near one. Without
* the floor there the weak pair left up to 0.3 mV at tt, -40 C, which the phase-2 reset froze into x1.
XN4Ln fln ph3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4Ln hln ph3_b vreg vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4Mn fln ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4Mn hln ph1_b vreg vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero the first stage
XN5n gn ph2 an vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5n gn ph2_b an vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero the second stage
* Its gate is shorted to the resistor midpoint, so the output-stage gates rest at its own trip
* point plus and minus I2 R/2 at every corner.
XN9n dn ph2 mn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9n dn ph2_b mn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* summing node to vcm in reset
XN6n sn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6n sn ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sense plate
* The wide switches keep the pole of the drawn plate, about 30 fF, well above the common-mode crossover.
XN7n cn ph2_b on vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP7n cn ph2 on vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8n cn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8n cn ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode feedback, 60 fF into both first-stage gates
* The sense plates are refreshed to vcm in reset, so the output common mode leaks back to vcm every cycle.
XCMpp cp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMpn cp gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMnp cn gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMnn cn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* local supply of the second and output stages
* The pfet bulks stay on vdda, as in the bias's replica.
XBI vreg vdda vssa rabias

.ends ringamp
