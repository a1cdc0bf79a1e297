loop model parameters: reset state, release, dac levels and delays, zero-input limit cycle, fs = 16 MHz
.param range=0 trel=270.625n
.include bench/loop.inc
vip inp_s 0 {vcm}
vin inn_s 0 {vcm}

.control
set num_threads=1
* run length and the start of the edge measures; a short run sets its own
set loop_stop = 24u
set edges_from = 4u
save v(clk) v(bs) v(vdd) v(xdut.rst) v(xdut.ck) v(xdut.q) v(xdut.xc.pap) v(xdut.xc.pan) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
save v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.d3p) v(xdut.d3n)
save v(xdut.xi1.sp) v(xdut.xi1.sn) v(xdut.xi2.sp) v(xdut.xi2.sn)
tran 2n $loop_stop 0 $&loop_step
let vh = v(vdd)[0]/2
let v1d = v(xdut.v1p)-v(xdut.v1n)
let v2d = v(xdut.v2p)-v(xdut.v2n)
let d1 = v(xdut.d1p)-v(xdut.d1n)
let d2 = v(xdut.d2p)-v(xdut.d2n)
let d3 = v(xdut.d3p)-v(xdut.d3n)
* capacitor voltages, the integrators' charge: the output plus the op-amp input, which is not near zero
* where an op-amp is driven out of its linear range (ss_cold in reset with the 40k switches of 27477b1: 11 and 32 mV)
let vg1 = v(xdut.xi1.sp)-v(xdut.xi1.sn)
let vg2 = v(xdut.xi2.sp)-v(xdut.xi2.sn)
let v1c = v1d+vg1
let v2c = v2d+vg2

* reset state where the reset switches open: charge, and the outputs beside it
meas tran t_release when v(xdut.rst)=$&vh fall=1
meas tran v1_reset find v1c at=$&t_release
meas tran v2_reset find v2c at=$&t_release
meas tran v1_out_reset find v1d at=$&t_release
meas tran v2_out_reset find v2d at=$&t_release
* op-amp input difference in reset, 10 ns before the release edge, which starts the integration
let t_hold = t_release - 10n
meas tran vg1_hold find vg1 at=$&t_hold
meas tran vg2_hold find vg2 at=$&t_hold
let vg1_mv = 1000*vg1_hold
let vg2_mv = 1000*vg2_hold
echo "vg1_reset_mv = $&vg1_mv"
echo "vg2_reset_mv = $&vg2_mv"
meas tran t_first_sample when v(xdut.ck)=$&vh rise=1 td=$&t_release
meas tran v1_first find v1c at=$&t_first_sample
meas tran v2_first find v2c at=$&t_first_sample

* dac edges after edges_from
let nt = length(d1)
let tm = time
let late = tm[1,nt-1] gt $edges_from
let up = (d1[1,nt-1] gt 0) and (d1[0,nt-2] le 0) and late
let dn = (d1[1,nt-1] lt 0) and (d1[0,nt-2] ge 0) and late
let nr = floor(mean(up)*length(up)+0.5)
let nf = floor(mean(dn)*length(dn)+0.5)
echo "dac_edges_rise = $&nr"
echo "dac_edges_fall = $&nf"

* delay from the sampling ck edge, the only one within 45 ns at 16 MHz
let bad = 0
let sr = 0
let k = 1
while k <= nr
  meas tran xr$&k when d1=0 rise=$&k td=$edges_from
  let tb = xr$&k - 45n
  meas tran cr$&k when v(xdut.ck)=$&vh rise=1 td=$&tb
  let dl = xr$&k - cr$&k
  let bad = bad + (dl le 0) + (dl ge 45n)
  let sr = sr + dl
  let k = k + 1
end
let sf = 0
let k = 1
while k <= nf
  meas tran xf$&k when d1=0 fall=$&k td=$edges_from
  let tb = xf$&k - 45n
  meas tran cf$&k when v(xdut.ck)=$&vh rise=1 td=$&tb
  let dl = xf$&k - cf$&k
  let bad = bad + (dl le 0) + (dl ge 45n)
  let sf = sf + dl
  let k = k + 1
