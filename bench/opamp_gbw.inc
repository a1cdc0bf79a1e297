* op-amp unity-gain frequency and dc gain from xdut's virtual grounds to outp, outn; the deck gives bias, dut and load
.include bench/opamp_dc_loop.inc
vip ip0 vcm dc 0 ac 0.5
vin in0 vcm dc 0 ac -0.5
.control
set num_threads=1
op
ac dec 40 1 1e9
let adb = db((v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn)))
meas ac gbw_hz when adb=0 fall=1
meas ac a0_db find adb at=10
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
