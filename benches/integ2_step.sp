* Second integrator step response
* Written by benches/step_stimulus.py, which holds the step schedule.

* supplies and bench references
vsup vsup 0 {vdd}
rsup vsup vdda 1
vsupl vsupl 0 {vdd}
rsupl vsupl vddl 1
vrp nrp 0 1.3
rrp nrp vrefp 50
vrn nrn 0 0.5
rrn nrn vrefn 50
vcm0 ncm 0 0.9
rcm ncm vcm 50

* phases, 100 ns period, held in reset (phase 2) until 199.3 ns
.param tr=0.3n
vph1 nph1 0 pulse(0 {vdd} 200.5n {tr} {tr} 18.5n 100n)
vph1b nph1b 0 pulse({vdd} 0 200.5n {tr} {tr} 18.5n 100n)
vph1e nph1e 0 pulse(0 {vdd} 200.5n {tr} {tr} 17.7n 100n)
vph1eb nph1eb 0 pulse({vdd} 0 200.5n {tr} {tr} 17.7n 100n)
vph2 nph2 nhold pulse(0 {vdd} 220.3n {tr} {tr} 38.7n 100n)
vhold nhold 0 pwl(0 {vdd} 199n {vdd} 199.3n 0)
vph2b nph2b nholdb pulse({vdd} 0 220.3n {tr} {tr} 38.7n 100n)
vholdb nholdb 0 pwl(0 {-vdd} 199n {-vdd} 199.3n 0)
vph3 nph3 0 pulse(0 {vdd} 260.3n {tr} {tr} 38.7n 100n)
vph3b nph3b 0 pulse({vdd} 0 260.3n {tr} {tr} 38.7n 100n)
virst nirst 0 pwl(0 {vdd} 150n {vdd} 150.3n 0)
virstb nirstb 0 pwl(0 0 150n 0 150.3n {vdd})
rph1 nph1 ph1 100
rph1b nph1b ph1_b 100
rph1e nph1e ph1e 100
rph1eb nph1eb ph1e_b 100
rph2 nph2 ph2 100
rph2b nph2b ph2_b 100
rph3 nph3 ph3 100
rph3b nph3b ph3_b 100
rirst nirst irst 100
rirstb nirstb irst_b 100


* input of the source integrator, whose x1 sets each x2 step
vinp0 ninp 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.901667 240.0n 0.901667
+ 240.3n 0.948333 340.0n 0.948333 340.3n 0.826667 440.0n 0.826667
+ 440.3n 0.973333 540.0n 0.973333 540.3n 0.851667 640.0n 0.851667
+ 640.3n 0.890833 740.0n 0.890833 740.3n 0.885833 840.0n 0.885833
+ 840.3n 0.873333 1040.0n 0.873333 1040.3n 0.916667 1140.0n 0.916667
+ 1140.3n 0.873333 1340.0n 0.873333 1340.3n 0.904583 1440.0n 0.904583
+ 1440.3n 0.887917 1540.0n 0.887917 1540.3n 0.873333 1740.0n 0.873333
+ 1740.3n 0.898333 1840.0n 0.898333 1840.3n 0.873333 2040.0n 0.873333
+ 2040.3n 0.857917 2140.0n 0.857917 2140.3n 0.954583 2240.0n 0.954583
+ 2240.3n 0.873333 2440.0n 0.873333 2440.3n 0.876667 2540.0n 0.876667
+ 2540.3n 0.873333 2740.0n 0.873333 2740.3n 1.010833 2840.0n 1.010833
+ 2840.3n 0.764167 2940.0n 0.764167 2940.3n 0.873333 3140.0n 0.873333
+ 3140.3n 0.973333 3240.0n 0.973333 3240.3n 0.873333 3440.0n 0.873333
+ 3440.3n 0.689167 3540.0n 0.689167 3540.3n 1.135833 3640.0n 1.135833
+ 3640.3n 0.873333 3840.0n 0.873333 3840.3n 0.776667 3940.0n 0.776667
+ 3940.3n 0.873333 4140.0n 0.873333 4140.3n 1.060833 4240.0n 1.060833
+ 4240.3n 0.814167)
vinn0 ninn 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.898333 240.0n 0.898333
+ 240.3n 0.851667 340.0n 0.851667 340.3n 0.973333 440.0n 0.973333
+ 440.3n 0.826667 540.0n 0.826667 540.3n 0.948333 640.0n 0.948333
+ 640.3n 0.909167 740.0n 0.909167 740.3n 0.914167 840.0n 0.914167
+ 840.3n 0.926667 1040.0n 0.926667 1040.3n 0.883333 1140.0n 0.883333
+ 1140.3n 0.926667 1340.0n 0.926667 1340.3n 0.895417 1440.0n 0.895417
+ 1440.3n 0.912083 1540.0n 0.912083 1540.3n 0.926667 1740.0n 0.926667
+ 1740.3n 0.901667 1840.0n 0.901667 1840.3n 0.926667 2040.0n 0.926667
+ 2040.3n 0.942083 2140.0n 0.942083 2140.3n 0.845417 2240.0n 0.845417
+ 2240.3n 0.926667 2440.0n 0.926667 2440.3n 0.923333 2540.0n 0.923333
+ 2540.3n 0.926667 2740.0n 0.926667 2740.3n 0.789167 2840.0n 0.789167
+ 2840.3n 1.035833 2940.0n 1.035833 2940.3n 0.926667 3140.0n 0.926667
+ 3140.3n 0.826667 3240.0n 0.826667 3240.3n 0.926667 3440.0n 0.926667
+ 3440.3n 1.110833 3540.0n 1.110833 3540.3n 0.664167 3640.0n 0.664167
+ 3640.3n 0.926667 3840.0n 0.926667 3840.3n 1.023333 3940.0n 1.023333
+ 3940.3n 0.926667 4140.0n 0.926667 4140.3n 0.739167 4240.0n 0.739167
+ 4240.3n 0.985833)
rinp ninp vinp 100
rinn ninn vinn 100

