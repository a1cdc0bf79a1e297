integ1 unity-gain frequency and dc gain, dc loop closed through the dac resistors
* the bias block's 10 uA from an ideal source, so that the row holds integ1 alone
iib vdd ib 10u
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
* stand-in for integ2's inputs: 100k to its virtual ground
rlp outp vcm 100k
rln outn vcm 100k
.include bench/opamp_dc_loop.inc
vip ip0 vcm dc 0 ac 0.5
vin in0 vcm dc 0 ac -0.5
.control
set num_threads=1
op
ac dec 40 1 1e9
let adb = db((v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn)))
meas ac gbw1_hz when adb=0 fall=1
meas ac a01_db find adb at=10
let gbw_mhz = gbw1_hz/1e6
let a0_db = a01_db
echo "gbw_mhz = $&gbw_mhz"
echo "a0_db = $&a0_db"
.endc
.end
