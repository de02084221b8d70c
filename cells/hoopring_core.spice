* hoopring analog core

.subckt hoopring_core vinp vinn vrefp vrefn vcm p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ d3 d2 d1 d0 rdy vddd vdda vssa

* phase generation
xclk p1 p2 p3 irst_req ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vddd vdda vssa clkgen

* first integrator with the feedback DAC
xint1 vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 vdda vssa integ1

* second integrator
xint2 x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda vssa integ2

* quantizer with the passive adder
xsar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b
+ d3 d2 d1 d0 rdy vdda vssa sar

* reference decoupling
* 20 pF each: the DAC's Φ3 charge (about 0.9 pC) then dips the pin by under 50 mV,
* and the 50 ohm bench reference restores it with a 1 ns time constant.
xcrp0 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrp1 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrp2 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrp3 vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrn0 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrn1 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrn2 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrn3 vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccm0 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccm1 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccm2 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccm3 vcm vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads between blocks
cwvinp vinp vssa 20f $ wire load estimate
cwvinn vinn vssa 20f $ wire load estimate
cwx1p x1p vssa 25f $ wire load estimate
cwx1n x1n vssa 25f $ wire load estimate
cwx2p x2p vssa 15f $ wire load estimate
cwx2n x2n vssa 15f $ wire load estimate
cwph1 ph1 vssa 30f $ wire load estimate
cwph1b ph1_b vssa 30f $ wire load estimate
cwph1e ph1e vssa 30f $ wire load estimate
cwph1eb ph1e_b vssa 30f $ wire load estimate
cwph2 ph2 vssa 30f $ wire load estimate
cwph2b ph2_b vssa 30f $ wire load estimate
cwph3 ph3 vssa 30f $ wire load estimate
cwph3b ph3_b vssa 30f $ wire load estimate
cwirst irst vssa 20f $ wire load estimate
cwirstb irst_b vssa 20f $ wire load estimate

.ends hoopring_core
