* Ring amplifier start-up from a supply ramp

.include cells/integ1.spice
.include cells/integ2.spice
.include cells/clkgen.spice

* Both copies are held in phase 2 with the integrators reset, as RST_N low holds them.
* The settled copy starts from the operating point at full supply and gives the values
* that the ramped copy must reach, so an amplifier latched dead by the ramp cannot pass.

* ramped copy
vdd1r vdd1r_src 0 pwl(0 0 10u {vdd})
rdd1r vdd1r_src vdd1r 1
vdd2r vdd2r_src 0 pwl(0 0 10u {vdd})
rdd2r vdd2r_src vdd2r 1
vddcr vddcr_src 0 pwl(0 0 10u {vdd})
rddcr vddcr_src vddcr 1
vrefpr vrefpr_src 0 pwl(0 0 10u 1.3)
rrefpr vrefpr_src vrefpr 50
vcmr vcmr_src 0 pwl(0 0 10u 0.9)
rcmr vcmr_src vcmr 50
vrefnr vrefnr_src 0 pwl(0 0 10u 0.5)
rrefnr vrefnr_src vrefnr 50
rinpr vcmr_src vinpr 100
rinnr vcmr_src vinnr 100
rp1r 0 p1r 1k
rp2r vddcr_src p2r 1k
rp3r 0 p3r 1k
rirstr vddcr_src irst_reqr 1k
xclkr p1r p2r p3r irst_reqr ph1r ph1_br ph1er ph1e_br ph2r ph2_br ph3r ph3_br
+ irstr irst_br vddcr vddcr 0 clkgen
xint1r vinpr vinnr vrefpr vrefnr vcmr x1pr x1nr ph1r ph1_br ph1er ph1e_br
+ ph2r ph2_br ph3r ph3_br irstr irst_br
+ sel0r sel1r sel2r sel3r sel4r sel5r sel6r sel7r sel8r sel9r sel10r sel11r sel12r sel13r sel14r vdd1r 0 integ1
xint2r x1pr x1nr x2pr x2nr vcmr ph1r ph1_br ph1er ph1e_br
+ ph2r ph2_br ph3r ph3_br irstr irst_br vdd2r 0 integ2
rsel0r 0 sel0r 1k
rsel1r 0 sel1r 1k
rsel2r 0 sel2r 1k
rsel3r 0 sel3r 1k
rsel4r 0 sel4r 1k
rsel5r 0 sel5r 1k
rsel6r 0 sel6r 1k
rsel7r 0 sel7r 1k
rsel8r 0 sel8r 1k
rsel9r 0 sel9r 1k
rsel10r 0 sel10r 1k
rsel11r 0 sel11r 1k
rsel12r 0 sel12r 1k
rsel13r 0 sel13r 1k
rsel14r 0 sel14r 1k

* settled copy
vdd1s vdd1s_src 0 {vdd}
rdd1s vdd1s_src vdd1s 1
vdd2s vdd2s_src 0 {vdd}
rdd2s vdd2s_src vdd2s 1
vddcs vddcs_src 0 {vdd}
rddcs vddcs_src vddcs 1
vrefps vrefps_src 0 1.3
rrefps vrefps_src vrefps 50
vcms vcms_src 0 0.9
rcms vcms_src vcms 50
vrefns vrefns_src 0 0.5
rrefns vrefns_src vrefns 50
rinps vcms_src vinps 100
rinns vcms_src vinns 100
rp1s 0 p1s 1k
rp2s vddcs_src p2s 1k
rp3s 0 p3s 1k
rirsts vddcs_src irst_reqs 1k
xclks p1s p2s p3s irst_reqs ph1s ph1_bs ph1es ph1e_bs ph2s ph2_bs ph3s ph3_bs
+ irsts irst_bs vddcs vddcs 0 clkgen
xint1s vinps vinns vrefps vrefns vcms x1ps x1ns ph1s ph1_bs ph1es ph1e_bs
+ ph2s ph2_bs ph3s ph3_bs irsts irst_bs
+ sel0s sel1s sel2s sel3s sel4s sel5s sel6s sel7s sel8s sel9s sel10s sel11s sel12s sel13s sel14s vdd1s 0 integ1
xint2s x1ps x1ns x2ps x2ns vcms ph1s ph1_bs ph1es ph1e_bs
+ ph2s ph2_bs ph3s ph3_bs irsts irst_bs vdd2s 0 integ2
rsel0s 0 sel0s 1k
rsel1s 0 sel1s 1k
rsel2s 0 sel2s 1k
rsel3s 0 sel3s 1k
rsel4s 0 sel4s 1k
rsel5s 0 sel5s 1k
rsel6s 0 sel6s 1k
rsel7s 0 sel7s 1k
rsel8s 0 sel8s 1k
rsel9s 0 sel9s 1k
rsel10s 0 sel10s 1k
rsel11s 0 sel11s 1k
rsel12s 0 sel12s 1k
rsel13s 0 sel13s 1k
rsel14s 0 sel14s 1k

.control
set num_threads=1
save v(xint1r.xra.ap) v(xint1r.xra.an) v(xint2r.xra.ap) v(xint2r.xra.an) i(vdd1r) i(vdd2r) v(xint1s.xra.ap) v(xint1s.xra.an) v(xint2s.xra.ap) v(xint2s.xra.an) i(vdd1s) i(vdd2s)
tran 5n 17u 0
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xint1r.xra.ap) v(xint1r.xra.an) v(xint2r.xra.ap) v(xint2r.xra.an) i(vdd1r) i(vdd2r) v(xint1s.xra.ap) v(xint1s.xra.an) v(xint2s.xra.ap) v(xint2s.xra.an) i(vdd1s) i(vdd2s)
.endc

.end
