* Ring amplifier bias

.subckt rabias vreg vdda vssa

* reference current, about 0.35 uA at tt
* The resistor feeds the replica from the first millivolts of the supply ramp, so the bias has
* no zero-current state.
XRS1 vdda rs1 vssa sky130_fd_pr__res_high_po w=0.35 l=70
XRS2 rs1 rs2 vssa sky130_fd_pr__res_high_po w=0.35 l=70
XRS3 rs2 rs3 vssa sky130_fd_pr__res_high_po w=0.35 l=70
XRS4 rs3 vref vssa sky130_fd_pr__res_high_po w=0.35 l=70

* replica of the output stack
* The weak pair's device types and widths, with the pfet's bulk on vdda as in the amplifier.
* At L = 1 um the stack falls less with temperature than at 0.3 um, which keeps the supply at
* 85 C and 1.62 V within 0.08 V of vdda.
XPR rp rp vref vdda sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNR rp rp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense stack on the local supply, equal to the replica
XPS sp sp vreg vdda sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNS sp sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compare the sense current with the reference current
* Copies of the stacks at 1:1, so the local supply settles where the two currents are equal.
XMS vx sp vreg vdda sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMR vx rp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass device
* 24 um, so that at ss, 1.62 V, -40 C, where the bias gives way, the supply droops little in phase 3.
XP vreg vx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* dominant pole of the regulator, 0.5 pF
* To vssa, so that the pass device starts fully on during the supply ramp.
XCC vx vssa sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* local supply decoupling, 4 pF
* It carries the slewing charge of phase 3, which the regulator, crossing over below 4 MHz,
* does not follow.
XCR vreg vssa sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

.ends rabias
