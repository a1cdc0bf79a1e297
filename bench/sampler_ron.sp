sampler switch on-resistance, 2k loads to vcm
vdd vdd 0 {vdd}
vrp vrp0 0 {vrefp}
rrp vrp0 vrp 10
vrn vrn0 0 {vrefn}
rrn vrn0 vrn 10
vcm vcm 0 {vcm}
vclk clk0 0 pulse(0 {vdd} 1n 0.5n 0.5n 15.125n 31.25n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 172.875n 0 173.375n {vdd})
rrst rst0 rstn 100
vq q0 0 {vdd}
rq q0 q 100
vqb qb0 0 0
rqb qb0 qb 100
vrng rng 0 {vdd}
xs vdd 0 vrp vrn clk rng rstn q qb stb ck rsel rselb rst rstb bs d1p d1n d2p d2n d3p d3n sampler
rl1p d1p vcm 2k
rl1n d1n vcm 2k
rl2p d2p vcm 2k
rl2n d2n vcm 2k
rl3p d3p vcm 2k
rl3n d3n vcm 2k
.control
set num_threads=1
save d1p d1n d2p d2n d3p d3n vrp vrn bs
tran 0.1n 400n
let rl = 2000
meas tran bs_reset find v(bs) at=150n
meas tran bs_run find v(bs) at=390n
let a = abs(v(d1p)-v(vrn))/abs(v(d1p)-0.8)*rl
meas tran ron_n1p find a at=150n
let a = abs(v(d1n)-v(vrp))/abs(v(d1n)-0.8)*rl
meas tran ron_p1n find a at=150n
let a = abs(v(d2p)-v(vrn))/abs(v(d2p)-0.8)*rl
meas tran ron_n2p find a at=150n
let a = abs(v(d2n)-v(vrp))/abs(v(d2n)-0.8)*rl
meas tran ron_p2n find a at=150n
let a = abs(v(d3p)-v(vrn))/abs(v(d3p)-0.8)*rl
meas tran ron_n3p find a at=150n
let a = abs(v(d3n)-v(vrp))/abs(v(d3n)-0.8)*rl
meas tran ron_p3n find a at=150n
let a = abs(v(d1p)-v(vrp))/abs(v(d1p)-0.8)*rl
meas tran ron_p1p find a at=390n
let a = abs(v(d1n)-v(vrn))/abs(v(d1n)-0.8)*rl
meas tran ron_n1n find a at=390n
let a = abs(v(d2p)-v(vrp))/abs(v(d2p)-0.8)*rl
meas tran ron_p2p find a at=390n
let a = abs(v(d2n)-v(vrn))/abs(v(d2n)-0.8)*rl
meas tran ron_n2n find a at=390n
let a = abs(v(d3p)-v(vrp))/abs(v(d3p)-0.8)*rl
meas tran ron_p3p find a at=390n
let a = abs(v(d3n)-v(vrn))/abs(v(d3n)-0.8)*rl
meas tran ron_n3n find a at=390n
.endc
.end
