* Phase generator non-overlap in the core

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

* reset released at 150 ns
* The ring amplifiers have not settled by then, which moves no clock edge.
vrst rst_src 0 pwl(0 0 150n 0 150.5n {vddd})
rrst rst_src rst_n 1k
vdwa dwa_src 0 {vddd}
rdwa dwa_src dwa_en 1k

* controller, co-simulated as in the loop
xctrl clk rst_n dwa_en d3 d2 d1 d0 p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv vddd 0 ctrl_cosim

* analog core, so that every phase line carries the switches and wires of the blocks
xcore vinp vinn vrefp vrefn vcm p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ d3 d2 d1 d0 rdy vddd vdda 0 hoopring_core

* output loads
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cdv dv 0 10f

.option klu bypass=1

.control
set num_threads=1
save v(p1) v(vdda) v(vddd)
+ v(xcore.ph1) v(xcore.ph1_b) v(xcore.ph1e) v(xcore.ph1e_b)
+ v(xcore.ph2) v(xcore.ph2_b) v(xcore.ph3) v(xcore.ph3_b)
tran 1n 520n

* thresholds on the analog supply, which drives the phase lines
meas tran supply avg v(vdda) from=300n to=500n
let low = 0.1*supply
let high = 0.9*supply
let logic_half = 0.5*vecmax(v(vddd))

* first sample after reset
meas tran first when v(p1)=$&logic_half rise=1 td=150n

* gaps and the early fall, sample by sample
* A phase is on from the first of its line leaving 10 % and its complement leaving 90 %, and
* off when both have passed the other way.
let gap_reset = 1
let gap_31 = 1
let gap_12 = 1
let gap_23 = 1
let lead = 1
let sample = 0
while sample < 3
  let start = first + sample*100n - 2n
  let stop = start + 17n
  let swap = start + 58n

  * phase 1 and 1e on, after phase 2 (reset) or phase 3
  if sample eq 0
    meas tran off_a when v(xcore.ph2)=$&low fall=1 td=$&start
    meas tran off_b when v(xcore.ph2_b)=$&high rise=1 td=$&start
  else
    meas tran off_a when v(xcore.ph3)=$&low fall=1 td=$&start
    meas tran off_b when v(xcore.ph3_b)=$&high rise=1 td=$&start
  end
  meas tran on_a when v(xcore.ph1)=$&low rise=1 td=$&start
  meas tran on_b when v(xcore.ph1_b)=$&high fall=1 td=$&start
  meas tran on_c when v(xcore.ph1e)=$&low rise=1 td=$&start
  meas tran on_d when v(xcore.ph1e_b)=$&high fall=1 td=$&start
  let off = (off_a + off_b + abs(off_a - off_b))/2
  let on_ab = (on_a + on_b - abs(on_a - on_b))/2
  let on_cd = (on_c + on_d - abs(on_c - on_d))/2
  let gap = (on_ab + on_cd - abs(on_ab - on_cd))/2 - off
  if sample eq 0
    let gap_reset = gap
  else
    let gap_31 = (gap_31 + gap - abs(gap_31 - gap))/2
  end

  * phase 1e off ahead of phase 1
  meas tran early_a when v(xcore.ph1e)=$&low fall=1 td=$&stop
  meas tran early_b when v(xcore.ph1e_b)=$&high rise=1 td=$&stop
  meas tran late_a when v(xcore.ph1)=$&high fall=1 td=$&stop
  meas tran late_b when v(xcore.ph1_b)=$&low rise=1 td=$&stop
  let early = (early_a + early_b + abs(early_a - early_b))/2
  let late = (late_a + late_b - abs(late_a - late_b))/2
  let lead = (lead + late - early - abs(lead - late + early))/2

  * phase 2 on, after phase 1 and 1e
  meas tran off_a when v(xcore.ph1)=$&low fall=1 td=$&stop
  meas tran off_b when v(xcore.ph1_b)=$&high rise=1 td=$&stop
  meas tran on_a when v(xcore.ph2)=$&low rise=1 td=$&stop
  meas tran on_b when v(xcore.ph2_b)=$&high fall=1 td=$&stop
  let off_ab = (off_a + off_b + abs(off_a - off_b))/2
  let off = (off_ab + early + abs(off_ab - early))/2
  let gap = (on_a + on_b - abs(on_a - on_b))/2 - off
  let gap_12 = (gap_12 + gap - abs(gap_12 - gap))/2

  * phase 3 on, after phase 2
  meas tran off_a when v(xcore.ph2)=$&low fall=1 td=$&swap
  meas tran off_b when v(xcore.ph2_b)=$&high rise=1 td=$&swap
  meas tran on_a when v(xcore.ph3)=$&low rise=1 td=$&swap
  meas tran on_b when v(xcore.ph3_b)=$&high fall=1 td=$&swap
  let gap = (on_a + on_b - abs(on_a - on_b))/2 - (off_a + off_b + abs(off_a - off_b))/2
  let gap_23 = (gap_23 + gap - abs(gap_23 - gap))/2

  let sample = sample + 1
end

* figures
let gap_reset_ns = gap_reset*1e9
let gap_31_ns = gap_31*1e9
let gap_12_ns = gap_12*1e9
let gap_23_ns = gap_23*1e9
let lead_ns = lead*1e9
echo "gap_reset_ns = $&gap_reset_ns"
echo "gap_31_ns = $&gap_31_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_23_ns = $&gap_23_ns"
echo "lead_ns = $&lead_ns"
.endc

.end
