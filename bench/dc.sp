dc bitstream mean against a dc input, fs = 16 MHz
.param range=0 trel=270.625n
.include bench/loop.inc
vip inp_s 0 {vcm + vin / 2}
vin inn_s 0 {vcm - vin / 2}

.control
save v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
tran 2n 46u 0 $&loop_step
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
.endc
.end
