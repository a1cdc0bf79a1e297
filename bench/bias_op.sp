bias operating point and supply current, nfet diode loads
vdd vdd 0 {vdd}
xb vdd 0 ib1 ib2 ib3 bias
va1 ib1 d1 0
va2 ib2 d2 0
va3 ib3 d3 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
let ib1_ua = i(va1)*1e6
let ib2_ua = i(va2)*1e6
let ib3_ua = i(va3)*1e6
let itot_ua = -i(vdd)*1e6
let vd1 = v(d1)
let vn = v(xb.vn)
let vp = v(xb.vp)
let vxs = v(xb.xs)
let vs = v(xb.vs)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "itot_ua = $&itot_ua"
echo "vdiode = $&vd1"
echo "vn = $&vn"
echo "vp = $&vp"
echo "vxs = $&vxs"
echo "vs = $&vs"
.endc
.end
