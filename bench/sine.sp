sine -10 dBFS tone, fs = 32 MHz, 8192 samples after 6 us
* 0.3162 V peak differential at 5 bins of 8192 at 32 MHz (19.53 kHz)
.param range=1 trel=270.625n amplitude=0.3162 ftone=19531.25
.include bench/loop.inc
vip inp_s 0 sin({vcm} {amplitude / 2} {ftone} {trel})
vin inn_s 0 sin({vcm} {-amplitude / 2} {ftone} {trel})

.control
save v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* 1 ns: at 2 ns the integrator peaks move by 7 and 13%, beyond their spread over tone phases
tran 1n 263u
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
