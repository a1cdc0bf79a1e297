sine -10 dBFS tone, fs = 32 MHz, 8192 samples after 6 us
* 0.3162 V peak differential at 5 bins of 8192 at 32 MHz (19.53 kHz)
.param range=1 trel=270.625n amplitude=0.3162 ftone=19531.25
.include bench/loop.inc
vip inp_s 0 sin({vcm} {amplitude / 2} {ftone} {trel})
vin inn_s 0 sin({vcm} {-amplitude / 2} {ftone} {trel})

.control
save v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
* the loop step of bench/loop.inc; the 1 ns kept before was chosen with trtol 7 (README, the sine record)
tran 1n 263u 0 $&loop_step
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
.endc
.end
