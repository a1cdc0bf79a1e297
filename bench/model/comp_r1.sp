comp model parameters at the range 1 tap: raw thresholds and hysteresis in v2, slow v2 ramps, both dac levels, preamp lag
vdd VDD 0 {vdd}
* ib1 and ib2 go unused, their mirrors tied off at vdd
xb VDD 0 VDD VDD IB bias
vp v2ps 0 dc {vcm-0.1312529} ac 0.5 PWL(0.000n {vcm-0.1312529} 100.000n {vcm-0.1312529} 1662.500n {vcm-0.1262529} 3225.000n {vcm-0.1312529} 3255.250n {vcm-0.1312529} 3256.250n {vcm+0.1262529} 3356.250n {vcm+0.1262529} 4918.750n {vcm+0.1312529} 6481.250n {vcm+0.1262529} 6511.500n {vcm+0.1262529})
vn v2ns 0 dc {vcm+0.1312529} ac -0.5 PWL(0.000n {vcm+0.1312529} 100.000n {vcm+0.1312529} 1662.500n {vcm+0.1262529} 3225.000n {vcm+0.1312529} 3255.250n {vcm+0.1312529} 3256.250n {vcm-0.1262529} 3356.250n {vcm-0.1262529} 4918.750n {vcm-0.1312529} 6481.250n {vcm-0.1262529} 6511.500n {vcm-0.1262529})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 PWL(0.000n {vrefp} 3255.250n {vrefp} 3256.250n {vrefn} 6511.500n {vrefn})
vhn hns 0 PWL(0.000n {vrefn} 3255.250n {vrefn} 3256.250n {vrefp} 6511.500n {vrefp})
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 PWL(0.000n {vdd} 3255.250n {vdd} 3256.250n {vdd} 6511.500n {vdd})
vrsb RSELB 0 PWL(0.000n 0 3255.250n 0 3256.250n 0 6511.500n 0)
vck cks 0 PULSE(0 {vdd} 9.750n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(VDD) v(V2P) v(V2N) v(xc.pap) v(xc.pan)
* lag of the preamp from v2, clock low, near the range 1 threshold
op
ac dec 40 1e5 1e9
let hc = (v(xc.pap)-v(xc.pan))/(v(V2P)-v(V2N))
let phc = 180/pi*cph(hc)
let lagc = -(phc - phc[0])/(360*frequency)
meas ac lag_comp avg lagc from=1e6 to=6e6
tran 0.1n 6512.5n 0 25p
let vh = v(VDD)[0]/2
let v2d = v(V2P)-v(V2N)
meas tran tu0 WHEN v(Q)=$&vh RISE=1 TD=100.0n
meas tran td0 WHEN v(Q)=$&vh FALL=1 TD=1662.5n
let eu0 = floor((tu0-10n)/31.25n)*31.25n+10n
let ed0 = floor((td0-10n)/31.25n)*31.25n+10n
meas tran vu0 FIND v2d AT=$&eu0
meas tran vd0 FIND v2d AT=$&ed0
let th0 = (vu0+vd0)/2
let hy0 = vu0-vd0
echo "th_r1_yp = $&th0"
echo "hy_r1_yp = $&hy0"
meas tran tu1 WHEN v(Q)=$&vh RISE=1 TD=3356.2n
meas tran td1 WHEN v(Q)=$&vh FALL=1 TD=4918.8n
let eu1 = floor((tu1-10n)/31.25n)*31.25n+10n
let ed1 = floor((td1-10n)/31.25n)*31.25n+10n
meas tran vu1 FIND v2d AT=$&eu1
meas tran vd1 FIND v2d AT=$&ed1
let th1 = (vu1+vd1)/2
let hy1 = vu1-vd1
echo "th_r1_ym = $&th1"
echo "hy_r1_ym = $&hy1"
* a trip past its own ramp would read the next segment's edge
let missed = (tu0 gt 1662.5n) + (td0 gt 3225n) + (tu1 gt 4918.8n) + (td1 gt 6481.25n)
echo "missed_r1 = $&missed"
.endc
.end
