* SAR quantizer

.subckt sar_comp inp inn clk clk_b outp outn vdda vssa
* preamplifier
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.25 um2 input pair keeps the offset sigma near 4 mV
xin1 dn inp tail vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2 dp inn tail vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpre1 dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
xtail2 t2 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 outp outn t2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1 outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 outn outp t2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the preamplifier outputs hold both latch outputs low in reset
xrs1 outp dn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 outn dp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sar_comp

.subckt sar_hold x q rst_b vdda vssa
xrst x rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp q x vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqn q x vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long keeper, overpowered by the set stack and the reset device
xkp x q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn x q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sar_hold

.subckt sar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b d3 d2 d1 d0 rdy vdda vssa

* unit array, 20.5 fF units, 15 u : 30 x1 : 15 x2 per side
* x1 holds the groups of 8, 4 and 2 units that set the thresholds
xmp1 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp2 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp3 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp4 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp5 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp6 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp7 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp8 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp9 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp10 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp11 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp12 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp13 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp14 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp15 topp bup sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmp16 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp17 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp18 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp19 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp20 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp21 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp22 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp23 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp24 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp25 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp26 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp27 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp28 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp29 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp30 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp31 topp b1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmp32 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp33 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp34 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp35 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp36 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp37 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp38 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp39 topp g8p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmp40 topp g4p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp41 topp g4p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp42 topp g4p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp43 topp g4p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmp44 topp g2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp45 topp g2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmp46 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp47 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp48 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp49 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp50 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp51 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp52 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp53 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp54 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp55 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp56 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp57 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp58 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp59 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmp60 topp b2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn1 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn2 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn3 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn4 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn5 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn6 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn7 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn8 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn9 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn10 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn11 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn12 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn13 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn14 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn15 topn bun sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn16 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn17 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn18 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn19 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn20 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn21 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn22 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn23 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn24 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn25 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn26 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn27 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn28 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn29 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn30 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn31 topn b1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn32 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn33 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn34 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn35 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn36 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn37 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn38 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn39 topn g8n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn40 topn g4n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn41 topn g4n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn42 topn g4n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn43 topn g4n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn44 topn g2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn45 topn g2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

xmn46 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn47 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn48 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn49 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn50 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn51 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn52 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn53 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn54 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn55 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn56 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn57 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn58 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn59 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmn60 topn b2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* top plates to vcm on ph1e
* LVT, 1.2 kohm at ss_cold against 1.2 pF
xtopp topp ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtopn topn ph1e_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sampling switches, p side
* LVT gates sized 0.5 um a unit: 20 kohm um worst at ss_cold
xspun bup ph1 vinp vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xspup bup ph1_b vinp vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsp1n b1p ph1 x1p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp1p b1p ph1_b x1p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp8n g8p ph1 x1p vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp8p g8p ph1_b x1p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp4n g4p ph1 x1p vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4p g4p ph1_b x1p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2n g2p ph1 x1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2p g2p ph1_b x1p vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5n b2p ph1 x2p vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsp5p b2p ph1_b x2p vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58

* sampling switches, n side
xsnun bun ph1 vinn vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsnup bun ph1_b vinn vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsn1n b1n ph1 x1n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1p b1n ph1_b x1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn8n g8n ph1 x1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn8p g8n ph1_b x1n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4n g4n ph1 x1n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn4p g4n ph1_b x1n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2n g2n ph1 x1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2p g2n ph1_b x1n vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn5n b2n ph1 x2n vssa sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsn5p b2n ph1_b x2n vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58

* bottom plates to vcm in ph2
* LVT pfet only, because the nfet does not conduct at 0.9 V at ss_cold
* 1 um a unit gives 0.5 ns at ss_cold, which also sets how fast the
* array settles after each group switches
xcpu bup ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcp1 b1p ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcp8 g8p vcm8 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp4 g4p vcm4 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 g2p vcm2 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp5 b2p ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcnu bun ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcn1 b1n ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcn8 g8n vcm8 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn4 g4n vcm4 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 g2n vcm2 vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn5 b2n ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* group references
* p side moves to vrefp for a 1, n side to vrefn, so the next threshold rises
* LVT, 1 kohm for the group of 8 at ss_cold; smaller groups scaled
xrp8p g8p xh3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp8n g8p lo3 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrn8p g8n xl3 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrn8n g8n hi3 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrp4p g4p xh2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp4n g4p lo2 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrn4p g4n xl2 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrn4n g4n hi2 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xrp2p g2p xh1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrp2n g2p lo1 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2p g2n xl1 vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrn2n g2n hi1 vrefn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group at vcm until its bit is decided
xv8na vcm8 ph2 v8a vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv8nb v8a xh3 v8b vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv8nc v8b xl3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv8pa vcm8 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv8pb vcm8 xh3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv8pc vcm8 xl3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv4na vcm4 ph2 v4a vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv4nb v4a xh2 v4b vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv4nc v4b xl2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv4pa vcm4 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv4pb vcm4 xh2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv4pc vcm4 xl2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv2na vcm2 ph2 v2a vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv2nb v2a xh1 v2b vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv2nc v2b xl1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xv2pa vcm2 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv2pb vcm2 xh1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xv2pc vcm2 xl1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* comparator, outp high for y above the threshold
xcomp topn topp clk clk_b outp outn vdda vssa sar_comp

