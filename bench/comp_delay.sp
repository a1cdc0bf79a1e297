comp decision delay vs overdrive at vc, rsel 1, y = +1
* levels centred on vc = 0 at tt for h16 at 20.5 units, then 0.1 to 100 mV at vc either side
vdd VDD 0 {vdd}
vib vdib 0 {vdd}
iib vdib IB 10u
vp v2ps 0 PWL(0.000n {vcm-0.1309469} 12.000n {vcm-0.1309469} 13.000n {vcm-0.1289967} 43.250n {vcm-0.1289967} 44.250n {vcm-0.1291225} 74.500n {vcm-0.1291225} 75.500n {vcm-0.1288709} 105.750n {vcm-0.1288709} 106.750n {vcm-0.1292483} 137.000n {vcm-0.1292483} 138.000n {vcm-0.1284305} 168.250n {vcm-0.1284305} 169.250n {vcm-0.1296887} 199.500n {vcm-0.1296887} 200.500n {vcm-0.1271724} 230.750n {vcm-0.1271724} 231.750n {vcm-0.1309469} 262.000n {vcm-0.1309469} 263.000n {vcm-0.1227689} 293.250n {vcm-0.1227689} 294.250n {vcm-0.1353503} 324.500n {vcm-0.1353503} 325.500n {vcm-0.0661522} 355.750n {vcm-0.0661522} 356.750n {vcm-0.1919671} 387.000n {vcm-0.1919671} 388.000n {vcm+0.6500000} 418.250n {vcm+0.6500000} 419.250n {vcm-0.6500000})
vn v2ns 0 PWL(0.000n {vcm+0.1309469} 12.000n {vcm+0.1309469} 13.000n {vcm+0.1289967} 43.250n {vcm+0.1289967} 44.250n {vcm+0.1291225} 74.500n {vcm+0.1291225} 75.500n {vcm+0.1288709} 105.750n {vcm+0.1288709} 106.750n {vcm+0.1292483} 137.000n {vcm+0.1292483} 138.000n {vcm+0.1284305} 168.250n {vcm+0.1284305} 169.250n {vcm+0.1296887} 199.500n {vcm+0.1296887} 200.500n {vcm+0.1271724} 230.750n {vcm+0.1271724} 231.750n {vcm+0.1309469} 262.000n {vcm+0.1309469} 263.000n {vcm+0.1227689} 293.250n {vcm+0.1227689} 294.250n {vcm+0.1353503} 324.500n {vcm+0.1353503} 325.500n {vcm+0.0661522} 355.750n {vcm+0.0661522} 356.750n {vcm+0.1919671} 387.000n {vcm+0.1919671} 388.000n {vcm-0.6500000} 418.250n {vcm-0.6500000} 419.250n {vcm+0.6500000})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 {vrefp}
vhn hns 0 {vrefn}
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
save v(CK) v(Q) v(QB) v(VDD) i(vdd) v(xc.vcp) v(xc.vcn) v(xc.pap) v(xc.pan)
tran 10p 478.75n
let vh = v(VDD)[0]/2
let vcd = v(xc.vcp)-v(xc.vcn)
let vpd = v(xc.pap)-v(xc.pan)
let bad = 0
meas tran d1 TRIG v(CK) VAL=$&vh RISE=1 TD=39.25n TARG v(Q) VAL=$&vh CROSS=1 TD=39.25n
meas tran vc1 FIND vcd AT=40.75n
meas tran qa1 FIND v(Q) AT=51.25n
meas tran qb1 FIND v(Q) AT=71.50n
let e1 = ((qa1 gt vh) ne 1) + ((qb1 gt vh) ne 1)
let bad = bad + e1
let dn1 = d1*1e9
let vm1 = vc1*1e3
echo "delay_p0p1_ns = $&dn1"
echo "vc_p0p1_mv = $&vm1"
meas tran d2 TRIG v(CK) VAL=$&vh RISE=1 TD=70.50n TARG v(Q) VAL=$&vh CROSS=1 TD=70.50n
meas tran vc2 FIND vcd AT=72.00n
meas tran qa2 FIND v(Q) AT=82.50n
meas tran qb2 FIND v(Q) AT=102.75n
let e2 = ((qa2 gt vh) ne 0) + ((qb2 gt vh) ne 0)
let bad = bad + e2
let dn2 = d2*1e9
let vm2 = vc2*1e3
echo "delay_m0p1_ns = $&dn2"
echo "vc_m0p1_mv = $&vm2"
meas tran d3 TRIG v(CK) VAL=$&vh RISE=1 TD=101.75n TARG v(Q) VAL=$&vh CROSS=1 TD=101.75n
meas tran vc3 FIND vcd AT=103.25n
meas tran qa3 FIND v(Q) AT=113.75n
meas tran qb3 FIND v(Q) AT=134.00n
let e3 = ((qa3 gt vh) ne 1) + ((qb3 gt vh) ne 1)
let bad = bad + e3
let dn3 = d3*1e9
let vm3 = vc3*1e3
echo "delay_p0p3_ns = $&dn3"
echo "vc_p0p3_mv = $&vm3"
meas tran d4 TRIG v(CK) VAL=$&vh RISE=1 TD=133.00n TARG v(Q) VAL=$&vh CROSS=1 TD=133.00n
meas tran vc4 FIND vcd AT=134.50n
meas tran qa4 FIND v(Q) AT=145.00n
meas tran qb4 FIND v(Q) AT=165.25n
let e4 = ((qa4 gt vh) ne 0) + ((qb4 gt vh) ne 0)
let bad = bad + e4
let dn4 = d4*1e9
let vm4 = vc4*1e3
echo "delay_m0p3_ns = $&dn4"
echo "vc_m0p3_mv = $&vm4"
meas tran d5 TRIG v(CK) VAL=$&vh RISE=1 TD=164.25n TARG v(Q) VAL=$&vh CROSS=1 TD=164.25n
meas tran vc5 FIND vcd AT=165.75n
meas tran qa5 FIND v(Q) AT=176.25n
meas tran qb5 FIND v(Q) AT=196.50n
let e5 = ((qa5 gt vh) ne 1) + ((qb5 gt vh) ne 1)
let bad = bad + e5
let dn5 = d5*1e9
let vm5 = vc5*1e3
echo "delay_p1_ns = $&dn5"
echo "vc_p1_mv = $&vm5"
meas tran d6 TRIG v(CK) VAL=$&vh RISE=1 TD=195.50n TARG v(Q) VAL=$&vh CROSS=1 TD=195.50n
meas tran vc6 FIND vcd AT=197.00n
meas tran qa6 FIND v(Q) AT=207.50n
meas tran qb6 FIND v(Q) AT=227.75n
let e6 = ((qa6 gt vh) ne 0) + ((qb6 gt vh) ne 0)
let bad = bad + e6
let dn6 = d6*1e9
let vm6 = vc6*1e3
echo "delay_m1_ns = $&dn6"
echo "vc_m1_mv = $&vm6"
meas tran d7 TRIG v(CK) VAL=$&vh RISE=1 TD=226.75n TARG v(Q) VAL=$&vh CROSS=1 TD=226.75n
meas tran vc7 FIND vcd AT=228.25n
meas tran qa7 FIND v(Q) AT=238.75n
meas tran qb7 FIND v(Q) AT=259.00n
let e7 = ((qa7 gt vh) ne 1) + ((qb7 gt vh) ne 1)
let bad = bad + e7
let dn7 = d7*1e9
let vm7 = vc7*1e3
echo "delay_p3_ns = $&dn7"
echo "vc_p3_mv = $&vm7"
meas tran d8 TRIG v(CK) VAL=$&vh RISE=1 TD=258.00n TARG v(Q) VAL=$&vh CROSS=1 TD=258.00n
meas tran vc8 FIND vcd AT=259.50n
meas tran qa8 FIND v(Q) AT=270.00n
meas tran qb8 FIND v(Q) AT=290.25n
let e8 = ((qa8 gt vh) ne 0) + ((qb8 gt vh) ne 0)
let bad = bad + e8
let dn8 = d8*1e9
let vm8 = vc8*1e3
echo "delay_m3_ns = $&dn8"
echo "vc_m3_mv = $&vm8"
meas tran d9 TRIG v(CK) VAL=$&vh RISE=1 TD=289.25n TARG v(Q) VAL=$&vh CROSS=1 TD=289.25n
meas tran vc9 FIND vcd AT=290.75n
meas tran qa9 FIND v(Q) AT=301.25n
meas tran qb9 FIND v(Q) AT=321.50n
let e9 = ((qa9 gt vh) ne 1) + ((qb9 gt vh) ne 1)
let bad = bad + e9
let dn9 = d9*1e9
let vm9 = vc9*1e3
echo "delay_p10_ns = $&dn9"
echo "vc_p10_mv = $&vm9"
meas tran d10 TRIG v(CK) VAL=$&vh RISE=1 TD=320.50n TARG v(Q) VAL=$&vh CROSS=1 TD=320.50n
meas tran vc10 FIND vcd AT=322.00n
meas tran qa10 FIND v(Q) AT=332.50n
meas tran qb10 FIND v(Q) AT=352.75n
let e10 = ((qa10 gt vh) ne 0) + ((qb10 gt vh) ne 0)
let bad = bad + e10
let dn10 = d10*1e9
let vm10 = vc10*1e3
echo "delay_m10_ns = $&dn10"
echo "vc_m10_mv = $&vm10"
meas tran d11 TRIG v(CK) VAL=$&vh RISE=1 TD=351.75n TARG v(Q) VAL=$&vh CROSS=1 TD=351.75n
meas tran vc11 FIND vcd AT=353.25n
meas tran qa11 FIND v(Q) AT=363.75n
meas tran qb11 FIND v(Q) AT=384.00n
let e11 = ((qa11 gt vh) ne 1) + ((qb11 gt vh) ne 1)
let bad = bad + e11
let dn11 = d11*1e9
let vm11 = vc11*1e3
echo "delay_p100_ns = $&dn11"
echo "vc_p100_mv = $&vm11"
meas tran d12 TRIG v(CK) VAL=$&vh RISE=1 TD=383.00n TARG v(Q) VAL=$&vh CROSS=1 TD=383.00n
meas tran vc12 FIND vcd AT=384.50n
meas tran qa12 FIND v(Q) AT=395.00n
meas tran qb12 FIND v(Q) AT=415.25n
let e12 = ((qa12 gt vh) ne 0) + ((qb12 gt vh) ne 0)
let bad = bad + e12
let dn12 = d12*1e9
let vm12 = vc12*1e3
echo "delay_m100_ns = $&dn12"
echo "vc_m100_mv = $&vm12"
meas tran d13 TRIG v(CK) VAL=$&vh RISE=1 TD=414.25n TARG v(Q) VAL=$&vh CROSS=1 TD=414.25n
meas tran vc13 FIND vcd AT=415.75n
meas tran qa13 FIND v(Q) AT=426.25n
meas tran qb13 FIND v(Q) AT=446.50n
let e13 = ((qa13 gt vh) ne 1) + ((qb13 gt vh) ne 1)
let bad = bad + e13
let dn13 = d13*1e9
let vm13 = vc13*1e3
echo "delay_hi_ns = $&dn13"
echo "vc_hi_mv = $&vm13"
meas tran d14 TRIG v(CK) VAL=$&vh RISE=1 TD=445.50n TARG v(Q) VAL=$&vh CROSS=1 TD=445.50n
meas tran vc14 FIND vcd AT=447.00n
meas tran qa14 FIND v(Q) AT=457.50n
meas tran qb14 FIND v(Q) AT=477.75n
let e14 = ((qa14 gt vh) ne 0) + ((qb14 gt vh) ne 0)
let bad = bad + e14
let dn14 = d14*1e9
let vm14 = vc14*1e3
echo "delay_lo_ns = $&dn14"
echo "vc_lo_mv = $&vm14"
meas tran gp FIND vpd AT=290.75n
meas tran gm FIND vpd AT=322.00n
let pre_gain = (gp-gm)/(vc9-vc10)
echo "pre_gain = $&pre_gain"
echo "wrong_decisions = $&bad"
meas tran iavg AVG i(vdd) FROM=72.50n TO=385.00n
let iu = -iavg*1e6
let pw = -iavg*v(VDD)[0]*1e3
echo "idd_32m_ua = $&iu"
echo "power_32m_mw = $&pw"
.endc
.end
