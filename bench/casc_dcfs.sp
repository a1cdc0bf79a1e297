casc_dcfs cascode sources and currents of both op-amps against a large dc input, fs = 32 MHz
* dcfs cut to 12 us, vin from --at; ids = 1 (--at ids=1, schematic only) adds the cascode drain currents
.param range=1 trel=270.625n ids=0
.csparam ids={ids}
.include bench/loop.inc
vip inp_s 0 {vcm + vin / 2}
vin inn_s 0 {vcm - vin / 2}

.control
save v(xdut.xi1.c1) v(xdut.xi1.c2) v(xdut.xi2.c1) v(xdut.xi2.c2)
if ids > 0
save @m.xdut.xi1.xmc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xi1.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xi2.xmc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xi2.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
end
tran 2n 12u 0 $&loop_step
let op1_c1 = v(xdut.xi1.c1)
let op1_c2 = v(xdut.xi1.c2)
let op2_c1 = v(xdut.xi2.c1)
let op2_c2 = v(xdut.xi2.c2)
set wr_singlescale
set wr_vecnames
if ids > 0
let op1_id1 = @m.xdut.xi1.xmc1.msky130_fd_pr__nfet_01v8_lvt[id]
let op1_id2 = @m.xdut.xi1.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
let op2_id1 = @m.xdut.xi2.xmc1.msky130_fd_pr__nfet_01v8_lvt[id]
let op2_id2 = @m.xdut.xi2.xmc2.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata casc.txt op1_c1 op1_c2 op2_c1 op2_c2 op1_id1 op1_id2 op2_id1 op2_id2
else
wrdata casc.txt op1_c1 op1_c2 op2_c1 op2_c2
end
.endc
.end
