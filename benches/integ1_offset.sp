* First integrator offset after auto-zero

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

* input held at vcm
vinp0 ninp 0 0.9
vinn0 ninn 0 0.9
rinp ninp vinp 100
rinn ninn vinn 100

* code 8, 7, 8, so x1 steps by -53, +53, -53 mV
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(0 {vdd} 340n {vdd} 340.3n 0 440n 0 440.3n {vdd})
rselhi nselhi selhi 100
rsel7 nsel7 sel7 100
rsello 0 sello 100

xdut vinp vinn vrefp vrefn vcm x1p x1n ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b
+ selhi selhi selhi selhi selhi selhi selhi sel7 sello sello sello sello sello sello sello vdda 0 integ1

* next stages, integ2 and the x1 part of the SAR array
* The loads run from their own supply, so vsup carries integ1 alone.
xint2 x1p x1n x2p x2n vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vddl 0 integ2
* SAR x1 load, p side: capacitive estimate, 30 units of 20 fF switched on phase 1
xsnp x1p ph1 sbp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp x1p ph1_b sbp vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrnp vcm ph2 sbp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpp vcm ph2_b sbp vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xscp0 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp1 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp2 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp3 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp4 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp5 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp6 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp7 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp8 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp9 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp10 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp11 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp12 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp13 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp14 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp15 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp16 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp17 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp18 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp19 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp20 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp21 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp22 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp23 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp24 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp25 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp26 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp27 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp28 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscp29 sbp vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* SAR x1 load, n side: capacitive estimate, 30 units of 20 fF switched on phase 1
xsnn x1n ph1 sbn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn x1n ph1_b sbn vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrnn vcm ph2 sbn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpn vcm ph2_b sbn vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xscn0 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn1 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn2 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn3 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn4 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn5 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn6 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn7 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn8 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn9 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn10 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn11 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn12 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn13 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn14 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn15 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn16 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn17 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn18 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn19 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn20 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn21 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn22 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn23 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn24 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn25 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn26 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn27 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn28 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xscn29 sbn vcm sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* wire load estimate, x1 routing to integ2 and the SAR
cwxp x1p 0 30f
cwxn x1n 0 30f

.control
set num_threads=1
save v(xdut.sp) v(xdut.sn)
tran 0.5n 500n
let ds = v(xdut.sp) - v(xdut.sn)

* sample the summing nodes at the ends of two opposite steps
meas tran ds_up find ds at=398.9n
meas tran ds_down find ds at=498.9n

* average out the settling residue, which follows the step sign
let offset_mv = 500 * (ds_up + ds_down)
let residue_mv = 500 * (ds_up - ds_down)
echo "offset_mv = $&offset_mv"
echo "residue_mv = $&residue_mv"
.endc
.end
