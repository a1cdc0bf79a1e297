integ1 model parameters: integrator gains, op-amp 1 gain, gbw, offset and input noise
* ib2 and ib3 go unused, their mirrors tied off at vdd
xb vdd 0 ib vdd vdd bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
* stand-in for integ2's inputs: 100k to its virtual ground
rlp outp vcm 100k
rln outn vcm 100k
.include bench/opamp_dc_loop.inc
vip ip0 vcm dc 0 ac 0.5
vin in0 vcm dc 0 ac -0.5
* dac drive into the 200 ohm returns, off in the first run
iyp vcm dpa dc 0 ac 0
iyn vcm dna dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(xdut.sp) v(xdut.sn) v(inp) v(inn) v(dp) v(dn)
op
let vsd = v(xdut.sp)-v(xdut.sn)
let vod = v(outp)-v(outn)
ac dec 40 10 1e9
let ha = (v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn))
let adb = db(ha)
let am = mag(ha)
meas ac gbw1 when adb=0 fall=1
meas ac a1 find am at=10
* w = omega |h| over 100 to 316 kHz, signed as -im(h): positive for out = w/s in
let hx = (v(outp)-v(outn))/(v(inp)-v(inn))
let wx = 2*pi*frequency*mag(hx)*((imag(hx) lt 0)-(imag(hx) gt 0))
meas ac w1x avg wx from=100e3 to=316e3
* excess lag of the integrator over the limit cycle's harmonics, resistors' own rc included
let lagx = -(180/pi*cph(hx) + 90)/(360*frequency)
meas ac lag1 avg lagx from=1e6 to=6e6
* offset: the input difference that gives zero output difference
let vos1 = op1.vsd - op1.vod/a1
echo "vos1 = $&vos1"
alter vip acmag = 0
alter vin acmag = 0
alter iyp acmag = 2.5m
alter iyn acmag = -2.5m
ac dec 40 10e3 10e6
let hy = (v(outp)-v(outn))/(v(dp)-v(dn))
let wy = 2*pi*frequency*mag(hy)*((imag(hy) lt 0)-(imag(hy) gt 0))
meas ac w1y avg wy from=100e3 to=316e3
alter iyp acmag = 0
alter iyn acmag = 0
alter vip acmag = 1
* the save list above stops .noise from saving, and its spectrum is the plot before the integrated one
delete all
* 500 Hz steps from 1 kHz, 10 kHz is point 18
noise v(outp,outn) vip lin 124 1e3 62.5e3
setplot previous
let en1_10k = inoise_spectrum[18]
let pn = inoise_spectrum^2
let np = length(pn)
let pm = (mean(pn)*np - (pn[0]+pn[np-1])/2)/(np-1)
let en1 = sqrt(pm)
echo "en1 = $&en1"
echo "en1_10k = $&en1_10k"
.endc
.end
