comp kickback at the taps and step response of the hysteresis path, rsel 1
* levels about vc = 0 at tt for h16 at 20.5 units
vdd VDD 0 {vdd}
vib vdib 0 {vdd}
iib vdib IB 10u
vp v2ps 0 PWL(0.000n {vcm-0.1293682} 30.000n {vcm-0.1293682} 31.000n {vcm-0.1287391} 61.250n {vcm-0.1287391} 62.250n {vcm-0.1293682} 92.500n {vcm-0.1293682} 93.500n {vcm-0.1287391} 123.750n {vcm-0.1287391} 124.750n {vcm-0.1293682} 155.000n {vcm-0.1293682} 156.000n {vcm-0.1287391} 186.250n {vcm-0.1287391} 187.250n {vcm-0.1293682} 217.500n {vcm-0.1293682} 218.500n {vcm-0.1287391} 260.000n {vcm-0.1287391} 261.000n {vcm+0.0000000} 560.000n {vcm+0.0000000} 560.500n {vcm+0.1000000})
vn v2ns 0 PWL(0.000n {vcm+0.1293682} 30.000n {vcm+0.1293682} 31.000n {vcm+0.1287391} 61.250n {vcm+0.1287391} 62.250n {vcm+0.1293682} 92.500n {vcm+0.1293682} 93.500n {vcm+0.1287391} 123.750n {vcm+0.1287391} 124.750n {vcm+0.1293682} 155.000n {vcm+0.1293682} 156.000n {vcm+0.1287391} 186.250n {vcm+0.1287391} 187.250n {vcm+0.1293682} 217.500n {vcm+0.1293682} 218.500n {vcm+0.1287391} 260.000n {vcm+0.1287391} 261.000n {vcm-0.0000000} 560.000n {vcm-0.0000000} 560.500n {vcm-0.1000000})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 PWL(0 {vrefp} 359.75n {vrefp} 360.25n {vrefn} 410.00n {vrefn} 410.50n {vrefp})
vhn hns 0 PWL(0 {vrefn} 359.75n {vrefn} 360.25n {vrefp} 410.00n {vrefp} 410.50n {vrefn})
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 {vdd}
vrsb RSELB 0 0
vck cks 0 PULSE(0 {vdd} 9.750n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(VDD) v(xc.vcp) v(xc.vcn) v(hps)
tran 10p 760.0n
let vh = v(VDD)[0]/2
let vcd = v(xc.vcp)-v(xc.vcn)
let vcc = (v(xc.vcp)+v(xc.vcn))/2
let kd = 0
let kc = 0
let kr = 0
meas tran b2 FIND vcd AT=72.00n
meas tran bc2 FIND vcc AT=72.00n
meas tran mx2 MAX vcd FROM=72.00n TO=87.50n
meas tran mn2 MIN vcd FROM=72.00n TO=87.50n
meas tran cx2 MAX vcc FROM=72.00n TO=87.50n
meas tran cn2 MIN vcc FROM=72.00n TO=87.50n
meas tran r2 FIND vcd AT=87.50n
let kd = max(kd, max(abs(mx2-b2), abs(mn2-b2)))
let kc = max(kc, max(abs(cx2-bc2), abs(cn2-bc2)))
let kr = max(kr, abs(r2-b2))
meas tran b3 FIND vcd AT=103.25n
meas tran bc3 FIND vcc AT=103.25n
meas tran mx3 MAX vcd FROM=103.25n TO=118.75n
meas tran mn3 MIN vcd FROM=103.25n TO=118.75n
meas tran cx3 MAX vcc FROM=103.25n TO=118.75n
meas tran cn3 MIN vcc FROM=103.25n TO=118.75n
meas tran r3 FIND vcd AT=118.75n
let kd = max(kd, max(abs(mx3-b3), abs(mn3-b3)))
let kc = max(kc, max(abs(cx3-bc3), abs(cn3-bc3)))
let kr = max(kr, abs(r3-b3))
meas tran b4 FIND vcd AT=134.50n
meas tran bc4 FIND vcc AT=134.50n
meas tran mx4 MAX vcd FROM=134.50n TO=150.00n
meas tran mn4 MIN vcd FROM=134.50n TO=150.00n
meas tran cx4 MAX vcc FROM=134.50n TO=150.00n
meas tran cn4 MIN vcc FROM=134.50n TO=150.00n
meas tran r4 FIND vcd AT=150.00n
let kd = max(kd, max(abs(mx4-b4), abs(mn4-b4)))
let kc = max(kc, max(abs(cx4-bc4), abs(cn4-bc4)))
let kr = max(kr, abs(r4-b4))
meas tran b5 FIND vcd AT=165.75n
meas tran bc5 FIND vcc AT=165.75n
meas tran mx5 MAX vcd FROM=165.75n TO=181.25n
meas tran mn5 MIN vcd FROM=165.75n TO=181.25n
meas tran cx5 MAX vcc FROM=165.75n TO=181.25n
meas tran cn5 MIN vcc FROM=165.75n TO=181.25n
meas tran r5 FIND vcd AT=181.25n
let kd = max(kd, max(abs(mx5-b5), abs(mn5-b5)))
let kc = max(kc, max(abs(cx5-bc5), abs(cn5-bc5)))
let kr = max(kr, abs(r5-b5))
meas tran b6 FIND vcd AT=197.00n
meas tran bc6 FIND vcc AT=197.00n
meas tran mx6 MAX vcd FROM=197.00n TO=212.50n
meas tran mn6 MIN vcd FROM=197.00n TO=212.50n
meas tran cx6 MAX vcc FROM=197.00n TO=212.50n
meas tran cn6 MIN vcc FROM=197.00n TO=212.50n
meas tran r6 FIND vcd AT=212.50n
let kd = max(kd, max(abs(mx6-b6), abs(mn6-b6)))
let kc = max(kc, max(abs(cx6-bc6), abs(cn6-bc6)))
let kr = max(kr, abs(r6-b6))
meas tran b7 FIND vcd AT=228.25n
meas tran bc7 FIND vcc AT=228.25n
meas tran mx7 MAX vcd FROM=228.25n TO=243.75n
meas tran mn7 MIN vcd FROM=228.25n TO=243.75n
meas tran cx7 MAX vcc FROM=228.25n TO=243.75n
meas tran cn7 MIN vcc FROM=228.25n TO=243.75n
meas tran r7 FIND vcd AT=243.75n
let kd = max(kd, max(abs(mx7-b7), abs(mn7-b7)))
let kc = max(kc, max(abs(cx7-bc7), abs(cn7-bc7)))
let kr = max(kr, abs(r7-b7))
let kdm = kd*1e3
let kcm = kc*1e3
let krm = kr*1e3
echo "kick_diff_mv = $&kdm"
echo "kick_cm_mv = $&kcm"
echo "kick_residual_mv = $&krm"
meas tran yb FIND vcd AT=359.00n
meas tran ya FIND vcd AT=408.00n
meas tran y50 WHEN v(hps)=0.8 CROSS=1 TD=355.00n
meas tran vb50 WHEN vcd=0 CROSS=1 TD=355.00n
let l99 = yb+0.99*(ya-yb)
meas tran vb99 WHEN vcd=$&l99 CROSS=1 TD=355.00n
let hy50 = (vb50-y50)*1e9
let hy99 = (vb99-y50)*1e9
let hstep = (ya-yb)
echo "y_step_vc_v = $&hstep"
echo "y_to_vc_t50_ns = $&hy50"
echo "y_to_vc_t99_ns = $&hy99"
meas tran cb FIND vcd AT=559.00n
meas tran ca FIND vcd AT=608.00n
let c50 = (cb+ca)/2
let c99 = cb+0.99*(ca-cb)
meas tran vc50 WHEN vcd=$&c50 CROSS=1 TD=559.00n
meas tran vc99 WHEN vcd=$&c99 CROSS=1 TD=559.00n
let v50 = (vc50-560.25n)*1e9
let v99 = (vc99-560.25n)*1e9
let vgain = (ca-cb)/0.2
echo "v2_to_vc_gain = $&vgain"
echo "v2_to_vc_t50_ns = $&v50"
echo "v2_to_vc_t99_ns = $&v99"
.endc
.end