end
let delay_rise = sr/nr
let delay_fall = sf/nf

* settled levels, middle half of each whole phase: an edge with the opposite one after it
let s1 = 0
let s2 = 0
let s3 = 0
let nh = 0
let k = 1
while k <= nr
  let ta = xr$&k
  if ta lt xf$&nf
    meas tran yr$&k when d1=0 fall=1 td=$&ta
    let tq = (yr$&k - ta)/4
    let t0 = ta + tq
    let t1 = yr$&k - tq
    meas tran h1r$&k avg d1 from=$&t0 to=$&t1
    meas tran h2r$&k avg d2 from=$&t0 to=$&t1
    meas tran h3r$&k avg d3 from=$&t0 to=$&t1
    let s1 = s1 + h1r$&k
    let s2 = s2 + h2r$&k
    let s3 = s3 + h3r$&k
    let nh = nh + 1
  end
  let k = k + 1
end
* a run too short for a whole phase of a level takes the open one after its last edge
let nhd = nh
if nh eq 0
  let ta = xr$&nr
  let tq = (tm[nt-1] - ta)/4
  let t0 = ta + tq
  let t1 = tm[nt-1] - tq
  meas tran h1open avg d1 from=$&t0 to=$&t1
  meas tran h2open avg d2 from=$&t0 to=$&t1
  meas tran h3open avg d3 from=$&t0 to=$&t1
  let s1 = h1open
  let s2 = h2open
  let s3 = h3open
  let nhd = 1
end
let dac_hi = s1/nhd
let dac2_hi = s2/nhd
let dac3_hi = s3/nhd
let s1 = 0
let s2 = 0
let s3 = 0
let nl = 0
let k = 1
while k <= nf
  let ta = xf$&k
  if ta lt xr$&nr
    meas tran yf$&k when d1=0 rise=1 td=$&ta
    let tq = (yf$&k - ta)/4
    let t0 = ta + tq
    let t1 = yf$&k - tq
    meas tran l1f$&k avg d1 from=$&t0 to=$&t1
    meas tran l2f$&k avg d2 from=$&t0 to=$&t1
    meas tran l3f$&k avg d3 from=$&t0 to=$&t1
    let s1 = s1 + l1f$&k
    let s2 = s2 + l2f$&k
    let s3 = s3 + l3f$&k
    let nl = nl + 1
  end
  let k = k + 1
end
let nld = nl
if nl eq 0
  let ta = xf$&nf
  let tq = (tm[nt-1] - ta)/4
  let t0 = ta + tq
  let t1 = tm[nt-1] - tq
  meas tran l1open avg d1 from=$&t0 to=$&t1
  meas tran l2open avg d2 from=$&t0 to=$&t1
  meas tran l3open avg d3 from=$&t0 to=$&t1
  let s1 = l1open
  let s2 = l2open
  let s3 = l3open
  let nld = 1
end
let dac_lo = s1/nld
let dac2_lo = s2/nld
let dac3_lo = s3/nld
echo "dac_phases_high = $&nh"
echo "dac_phases_low = $&nl"

if bad > 0
  echo "delay_rise = a dac edge without its ck edge"
  echo "delay_fall = a dac edge without its ck edge"
else
  echo "delay_rise = $&delay_rise"
  echo "delay_fall = $&delay_fall"
end
echo "dac_hi = $&dac_hi"
echo "dac_lo = $&dac_lo"
echo "dac2_hi = $&dac2_hi"
echo "dac2_lo = $&dac2_lo"
echo "dac3_hi = $&dac3_hi"
echo "dac3_lo = $&dac3_lo"

set wr_singlescale
set wr_vecnames
wrdata lc.txt v(clk) v(bs) v(xdut.ck) v(xdut.q) v(xdut.rst) v(xdut.xc.pap) v(xdut.xc.pan)
.endc
.end
