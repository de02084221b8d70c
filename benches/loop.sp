* hoopring loop, DC input

.include cells/hoopring_core.spice
.include rtl/hoopring_ctrl_cosim.spice

.param vin_fs=0.4

* supplies through 1 ohm
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1

* bench reference through 50 ohm
vvrefp vrefp_src 0 1.3
rvrefp vrefp_src vrefp 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vvrefn vrefn_src 0 0.5
rvrefn vrefn_src vrefn 50

* DC input through 100 ohm
vvinp vinp_src 0 {0.9 + 0.4*vin_fs}
rvinp vinp_src vinp 100
vvinn vinn_src 0 {0.9 - 0.4*vin_fs}
rvinn vinn_src vinn 100

* 50 MHz clock through 50 ohm, 0.5 ns edges
vclk clk_src 0 pulse(0 {vddd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_src clk 50

* reset released at 0.5 us, after the ring amplifiers have auto-zeroed
vrst rst_src 0 pwl(0 0 0.5u 0 0.5005u {vddd})
rrst rst_src rst_n 1k
vdwa dwa_src 0 {vddd}
rdwa dwa_src dwa_en 1k

* controller, co-simulated
xctrl clk rst_n dwa_en d3 d2 d1 d0 p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv vddd 0 ctrl_cosim

* analog core
xcore vinp vinn vrefp vrefn vcm p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ d3 d2 d1 d0 rdy vddd vdda 0 hoopring_core

* output loads
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cdv dv 0 10f

* KLU and device bypass cut a run by a third (1288 s against 1879 s at tt on one 2.0 GHz core).
* Both runs had no unfinished search and no code off u + 2 x1 + x2 away from a threshold; the
* trajectories differ, as any change of rounding moves a chaotic loop. The XSPICE devices hold
* trtol at 1, which the SAR search needs.
.option klu bypass=1

.control
set num_threads=1
save v(dv) v(dout3) v(dout2) v(dout1) v(dout0) v(p1) v(p3) v(rdy) v(vinp) v(vinn)
+ v(vdda_src) v(vddd_src) v(vrefp_src) v(vrefn_src) v(vcm_src)
+ i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)
+ v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
tran 5n 10.25u 0

* mean power over the last 64 cycles
let analog_power = -(v(vdda_src)*i(vvdda) + v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm))
let digital_power = -v(vddd_src)*i(vvddd)
meas tran analog_w avg analog_power from=3.75u to=10.15u
meas tran digital_w avg digital_power from=3.75u to=10.15u
let power_mw = analog_w*1e3
let vddd_power_mw = digital_w*1e3
echo "power_mw = $&power_mw"
echo "vddd_power_mw = $&vddd_power_mw"

* waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(dv) v(dout3) v(dout2) v(dout1) v(dout0) v(p1) v(p3) v(rdy)
+ v(vinp) v(vinn) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.endc

.end
