bias start-up, supply ramp 0 to vdd in tramp, bias loaded by integ1, integ2 and comp held in reset
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtr tr 0 {tramp}
xb vdd 0 ib1 ib2 ib3 bias
va1 ib1 d1 0
va2 ib2 d2 0
va3 ib3 d3 0
vcm vcm 0 dc {vcm} pwl(0 0 {tramp} {vcm})
* RESET_N is low through power-up, so the sampler holds RST high
xi1 vdd 0 vcm d1 vcm vcm vcm vcm vdd 0 v1p v1n v1p v1n integ1
xi2 vdd 0 vcm d2 v1p v1n vcm vcm vdd 0 v2p v2n v2p v2n integ2
* RST high, as the sampler holds it through power-up
xc vdd 0 d3 v2p v2n vcm vcm 0 vdd 0 vdd q qb comp
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_v2p v2p 0 20f
cw_v2n v2n 0 20f
* sparse 1.3 fails the operating point at ss_cold on the extracted bias, and its transient fallback
* finds a dead core; klu converges to the running one
.option klu
* from zero, newton misses the op-amps' regulated state at ss_cold (gmin and source stepping fail) and the
* fallback lands on a dead core; a start at their design values finds the running point, the bias unhinted
.nodeset v(v1p)=0.8 v(v1n)=0.8 v(xi1.x1)=0.8 v(xi1.x2)=0.8 v(xi1.cmo)=0.8 v(xi1.c1)=0.45 v(xi1.c2)=0.45
.nodeset v(v2p)=0.8 v(v2n)=0.8 v(xi2.x1)=0.8 v(xi2.x2)=0.8 v(xi2.cmo)=0.8 v(xi2.c1)=0.45 v(xi2.c2)=0.45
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
