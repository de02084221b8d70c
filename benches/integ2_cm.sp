* Second integrator's output common mode, x1 held below VCM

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

* x1 60 mV below VCM, as the loop's x1 at ff_hot, with a +-40 mV difference that turns
* over in each phase 2 so that x2 stays near zero
.param x1cm=-0.0616
vx1p x1p 0 pulse({0.9+x1cm+0.04} {0.9+x1cm-0.04} 240n 0.3n 0.3n 99.7n 200n)
vx1n x1n 0 pulse({0.9+x1cm-0.04} {0.9+x1cm+0.04} 240n 0.3n 0.3n 99.7n 200n)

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
save v(x1p) v(x1n) v(x2p) v(x2n)
* 40 cycles; x2's common mode settles within 25
tran 0.1n 4.2u 0 0.2n

* common mode at the end of phase 1 of cycles 20 to 39
let cm1 = (v(x1p) + v(x1n))/2 - 0.9
let cm2 = (v(x2p) + v(x2n))/2 - 0.9
meas tran c20 find cm2 at=2218.4n
meas tran c21 find cm2 at=2318.4n
meas tran c22 find cm2 at=2418.4n
meas tran c23 find cm2 at=2518.4n
meas tran c24 find cm2 at=2618.4n
meas tran c25 find cm2 at=2718.4n
meas tran c26 find cm2 at=2818.4n
meas tran c27 find cm2 at=2918.4n
meas tran c28 find cm2 at=3018.4n
meas tran c29 find cm2 at=3118.4n
meas tran c30 find cm2 at=3218.4n
meas tran c31 find cm2 at=3318.4n
meas tran c32 find cm2 at=3418.4n
meas tran c33 find cm2 at=3518.4n
meas tran c34 find cm2 at=3618.4n
meas tran c35 find cm2 at=3718.4n
meas tran c36 find cm2 at=3818.4n
meas tran c37 find cm2 at=3918.4n
meas tran c38 find cm2 at=4018.4n
meas tran c39 find cm2 at=4118.4n
meas tran x1c find cm1 at=3918.4n
let early = c20 + c21 + c22 + c23 + c24 + c25 + c26 + c27 + c28 + c29
let late = c30 + c31 + c32 + c33 + c34 + c35 + c36 + c37 + c38 + c39
let x2_cm_mv = 1e3*(early + late)/20
let x1_cm_mv = 1e3*x1c
echo "x2_cm_mv = $&x2_cm_mv"
echo "x1_cm_mv = $&x1_cm_mv"
.endc
.end
