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
* second sampler with full gates: the complement gets only vdd - vrefp or vrefn of gate drive, so it helps least where ron is highest
vdd2 vdd2 0 {vdd}
* complement n-wells on their own source, so vdd2 counts all the gate charge that the drivers deliver
vnw nw 0 {vdd}
vrp2 vrp20 0 {vrefp}
rrp2 vrp20 vrp2 10
vrn2 vrn20 0 {vrefn}
rrn2 vrn20 vrn2 10
vclk2 clk20 0 pulse(0 {vdd} 1n 0.5n 0.5n 15.125n 31.25n)
rclk2 clk20 clk2 50
vrst2 rst20 0 pwl(0 0 172.875n 0 173.375n {vdd})
rrst2 rst20 rstn2 100
vq2 q20 0 {vdd}
rq2 q20 q2 100
vqb2 qb20 0 0
rqb2 qb20 qb2 100
xt vdd2 0 vrp2 vrn2 clk2 rng rstn2 q2 qb2 stb2 ck2 rsel2 rselb2 rst2 rstb2 bs2 e1p e1n e2p e2n e3p e3n sampler
rm1p e1p vcm 2k
rm1n e1n vcm 2k
rm2p e2p vcm 2k
rm2n e2n vcm 2k
rm3p e3p vcm 2k
rm3n e3n vcm 2k
* nmos beside each pmos at vrefp, pmos beside each nmos at vrefn, sizes of the pair, lvt for their best case
xc1pp e1p xt.gn vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1pn e1p xt.gn vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc1np e1n xt.gp vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc1nn e1n xt.gp vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2pp e2p xt.gn vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc2pn e2p xt.gn vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2np e2n xt.gp vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc2nn e2n xt.gp vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3pp e3p xt.gn vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc3pn e3p xt.gn vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3np e3n xt.gp vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xc3nn e3n xt.gp vrn2 nw sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.control
set num_threads=1
save d1p d1n d2p d2n d3p d3n e1p e1n vrp vrn vrp2 vrn2 bs vdd clk clk2 i(vdd) i(vdd2)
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
* single device against full gate, dac1 in reset
let a = abs(v(d1n)-v(vrp))/abs(v(d1n)-0.8)*rl
meas tran vrefp_single_ohm find a at=150n
let a = abs(v(e1n)-v(vrp2))/abs(v(e1n)-0.8)*rl
meas tran vrefp_tg_ohm find a at=150n
let a = abs(v(d1p)-v(vrn))/abs(v(d1p)-0.8)*rl
meas tran vrefn_single_ohm find a at=150n
let a = abs(v(e1p)-v(vrn2))/abs(v(e1p)-0.8)*rl
meas tran vrefn_tg_ohm find a at=150n
let pct = (vrefp_tg_ohm/vrefp_single_ohm - 1)*100
echo "vrefp_change_pct = $&pct"
let pct = (vrefn_tg_ohm/vrefn_single_ohm - 1)*100
echo "vrefn_change_pct = $&pct"
* first dac edge after reset, from the clk fall at 235.4 ns, seconds
let vh = v(vdd)[0]/2
meas tran t_dp_single trig v(clk) val=$&vh fall=1 td=220n targ v(d1p) val=0.8 rise=1 td=220n
meas tran t_dp_tg trig v(clk2) val=$&vh fall=1 td=220n targ v(e1p) val=0.8 rise=1 td=220n
meas tran t_dn_single trig v(clk) val=$&vh fall=1 td=220n targ v(d1n) val=0.8 fall=1 td=220n
meas tran t_dn_tg trig v(clk2) val=$&vh fall=1 td=220n targ v(e1n) val=0.8 fall=1 td=220n
meas tran tr_dp_single trig v(d1p) val=0.4 rise=1 td=220n targ v(d1p) val=1.2 rise=1 td=220n
meas tran tr_dp_tg trig v(e1p) val=0.4 rise=1 td=220n targ v(e1p) val=1.2 rise=1 td=220n
meas tran tf_dn_single trig v(d1n) val=1.2 fall=1 td=220n targ v(d1n) val=0.4 fall=1 td=220n
meas tran tf_dn_tg trig v(e1n) val=1.2 fall=1 td=220n targ v(e1n) val=0.4 fall=1 td=220n
* supply charge of each sampler over that edge, coulombs
meas tran q_edge_single integ i(vdd) from=235n to=250n
meas tran q_edge_tg integ i(vdd2) from=235n to=250n
.endc
.end
