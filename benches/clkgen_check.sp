* Phase generator with the co-simulated controller
.include ../cells/clkgen.spice
.include ../rtl/hoopring_ctrl_cosim.spice

* Supplies
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1
vground vssa 0 0

* Clock, reset and DWA enable
vclock clock_source 0 pulse(0 {vddd} 5n 0.5n 0.5n 9.5n 20n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 200n 0 200.5n {vddd})
rreset reset_source rst_n 1k
vdwa dwa_source 0 pwl(0 0 570n 0 570.5n {vddd})
rdwa dwa_source dwa_en 1k

* SAR codes 9 15 0 11 7 15 4 13 0 8 6 14, one a sample, changed in slot 1
vcode3 code3_source 0 pwl(0 {vddd} 470n {vddd} 470.5n 0 570n 0 570.5n {vddd} 670n {vddd}
+ 670.5n 0 770n 0 770.5n {vddd} 870n {vddd} 870.5n 0 970n 0 970.5n {vddd} 1070n {vddd}
+ 1070.5n 0 1170n 0 1170.5n {vddd} 1270n {vddd} 1270.5n 0 1370n 0 1370.5n {vddd})
vcode2 code2_source 0 pwl(0 0 370n 0 370.5n {vddd} 470n {vddd} 470.5n 0 670n 0 670.5n
+ {vddd} 1070n {vddd} 1070.5n 0 1270n 0 1270.5n {vddd})
vcode1 code1_source 0 pwl(0 0 370n 0 370.5n {vddd} 470n {vddd} 470.5n 0 570n 0 570.5n
+ {vddd} 870n {vddd} 870.5n 0 1270n 0 1270.5n {vddd})
vcode0 code0_source 0 pwl(0 {vddd} 470n {vddd} 470.5n 0 570n 0 570.5n {vddd} 870n {vddd}
+ 870.5n 0 970n 0 970.5n {vddd} 1070n {vddd} 1070.5n 0)
rcode3 code3_source d3 1k
rcode2 code2_source d2 1k
rcode1 code1_source d1 1k
rcode0 code0_source d0 1k

* Controller
xctrl clk rst_n dwa_en d3 d2 d1 d0 p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv ctrl_cosim

* Request wires from the controller
* wire load estimate
cwire_p1 p1 vssa 10f
* wire load estimate
cwire_p2 p2 vssa 10f
* wire load estimate
cwire_p3 p3 vssa 10f
* wire load estimate
cwire_irst irst_req vssa 10f

* Phase generator
xdut p1 p2 p3 irst_req ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b irst irst_b vddd vdda vssa clkgen

* Switch loads, estimates of gate and wire
cload_ph1 ph1 vssa 400f
cload_ph1_b ph1_b vssa 400f
cload_ph1e ph1e vssa 400f
cload_ph1e_b ph1e_b vssa 400f
cload_ph3 ph3 vssa 400f
cload_ph3_b ph3_b vssa 400f
cload_ph2 ph2 vssa 250f
cload_ph2_b ph2_b vssa 250f
cload_irst irst vssa 150f
cload_irst_b irst_b vssa 150f

* DAC select loads in the first integrator, estimate
cload_sel0 sel0 vssa 20f
cload_sel1 sel1 vssa 20f
cload_sel2 sel2 vssa 20f
cload_sel3 sel3 vssa 20f
cload_sel4 sel4 vssa 20f
cload_sel5 sel5 vssa 20f
cload_sel6 sel6 vssa 20f
cload_sel7 sel7 vssa 20f
cload_sel8 sel8 vssa 20f
cload_sel9 sel9 vssa 20f
cload_sel10 sel10 vssa 20f
cload_sel11 sel11 vssa 20f
cload_sel12 sel12 vssa 20f
cload_sel13 sel13 vssa 20f
cload_sel14 sel14 vssa 20f

* Output pin loads
cload_dout3 dout3 vssa 10f
cload_dout2 dout2 vssa 10f
cload_dout1 dout1 vssa 10f
cload_dout0 dout0 vssa 10f
cload_dv dv vssa 10f

.control
set num_threads=1
save v(supply_a) v(supply_d) i(vsupply_a) i(vsupply_d) v(p1)
+ v(ph1) v(ph1_b) v(ph1e) v(ph1e_b) v(ph2) v(ph2_b) v(ph3) v(ph3_b) v(irst) v(irst_b)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(dv)
tran 20p 1465n 0 20p

* Thresholds
let analog_supply = vecmax(v(supply_a))
let logic_supply = vecmax(v(supply_d))
let low = 0.1*analog_supply
let high = 0.9*analog_supply
let half = 0.5*analog_supply
let logic_low = 0.1*logic_supply
let logic_high = 0.9*logic_supply
let logic_half = 0.5*logic_supply
let missed = 0