* code 7 or 8, only sel7 moves
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(
+ 0.0n 0 240.0n 0 240.3n {vdd} 340.0n {vdd}
+ 340.3n 0 440.0n 0 440.3n {vdd} 540.0n {vdd}
+ 540.3n 0 640.0n 0 640.3n {vdd} 740.0n {vdd}
+ 740.3n 0 1140.0n 0 1140.3n {vdd} 1240.0n {vdd}
+ 1240.3n 0 1540.0n 0 1540.3n {vdd} 1640.0n {vdd}
+ 1640.3n 0 2140.0n 0 2140.3n {vdd} 2240.0n {vdd}
+ 2240.3n 0 2540.0n 0 2540.3n {vdd} 2640.0n {vdd}
+ 2640.3n 0 2940.0n 0 2940.3n {vdd} 3040.0n {vdd}
+ 3040.3n 0 3540.0n 0 3540.3n {vdd} 3640.0n {vdd}
+ 3640.3n 0 3940.0n 0 3940.3n {vdd} 4040.0n {vdd}
+ 4040.3n 0 4340.0n 0 4340.3n {vdd})
rselhi nselhi selhi 100
rsel7 nsel7 sel7 100
rsello 0 sello 100

* source, a first integrator with the x1 part of the SAR array
xsrc vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b
+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vddl 0 integ1
xspn x1p ph1 sbp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspp x1p ph1_b sbp vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpn vcm ph2 sbp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpp vcm ph2_b sbp vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp0 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp1 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp2 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp6 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp7 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp8 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp10 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp11 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp12 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp13 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp14 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp15 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp16 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp17 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp18 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp19 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp20 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp21 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp22 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp23 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp24 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp25 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp26 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp27 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp28 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp29 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xsnn x1n ph1 sbn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnp x1n ph1_b sbn vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnn vcm ph2 sbn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnp vcm ph2_b sbn vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcn0 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn1 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn2 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn3 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn4 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn5 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn6 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn7 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn8 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn9 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn10 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn11 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn12 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn13 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn14 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn15 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn16 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn17 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn18 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn19 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn20 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn21 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn22 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn23 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn24 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn25 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn26 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn27 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn28 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcn29 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
cwxp x1p 0 30f
cwxn x1n 0 30f

xdut x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vdda 0 integ2

* 15 SAR units of 20.5 fF a side, bottom plates on x2 in phase 1 and at vcm in phase 2
xsqn x2p ph1 sbq 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsqp x2p ph1_b sbq vddl sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrqn vcm ph2 sbq 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqp vcm ph2_b sbq vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcq0 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq1 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq2 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq3 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq4 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq5 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq6 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq7 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq8 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq9 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq10 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq11 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq12 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq13 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcq14 sbq vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xsmn x2n ph1 sbm 0 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsmp x2n ph1_b sbm vddl sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrmn vcm ph2 sbm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmp vcm ph2_b sbm vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm0 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm1 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm2 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm3 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm4 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm5 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm6 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm7 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm8 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm9 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm10 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm11 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm12 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm13 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcm14 sbm vcm sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* wire load estimate, x2 routing to the SAR
cwx2p x2p 0 20f
cwx2n x2n 0 20f

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(vsup) i(vsup)
* maximum step 0.2n, at which the figures have converged
tran 0.1n 4400n 0 0.2n

