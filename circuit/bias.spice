.subckt bias VDD VSS IB1 IB2 IB3
* constant-gm core, k = 4, 2.5 uA a branch at tt
xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, moderate inversion
xm2 vp vn vs VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ k = 4
xrs vs VSS VSS sky130_fd_pr__res_high_po w=1 l=68  $ about 26k, 2.5 uA at tt
xm3 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 mirror, long for ro
xm4 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 mirror, long for ro

* start-up, about 1 uA while running
* the injector must not join vp to vn: at ss_cold that short holds the core at 50 nA.
xs1a xa VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, two in series
xs1b xs VSS xa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, two in series
xs2 xs vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2x xm1, beats the pull-up well below the running vn
xs3 vp xs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls vp low while the core is dead

* outputs, 4x a branch
xo1 IB1 vp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA to op-amp 1
xo2 IB2 vp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA to op-amp 2
xo3 IB3 vp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA to the comparator
.ends bias
