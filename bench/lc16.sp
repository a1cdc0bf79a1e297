lc16 zero-input limit cycle and power, fs = 32 MHz
.param range=1 trel=270.625n
.include bench/loop.inc
vip inp_s 0 {vcm}
vin inn_s 0 {vcm}

.control
save v(clk) v(bs) v(xdut.ck) v(vdd) v(vrp_s) v(vrn_s) v(vcm_s) vdd#branch vrp#branch vrn#branch vcm#branch v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
tran 2n 24u 0 $&loop_step
let supplied = -(v(vdd) * i(vdd) + v(vrp_s) * i(vrp) + v(vrn_s) * i(vrn) + v(vcm_s) * i(vcm))
meas tran supplied_w avg supplied from=4u to=24u
let power_mw = supplied_w * 1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(bs) v(xdut.ck) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
.endc
.end
