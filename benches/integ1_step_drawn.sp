* First integrator step response, loaded by integ2's input branch in kit devices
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


* input, x1 steps by u - v in each phase 3
vinp0 ninp 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.876667 240.0n 0.876667
+ 240.3n 0.973333 340.0n 0.973333 340.3n 0.826667 440.0n 0.826667
+ 440.3n 0.973333 540.0n 0.973333 540.3n 0.876667 640.0n 0.876667
+ 640.3n 0.919167 740.0n 0.919167 740.3n 0.878333 1040.0n 0.878333
+ 1040.3n 0.921667 1340.0n 0.921667 1340.3n 0.899583 1440.0n 0.899583
+ 1440.3n 0.914167 1740.0n 0.914167 1740.3n 0.885833 2040.0n 0.885833
+ 2040.3n 0.870417 2140.0n 0.870417 2140.3n 0.898333 2440.0n 0.898333
+ 2440.3n 0.901667 2740.0n 0.901667 2740.3n 0.985833 2840.0n 0.985833
+ 2840.3n 0.876667 3140.0n 0.876667 3140.3n 0.923333 3440.0n 0.923333
+ 3440.3n 0.739167 3540.0n 0.739167 3540.3n 0.948333 3840.0n 0.948333
+ 3840.3n 0.851667 4140.0n 0.851667 4140.3n 1.147083 4240.0n 1.147083
+ 4240.3n 0.819167 4540.0n 0.819167 4540.3n 0.980833 4840.0n 0.980833
+ 4840.3n 0.765417)
vinn0 ninn 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.923333 240.0n 0.923333
+ 240.3n 0.826667 340.0n 0.826667 340.3n 0.973333 440.0n 0.973333
+ 440.3n 0.826667 540.0n 0.826667 540.3n 0.923333 640.0n 0.923333
+ 640.3n 0.880833 740.0n 0.880833 740.3n 0.921667 1040.0n 0.921667
+ 1040.3n 0.878333 1340.0n 0.878333 1340.3n 0.900417 1440.0n 0.900417
+ 1440.3n 0.885833 1740.0n 0.885833 1740.3n 0.914167 2040.0n 0.914167
+ 2040.3n 0.929583 2140.0n 0.929583 2140.3n 0.901667 2440.0n 0.901667
+ 2440.3n 0.898333 2740.0n 0.898333 2740.3n 0.814167 2840.0n 0.814167
+ 2840.3n 0.923333 3140.0n 0.923333 3140.3n 0.876667 3440.0n 0.876667
+ 3440.3n 1.060833 3540.0n 1.060833 3540.3n 0.851667 3840.0n 0.851667
+ 3840.3n 0.948333 4140.0n 0.948333 4140.3n 0.652917 4240.0n 0.652917
+ 4240.3n 0.980833 4540.0n 0.980833 4540.3n 0.819167 4840.0n 0.819167
+ 4840.3n 1.034583)
rinp ninp vinp 100
rinn ninn vinn 100

* code 7 or 8, only sel7 moves
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(
+ 0.0n 0 240.0n 0 240.3n {vdd} 340.0n {vdd}
+ 340.3n 0 440.0n 0 440.3n {vdd} 540.0n {vdd}
+ 540.3n 0 640.0n 0 640.3n {vdd} 840.0n {vdd}
+ 840.3n 0 1140.0n 0 1140.3n {vdd} 1440.0n {vdd}
+ 1440.3n 0 1540.0n 0 1540.3n {vdd} 1840.0n {vdd}
+ 1840.3n 0 2140.0n 0 2140.3n {vdd} 2240.0n {vdd}
+ 2240.3n 0 2540.0n 0 2540.3n {vdd} 2840.0n {vdd}
+ 2840.3n 0 2940.0n 0 2940.3n {vdd} 3240.0n {vdd}
+ 3240.3n 0 3540.0n 0 3540.3n {vdd} 3640.0n {vdd}
+ 3640.3n 0 3940.0n 0 3940.3n {vdd} 4240.0n {vdd}
+ 4240.3n 0 4340.0n 0 4340.3n {vdd} 4640.0n {vdd}
+ 4640.3n 0 4940.0n 0 4940.3n {vdd})
rselhi nselhi selhi 100
rsel7 nsel7 sel7 100
rsello 0 sello 100

xdut vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b
+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vdda 0 integ1

