* Second integrator

.subckt integ2 x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda vssa

XRA sp sn x2p x2n gp gn vcm ph1 ph1_b ph2 ph2_b ph3 ph3_b vdda vssa ringamp

* Cs2 and Ci2 15.66 um square: 0.5 pF, whose noise is shaped by the first integrator.
* Input and vcm gates LVT 3.5/0.15 and 12/0.35 as in the first integrator, because both
* terminals sit near vcm. Top-plate and summing gates 4/13 for the smaller capacitor.
* Reset gate small, because it only clears Ci2 during the long reset hold.

* p side
XCSp tp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XNBp bp ph1 x1p vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBp bp ph1_b x1p vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNCp bp ph3 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPCp bp ph3_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNTp tp ph1e jt vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTp tp ph1e_b jt vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNSp tp ph3 sp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSp tp ph3_b sp vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCIp sp x2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XNRp sp irst x2p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRp sp irst_b x2p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n side
XCSn tn bn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XNBn bn ph1 x1n vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBn bn ph1_b x1n vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNCn bn ph3 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPCn bn ph3_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNTn tn ph1e jt vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTn tn ph1e_b jt vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNSn tn ph3 sn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPSn tn ph3_b sn vdda sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
XCIn sn x2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XNRn sn irst x2n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRn sn irst_b x2n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shared top-plate node
* Both top plates sample onto jt, which only XCT holds, so Cs2 carries the difference of x1 into
* the summing nodes and not its common mode. With each top plate on vcm, the common mode of x1
* was integrated every cycle and took x2 about 200 mV low at ff_hot.
* 4 pF: x1's common mode still sees 0.8 of Cs2, which integ1's phase-1 common-mode loop needs
XCT jt vcm sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* 0.42/10 um: a DC level for jt in phase 1, of the order of 1 Mohm, that leaks little charge
XPL jt ph1_b vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear jt in the reset hold
XNJ jt irst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPJ jt irst_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output load, 3.2 pF a side
* The 0.5 pF capacitors alone leave the output pole far above the loop crossover, and the
* common-mode loop in phase 1 kept 18 degrees of margin at tt. This load makes the pole dominant down to ss_cold at 85 C.
XCLp x2p vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCLn x2n vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire load estimate
CWx2p x2p vssa 10f
CWx2n x2n vssa 10f
CWsp sp vssa 5f
CWsn sn vssa 5f
CWjt jt vssa 10f

* wire load estimate inside the ring amplifier
* They sit here because the ring amplifier cell holds none, so that the drawn integ1 holds no
* ideal element. Its gate nets are ports for them.
CWRsp sp vssa 10f
CWRsn sn vssa 10f
CWRgp gp vssa 3f
CWRgn gn vssa 3f
CWRop x2p vssa 10f
CWRon x2n vssa 10f

.ends integ2
