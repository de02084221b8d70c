* kT/C parse case: two Cs1 units and one Cc per side
.subckt ringamp sp sn op on vcm ph2 ph2_b vdda vssa
XCCp sp gp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCCn sn gn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XN1p ap gp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1p ap gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2p bp ap vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt integ1 vinp vinn x1p x1n vdda vssa
XCSp0 tp bp0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCSp1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCSn0 tn bn0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCSn1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCIp0 sp x1p sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
.ends
