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
+ 640.3n 0.898333)
vinn0 ninn 0 pwl(
+ 0.0n 0.9 140.0n 0.9 140.3n 0.898333 240.0n 0.898333
+ 240.3n 0.851667 340.0n 0.851667 340.3n 0.973333 440.0n 0.973333
+ 440.3n 0.826667 540.0n 0.826667 540.3n 0.948333 640.0n 0.948333
+ 640.3n 0.901667)
rinp ninp vinp 100
rinn ninn vinn 100

* code 7 or 8, only sel7 moves
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(
+ 0.0n 0 240.0n 0 240.3n {vdd} 340.0n {vdd}
+ 340.3n 0 440.0n 0 440.3n {vdd} 540.0n {vdd}
+ 540.3n 0 640.0n 0 640.3n {vdd} 740.0n {vdd}
+ 740.3n 0)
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
tran 0.1n 700n 0 0.2n

* x1 as sampled at the end of phase 1 is the ideal x2 step
let dx1 = v(x1p) - v(x1n)
meas tran c0 find dx1 at=218.4n
meas tran c1 find dx1 at=318.4n
meas tran c2 find dx1 at=418.4n
meas tran c3 find dx1 at=518.4n
meas tran c4 find dx1 at=618.4n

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

* integ2 power over two whole periods
let psup = -v(vsup) * i(vsup)
meas tran ra_power avg psup from=300n to=500n
let ra_power_uw = 1e6 * ra_power
echo "ra_power_uw = $&ra_power_uw"
.endc
.end