* First sample after reset
let first = -1
meas tran first when v(p1)=$&logic_half rise=1
if first < 0
  let missed = missed + 1
end

* Bench pattern
compose codes values 9 15 0 11 7 15 4 13 0 8 6 14
compose dwa values 0 0 0 1 1 1 1 1 1 1 1 1
let samples = length(codes)

* Gaps, widths and the early fall, sample by sample
let nonoverlap = 1
let early = 1
let width1 = 1
let width1e = 1
let width2 = 1
let width3 = 1
let rise_skew = 0
let sample = 0
while sample < samples
  let start = first + sample*100n - 2n

  * Phase 1 and 1e on, after phase 2 (reset) or phase 3
  let off_a = -1
  let off_b = -1
  if sample eq 0
    meas tran off_a when v(ph2)=$&low fall=1 td=$&start
    meas tran off_b when v(ph2_b)=$&high rise=1 td=$&start
  else
    meas tran off_a when v(ph3)=$&low fall=1 td=$&start
    meas tran off_b when v(ph3_b)=$&high rise=1 td=$&start
  end
  let on_a = -1
  let on_b = -1
  let on_c = -1
  let on_d = -1
  meas tran on_a when v(ph1)=$&low rise=1 td=$&start
  meas tran on_b when v(ph1_b)=$&high fall=1 td=$&start
  meas tran on_c when v(ph1e)=$&low rise=1 td=$&start
  meas tran on_d when v(ph1e_b)=$&high fall=1 td=$&start
  if off_a < 0 | off_b < 0 | on_a < 0 | on_b < 0 | on_c < 0 | on_d < 0
    let missed = missed + 1
  end
  let off = (off_a + off_b + abs(off_a - off_b))/2
  let on_ab = (on_a + on_b - abs(on_a - on_b))/2
  let on_cd = (on_c + on_d - abs(on_c - on_d))/2
  let on = (on_ab + on_cd - abs(on_ab - on_cd))/2
  let gap = on - off
  if gap < nonoverlap
    let nonoverlap = gap
  end

  * Phase 1e off ahead of phase 1
  let stop = start + 17n
  let off_a = -1
  let off_b = -1
  let late_a = -1
  let late_b = -1
  meas tran off_a when v(ph1e)=$&low fall=1 td=$&stop
  meas tran off_b when v(ph1e_b)=$&high rise=1 td=$&stop
  meas tran late_a when v(ph1)=$&high fall=1 td=$&stop
  meas tran late_b when v(ph1_b)=$&low rise=1 td=$&stop
  if off_a < 0 | off_b < 0 | late_a < 0 | late_b < 0
    let missed = missed + 1
  end
  let off = (off_a + off_b + abs(off_a - off_b))/2
  let late = (late_a + late_b - abs(late_a - late_b))/2
  if late - off < early
    let early = late - off
  end

  * Phase 2 on, after phase 1 and 1e
  let off_a = -1
  let off_b = -1
  let off_c = -1
  let off_d = -1
  let on_a = -1
  let on_b = -1
  meas tran off_a when v(ph1)=$&low fall=1 td=$&stop
  meas tran off_b when v(ph1_b)=$&high rise=1 td=$&stop
  meas tran off_c when v(ph1e)=$&low fall=1 td=$&stop
  meas tran off_d when v(ph1e_b)=$&high rise=1 td=$&stop
  meas tran on_a when v(ph2)=$&low rise=1 td=$&stop
  meas tran on_b when v(ph2_b)=$&high fall=1 td=$&stop
  if off_a < 0 | off_b < 0 | off_c < 0 | off_d < 0 | on_a < 0 | on_b < 0
    let missed = missed + 1
  end
  let off_ab = (off_a + off_b + abs(off_a - off_b))/2
  let off_cd = (off_c + off_d + abs(off_c - off_d))/2
  let off = (off_ab + off_cd + abs(off_ab - off_cd))/2
  let on = (on_a + on_b - abs(on_a - on_b))/2
  let gap = on - off
  if gap < nonoverlap
    let nonoverlap = gap
  end

  * Phase 3 on, after phase 2
  let swap = start + 60n
  let off_a = -1
  let off_b = -1
  let on_a = -1
  let on_b = -1
  meas tran off_a when v(ph2)=$&low fall=1 td=$&swap
  meas tran off_b when v(ph2_b)=$&high rise=1 td=$&swap
  meas tran on_a when v(ph3)=$&low rise=1 td=$&swap
  meas tran on_b when v(ph3_b)=$&high fall=1 td=$&swap
  if off_a < 0 | off_b < 0 | on_a < 0 | on_b < 0
    let missed = missed + 1
  end
  let off = (off_a + off_b + abs(off_a - off_b))/2
  let on = (on_a + on_b - abs(on_a - on_b))/2
  let gap = on - off
  if gap < nonoverlap
    let nonoverlap = gap
  end

  * Widths at half supply, the last sample's phase 3 excepted
  let rise1 = -1
  let fall1 = -1
  let rise1e = -1
  let fall1e = -1
  let rise2 = -1
  let fall2 = -1
  meas tran rise1 when v(ph1)=$&half rise=1 td=$&start
  meas tran fall1 when v(ph1)=$&half fall=1 td=$&start
  meas tran rise1e when v(ph1e)=$&half rise=1 td=$&start
  meas tran fall1e when v(ph1e)=$&half fall=1 td=$&start
  meas tran rise2 when v(ph2)=$&half rise=1 td=$&stop
  meas tran fall2 when v(ph2)=$&half fall=1 td=$&stop
  if rise1 < 0 | fall1 < 0 | rise1e < 0 | fall1e < 0 | rise2 < 0 | fall2 < 0
    let missed = missed + 1
  end
  if fall1 - rise1 < width1
    let width1 = fall1 - rise1
  end
  if fall1e - rise1e < width1e
    let width1e = fall1e - rise1e
  end
  if fall2 - rise2 < width2
    let width2 = fall2 - rise2
  end
  if abs(rise1e - rise1) > rise_skew
    let rise_skew = abs(rise1e - rise1)
  end
  if sample < samples - 1
    let rise3 = -1
    let fall3 = -1
    meas tran rise3 when v(ph3)=$&half rise=1 td=$&swap
    meas tran fall3 when v(ph3)=$&half fall=1 td=$&swap
    if rise3 < 0 | fall3 < 0
      let missed = missed + 1
    end
    if fall3 - rise3 < width3
      let width3 = fall3 - rise3
    end
  end

  let sample = sample + 1
