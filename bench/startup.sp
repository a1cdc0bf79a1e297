bias start-up, supply ramp 0 to vdd in tramp, comp on ib3, nfet diodes for integ1 and integ2
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtr tr 0 {tramp}
xb vdd 0 ib1 ib2 ib3 bias
va1 ib1 d1 0
va2 ib2 d2 0
va3 ib3 d3 0
* stand-ins for the op-amps' input diodes until integ1 and integ2 exist
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm vcm 0 {vcm}
xc vdd 0 d3 vcm vcm vcm vcm 0 vdd 0 q qb comp
.control
set num_threads=1
save tr i(va1) i(va2) i(va3) i(vsup)
* targets from the running bias, supply already on
op
let tramp = v(tr)
let ib1_op_ua = i(va1)*1e6
let ib2_op_ua = i(va2)*1e6
let ib3_op_ua = i(va3)*1e6
echo "ib1_op_ua = $&ib1_op_ua"
echo "ib2_op_ua = $&ib2_op_ua"
echo "ib3_op_ua = $&ib3_op_ua"
wrdata startup_op.txt v(tr) i(va1) i(va2) i(va3)
let tstop = tramp + 40e-6
let tstep = tstop/5000
set tstop = "$&tstop"
set tstep = "$&tstep"
tran $tstep $tstop
wrdata startup_tran.txt i(va1) i(va2) i(va3)
.endc
.end
