* hoopring controller, co-simulated
.subckt ctrl_cosim clk rst_n dwa_en d3 d2 d1 d0 p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv

* Input receivers
* One threshold at mid-supply, so that no input reaches the controller as unknown
.model ctrl_receiver adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay=0.1n fall_delay=0.1n)
areceive [clk rst_n dwa_en d3 d2 d1 d0]
+ [clk_d rst_n_d dwa_en_d d3_d d2_d d1_d d0_d] ctrl_receiver

* Controller
.model ctrl_logic d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/rtl/hoopring_ctrl_cosim.vvp"]
actrl [clk_d rst_n_d dwa_en_d d3_d d2_d d1_d d0_d]
+ [p1_d p2_d p3_d irst_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d
+ dout3_d dout2_d dout1_d dout0_d dv_d] ctrl_logic

* Output drivers
.model ctrl_driver dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.1n t_fall=0.1n)
adrive [p1_d p2_d p3_d irst_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d
+ dout3_d dout2_d dout1_d dout0_d dv_d]
+ [p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv] ctrl_driver
.ends ctrl_cosim
