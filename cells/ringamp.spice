* Ring amplifier

.subckt ringamp sp sn op on vcm ph2 ph2_b vdda vssa

* p side, sp inverted to op
* 1.5 pF auto-zero cap, set by the kT/C budget
XCCp sp gp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* first stage, self-biased LVT sized for the auto-zero at ss_cold
XN1p ap gp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1p ap gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, short channel for a low gain that keeps the loop stable
XN2p bnp ap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2p bpp ap vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2p bpp bnp vssa sky130_fd_pr__res_high_po w=0.35 l=300

* output stage, long and weak to limit overshoot
* Its header and footer open in reset, so the integrating capacitor keeps its charge.
XN3p op bnp fp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3p op bpp hp vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4p fp ph2_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4p hp ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auto-zero in reset
XN5p gp ph2 ap vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5p gp ph2_b ap vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6p sp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6p sp ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sense plate
XN7p cp ph2_b op vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7p cp ph2 op vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8p cp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8p cp ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n side, sn inverted to on
* 1.5 pF auto-zero cap, set by the kT/C budget
XCCn sn gn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* first stage, self-biased LVT sized for the auto-zero at ss_cold
XN1n an gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1n an gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, short channel for a low gain that keeps the loop stable
XN2n bnn an vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2n bpn an vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2n bpn bnn vssa sky130_fd_pr__res_high_po w=0.35 l=300

* output stage, long and weak to limit overshoot
* Its header and footer open in reset, so the integrating capacitor keeps its charge.
XN3n on bnn fn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3n on bpn hn vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4n fn ph2_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4n hn ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auto-zero in reset
XN5n gn ph2 an vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5n gn ph2_b an vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6n sn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6n sn ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sense plate
XN7n cn ph2_b on vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7n cn ph2 on vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8n cn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8n cn ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode feedback, 100 fF into both first-stage gates
* The sense plates are refreshed to vcm in reset, so the output common mode leaks back to vcm every cycle.
XCMpp cp gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCMpn cp gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCMnp cn gp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCMnn cn gn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* wire load estimate
CWsp sp vssa 10f
CWsn sn vssa 10f
CWgp gp vssa 3f
CWgn gn vssa 3f
CWop op vssa 10f
CWon on vssa 10f

.ends ringamp
