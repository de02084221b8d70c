* switch parse case: a top-plate gate, two unit input gates and a lone nfet
.subckt integ1 vinp vinn vcm ph1 ph1_b ph1e ph1e_b vdda vssa
XNTp tp ph1e vcm vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
XPTp tp ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35
XNBp1 bp1 ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15
XPBp1 bp1 ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
XNBp0 vinp ph1 bp0 vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15
XPBp0 bp0 ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
XNLn vinn ph1 bn0 vssa sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15
.ends
