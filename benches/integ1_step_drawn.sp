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
+ 440.3n 0.973333 540.0n 0.973333 540.3n 0.876667)
vinn0 ninn 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.923333 240.0n 0.923333
+ 240.3n 0.826667 340.0n 0.826667 340.3n 0.973333 440.0n 0.973333
+ 440.3n 0.826667 540.0n 0.826667 540.3n 0.923333)
rinp ninp vinp 100
rinn ninn vinn 100

* code 7 or 8, only sel7 moves
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(
+ 0.0n 0 240.0n 0 240.3n {vdd} 340.0n {vdd}
+ 340.3n 0 440.0n 0 440.3n {vdd} 540.0n {vdd}
+ 540.3n 0 640.0n 0 640.3n {vdd})
rselhi nselhi selhi 100
rsel7 nsel7 sel7 100
rsello 0 sello 100

xdut vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b
+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vdda 0 integ1

* next stages, integ2 and the x1 part of the SAR array
* The loads run from their own supply, so vsup carries integ1 alone.
* integ2's input branch, Cs2 and its switches as in cells/integ2.spice
* The held source s2 stands for integ2's summing nodes at vcm. x1 meets Cs2 only in phase 1,
* with the top plates on jt, so it draws integ2's charge less integ2's own residue at s2.
vs2 s2 0 0.9
xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xnb2p b2p ph1 x1p 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpb2p b2p ph1_b x1p vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2p b2p ph3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpc2p b2p ph3_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnt2p t2p ph1e jt 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2p t2p ph1e_b jt vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2p t2p ph3 s2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2p t2p ph3_b s2 vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xcs2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xnb2n b2n ph1 x1n 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpb2n b2n ph1_b x1n vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2n b2n ph3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xpc2n b2n ph3_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnt2n t2n ph1e jt 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2n t2n ph1e_b jt vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xns2n t2n ph3 s2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2n t2n ph3_b s2 vddl sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58
xct2 jt vcm sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xpl2 jt ph1_b vcm vddl sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnj2 jt irst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpj2 jt irst_b vcm vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
tran 0.1n 600n 0 0.2n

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

* integ1 power over two whole periods
* It is the ring amplifier with its CMFB, plus about 10 uW of DAC unit drivers.
let psup = -v(vsup) * i(vsup)
meas tran ra_power avg psup from=300n to=500n
let ra_power_uw = 1e6 * ra_power
echo "ra_power_uw = $&ra_power_uw"
.endc
.end
