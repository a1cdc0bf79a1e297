comp model parameters at the range 0 tap: raw thresholds and hysteresis in v2, slow v2 ramps, both dac levels
vdd VDD 0 {vdd}
* ib1 and ib2 go unused, their mirrors tied off at vdd
xb VDD 0 VDD VDD IB bias
vp v2ps 0 dc {vcm-0.1047754} PWL(0.000n {vcm-0.1047754} 100.000n {vcm-0.1047754} 1662.500n {vcm-0.0997754} 3225.000n {vcm-0.1047754} 3255.250n {vcm-0.1047754} 3256.250n {vcm+0.0997754} 3356.250n {vcm+0.0997754} 4918.750n {vcm+0.1047754} 6481.250n {vcm+0.0997754} 6511.500n {vcm+0.0997754})
vn v2ns 0 dc {vcm+0.1047754} PWL(0.000n {vcm+0.1047754} 100.000n {vcm+0.1047754} 1662.500n {vcm+0.0997754} 3225.000n {vcm+0.1047754} 3255.250n {vcm+0.1047754} 3256.250n {vcm-0.0997754} 3356.250n {vcm-0.0997754} 4918.750n {vcm-0.1047754} 6481.250n {vcm-0.0997754} 6511.500n {vcm-0.0997754})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 PWL(0.000n {vrefp} 3255.250n {vrefp} 3256.250n {vrefn} 6511.500n {vrefn})
vhn hns 0 PWL(0.000n {vrefn} 3255.250n {vrefn} 3256.250n {vrefp} 6511.500n {vrefp})
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 PWL(0.000n 0 3255.250n 0 3256.250n 0 6511.500n 0)
vrsb RSELB 0 PWL(0.000n {vdd} 3255.250n {vdd} 3256.250n {vdd} 6511.500n {vdd})
* clock edges at 28.75 ns + k 31.25 ns, so the ramps meet the clock as in one run after the range 1 deck
vck cks 0 PULSE(0 {vdd} 28.500n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(VDD) v(V2P) v(V2N)
tran 0.1n 6512.5n 0 25p
let vh = v(VDD)[0]/2
let v2d = v(V2P)-v(V2N)
meas tran tu2 WHEN v(Q)=$&vh RISE=1 TD=100.0n
meas tran td2 WHEN v(Q)=$&vh FALL=1 TD=1662.5n
let eu2 = floor((tu2-28.75n)/31.25n)*31.25n+28.75n
let ed2 = floor((td2-28.75n)/31.25n)*31.25n+28.75n
meas tran vu2 FIND v2d AT=$&eu2
meas tran vd2 FIND v2d AT=$&ed2
let th2 = (vu2+vd2)/2
let hy2 = vu2-vd2
echo "th_r0_yp = $&th2"
echo "hy_r0_yp = $&hy2"
meas tran tu3 WHEN v(Q)=$&vh RISE=1 TD=3356.2n
meas tran td3 WHEN v(Q)=$&vh FALL=1 TD=4918.8n
let eu3 = floor((tu3-28.75n)/31.25n)*31.25n+28.75n
let ed3 = floor((td3-28.75n)/31.25n)*31.25n+28.75n
meas tran vu3 FIND v2d AT=$&eu3
meas tran vd3 FIND v2d AT=$&ed3
let th3 = (vu3+vd3)/2
let hy3 = vu3-vd3
echo "th_r0_ym = $&th3"
echo "hy_r0_ym = $&hy3"
* a trip past its own ramp would read the next segment's edge
let missed = (tu2 gt 1662.5n) + (td2 gt 3225n) + (tu3 gt 4918.8n) + (td3 gt 6481.25n)
echo "missed_r0 = $&missed"
.endc
.end
