.include bench/opamp_dc_loop.inc
vip ip0 vcm dc 0 ac 1
vin in0 vcm dc 0
.control
set num_threads=1
* x steps by twice the low side's miss, since the loop's dc gain is -1 and a side moves by -x/2
foreach mv 200 150 122 112
  set worst = 1e3
  set held = 1
  foreach side 1 -1
    let x = $side*2*(0.8-$mv/1000)
    let k = 0
    while k < 6
      let h = x/2
      alter vip dc = $&h
      let h = -x/2
      alter vin dc = $&h
      op
      let lo = v(outn)
      if $side < 0
        let lo = v(outp)
      end
      let vcmo = (v(outp)+v(outn))/2
      let x = x + $side*2*(lo-$mv/1000)
      let k = k + 1
    end
    let x = x - $side*2*(lo-$mv/1000)
    echo "side $side x $&x low $&lo cm $&vcmo"
    if abs(lo-$mv/1000) > 1e-3
      echo "swing: the low side misses $mv mv ($&lo v)"
      set held = 0
    end
    ac lin 1 1 1
    let a0 = db(mag((v(outp)-v(outn))/(v(xdut.sp)-v(xdut.sn))))
    echo "side $side low $mv mv a0 $&a0"
    if a0 < $worst
      set worst = "$&a0"
    end
  end
  if $held > 0
    echo "a0_db_$mv = $worst"
  end
end
.endc
