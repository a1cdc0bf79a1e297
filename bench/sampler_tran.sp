sampler timing, range 1 then range 0, q pattern of 8 clk periods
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
vq q0 0 pulse(0 {vdd} 315.5n 0.2n 0.2n 124.8n 250n)
rq q0 q 100
vqb qb0 0 pulse({vdd} 0 315.5n 0.2n 0.2n 124.8n 250n)
rqb qb0 qb 100
vrng rng0 0 pwl(0 {vdd} 1200n {vdd} 1200.5n 0)
rrng rng0 rng 100
xs vdd 0 vrp vrn clk rng rstn q qb stb ck rsel rselb rst rstb bs d1p d1n d2p d2n d3p d3n sampler
rl1p d1p vcm 100k
rl1n d1n vcm 100k
rl2p d2p vcm 100k
rl2n d2n vcm 100k
rl3p d3p vcm 200k
rl3n d3n vcm 200k
cl1p d1p 0 30f
cl1n d1n 0 30f
cl2p d2p 0 30f
cl2n d2n 0 30f
cl3p d3p 0 20f
cl3n d3n 0 20f
clck ck 0 30f
clbs bs 0 20f
clstb stb 0 10f
clrst rst 0 20f
clrstb rstb 0 20f
clrsel rsel 0 10f
clrselb rselb 0 10f
.control
set num_threads=1
save vdd xs.bq xs.gp xs.gn clk rstn q stb ck bs rsel rstb d1p d1n d2p d2n d3p d3n vdd#branch vrp#branch vrn#branch
tran 0.1n 2000n
let vh = v(vdd)[0]/2
set vh = "$&vh"
meas tran t_rstb when v(rstb)=$vh rise=1
let rst_release = (t_rstb - 173.125e-9)*1e9
echo "rst_release_ns = $&rst_release"
meas tran t_stb1 when v(stb)=$vh rise=1
meas tran t_ck1 when v(ck)=$vh rise=1
let stb_first = (t_stb1 - 173.125e-9)*1e9
let ck_first = (t_ck1 - 173.125e-9)*1e9
echo "stb_first_ns = $&stb_first"
echo "ck_first_ns = $&ck_first"
meas tran stb_r1 avg v(stb) from=500n to=1000n
meas tran ck_r1 avg v(ck) from=500n to=1000n
meas tran stb_r0 avg v(stb) from=1400n to=1900n
meas tran ck_r0 avg v(ck) from=1400n to=1900n
meas tran tq_r trig v(clk) val=$vh fall=1 td=316n targ v(xs.bq) val=$vh rise=1
meas tran tq_f trig v(clk) val=$vh fall=1 td=441n targ v(xs.bq) val=$vh fall=1
meas tran tgp_f trig v(clk) val=$vh fall=1 td=316n targ v(xs.gp) val=$vh fall=1
meas tran tgp_r trig v(clk) val=$vh fall=1 td=441n targ v(xs.gp) val=$vh rise=1
meas tran tgn_r trig v(clk) val=$vh fall=1 td=316n targ v(xs.gn) val=$vh rise=1
meas tran tgn_f trig v(clk) val=$vh fall=1 td=441n targ v(xs.gn) val=$vh fall=1
let stb_duty_r1 = stb_r1/v(vdd)[0]
let ck_duty_r1 = ck_r1/v(vdd)[0]
let stb_duty_r0 = stb_r0/v(vdd)[0]
let ck_duty_r0 = ck_r0/v(vdd)[0]
echo "stb_duty_r1 = $&stb_duty_r1"
echo "ck_duty_r1 = $&ck_duty_r1"
echo "stb_duty_r0 = $&stb_duty_r0"
echo "ck_duty_r0 = $&ck_duty_r0"
meas tran bs_tr trig v(clk) val=$vh fall=1 td=316n targ v(bs) val=$vh rise=1
meas tran bs_tf trig v(clk) val=$vh fall=1 td=441n targ v(bs) val=$vh fall=1
let y1 = v(d1p)-v(d1n)
let y2 = v(d2p)-v(d2n)
let y3 = v(d3p)-v(d3n)
* dac edge time by equal area: t = (v1 t1 - v0 t0 - integral)/(v1 - v0)
meas tran tc_r when v(clk)=$vh fall=1 td=316n
meas tran y1a_r integ y1 from=325.375n to=335.375n
meas tran y1v0_r find y1 at=325.375n
meas tran y1v1_r find y1 at=335.375n
let y1_dr = ((y1v1_r*335.375e-9 - y1v0_r*325.375e-9 - y1a_r)/(y1v1_r-y1v0_r) - tc_r)*1e9
meas tran y2a_r integ y2 from=325.375n to=335.375n
meas tran y2v0_r find y2 at=325.375n
meas tran y2v1_r find y2 at=335.375n
let y2_dr = ((y2v1_r*335.375e-9 - y2v0_r*325.375e-9 - y2a_r)/(y2v1_r-y2v0_r) - tc_r)*1e9
meas tran y3a_r integ y3 from=325.375n to=335.375n
meas tran y3v0_r find y3 at=325.375n
meas tran y3v1_r find y3 at=335.375n
let y3_dr = ((y3v1_r*335.375e-9 - y3v0_r*325.375e-9 - y3a_r)/(y3v1_r-y3v0_r) - tc_r)*1e9
meas tran tc_f when v(clk)=$vh fall=1 td=441n
meas tran y1a_f integ y1 from=450.375n to=460.375n
meas tran y1v0_f find y1 at=450.375n
meas tran y1v1_f find y1 at=460.375n
let y1_df = ((y1v1_f*460.375e-9 - y1v0_f*450.375e-9 - y1a_f)/(y1v1_f-y1v0_f) - tc_f)*1e9
meas tran y2a_f integ y2 from=450.375n to=460.375n
meas tran y2v0_f find y2 at=450.375n
meas tran y2v1_f find y2 at=460.375n
let y2_df = ((y2v1_f*460.375e-9 - y2v0_f*450.375e-9 - y2a_f)/(y2v1_f-y2v0_f) - tc_f)*1e9
meas tran y3a_f integ y3 from=450.375n to=460.375n
meas tran y3v0_f find y3 at=450.375n
meas tran y3v1_f find y3 at=460.375n
let y3_df = ((y3v1_f*460.375e-9 - y3v0_f*450.375e-9 - y3a_f)/(y3v1_f-y3v0_f) - tc_f)*1e9
meas tran tc_r0 when v(clk)=$vh fall=1 td=1316n
meas tran y1a_r0 integ y1 from=1325.375n to=1335.375n
meas tran y1v0_r0 find y1 at=1325.375n
meas tran y1v1_r0 find y1 at=1335.375n
let y1_dr0 = ((y1v1_r0*1335.375e-9 - y1v0_r0*1325.375e-9 - y1a_r0)/(y1v1_r0-y1v0_r0) - tc_r0)*1e9
meas tran y2a_r0 integ y2 from=1325.375n to=1335.375n
meas tran y2v0_r0 find y2 at=1325.375n
meas tran y2v1_r0 find y2 at=1335.375n
let y2_dr0 = ((y2v1_r0*1335.375e-9 - y2v0_r0*1325.375e-9 - y2a_r0)/(y2v1_r0-y2v0_r0) - tc_r0)*1e9
meas tran y3a_r0 integ y3 from=1325.375n to=1335.375n
meas tran y3v0_r0 find y3 at=1325.375n
meas tran y3v1_r0 find y3 at=1335.375n
let y3_dr0 = ((y3v1_r0*1335.375e-9 - y3v0_r0*1325.375e-9 - y3a_r0)/(y3v1_r0-y3v0_r0) - tc_r0)*1e9
meas tran tc_f0 when v(clk)=$vh fall=1 td=1441n
meas tran y1a_f0 integ y1 from=1450.375n to=1460.375n
meas tran y1v0_f0 find y1 at=1450.375n
meas tran y1v1_f0 find y1 at=1460.375n
let y1_df0 = ((y1v1_f0*1460.375e-9 - y1v0_f0*1450.375e-9 - y1a_f0)/(y1v1_f0-y1v0_f0) - tc_f0)*1e9
meas tran y2a_f0 integ y2 from=1450.375n to=1460.375n
meas tran y2v0_f0 find y2 at=1450.375n
meas tran y2v1_f0 find y2 at=1460.375n
let y2_df0 = ((y2v1_f0*1460.375e-9 - y2v0_f0*1450.375e-9 - y2a_f0)/(y2v1_f0-y2v0_f0) - tc_f0)*1e9
meas tran y3a_f0 integ y3 from=1450.375n to=1460.375n
meas tran y3v0_f0 find y3 at=1450.375n
meas tran y3v1_f0 find y3 at=1460.375n
let y3_df0 = ((y3v1_f0*1460.375e-9 - y3v0_f0*1450.375e-9 - y3a_f0)/(y3v1_f0-y3v0_f0) - tc_f0)*1e9
echo "y1_dr_ns = $&y1_dr"
echo "y1_df_ns = $&y1_df"
let y1_skew = (y1_dr-y1_df)*1e3
echo "y1_skew_ps = $&y1_skew"
echo "y2_dr_ns = $&y2_dr"
echo "y2_df_ns = $&y2_df"
let y2_skew = (y2_dr-y2_df)*1e3
echo "y2_skew_ps = $&y2_skew"
echo "y3_dr_ns = $&y3_dr"
echo "y3_df_ns = $&y3_df"
let y3_skew = (y3_dr-y3_df)*1e3
echo "y3_skew_ps = $&y3_skew"
let y1_skew0 = (y1_dr0-y1_df0)*1e3
echo "y1_skew_r0_ps = $&y1_skew0"
meas tran y1_x_r trig v(clk) val=$vh fall=1 td=316n targ y1 val=0 rise=1
meas tran y1_x_f trig v(clk) val=$vh fall=1 td=441n targ y1 val=0 fall=1
meas tran d1p_hi find v(d1p) at=420n
meas tran d1p_lo find v(d1p) at=540n
meas tran d1n_hi find v(d1n) at=540n
meas tran d1n_lo find v(d1n) at=420n
meas tran d3p_hi find v(d3p) at=420n
meas tran d3p_lo find v(d3p) at=540n
meas tran y1_hi find y1 at=420n
meas tran y1_lo find y1 at=540n
meas tran idd avg vdd#branch from=500n to=1000n
meas tran irp avg vrp#branch from=500n to=1000n
meas tran irn avg vrn#branch from=500n to=1000n
meas tran idd0 avg vdd#branch from=1400n to=1900n
let idd_ua = -idd*1e6
let idd_r0_ua = -idd0*1e6
let irefp_ua = -irp*1e6
let irefn_ua = -irn*1e6
let pdd_uw = idd_ua*v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "idd_r0_ua = $&idd_r0_ua"
echo "pdd_uw = $&pdd_uw"
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
wrdata sampler_tran.txt v(clk) v(rstn) v(q) v(stb) v(ck) v(bs) v(rsel) v(rstb) y1 y3
.endc
.end