* next stages, integ2 and the x1 part of the SAR array
* The loads run from their own supply, so vsup carries integ1 alone.
* integ2's input branch, Cs2 and its switches as in cells/integ2.spice
* The held source s2 stands for integ2's summing nodes at vcm. x1 meets Cs2 only in phase 1,
* with the top plate at vcm, so it draws integ2's charge less integ2's own residue at s2.
vs2 s2 0 0.9
xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xnb2p b2p ph1 x1p 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpb2p b2p ph1_b x1p vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2p b2p ph3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpc2p b2p ph3_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnt2p t2p ph1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2p t2p ph1e_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2p t2p ph3 s2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2p t2p ph3_b s2 vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcs2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xnb2n b2n ph1 x1n 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpb2n b2n ph1_b x1n vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2n b2n ph3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpc2n b2n ph3_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnt2n t2n ph1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2n t2n ph1e_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2n t2n ph3 s2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2n t2n ph3_b s2 vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 30 SAR units of 20.5 fF a side, bottom plates on x1 in phase 1 and at vcm in phase 2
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

* wire load estimate, x1 routing to integ2 and the SAR
cwxp x1p 0 30f
cwxn x1n 0 30f

.control
set num_threads=1
save v(x1p) v(x1n) v(vsup) i(vsup)
* maximum step 0.2n, at which the figures have converged
tran 0.1n 5000n 0 0.2n

