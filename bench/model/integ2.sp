integ2 model parameters: integrator gains, op-amp 2 gain and gbw, comparator load
* ib1 goes unused, its mirror tied off at vdd
xb vdd 0 vdd ib ibc bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ2
xc vdd 0 ibc outp outn vcm vcm 0 vdd 0 0 q qb comp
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
ac dec 40 10 1e9
let ha = (v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn))
let adb = db(ha)
let am = mag(ha)
meas ac gbw2 when adb=0 fall=1
meas ac a2 find am at=10
* w = omega |h| over 100 to 316 kHz, signed as -im(h): positive for out = w/s in
let hx = (v(outp)-v(outn))/(v(inp)-v(inn))
let wx = 2*pi*frequency*mag(hx)*((imag(hx) lt 0)-(imag(hx) gt 0))
meas ac w2x avg wx from=100e3 to=316e3
* excess lag of the integrator over the limit cycle's harmonics, resistors' own rc included
let lagx = -(180/pi*cph(hx) + 90)/(360*frequency)
meas ac lag2 avg lagx from=1e6 to=6e6
alter vip acmag = 0
alter vin acmag = 0
alter iyp acmag = 2.5m
alter iyn acmag = -2.5m
ac dec 40 10e3 10e6
let hy = (v(outp)-v(outn))/(v(dp)-v(dn))
let wy = 2*pi*frequency*mag(hy)*((imag(hy) lt 0)-(imag(hy) gt 0))
meas ac w2y avg wy from=100e3 to=316e3
.endc
.end
