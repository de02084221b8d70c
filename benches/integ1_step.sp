* First integrator step response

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

* input, x1 goes -100, +100, -100, +100 mV, then steps of 10 to 215 mV centred on vcm
vinp0 ninp 0 pwl(
+ 0 0.9 140n 0.9 140.3n 0.876667 240n 0.876667 240.3n 0.973333 340n 0.973333
+ 340.3n 0.826667 440n 0.826667 440.3n 0.973333 540n 0.973333 540.3n 0.874167 640n 0.874167
+ 640.3n 0.878333 740n 0.878333 740.3n 0.921667 840n 0.921667 840.3n 0.922917 940n 0.922917
+ 940.3n 0.885833 1040n 0.885833 1040.3n 0.914167 1140n 0.914167 1140.3n 0.920417
+ 1240n 0.920417 1240.3n 0.898333 1340n 0.898333 1340.3n 0.901667 1440n 0.901667
+ 1440.3n 0.914167 1540n 0.914167 1540.3n 0.923333 1640n 0.923333 1640.3n 0.876667
+ 1740n 0.876667 1740.3n 0.914167 1840n 0.914167 1840.3n 0.948333 1940n 0.948333
+ 1940.3n 0.851667 2040n 0.851667 2040.3n 0.910417 2140n 0.910417 2140.3n 0.980833
+ 2240n 0.980833 2240.3n 0.819167)
vinn0 ninn 0 pwl(
+ 0 0.9 140n 0.9 140.3n 0.923333 240n 0.923333 240.3n 0.826667 340n 0.826667
+ 340.3n 0.973333 440n 0.973333 440.3n 0.826667 540n 0.826667 540.3n 0.925833 640n 0.925833
+ 640.3n 0.921667 740n 0.921667 740.3n 0.878333 840n 0.878333 840.3n 0.877083 940n 0.877083
+ 940.3n 0.914167 1040n 0.914167 1040.3n 0.885833 1140n 0.885833 1140.3n 0.879583
+ 1240n 0.879583 1240.3n 0.901667 1340n 0.901667 1340.3n 0.898333 1440n 0.898333
+ 1440.3n 0.885833 1540n 0.885833 1540.3n 0.876667 1640n 0.876667 1640.3n 0.923333
+ 1740n 0.923333 1740.3n 0.885833 1840n 0.885833 1840.3n 0.851667 1940n 0.851667
+ 1940.3n 0.948333 2040n 0.948333 2040.3n 0.889583 2140n 0.889583 2140.3n 0.819167
+ 2240n 0.819167 2240.3n 0.980833)
rinp ninp vinp 100
rinn ninn vinn 100

* code 7 or 8, only sel7 moves
vsel_hi nselhi 0 {vdd}
vsel7 nsel7 0 pwl(
+ 0 0 240n 0 240.3n {vdd} 340n {vdd} 340.3n 0 440n 0 440.3n {vdd} 540n {vdd} 540.3n 0
+ 640n 0 640.3n {vdd} 740n {vdd} 740.3n 0 840n 0 840.3n {vdd} 940n {vdd} 940.3n {vdd}
+ 1040n {vdd} 1040.3n 0 1140n 0 1140.3n {vdd} 1240n {vdd} 1240.3n {vdd} 1340n {vdd}
+ 1340.3n 0 1440n 0 1440.3n {vdd} 1540n {vdd} 1540.3n {vdd} 1640n {vdd} 1640.3n 0 1740n 0
+ 1740.3n {vdd} 1840n {vdd} 1840.3n {vdd} 1940n {vdd} 1940.3n 0 2040n 0 2040.3n {vdd}
+ 2140n {vdd} 2140.3n {vdd} 2240n {vdd} 2240.3n 0 2340n 0 2340.3n {vdd})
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
save v(x1p) v(x1n) v(vsup) i(vsup)
tran 0.5n 2400n
let dx = v(x1p) - v(x1n)
meas tran x2 find dx at=298.9n
meas tran x3 find dx at=398.9n
meas tran x4 find dx at=498.9n
meas tran x5 find dx at=598.9n
meas tran x6 find dx at=698.9n
meas tran x7 find dx at=798.9n
meas tran x8 find dx at=898.9n
meas tran x9 find dx at=998.9n
meas tran x10 find dx at=1098.9n
meas tran x11 find dx at=1198.9n
meas tran x12 find dx at=1298.9n
meas tran x13 find dx at=1398.9n
meas tran x14 find dx at=1498.9n
meas tran x15 find dx at=1598.9n
meas tran x16 find dx at=1698.9n
meas tran x17 find dx at=1798.9n
meas tran x18 find dx at=1898.9n
meas tran x19 find dx at=1998.9n
meas tran x20 find dx at=2098.9n
meas tran x21 find dx at=2198.9n
meas tran x22 find dx at=2298.9n
meas tran x23 find dx at=2398.9n
let r_p200a = 1000*(x3 - x2 - (0.2))
let r_m200a = 1000*(x4 - x3 - (-0.2))
let r_p200b = 1000*(x5 - x4 - (0.2))
let r_p010 = 1000*(x7 - x6 - (0.01))
let r_m010 = 1000*(x8 - x7 - (-0.01))
let r_p025 = 1000*(x10 - x9 - (0.025))
let r_m025 = 1000*(x11 - x10 - (-0.025))
let r_p050 = 1000*(x13 - x12 - (0.05))
let r_m050 = 1000*(x14 - x13 - (-0.05))
let r_p100 = 1000*(x16 - x15 - (0.1))
let r_m100 = 1000*(x17 - x16 - (-0.1))
let r_p150 = 1000*(x19 - x18 - (0.15))
let r_m150 = 1000*(x20 - x19 - (-0.15))
let r_p215 = 1000*(x22 - x21 - (0.215))
let r_m215 = 1000*(x23 - x22 - (-0.215))
let err = max(abs(r_p200a), abs(r_m200a))
let err = max(err, abs(r_p200b))
echo "err_mv = $&err"
echo "res_p010_mv = $&r_p010"
echo "res_m010_mv = $&r_m010"
echo "res_p025_mv = $&r_p025"
echo "res_m025_mv = $&r_m025"
echo "res_p050_mv = $&r_p050"
echo "res_m050_mv = $&r_m050"
echo "res_p100_mv = $&r_p100"
echo "res_m100_mv = $&r_m100"
echo "res_p150_mv = $&r_p150"
echo "res_m150_mv = $&r_m150"
echo "res_p215_mv = $&r_p215"
echo "res_m215_mv = $&r_m215"
echo "res_p200_mv = $&r_p200a"
echo "res_m200_mv = $&r_m200a"

* report integ1 power over two whole periods
* It is the ring amplifier with its CMFB, plus about 10 uW of DAC unit drivers.
let psup = -v(vsup) * i(vsup)
meas tran ra_power avg psup from=300n to=500n
let ra_power_uw = 1e6 * ra_power
echo "ra_power_uw = $&ra_power_uw"
.endc
.end