* x1 as sampled at the end of phase 1 is the ideal x2 step
let dx1 = v(x1p) - v(x1n)
meas tran c0 find dx1 at=218.4n
meas tran c1 find dx1 at=318.4n
meas tran c2 find dx1 at=418.4n
meas tran c3 find dx1 at=518.4n
meas tran c4 find dx1 at=618.4n
meas tran c5 find dx1 at=718.4n
meas tran c6 find dx1 at=818.4n
meas tran c7 find dx1 at=918.4n
meas tran c8 find dx1 at=1018.4n
meas tran c9 find dx1 at=1118.4n
meas tran c10 find dx1 at=1218.4n
meas tran c11 find dx1 at=1318.4n
meas tran c12 find dx1 at=1418.4n
meas tran c13 find dx1 at=1518.4n
meas tran c14 find dx1 at=1618.4n
meas tran c15 find dx1 at=1718.4n
meas tran c16 find dx1 at=1818.4n
meas tran c17 find dx1 at=1918.4n
meas tran c18 find dx1 at=2018.4n
meas tran c19 find dx1 at=2118.4n
meas tran c20 find dx1 at=2218.4n
meas tran c21 find dx1 at=2318.4n
meas tran c22 find dx1 at=2418.4n
meas tran c23 find dx1 at=2518.4n
meas tran c24 find dx1 at=2618.4n
meas tran c25 find dx1 at=2718.4n
meas tran c26 find dx1 at=2818.4n
meas tran c27 find dx1 at=2918.4n
meas tran c28 find dx1 at=3018.4n
meas tran c29 find dx1 at=3118.4n
meas tran c30 find dx1 at=3218.4n
meas tran c31 find dx1 at=3318.4n
meas tran c32 find dx1 at=3418.4n
meas tran c33 find dx1 at=3518.4n
meas tran c34 find dx1 at=3618.4n
meas tran c35 find dx1 at=3718.4n
meas tran c36 find dx1 at=3818.4n
meas tran c37 find dx1 at=3918.4n
meas tran c38 find dx1 at=4018.4n
meas tran c39 find dx1 at=4118.4n
meas tran c40 find dx1 at=4218.4n
meas tran c41 find dx1 at=4318.4n

