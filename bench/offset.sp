offset of integ1 referred to the modulator input, dc loop through its own dac resistors
vdd vdd 0 {vdd}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
* ib2 and ib3 go unused, their mirrors tied off at vdd
xb vdd 0 ib1 vdd vdd bias
vrst rst 0 0
vrstb rstb 0 {vdd}
rip vcm inp 100
rin vcm inn 100
* y = v1: the loop settles where the dac level cancels the offset
xdut vdd 0 vcm ib1 inp inn v1p v1n rst rstb v1p v1n v1p v1n integ1
.control
set num_threads=1
op
let offmv = 1000*(v(v1p)-v(v1n))
echo "offset_mv = $&offmv"
let cmv = (v(v1p)+v(v1n))/2
echo "v1_cm = $&cmv"
.endc
.end
