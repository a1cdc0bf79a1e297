loop at fs = 32 MHz from reset, zero input: limit cycle against the model at F = 16
.param range=1 trel=270.625n
.include bench/loop.inc
vip inp_s 0 {vcm}
vin inn_s 0 {vcm}

.control
set num_threads=1
save v(clk) v(bs) v(xdut.ck) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
tran 2n 24u 0 $&loop_step
set wr_singlescale
set wr_vecnames
wrdata lc32.txt v(clk) v(bs) v(xdut.ck) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
.endc
.end
