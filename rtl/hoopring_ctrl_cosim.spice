* hoopring controller, co-simulated
.subckt ctrl_cosim clk rst_n dwa_en d3 d2 d1 d0 p1 p2 p3 irst_req
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ dout3 dout2 dout1 dout0 dv vddd vssd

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

* Register outputs
* These edges stand for the flip-flops' own, and the port buffers below set the drive.
.model ctrl_register dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.1n t_fall=0.1n)
aregister [p1_d p2_d p3_d irst_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d
+ dout3_d dout2_d dout1_d dout0_d dv_d]
+ [p1_q p2_q p3_q irst_req_q
+ sel0_q sel1_q sel2_q sel3_q sel4_q sel5_q sel6_q sel7_q
+ sel8_q sel9_q sel10_q sel11_q sel12_q sel13_q sel14_q
+ dout3_q dout2_q dout1_q dout0_q dv_q] ctrl_register

* Port buffers
* The kit's sky130_fd_sc_hd__buf_4 at transistor level, the cell that the stock flow places
* on every output port, so the core sees that cell's edge and source resistance.
xbuf_p1 p1_q vssd vssd vddd vddd p1 sky130_fd_sc_hd__buf_4
xbuf_p2 p2_q vssd vssd vddd vddd p2 sky130_fd_sc_hd__buf_4
xbuf_p3 p3_q vssd vssd vddd vddd p3 sky130_fd_sc_hd__buf_4
xbuf_irst_req irst_req_q vssd vssd vddd vddd irst_req sky130_fd_sc_hd__buf_4
xbuf_sel0 sel0_q vssd vssd vddd vddd sel0 sky130_fd_sc_hd__buf_4
xbuf_sel1 sel1_q vssd vssd vddd vddd sel1 sky130_fd_sc_hd__buf_4
xbuf_sel2 sel2_q vssd vssd vddd vddd sel2 sky130_fd_sc_hd__buf_4
xbuf_sel3 sel3_q vssd vssd vddd vddd sel3 sky130_fd_sc_hd__buf_4
xbuf_sel4 sel4_q vssd vssd vddd vddd sel4 sky130_fd_sc_hd__buf_4
xbuf_sel5 sel5_q vssd vssd vddd vddd sel5 sky130_fd_sc_hd__buf_4
xbuf_sel6 sel6_q vssd vssd vddd vddd sel6 sky130_fd_sc_hd__buf_4
xbuf_sel7 sel7_q vssd vssd vddd vddd sel7 sky130_fd_sc_hd__buf_4
xbuf_sel8 sel8_q vssd vssd vddd vddd sel8 sky130_fd_sc_hd__buf_4
xbuf_sel9 sel9_q vssd vssd vddd vddd sel9 sky130_fd_sc_hd__buf_4
xbuf_sel10 sel10_q vssd vssd vddd vddd sel10 sky130_fd_sc_hd__buf_4
xbuf_sel11 sel11_q vssd vssd vddd vddd sel11 sky130_fd_sc_hd__buf_4
xbuf_sel12 sel12_q vssd vssd vddd vddd sel12 sky130_fd_sc_hd__buf_4
xbuf_sel13 sel13_q vssd vssd vddd vddd sel13 sky130_fd_sc_hd__buf_4
xbuf_sel14 sel14_q vssd vssd vddd vddd sel14 sky130_fd_sc_hd__buf_4
xbuf_dout3 dout3_q vssd vssd vddd vddd dout3 sky130_fd_sc_hd__buf_4
xbuf_dout2 dout2_q vssd vssd vddd vddd dout2 sky130_fd_sc_hd__buf_4
xbuf_dout1 dout1_q vssd vssd vddd vddd dout1 sky130_fd_sc_hd__buf_4
xbuf_dout0 dout0_q vssd vssd vddd vddd dout0 sky130_fd_sc_hd__buf_4
xbuf_dv dv_q vssd vssd vddd vddd dv sky130_fd_sc_hd__buf_4
.ends ctrl_cosim
