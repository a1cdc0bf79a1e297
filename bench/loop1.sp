loop gain of op-amp 1 around its integrator, tian probes at AOP/OUTP and AON/OUTN
vdd vdd 0 {vdd}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
* ib3 goes unused, its mirror tied off at vdd
xb vdd 0 ib1 ib2 vdd bias
vrst rst 0 0
vrstb rstb 0 {vdd}

* inputs at VCM through 100 ohm
rip vcm inp 100
rin vcm inn 100

* dac nodes: 200 ohm to ac ground; dc loop closed through huge inductors
* hazard: an integrator has no dc feedback, so without these the outputs rail
rdp dp dpa 200
rdn dn dna 200
cdp dpa 0 1
cdn dna 0 1
lp v1p dp 1e9
ln v1n dn 1e9

* tian probes, x = OUTP side, y = AOP side
vprp v1p aop dc 0 ac 0
vprn v1n aon dc 0 ac 0
iprp 0 v1p dc 0 ac 0
iprn 0 v1n dc 0 ac 0
xdut vdd 0 vcm ib1 inp inn dp dn rst rstb aop aon v1p v1n integ1

* load: integ2 with its own dc loop, and the wire
cwp v1p 0 20f
cwn v1n 0 20f
rd2p d2p d2pa 200
rd2n d2n d2na 200
cd2p d2pa 0 1
cd2n d2na 0 1
l2p v2p d2p 1e9
l2n v2n d2n 1e9
xload vdd 0 vcm ib2 v1p v1n d2p d2n rst rstb v2p v2n v2p v2n integ2
rlp v2p vcm 200k
rln v2n vcm 200k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vocm = (v(v1p)+v(v1n))/2
echo "v1_cm = $&vocm"
let vcm2 = (v(v2p)+v(v2n))/2
echo "v2_cm = $&vcm2"
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 1e3 2e9
let vx = (v(v1p)-v(v1n))/2
let ix = (i(vprp)-i(vprn))/2
wrdata loop_dm_v.txt vx ix
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 1e3 2e9
let vx = (v(v1p)-v(v1n))/2
let ix = (i(vprp)-i(vprn))/2
wrdata loop_dm_i.txt vx ix
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @iprn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 1e3 2e9
let vx = (v(v1p)+v(v1n))/2
let ix = (i(vprp)+i(vprn))/2
wrdata loop_cm_v.txt vx ix
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 20 1e3 2e9
let vx = (v(v1p)+v(v1n))/2
let ix = (i(vprp)+i(vprn))/2
wrdata loop_cm_i.txt vx ix
.endc
.end
