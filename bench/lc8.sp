lc8 zero-input limit cycle, fs = 16 MHz
.param range=0 trel=270.625n
.include bench/loop.inc
vip inp_s 0 {vcm}
vin inn_s 0 {vcm}

.control
save v(clk) v(bs) v(xdut.ck)
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(bs) v(xdut.ck)
.endc
.end