* x1 at the end of phase 2 and of phase 3 in every cycle
let dx = v(x1p) - v(x1n)
meas tran a0 find dx at=259.2n
meas tran b0 find dx at=298.9n
echo "step 0 - -0.1 $&a0 $&b0"
meas tran a1 find dx at=359.2n
meas tran b1 find dx at=398.9n
echo "step 1 err 0.2 $&a1 $&b1"
meas tran a2 find dx at=459.2n
meas tran b2 find dx at=498.9n
echo "step 2 err -0.2 $&a2 $&b2"
meas tran a3 find dx at=559.2n
meas tran b3 find dx at=598.9n
echo "step 3 err 0.2 $&a3 $&b3"
meas tran a4 find dx at=659.2n
meas tran b4 find dx at=698.9n
echo "step 4 - -0.1 $&a4 $&b4"
meas tran a5 find dx at=759.2n
meas tran b5 find dx at=798.9n
echo "step 5 - -0.015 $&a5 $&b5"
meas tran a6 find dx at=859.2n
meas tran b6 find dx at=898.9n
echo "step 6 - 0.01 $&a6 $&b6"
meas tran a7 find dx at=959.2n
meas tran b7 find dx at=998.9n
echo "step 7 - 0.01 $&a7 $&b7"
meas tran a8 find dx at=1059.2n
meas tran b8 find dx at=1098.9n
echo "step 8 p010 0.01 $&a8 $&b8"
meas tran a9 find dx at=1159.2n
meas tran b9 find dx at=1198.9n
echo "step 9 - -0.01 $&a9 $&b9"
meas tran a10 find dx at=1259.2n
meas tran b10 find dx at=1298.9n
echo "step 10 - -0.01 $&a10 $&b10"
meas tran a11 find dx at=1359.2n
meas tran b11 find dx at=1398.9n
echo "step 11 m010 -0.01 $&a11 $&b11"
meas tran a12 find dx at=1459.2n
meas tran b12 find dx at=1498.9n
echo "step 12 - 0.0525 $&a12 $&b12"
meas tran a13 find dx at=1559.2n
meas tran b13 find dx at=1598.9n
echo "step 13 - -0.025 $&a13 $&b13"
meas tran a14 find dx at=1659.2n
meas tran b14 find dx at=1698.9n
echo "step 14 - -0.025 $&a14 $&b14"
meas tran a15 find dx at=1759.2n
meas tran b15 find dx at=1798.9n
echo "step 15 m025 -0.025 $&a15 $&b15"
meas tran a16 find dx at=1859.2n
meas tran b16 find dx at=1898.9n
echo "step 16 - 0.025 $&a16 $&b16"
meas tran a17 find dx at=1959.2n
meas tran b17 find dx at=1998.9n
echo "step 17 - 0.025 $&a17 $&b17"
meas tran a18 find dx at=2059.2n
meas tran b18 find dx at=2098.9n
echo "step 18 p025 0.025 $&a18 $&b18"
meas tran a19 find dx at=2159.2n
meas tran b19 find dx at=2198.9n
echo "step 19 - -0.1125 $&a19 $&b19"
meas tran a20 find dx at=2259.2n
meas tran b20 find dx at=2298.9n
echo "step 20 - 0.05 $&a20 $&b20"
meas tran a21 find dx at=2359.2n
meas tran b21 find dx at=2398.9n
echo "step 21 - 0.05 $&a21 $&b21"
meas tran a22 find dx at=2459.2n
meas tran b22 find dx at=2498.9n
echo "step 22 p050 0.05 $&a22 $&b22"
meas tran a23 find dx at=2559.2n
meas tran b23 find dx at=2598.9n
echo "step 23 - -0.05 $&a23 $&b23"
meas tran a24 find dx at=2659.2n
meas tran b24 find dx at=2698.9n
echo "step 24 - -0.05 $&a24 $&b24"
meas tran a25 find dx at=2759.2n
meas tran b25 find dx at=2798.9n
echo "step 25 m050 -0.05 $&a25 $&b25"
meas tran a26 find dx at=2859.2n
meas tran b26 find dx at=2898.9n
echo "step 26 - 0.225 $&a26 $&b26"
meas tran a27 find dx at=2959.2n
meas tran b27 find dx at=2998.9n
echo "step 27 - -0.1 $&a27 $&b27"
meas tran a28 find dx at=3059.2n
meas tran b28 find dx at=3098.9n
echo "step 28 - -0.1 $&a28 $&b28"
meas tran a29 find dx at=3159.2n
meas tran b29 find dx at=3198.9n
echo "step 29 m100 -0.1 $&a29 $&b29"
meas tran a30 find dx at=3259.2n
meas tran b30 find dx at=3298.9n
echo "step 30 - 0.1 $&a30 $&b30"
meas tran a31 find dx at=3359.2n
meas tran b31 find dx at=3398.9n
echo "step 31 - 0.1 $&a31 $&b31"
meas tran a32 find dx at=3459.2n
meas tran b32 find dx at=3498.9n
echo "step 32 p100 0.1 $&a32 $&b32"
meas tran a33 find dx at=3559.2n
meas tran b33 find dx at=3598.9n
echo "step 33 - -0.375 $&a33 $&b33"
meas tran a34 find dx at=3659.2n
meas tran b34 find dx at=3698.9n
echo "step 34 - 0.15 $&a34 $&b34"
meas tran a35 find dx at=3759.2n
meas tran b35 find dx at=3798.9n
echo "step 35 - 0.15 $&a35 $&b35"
meas tran a36 find dx at=3859.2n
meas tran b36 find dx at=3898.9n
echo "step 36 p150 0.15 $&a36 $&b36"
meas tran a37 find dx at=3959.2n
meas tran b37 find dx at=3998.9n
echo "step 37 - -0.15 $&a37 $&b37"
meas tran a38 find dx at=4059.2n
meas tran b38 find dx at=4098.9n
echo "step 38 - -0.15 $&a38 $&b38"
meas tran a39 find dx at=4159.2n
meas tran b39 find dx at=4198.9n
echo "step 39 m150 -0.15 $&a39 $&b39"
meas tran a40 find dx at=4259.2n
meas tran b40 find dx at=4298.9n
echo "step 40 - 0.5475 $&a40 $&b40"
meas tran a41 find dx at=4359.2n
meas tran b41 find dx at=4398.9n
echo "step 41 - -0.215 $&a41 $&b41"
meas tran a42 find dx at=4459.2n
meas tran b42 find dx at=4498.9n
echo "step 42 - -0.215 $&a42 $&b42"
meas tran a43 find dx at=4559.2n
meas tran b43 find dx at=4598.9n
echo "step 43 m215 -0.215 $&a43 $&b43"
meas tran a44 find dx at=4659.2n
meas tran b44 find dx at=4698.9n
echo "step 44 - 0.215 $&a44 $&b44"
meas tran a45 find dx at=4759.2n
meas tran b45 find dx at=4798.9n
echo "step 45 - 0.215 $&a45 $&b45"
meas tran a46 find dx at=4859.2n
meas tran b46 find dx at=4898.9n
echo "step 46 p215 0.215 $&a46 $&b46"
meas tran a47 find dx at=4959.2n
meas tran b47 find dx at=4998.9n
echo "step 47 - -0.3225 $&a47 $&b47"

* integ1 power over two whole periods
* It is the ring amplifier with its CMFB, plus about 10 uW of DAC unit drivers.
let psup = -v(vsup) * i(vsup)
meas tran ra_power avg psup from=300n to=500n
let ra_power_uw = 1e6 * ra_power
echo "ra_power_uw = $&ra_power_uw"
.endc
.end
