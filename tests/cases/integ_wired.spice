* integ1 in the shape of a Magic extraction, with wire capacitors from the output side onto the
* floating second-stage gates (xra_dp, xra_dn), as the drawn integ1 has them
.subckt integ1 vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda vssa
X0 tp ph1e vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.15
X1 vcm ph1e_b tp vdda sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.35
X2 sp ph3 tp vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X3 tp ph3_b sp vdda sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.35
X4 tp bp0 sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X5 bp1 tp sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X6 bp0 ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X7 vinp ph1_b bp0 vdda sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.35
X8 vinp ph1 bp1 vssa sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X9 bp1 ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.35
X10 sp x1p sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X11 x1p sp sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X12 x1p vssa sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6
X13 sp gp sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X14 xra_ap gp vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X15 vdda gp xra_ap vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X16 gp ph2 xra_ap vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X17 xra_ap xra_dp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X18 xra_bp xra_dp vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X19 x1p xra_bp vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X20 sp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X21 xra_cp gp sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X22 xra_cp gn sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X23 xra_cp ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X24 x1n xra_bn vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X25 xra_bn xra_dn vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X26 xra_an xra_dn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X27 xra_an gn vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X28 xra_an gn vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X29 gn ph2 xra_an vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X30 gn sn sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X31 x1n sn sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X32 sn x1n sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X33 vssa x1n sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6
X34 sn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X35 tn ph3 sn vssa sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X36 sn ph3_b tn vdda sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.35
X37 tn ph1e vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.15
X38 tn ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt ad=17.4 pd=120.6 as=17.4 ps=120.6 w=60 l=0.35
X39 bn0 tn sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X40 tn bn1 sky130_fd_pr__cap_mim_m3_1 l=8.2 w=8.2
X41 bn0 ph1 vinn vssa sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X42 bn0 ph1_b vinn vdda sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.35
X43 bn1 ph1 vinn vssa sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 w=3.5 l=0.15
X44 bn1 ph1_b vinn vdda sky130_fd_pr__pfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.35
X45 sp irst x1p vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X46 x1n irst sn vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X47 xra_cn gp sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X48 xra_cn gn sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
X49 xra_cn ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 sp vssa 1.0212e-14
Cw1 sp gp 2.113e-15
Cw2 tp x1p 4.07e-16
Cw3 vcm gp 1.3e-16
Cw4 sn vssa 1.0187e-14
Cw5 sn gn 2.09e-15
Cw6 tn x1n 4.1e-16
Cw7 vcm gn 1.28e-16
Cw8 x1p x1n 6.3e-17
Rfloat0 xra_bp 0 1e15
X50 vdda xra_dp xra_bpp vdda sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
X51 xra_bpn xra_dn vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
X52 xra_cp ph2_b x1p vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X53 x1n ph2_b xra_cn vssa sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw9 gp xra_dp 1.48173e-15
Cw10 xra_cp xra_dp 2.5367e-16
Cw11 x1p xra_dp 5.424e-17
Cw12 sp xra_dp 7.843e-17
Cw13 gn xra_dn 1.49167e-15
Cw14 xra_dn xra_cn 2.5e-16
Cw15 xra_dn x1n 5.4e-17
Cw16 sn xra_dn 7.8e-17
Cw17 xra_ap xra_dp 2.15208e-15
Cw18 gp xra_ap 1.63984e-15
.ends integ1
