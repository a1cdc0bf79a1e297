comp offset at vc, one v2 ramp up, rsel 1, y = +1
vdd VDD 0 {vdd}
vib vdib 0 {vdd}
iib vdib IB 10u
vp v2ps 0 PWL(0.000n {vcm-0.1417529} 100.000n {vcm-0.1417529} 2600.000n {vcm-0.1157529})
vn v2ns 0 PWL(0.000n {vcm+0.1417529} 100.000n {vcm+0.1417529} 2600.000n {vcm+0.1157529})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 {vrefp}
vhn hns 0 {vrefn}
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 {vdd}
vrsb RSELB 0 0
vck cks 0 PULSE(0 {vdd} 9.750n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(VDD) v(V2P) v(V2N)
tran 0.1n 2631.2n 0 25p
let vh = v(VDD)[0]/2
let v2d = v(V2P)-v(V2N)
meas tran q0 FIND v(Q) AT=100.0n
meas tran tu WHEN v(Q)=$&vh RISE=1 TD=100.0n
let eu = floor((tu-10n)/31.25n)*31.25n+10n
meas tran vu FIND v2d AT=$&eu
let os = (vu-3.250000e-04+0.257506*(1))*0.795000*1e3
if q0 > vh
  echo "start state wrong, no offset"
else
  echo "offset_mv = $&os"
end
.endc
.end
