integ2 slew in its integrator, loaded by the comparator: dac steps, then current steps into the virtual grounds
.param x=0.8 sy=1 rj=1e12 sj=0
.param trel=50n tdac=100n tback=200n tend=650n
vdd vdd 0 {vdd}
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 10
xb vdd 0 vdd ib2 ib3 bias

* input in place of v1, 100 ohm a side
vip inp_s 0 {vcm + x/2}
vin inn_s 0 {vcm - x/2}
rip inp_s inp 100
rin inn_s inn 100

* dac: 10 ohm reference and 150 ohm switch behind a 0.5 ns step between the levels
* y = sy before tdac and after tback (slow ramp), -sy between (ramp w2 (Vs + |x|)); hysteresis taps alike
vdp dp_s 0 pwl(0 {vcm+sy/2} {tdac} {vcm+sy/2} {tdac+0.5n} {vcm-sy/2} {tback} {vcm-sy/2} {tback+0.5n} {vcm+sy/2})
vdn dn_s 0 pwl(0 {vcm-sy/2} {tdac} {vcm-sy/2} {tdac+0.5n} {vcm+sy/2} {tback} {vcm+sy/2} {tback+0.5n} {vcm-sy/2})
rdp dp_s dp 160
rdn dn_s dn 160
rhp dp_s hp 160
rhn dn_s hn 160

* reset released at trel
vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+0.5n} 0)
vrstb rstb_s 0 pwl(0 0 {trel} 0 {trel+0.5n} {vdd})
rrst rst_s rst 50
rrstb rstb_s rstb 50

xi2 vdd 0 vcm ib2 inp inn dp dn rst rstb v2p v2n v2p v2n integ2

* slew probe: 30 ns current steps of 20 to 80 uA through 20k into the virtual grounds, each way, ask the output
* for 2 i / C2 = 16 to 64 V/us; it follows the small ones, falls behind the large, and its steepest slope is the slew rate
* hazard: the probe reaches the inner nets xi2.sp and xi2.sn, which a drawn integ2 must keep as labels
vjp jp 0 pwl(0 {vcm} 350n {vcm} 350.5n {vcm+sj*0.4} 380n {vcm+sj*0.4} 380.5n {vcm} 450n {vcm} 450.5n {vcm-sj*0.4} 480n {vcm-sj*0.4} 480.5n {vcm} 550n {vcm} 550.5n {vcm+sj*0.6} 580n {vcm+sj*0.6} 580.5n {vcm} 650n {vcm} 650.5n {vcm-sj*0.6} 680n {vcm-sj*0.6} 680.5n {vcm} 750n {vcm} 750.5n {vcm+sj*0.8} 780n {vcm+sj*0.8} 780.5n {vcm} 850n {vcm} 850.5n {vcm-sj*0.8} 880n {vcm-sj*0.8} 880.5n {vcm} 950n {vcm} 950.5n {vcm+sj*1.2} 980n {vcm+sj*1.2} 980.5n {vcm} 1050n {vcm} 1050.5n {vcm-sj*1.2} 1080n {vcm-sj*1.2} 1080.5n {vcm} 1150n {vcm} 1150.5n {vcm+sj*1.6} 1180n {vcm+sj*1.6} 1180.5n {vcm} 1250n {vcm} 1250.5n {vcm-sj*1.6} 1280n {vcm-sj*1.6} 1280.5n {vcm})
vjn jn 0 pwl(0 {vcm} 350n {vcm} 350.5n {vcm-sj*0.4} 380n {vcm-sj*0.4} 380.5n {vcm} 450n {vcm} 450.5n {vcm+sj*0.4} 480n {vcm+sj*0.4} 480.5n {vcm} 550n {vcm} 550.5n {vcm-sj*0.6} 580n {vcm-sj*0.6} 580.5n {vcm} 650n {vcm} 650.5n {vcm+sj*0.6} 680n {vcm+sj*0.6} 680.5n {vcm} 750n {vcm} 750.5n {vcm-sj*0.8} 780n {vcm-sj*0.8} 780.5n {vcm} 850n {vcm} 850.5n {vcm+sj*0.8} 880n {vcm+sj*0.8} 880.5n {vcm} 950n {vcm} 950.5n {vcm-sj*1.2} 980n {vcm-sj*1.2} 980.5n {vcm} 1050n {vcm} 1050.5n {vcm+sj*1.2} 1080n {vcm+sj*1.2} 1080.5n {vcm} 1150n {vcm} 1150.5n {vcm-sj*1.6} 1180n {vcm-sj*1.6} 1180.5n {vcm} 1250n {vcm} 1250.5n {vcm+sj*1.6} 1280n {vcm+sj*1.6} 1280.5n {vcm})
rjp jp xi2.sp {rj}
rjn jn xi2.sn {rj}

* load: the comparator, range 1, latch idle, and the wires
xc vdd 0 ib3 v2p v2n hp hn vdd 0 0 0 q qb comp
cq q 0 7f
cqb qb 0 7f
cw2p v2p 0 20f
cw2n v2n 0 20f
cwdp dp 0 30f
cwdn dn 0 30f
cwhp hp 0 20f
cwhn hn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(v2p) v(v2n) v(xi2.sp) v(xi2.sn) v(dp) v(dn) v(jp) v(jn)
* dac steps, x = +0.8, probe off
tran 0.05n 650n 0 0.05n
let vo = v(v2p)-v(v2n)
let vg = v(xi2.sp)-v(xi2.sn)
let y = v(dp)-v(dn)
let j = v(jp)-v(jn)
wrdata slew_dac_p.txt vo vg y j
* current steps, x = +0.8
alterparam rj=20k
alterparam sj=-1
reset
tran 0.05n 1350n 0 0.05n
let vo = v(v2p)-v(v2n)
let vg = v(xi2.sp)-v(xi2.sn)
let y = v(dp)-v(dn)
let j = v(jp)-v(jn)
wrdata slew_inj_p.txt vo vg y j
* dac steps, x = -0.8, probe off
alterparam x=-0.8
alterparam sy=-1
alterparam rj=1e12
alterparam sj=0
reset
tran 0.05n 650n 0 0.05n
let vo = v(v2p)-v(v2n)
let vg = v(xi2.sp)-v(xi2.sn)
let y = v(dp)-v(dn)
let j = v(jp)-v(jn)
wrdata slew_dac_n.txt vo vg y j
* current steps, x = -0.8
alterparam rj=20k
alterparam sj=1
reset
tran 0.05n 1350n 0 0.05n
let vo = v(v2p)-v(v2n)
let vg = v(xi2.sp)-v(xi2.sn)
let y = v(dp)-v(dn)
let j = v(jp)-v(jn)
wrdata slew_inj_n.txt vo vg y j
rusage time
.endc
.end