* x2 at the end of phase 2 and of phase 3 in every cycle
let dx = v(x2p) - v(x2n)
meas tran a0 find dx at=259.2n
meas tran b0 find dx at=298.9n
echo "step 0 - $&c0 $&a0 $&b0"
meas tran a1 find dx at=359.2n
meas tran b1 find dx at=398.9n
echo "step 1 - $&c1 $&a1 $&b1"
meas tran a2 find dx at=459.2n
meas tran b2 find dx at=498.9n
echo "step 2 err $&c2 $&a2 $&b2"
meas tran a3 find dx at=559.2n
meas tran b3 find dx at=598.9n
echo "step 3 err $&c3 $&a3 $&b3"
meas tran a4 find dx at=659.2n
meas tran b4 find dx at=698.9n
echo "step 4 err $&c4 $&a4 $&b4"
meas tran a5 find dx at=759.2n
meas tran b5 find dx at=798.9n
echo "step 5 - $&c5 $&a5 $&b5"
meas tran a6 find dx at=859.2n
meas tran b6 find dx at=898.9n
echo "step 6 - $&c6 $&a6 $&b6"
meas tran a7 find dx at=959.2n
meas tran b7 find dx at=998.9n
echo "step 7 - $&c7 $&a7 $&b7"
meas tran a8 find dx at=1059.2n
meas tran b8 find dx at=1098.9n
echo "step 8 - $&c8 $&a8 $&b8"
meas tran a9 find dx at=1159.2n
meas tran b9 find dx at=1198.9n
echo "step 9 p010 $&c9 $&a9 $&b9"
meas tran a10 find dx at=1259.2n
meas tran b10 find dx at=1298.9n
echo "step 10 - $&c10 $&a10 $&b10"
meas tran a11 find dx at=1359.2n
meas tran b11 find dx at=1398.9n
echo "step 11 - $&c11 $&a11 $&b11"
meas tran a12 find dx at=1459.2n
meas tran b12 find dx at=1498.9n
echo "step 12 m010 $&c12 $&a12 $&b12"
meas tran a13 find dx at=1559.2n
meas tran b13 find dx at=1598.9n
echo "step 13 - $&c13 $&a13 $&b13"
meas tran a14 find dx at=1659.2n
meas tran b14 find dx at=1698.9n
echo "step 14 - $&c14 $&a14 $&b14"
meas tran a15 find dx at=1759.2n
meas tran b15 find dx at=1798.9n
echo "step 15 - $&c15 $&a15 $&b15"
meas tran a16 find dx at=1859.2n
meas tran b16 find dx at=1898.9n
echo "step 16 m025 $&c16 $&a16 $&b16"
meas tran a17 find dx at=1959.2n
meas tran b17 find dx at=1998.9n
echo "step 17 - $&c17 $&a17 $&b17"
meas tran a18 find dx at=2059.2n
meas tran b18 find dx at=2098.9n
echo "step 18 - $&c18 $&a18 $&b18"
meas tran a19 find dx at=2159.2n
meas tran b19 find dx at=2198.9n
echo "step 19 p025 $&c19 $&a19 $&b19"
meas tran a20 find dx at=2259.2n
meas tran b20 find dx at=2298.9n
echo "step 20 - $&c20 $&a20 $&b20"
meas tran a21 find dx at=2359.2n
meas tran b21 find dx at=2398.9n
echo "step 21 - $&c21 $&a21 $&b21"
meas tran a22 find dx at=2459.2n
meas tran b22 find dx at=2498.9n
echo "step 22 - $&c22 $&a22 $&b22"
meas tran a23 find dx at=2559.2n
meas tran b23 find dx at=2598.9n
echo "step 23 p050 $&c23 $&a23 $&b23"
meas tran a24 find dx at=2659.2n
meas tran b24 find dx at=2698.9n
echo "step 24 - $&c24 $&a24 $&b24"
meas tran a25 find dx at=2759.2n
meas tran b25 find dx at=2798.9n
echo "step 25 - $&c25 $&a25 $&b25"
meas tran a26 find dx at=2859.2n
meas tran b26 find dx at=2898.9n
echo "step 26 m050 $&c26 $&a26 $&b26"
meas tran a27 find dx at=2959.2n
meas tran b27 find dx at=2998.9n
echo "step 27 - $&c27 $&a27 $&b27"
meas tran a28 find dx at=3059.2n
meas tran b28 find dx at=3098.9n
echo "step 28 - $&c28 $&a28 $&b28"
meas tran a29 find dx at=3159.2n
meas tran b29 find dx at=3198.9n
echo "step 29 - $&c29 $&a29 $&b29"
meas tran a30 find dx at=3259.2n
meas tran b30 find dx at=3298.9n
echo "step 30 m100 $&c30 $&a30 $&b30"
meas tran a31 find dx at=3359.2n
meas tran b31 find dx at=3398.9n
echo "step 31 - $&c31 $&a31 $&b31"
meas tran a32 find dx at=3459.2n
meas tran b32 find dx at=3498.9n
echo "step 32 - $&c32 $&a32 $&b32"
meas tran a33 find dx at=3559.2n
meas tran b33 find dx at=3598.9n
echo "step 33 p100 $&c33 $&a33 $&b33"
meas tran a34 find dx at=3659.2n
meas tran b34 find dx at=3698.9n
echo "step 34 - $&c34 $&a34 $&b34"
meas tran a35 find dx at=3759.2n
meas tran b35 find dx at=3798.9n
echo "step 35 - $&c35 $&a35 $&b35"
meas tran a36 find dx at=3859.2n
meas tran b36 find dx at=3898.9n
echo "step 36 - $&c36 $&a36 $&b36"
meas tran a37 find dx at=3959.2n
meas tran b37 find dx at=3998.9n
echo "step 37 p150 $&c37 $&a37 $&b37"
meas tran a38 find dx at=4059.2n
meas tran b38 find dx at=4098.9n
echo "step 38 - $&c38 $&a38 $&b38"
meas tran a39 find dx at=4159.2n
meas tran b39 find dx at=4198.9n
echo "step 39 - $&c39 $&a39 $&b39"
meas tran a40 find dx at=4259.2n
meas tran b40 find dx at=4298.9n
echo "step 40 m150 $&c40 $&a40 $&b40"
meas tran a41 find dx at=4359.2n
meas tran b41 find dx at=4398.9n
echo "step 41 - $&c41 $&a41 $&b41"

* integ2 power over two whole periods
let psup = -v(vsup) * i(vsup)
meas tran ra_power avg psup from=300n to=500n
let ra_power_uw = 1e6 * ra_power
echo "ra_power_uw = $&ra_power_uw"
.endc
.end
