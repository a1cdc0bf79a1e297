.subckt integ2 VDD VSS VCM IB INP INN DP DN RST RSTB AOP AON OUTP OUTN

* integrator, w2 = 1/(100k 2.5p) = 4e6
xrin1 INP SP VSS sky130_fd_pr__res_high_po w=0.35 l=99.5  $ 100k
xrdac1 DN SP VSS sky130_fd_pr__res_high_po w=0.35 l=99.5  $ 100k, equal to rin: offset doubled
xrin2 INN SN VSS sky130_fd_pr__res_high_po w=0.35 l=99.5  $ 100k
xrdac2 DP SN VSS sky130_fd_pr__res_high_po w=0.35 l=99.5  $ 100k
xc1 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5  $ 2.5p
xc2 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5  $ 2.5p

* reset switches, long l for low leakage and injection; lvt, as standard vt at ss_cold leaves both
* halves nearly off from 0.8 to 1.05 v (260k at 0.8 v), where the switches sit at 0.75 v
xsn1 SP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with xsp1 4.6k at ss_cold, 35p off at 125 C
xsp1 SP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice xsn1 for the high side
xsn2 SN RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsn1
xsp2 SN RSTB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xsp1

* bias, 10u in, nmos at 1.25u per um
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode
xmt TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 60u, wide for vds 0.2 at ss_cold
xmct CT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20u cmfb tail
xmpr PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10u pmos reference
xmpb PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ pmos diode, unit 24/3, wide for a low vdsat

* input pair and cascode
xm1 C1 SP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wl 80 for offset, 30u
xm2 C2 SN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as xm1
xmdum TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=22.32 ps=22.32  $ the pair's end dummies, four fingers of 5 on its diffusion, off
xmc1 X1 VBC C1 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ cascode for first-stage gain
xmc2 X2 VBC C2 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ as xmc1

* cascode bias, VBC = tail replica + 0.25 + vgs of xmc, so xm1 keeps vds about 0.25
xmra VDD VCM RT VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ replica of xm1 at 10u
xmrs RT IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20u sink
xmrp VBC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 10u
xmrd VBC VBC RK VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ replica of xmc at 10u
xrrk1 RK RT VSS sky130_fd_pr__res_high_po w=0.35 l=48  $ 50k, with xrrk2 25k: 0.25 v at 10u
xrrk2 RK RT VSS sky130_fd_pr__res_high_po w=0.35 l=48  $ as xrrk1, one a side of the axis
* with the inputs well below VCM these take the tail and pull X down; at ss, -40 C they only match the loads
xmh1 X1 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ standard vt: off at an input cm of VCM
xmh2 X2 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xmh1

* bleeders take 15u of each 30u half-tail at the cascode sources; at 20u the cascode turned off on a
* dac step (casc_dcfs) and its source rose toward VDD. The fixed loads take the 5u more at the diode's
* density, so they keep their saturation at 125 C, where the output pmos leaves them only 0.45 v
xmbl1 C1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ 1.5 units
xmbl2 C2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ as xmbl1

* loads, 10u fixed and 10u from the cmfb a side
xm3a X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1 unit, long for ro and offset
xm4a X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as xm3a
xm3b X1 CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1:1 to xm10
xm4b X2 CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ as xm3b

* output stage
xm6a AOP X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 120u, vsg 0.45 at 125 C and 1.62 v
xm6b AON X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ as xm6a
xm7a AOP IB VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ 120u sink, l 2 for ro
xm7b AON IB VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ as xm7a

* miller compensation
xcc1 X1 ZA sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2p, gbw gm1/cc
xrz1 ZA AOP VSS sky130_fd_pr__res_high_po w=1 l=3  $ zero near the second pole
xcc2 X2 ZB sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ as xcc1
xrz2 ZB AON VSS sky130_fd_pr__res_high_po w=1 l=3  $ as xrz1

* cmfb, CMS above VCM raises the loads and lowers the sinks: X up, outputs down
xrcp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=398  $ 400k sense, light beside the 100k load
xrcn OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=398  $ as xrcp
xccp OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2p, sense zero below the cm crossover
xccn OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ as xccp
xm8 CMO CMS CT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10u
xm9a X1 VCM CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5u into X1
xm9b X2 VCM CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5u into X2
xm10 CMO CMO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ diode

* dead-state release: a second dc state holds the outputs at VSS and X at VDD - 0.55 (ss, -40 C);
* CMS below VCM - vt turns xmd on, REL rises and xmk1/xmk2 pull X down
xmd RELB VCM CMS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, trips at CMS 0.25 to 0.40 v
xmdu RELB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 80n, holds RELB at VDD
xmdp REL RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xmdk REL IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 80n, holds REL at VSS
xmk1 X1 REL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 250u on, 0.1n off at ff_hot
xmk2 X2 REL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmk1
.ends integ2
