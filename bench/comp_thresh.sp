comp threshold h y and offset, slow v2 ramps, both rsel, both y
vdd VDD 0 {vdd}
vib vdib 0 {vdd}
iib vdib IB 10u
vp v2ps 0 PWL(0.000n {vcm-0.1312529} 100.000n {vcm-0.1312529} 1662.500n {vcm-0.1262529} 3225.000n {vcm-0.1312529} 3255.250n {vcm-0.1312529} 3256.250n {vcm+0.1262529} 3356.250n {vcm+0.1262529} 4918.750n {vcm+0.1312529} 6481.250n {vcm+0.1262529} 6511.500n {vcm+0.1262529} 6512.500n {vcm-0.1047754} 6612.500n {vcm-0.1047754} 8175.000n {vcm-0.0997754} 9737.500n {vcm-0.1047754} 9767.750n {vcm-0.1047754} 9768.750n {vcm+0.0997754} 9868.750n {vcm+0.0997754} 11431.250n {vcm+0.1047754} 12993.750n {vcm+0.0997754} 13024.000n {vcm+0.0997754})
vn v2ns 0 PWL(0.000n {vcm+0.1312529} 100.000n {vcm+0.1312529} 1662.500n {vcm+0.1262529} 3225.000n {vcm+0.1312529} 3255.250n {vcm+0.1312529} 3256.250n {vcm-0.1262529} 3356.250n {vcm-0.1262529} 4918.750n {vcm-0.1312529} 6481.250n {vcm-0.1262529} 6511.500n {vcm-0.1262529} 6512.500n {vcm+0.1047754} 6612.500n {vcm+0.1047754} 8175.000n {vcm+0.0997754} 9737.500n {vcm+0.1047754} 9767.750n {vcm+0.1047754} 9768.750n {vcm-0.0997754} 9868.750n {vcm-0.0997754} 11431.250n {vcm-0.1047754} 12993.750n {vcm-0.0997754} 13024.000n {vcm-0.0997754})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 PWL(0.000n {vrefp} 3255.250n {vrefp} 3256.250n {vrefn} 6511.500n {vrefn} 6512.500n {vrefp} 9767.750n {vrefp} 9768.750n {vrefn} 13024.000n {vrefn})
vhn hns 0 PWL(0.000n {vrefn} 3255.250n {vrefn} 3256.250n {vrefp} 6511.500n {vrefp} 6512.500n {vrefn} 9767.750n {vrefn} 9768.750n {vrefp} 13024.000n {vrefp})
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 PWL(0.000n {vdd} 3255.250n {vdd} 3256.250n {vdd} 6511.500n {vdd} 6512.500n 0 9767.750n 0 9768.750n 0 13024.000n 0)
vrsb RSELB 0 PWL(0.000n 0 3255.250n 0 3256.250n 0 6511.500n 0 6512.500n {vdd} 9767.750n {vdd} 9768.750n {vdd} 13024.000n {vdd})
vck cks 0 PULSE(0 {vdd} 9.750n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(VDD) v(V2P) v(V2N)
tran 0.1n 13025.0n 0 25p
let vh = v(VDD)[0]/2
let v2d = v(V2P)-v(V2N)
meas tran tu0 WHEN v(Q)=$&vh RISE=1 TD=100.0n
meas tran td0 WHEN v(Q)=$&vh FALL=1 TD=1662.5n
let eu0 = floor((tu0-10n)/31.25n)*31.25n+10n
let ed0 = floor((td0-10n)/31.25n)*31.25n+10n
meas tran vu0 FIND v2d AT=$&eu0
meas tran vd0 FIND v2d AT=$&ed0
let th0 = (vu0+vd0)/2
let hm0 = -th0/(1)
let os0 = (th0+0.257506*(1))*0.795000*1e3
let hy0 = (vu0-vd0)*0.795000*1e3
echo "h_r1_yp = $&hm0"
echo "offset_r1_yp_mv = $&os0"
echo "hyst_r1_yp_mv = $&hy0"
meas tran tu1 WHEN v(Q)=$&vh RISE=1 TD=3356.2n
meas tran td1 WHEN v(Q)=$&vh FALL=1 TD=4918.8n
let eu1 = floor((tu1-10n)/31.25n)*31.25n+10n
let ed1 = floor((td1-10n)/31.25n)*31.25n+10n
meas tran vu1 FIND v2d AT=$&eu1
meas tran vd1 FIND v2d AT=$&ed1
let th1 = (vu1+vd1)/2
let hm1 = -th1/(-1)
let os1 = (th1+0.257506*(-1))*0.795000*1e3
let hy1 = (vu1-vd1)*0.795000*1e3
echo "h_r1_ym = $&hm1"
echo "offset_r1_ym_mv = $&os1"
echo "hyst_r1_ym_mv = $&hy1"
meas tran tu2 WHEN v(Q)=$&vh RISE=1 TD=6612.5n
meas tran td2 WHEN v(Q)=$&vh FALL=1 TD=8175.0n
let eu2 = floor((tu2-10n)/31.25n)*31.25n+10n
let ed2 = floor((td2-10n)/31.25n)*31.25n+10n
meas tran vu2 FIND v2d AT=$&eu2
meas tran vd2 FIND v2d AT=$&ed2
let th2 = (vu2+vd2)/2
let hm2 = -th2/(1)
let os2 = (th2+0.204551*(1))*0.830000*1e3
let hy2 = (vu2-vd2)*0.830000*1e3
echo "h_r0_yp = $&hm2"
echo "offset_r0_yp_mv = $&os2"
echo "hyst_r0_yp_mv = $&hy2"
meas tran tu3 WHEN v(Q)=$&vh RISE=1 TD=9868.8n
meas tran td3 WHEN v(Q)=$&vh FALL=1 TD=11431.2n
let eu3 = floor((tu3-10n)/31.25n)*31.25n+10n
let ed3 = floor((td3-10n)/31.25n)*31.25n+10n
meas tran vu3 FIND v2d AT=$&eu3
meas tran vd3 FIND v2d AT=$&ed3
let th3 = (vu3+vd3)/2
let hm3 = -th3/(-1)
let os3 = (th3+0.204551*(-1))*0.830000*1e3
let hy3 = (vu3-vd3)*0.830000*1e3
echo "h_r0_ym = $&hm3"
echo "offset_r0_ym_mv = $&os3"
echo "hyst_r0_ym_mv = $&hy3"
.endc
.end
