.subckt sampler VDD VSS VREFP VREFN CLK RANGE RESET_N Q QB STB CK RSEL RSELB RST RSTB BS D1P D1N D2P D2N D3P D3N
* reset synchroniser
xr1 CLK VDD RESET_N VSS VSS VDD VDD rs1 sky130_fd_sc_hd__dfrtp_1
xr2 CLK rs1 RESET_N VSS VSS VDD VDD rstn_s sky130_fd_sc_hd__dfrtp_1
xrst rstn_s VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1
xrstb RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1

* range synchroniser
xg1 CLK RANGE RESET_N VSS VSS VDD VDD rg1 sky130_fd_sc_hd__dfrtp_1
xg2 CLK rg1 RESET_N VSS VSS VDD VDD RSEL sky130_fd_sc_hd__dfrtp_1
xrsb RSEL VSS VSS VDD VDD RSELB sky130_fd_sc_hd__inv_1

* strobe, d = rsel | ~stb
xsn STB RSELB VSS VSS VDD VDD stbd sky130_fd_sc_hd__nand2_1
xsf CLK stbd rstn_s VSS VSS VDD VDD STB sky130_fd_sc_hd__dfrtp_1

* comparator clock gate
xcg CLK STB VSS VSS VDD VDD gck sky130_fd_sc_hd__dlclkp_1
xckb gck VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_2

* dac flip-flop, falling clk
xdf CLK Q rstn_s VSS VSS VDD VDD bq sky130_fd_sc_hd__dfrtn_1
xa bq VSS VSS VDD VDD na sky130_fd_sc_hd__inv_2
xb na VSS VSS VDD VDD BS sky130_fd_sc_hd__inv_2

* switch gate drivers, gp = ~bs, gn = bs, 0.5 pF of switch gates each
xdpp gp BS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ p 2x n for even edges into 3 switch gates
xdpn gp BS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ p 2x n for even edges into 3 switch gates
xdnp gn na VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ p 2x n for even edges into 3 switch gates
xdnn gn na VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ p 2x n for even edges into 3 switch gates

* dac switch pairs, pmos to vrefp, nmos to vrefn
xp1p D1P gp VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn1p D1P gp VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
xp1n D1N gn VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn1n D1N gn VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
xp2p D2P gp VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn2p D2P gp VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
xp2n D2N gn VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn2n D2N gn VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
xp3p D3P gp VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn3p D3P gp VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
xp3n D3N gn VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, ron 163 at ss_cold, body at vdd
xn3n D3N gn VREFN VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ ron 210 at w 7 at the ff, 1.62 v, 125 c crossing
.ends sampler
