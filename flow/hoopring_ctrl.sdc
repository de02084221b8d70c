# hoopring controller constraints

# Bench clock
create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Both corners carry a 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SAR code
# The SAR is given 25 ns from phase 2 rising (row sar_done), and phase 2 rises 9.13 ns after
# the p2 request at ss_cold, -40 C (clkgen bench), so the code may settle 14.13 ns after the
# edge before the capture edge. It changes no earlier than phase 1 starts, 2.17 ns after an
# edge at ff_hot, -40 C.
set_input_delay -max 14.13 -clock clk [get_ports {sar_d[*]}]
set_input_delay -min 2.0 -clock clk [get_ports {sar_d[*]}]
set_input_transition 0.2 [get_ports {sar_d[*]}]

# DWA enable
# dwa_en is a static setting through 1 kohm and is given half a period.
set_input_delay -max 10 -clock clk [get_ports dwa_en]
set_input_delay -min 0 -clock clk [get_ports dwa_en]
set_input_transition 0.5 [get_ports dwa_en]

# Reset input
# rst_n arrives through 1 kohm with no relation to the clock and meets a two-stage
# synchroniser, so it is bounded to one period with no hold check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_input_transition 0.5 [get_ports rst_n]

# Loads
# A sel line drives one unit's reference-switch driver (3.8 um of gate) and a wire across
# the array. The phase requests each drive one receiver of the phase generator.
set_load 0.020 [get_ports {sel[*]}]
set_load 0.010 [get_ports {p1 p2 p3 irst}]
set_load 0.010 [get_ports {dout[*] dv}]

# DAC selection against phase 3
# sel and p3 launch at the same edge. At ff_hot, -40 C, the phase generator turns the p3
# request into phase 3 starting on 2.03 ns after the request crosses VDDD/2 (clkgen bench,
# its fastest case). A margin of 0.3 ns covers the wire to the DAC drivers and the rest of
# each sel edge past its midpoint, which leaves 1.73 ns from a register's clock pin to every
# sel port. The clock tree is shared with p3, so its latency is left out, while the p3
# request's own clock-to-output delay is not credited.
set_output_delay -max 0 -clock clk [get_ports {sel[*]}]
set_output_delay -min 0 -clock clk [get_ports {sel[*]}]
set_max_delay 1.73 -ignore_clock_latency -to [get_ports {sel[*]}]

# Phase requests and outputs
set other_outputs [get_ports {p1 p2 p3 irst dout[*] dv}]
set_output_delay -max 10 -clock clk $other_outputs
set_output_delay -min 0 -clock clk $other_outputs
