.include bench/opamp_dc_loop.inc
vip ip0 vcm dc 0 ac 1
vin in0 vcm dc 0
.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
noise v(outp,outn) vip dec 10 1e3 1e7
setplot noise1
let k = 0
while k < 41
  let ff = frequency[k]
  let vn = inoise_spectrum[k]
  echo "noise f $&ff in $&vn"
  let k = k + 10
end
setplot const
* gain_db is the worst of the first three, x = 0 and +-0.9 (outputs at VCM +- 0.45)
set gain_worst = 1e3
foreach x 0 0.9 -0.9 1.32 -1.32
  alter vip dc = $x/2
  alter vin dc = -$x/2
  op
  let vo = v(outp)-v(outn)
  let vtop = v(outp)
  let vbot = v(outn)
  echo "x $x vo $&vo outp $&vtop outn $&vbot"
  ac dec 20 1 1e9
  let a = (v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn))
  let adb = db(a)
  let a0 = adb[0]
  let ph = 180/pi*cph(a)
  let k = 0
  let g = 1
  while g > 0
    let g = adb[k]
    let k = k + 1
  end
  let fu = frequency[k-1]
  echo "x $x a0 $&a0 funity $&fu"
  if abs($x) < 1
    if a0 < $gain_worst
      set gain_worst = "$&a0"
    end
  end
end
echo "gain_db = $gain_worst"
.endc