* buffer the latch so that its load does not depend on the bits already set
xobp outp_b outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobn outp_b outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonp outn_b outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonn outn_b outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpp cp outp_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcpn cp outp_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcnp cn outn_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcnn cn outn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decision valid
xvp1 valid outp_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvp2 valid outn_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvn1 valid outp_b vn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvn2 vn outn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvbp valid_b valid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvbn valid_b valid vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle delay after ph2 rises
* 35 kohm and 100 fF: 4 ns at ss_cold, eight time constants of the vcm switches
xrdel ph2 rcd vssa sky130_fd_pr__res_high_po w=0.35 l=38
xcdel rcd vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd1p ph2d_b rcd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n ph2d_b rcd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p ph2d ph2d_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n ph2d ph2d_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start only while ph2 is high, so the search stops when it falls
xsp1 start_b ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 start_b ph2d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 start_b ph2 sn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 sn ph2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold off the next comparison while the array settles
* discharged at once by a decision, recharged through 15 kohm into 50 fF
xhn dl valid vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhp hr valid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrhold hr dl vssa sky130_fd_pr__res_high_po w=0.35 l=16
xchold dl vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhop hold dl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhon hold dl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator clock: started, not held, not finished
xkp1 k1 start_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp2 k2 hold k1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp3 clk aend k2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn1 clk start_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkn2 clk hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkn3 clk aend vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkbp clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbn clk_b clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3 takes the first decision
xfh3 xh3 hi3 ph1_b vdda vssa sar_hold
xfl3 xl3 lo3 ph1_b vdda vssa sar_hold
xs3h xh3 cp s3h vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3hb s3h xl3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3l xl3 cn s3l vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3lb s3l xh3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bits 2 to 0 take the first decision after they are armed
xfh2 xh2 hi2 ph1_b vdda vssa sar_hold
xfl2 xl2 lo2 ph1_b vdda vssa sar_hold
xs2h xh2 cp s2h vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2hb s2h xl2 s2c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2l xl2 cn s2l vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2lb s2l xh2 s2c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a s2c a2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xfh1 xh1 hi1 ph1_b vdda vssa sar_hold
xfl1 xl1 lo1 ph1_b vdda vssa sar_hold
xs1h xh1 cp s1h vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1hb s1h xl1 s1c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1l xl1 cn s1l vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1lb s1l xh1 s1c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1a s1c a1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xfh0 xh0 hi0 ph1_b vdda vssa sar_hold
xfl0 xl0 lo0 ph1_b vdda vssa sar_hold
xs0h xh0 cp s0h vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0hb s0h xl0 s0c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0l xl0 cn s0l vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0lb s0l xh0 s0c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0a s0c a0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* arm the next bit once the comparator has reset
xfa2 xa2 a2 ph1_b vdda vssa sar_hold
xt2v xa2 valid_b t2a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2h t2a hi3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2l t2a lo3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa1 xa1 a1 ph1_b vdda vssa sar_hold
xt1v xa1 valid_b t1a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1h t1a hi2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1l t1a lo2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa0 xa0 a0 ph1_b vdda vssa sar_hold
xt0v xa0 valid_b t0a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0h t0a hi1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0l t0a lo1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfae xaend aend ph1_b vdda vssa sar_hold
xtev xaend valid_b tea vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xteh tea hi0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtel tea lo0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output code, trial value 1 from the moment a bit is armed
xo3p d3 lo3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xo3n d3 lo3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2pa o2 xa2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2pb d2 lo2 o2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2na d2 xa2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2nb d2 lo2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1pa o1 xa1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1pb d1 lo1 o1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1na d1 xa1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1nb d1 lo1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo0pa o0 xa0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo0pb d0 lo0 o0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo0na d0 xa0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo0nb d0 lo0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ready, cleared when the next ph2 starts
xyn xr aend vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xypa ya ph2_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xypb xr aend ya vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper weak enough for the two series pfets at ss_cold
xykp xr rdy vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xykn xr rdy vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyop rdy xr vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xyon rdy xr vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimate
ctopp topp vssa 20f
* wire load estimate
ctopn topn vssa 20f
* wire load estimate
cvcm vcm vssa 30f
* wire load estimate
cvrefp vrefp vssa 20f
* wire load estimate
cvrefn vrefn vssa 20f
* wire load estimate
cph1 ph1 vssa 20f
* wire load estimate
cph1b ph1_b vssa 20f
* wire load estimate
cph2b ph2_b vssa 20f
* wire load estimate
cph1eb ph1e_b vssa 10f
* wire load estimate
cg8p g8p vssa 8f
* wire load estimate
cg8n g8n vssa 8f
* wire load estimate
cb1p b1p vssa 10f
* wire load estimate
cb1n b1n vssa 10f
* wire load estimate
cbup bup vssa 10f
* wire load estimate
cbun bun vssa 10f
* wire load estimate
cb2p b2p vssa 10f
* wire load estimate
cb2n b2n vssa 10f
.ends sar
