integ1 unity-gain frequency and dc gain, dc loop closed through the dac resistors
* the bias block's 10 uA from an ideal source, so that the row holds integ1 alone
iib vdd ib 10u
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
* stand-in for integ2's inputs: 100k to its virtual ground
rlp outp vcm 100k
rln outn vcm 100k
vdd vdd 0 {vdd}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
vip ip0 vcm dc 0 ac 0.5
vin in0 vcm dc 0 ac -0.5
rip ip0 inp 100
rin in0 inn 100
* 1e9 h closes the loop at dc only
lp outp dp 1e9
ln outn dn 1e9
cdp dp dpa 1
cdn dn dna 1
rdp dpa vcm 200
rdn dna vcm 200
vrst rst 0 0
vrstb rstb 0 {vdd}
cwp outp 0 20f
cwn outn 0 20f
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
