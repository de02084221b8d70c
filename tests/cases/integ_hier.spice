* integ1 of integ_flat.spice as a schematic, with the ring amplifier as an instance
.subckt ringamp sp sn op on vcm ph2 vdda vssa
XCCp sp gp sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XN1p ap gp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1p ap gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5p gp ph2 ap vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDp ap dp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XN2p bp dp vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3p op bp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6p sp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCn sn gn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XN1n an gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1n an gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5n gn ph2 an vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDn an dn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XN2n bn dn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3n on bn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6n sn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8p cp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8n cn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMpp cp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMpn cp gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMnp cn gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCMnn cn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
CWgp gp vssa 3f
.ends ringamp

.subckt integ1 vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda vssa
XRA sp sn x1p x1n vcm ph2 vdda vssa ringamp
XNTp tp ph1e vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPTp tp ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
XNSp tp ph3 sp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPSp tp ph3_b sp vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNRp sp irst x1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIp0 sp x1p sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCIp1 sp x1p sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCSp0 tp bp0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XNBp0 bp0 ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBp0 bp0 ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSp1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XNBp1 bp1 ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBp1 bp1 ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNTn tn ph1e vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPTn tn ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
XNSn tn ph3 sn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPSn tn ph3_b sn vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XNRn sn irst x1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIn0 sn x1n sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCIn1 sn x1n sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XCSn0 tn bn0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XNBn0 bn0 ph1 vinn vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBn0 bn0 ph1_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSn1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XNBn1 bn1 ph1 vinn vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XPBn1 bn1 ph1_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCLp x1p vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCLn x1n vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
CWsp sp vssa 10f
.ends integ1