end

* DAC selects against the DWA rule, read in slot 3
let sel_errors = 0
let dout_errors = 0
let pointer = 0
let sample = 0
while sample < samples
  let when_read = first + sample*100n + 75n
  let code = codes[sample]
  let unit = 0
  while unit < 15
    let level = -1
    meas tran level find v(sel$&unit) at=$&when_read
    if level < 0
      let missed = missed + 1
    end
    let expected = 0
    if dwa[sample] > 0
      if (unit - pointer + 15) % 15 < code
        let expected = 1
      end
    else
      if unit < code
        let expected = 1
      end
    end
    if expected > 0
      if level < logic_high
        let sel_errors = sel_errors + 1
      end
    else
      if level > logic_low
        let sel_errors = sel_errors + 1
      end
    end
    let unit = unit + 1
  end
  if dwa[sample] > 0
    let pointer = (pointer + code) % 15
  end

  * Output code and valid strobe
  let bit = 0
  while bit < 4
    let level = -1
    meas tran level find v(dout$&bit) at=$&when_read
    if level < 0
      let missed = missed + 1
    end
    let expected = floor(code / 2^bit) % 2
    if expected > 0
      if level < logic_high
        let dout_errors = dout_errors + 1
      end
    else
      if level > logic_low
        let dout_errors = dout_errors + 1
      end
    end
    let bit = bit + 1
  end
  let strobe_on = first + sample*100n + 70n
  let strobe_off = first + sample*100n + 90n
  let valid_on = -1
  let valid_off = -1
  meas tran valid_on find v(dv) at=$&strobe_on
  meas tran valid_off find v(dv) at=$&strobe_off
  if valid_on < 0 | valid_off < 0
    let missed = missed + 1
  end
  if valid_on < logic_high | valid_off > logic_low
    let dout_errors = dout_errors + 1
  end
  let sample = sample + 1
end

* Supply power over the last ten samples
let from_time = first + 200n
let to_time = first + 1200n
meas tran analog_current avg i(vsupply_a) from=$&from_time to=$&to_time
meas tran logic_current avg i(vsupply_d) from=$&from_time to=$&to_time
let power = -analog_current*analog_supply*1e6
let logic_power = -logic_current*logic_supply*1e6

* Figures
let first_ns = first*1e9
let nonoverlap_ns = nonoverlap*1e9
let early_ns = early*1e9
let ph1_width_ns = width1*1e9
let ph1e_width_ns = width1e*1e9
let ph2_width_ns = width2*1e9
let ph3_width_ns = width3*1e9
let rise_skew_ns = rise_skew*1e9
echo first_sample_ns = $&first_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo early_ns = $&early_ns
echo ph1_width_ns = $&ph1_width_ns
echo ph1e_width_ns = $&ph1e_width_ns
echo ph2_width_ns = $&ph2_width_ns
echo ph3_width_ns = $&ph3_width_ns
echo ph1e_rise_skew_ns = $&rise_skew_ns
echo sel_errors = $&sel_errors
echo dout_errors = $&dout_errors
echo power_uw = $&power
echo vddd_power_uw = $&logic_power
echo missed_measures = $&missed
.endc
.end
