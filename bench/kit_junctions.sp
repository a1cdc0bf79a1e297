sampler on plain kit cells against extracted kit cells, range 1, q pattern of 8 clk periods
.include build/junctions/sampler_ext.spice

* stimulus and loads of sampler_tran, one set a sampler
.subckt rig vrp vrn clk rng rstn q qb stb ck rsel rselb rst rstb bs d1p d1n d2p d2n d3p d3n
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
vrng rng0 0 {vdd}
rrng rng0 rng 100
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
.ends rig

* plain kit cells
vdd vdd 0 {vdd}
xs vdd 0 vrp vrn clk rng rstn q qb stb ck rsel rselb rst rstb bs d1p d1n d2p d2n d3p d3n sampler
xsr vrp vrn clk rng rstn q qb stb ck rsel rselb rst rstb bs d1p d1n d2p d2n d3p d3n rig

* extracted kit cells
vdde vdde 0 {vdd}
xe vdde 0 vrpe vrne clke rnge rstne qe qbe stbe cke rsele rselbe rste rstbe bse d1pe d1ne d2pe d2ne d3pe d3ne sampler_ext
xer vrpe vrne clke rnge rstne qe qbe stbe cke rsele rselbe rste rstbe bse d1pe d1ne d2pe d2ne d3pe d3ne rig

.control
set num_threads=1
save vdd clk clke d1p d1n d1pe d1ne vdd#branch vdde#branch
tran 20p 600n
let vh = v(vdd)[0]/2
set vh = "$&vh"
let y = v(d1p)-v(d1n)
let ye = v(d1pe)-v(d1ne)
* d1 crossing after the falling clk edge that takes q high, then low
meas tran t_rise trig v(clk) val=$vh fall=1 td=316n targ y val=0 rise=1
meas tran t_fall trig v(clk) val=$vh fall=1 td=441n targ y val=0 fall=1
meas tran te_rise trig v(clke) val=$vh fall=1 td=316n targ ye val=0 rise=1
meas tran te_fall trig v(clke) val=$vh fall=1 td=441n targ ye val=0 fall=1
* one q period: one rise, one fall, 8 clk edges
meas tran i_plain avg vdd#branch from=316n to=566n
meas tran i_ext avg vdde#branch from=316n to=566n
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let skew_ps = rise_ps - fall_ps
let idd_ua = -i_plain*1e6
let rise_ext_ps = te_rise*1e12
let fall_ext_ps = te_fall*1e12
let skew_ext_ps = rise_ext_ps - fall_ext_ps
let idd_ext_ua = -i_ext*1e6
let rise_diff_ps = rise_ext_ps - rise_ps
let fall_diff_ps = fall_ext_ps - fall_ps
let skew_diff_ps = skew_ext_ps - skew_ps
let idd_diff_ua = idd_ext_ua - idd_ua
let rise_diff_pct = 100*rise_diff_ps/rise_ps
let fall_diff_pct = 100*fall_diff_ps/fall_ps
let skew_diff_pct = 100*skew_diff_ps/abs(skew_ps)
let idd_diff_pct = 100*idd_diff_ua/idd_ua
echo "rise_ps = $&rise_ps"
echo "rise_ext_ps = $&rise_ext_ps"
echo "rise_diff_ps = $&rise_diff_ps"
echo "rise_diff_pct = $&rise_diff_pct"
echo "fall_ps = $&fall_ps"
echo "fall_ext_ps = $&fall_ext_ps"
echo "fall_diff_ps = $&fall_diff_ps"
echo "fall_diff_pct = $&fall_diff_pct"
echo "skew_ps = $&skew_ps"
echo "skew_ext_ps = $&skew_ext_ps"
echo "skew_diff_ps = $&skew_diff_ps"
echo "skew_diff_pct = $&skew_diff_pct"
echo "idd_ua = $&idd_ua"
echo "idd_ext_ua = $&idd_ext_ua"
echo "idd_diff_ua = $&idd_diff_ua"
echo "idd_diff_pct = $&idd_diff_pct"
.endc
.end
