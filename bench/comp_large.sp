comp large overdrive of both signs, both rsel, both y
vdd VDD 0 {vdd}
vib vdib 0 {vdd}
iib vdib IB 10u
vp v2ps 0 PWL(0.000n {vcm+0.6500000} 43.250n {vcm+0.6500000} 44.250n {vcm-0.6500000} 105.750n {vcm-0.6500000} 106.750n {vcm+0.6500000} 168.250n {vcm+0.6500000} 169.250n {vcm-0.6500000} 230.750n {vcm-0.6500000} 231.750n {vcm+0.6500000} 293.250n {vcm+0.6500000} 294.250n {vcm-0.6500000} 355.750n {vcm-0.6500000} 356.750n {vcm+0.6500000} 418.250n {vcm+0.6500000} 419.250n {vcm-0.6500000})
vn v2ns 0 PWL(0.000n {vcm-0.6500000} 43.250n {vcm-0.6500000} 44.250n {vcm+0.6500000} 105.750n {vcm+0.6500000} 106.750n {vcm-0.6500000} 168.250n {vcm-0.6500000} 169.250n {vcm+0.6500000} 230.750n {vcm+0.6500000} 231.750n {vcm-0.6500000} 293.250n {vcm-0.6500000} 294.250n {vcm+0.6500000} 355.750n {vcm+0.6500000} 356.750n {vcm-0.6500000} 418.250n {vcm-0.6500000} 419.250n {vcm+0.6500000})
rp v2ps V2P 100
rn v2ns V2N 100
vhp hps 0 PWL(0.000n {vrefp} 43.250n {vrefp} 44.250n {vrefp} 105.750n {vrefp} 106.750n {vrefn} 168.250n {vrefn} 169.250n {vrefn} 230.750n {vrefn} 231.750n {vrefp} 293.250n {vrefp} 294.250n {vrefp} 355.750n {vrefp} 356.750n {vrefn} 418.250n {vrefn} 419.250n {vrefn})
vhn hns 0 PWL(0.000n {vrefn} 43.250n {vrefn} 44.250n {vrefn} 105.750n {vrefn} 106.750n {vrefp} 168.250n {vrefp} 169.250n {vrefp} 230.750n {vrefp} 231.750n {vrefn} 293.250n {vrefn} 294.250n {vrefn} 355.750n {vrefn} 356.750n {vrefp} 418.250n {vrefp} 419.250n {vrefp})
rhp hps HP 210
rhn hns HN 210
vrs RSEL 0 PWL(0.000n {vdd} 43.250n {vdd} 44.250n {vdd} 105.750n {vdd} 106.750n {vdd} 168.250n {vdd} 169.250n {vdd} 230.750n {vdd} 231.750n 0 293.250n 0 294.250n 0 355.750n 0 356.750n 0 418.250n 0 419.250n 0)
vrsb RSELB 0 PWL(0.000n 0 43.250n 0 44.250n 0 105.750n 0 106.750n 0 168.250n 0 169.250n 0 230.750n 0 231.750n {vdd} 293.250n {vdd} 294.250n {vdd} 355.750n {vdd} 356.750n {vdd} 418.250n {vdd} 419.250n {vdd})
vck cks 0 PULSE(0 {vdd} 9.750n 0.5n 0.5n 15.1n 31.25n)
rck cks CK 50
xc VDD 0 IB V2P V2N HP HN RSEL RSELB CK 0 Q QB comp
cq Q 0 7f
cqb QB 0 7f

.control
set num_threads=1
save v(CK) v(Q) v(QB) v(VDD)
tran 10p 510.00n
let vh = v(VDD)[0]/2
let bad = 0
meas tran qa0 FIND v(Q) AT=51.25n
meas tran qb0 FIND v(QB) AT=51.25n
meas tran qc0 FIND v(Q) AT=71.50n
let bad = bad + ((qa0 gt vh) ne 1) + ((qb0 gt vh) ne 0) + ((qc0 gt vh) ne 1)
meas tran qa1 FIND v(Q) AT=113.75n
meas tran qb1 FIND v(QB) AT=113.75n
meas tran qc1 FIND v(Q) AT=134.00n
let bad = bad + ((qa1 gt vh) ne 0) + ((qb1 gt vh) ne 1) + ((qc1 gt vh) ne 0)
meas tran qa2 FIND v(Q) AT=176.25n
meas tran qb2 FIND v(QB) AT=176.25n
meas tran qc2 FIND v(Q) AT=196.50n
let bad = bad + ((qa2 gt vh) ne 1) + ((qb2 gt vh) ne 0) + ((qc2 gt vh) ne 1)
meas tran qa3 FIND v(Q) AT=238.75n
meas tran qb3 FIND v(QB) AT=238.75n
meas tran qc3 FIND v(Q) AT=259.00n
let bad = bad + ((qa3 gt vh) ne 0) + ((qb3 gt vh) ne 1) + ((qc3 gt vh) ne 0)
meas tran qa4 FIND v(Q) AT=301.25n
meas tran qb4 FIND v(QB) AT=301.25n
meas tran qc4 FIND v(Q) AT=321.50n
let bad = bad + ((qa4 gt vh) ne 1) + ((qb4 gt vh) ne 0) + ((qc4 gt vh) ne 1)
meas tran qa5 FIND v(Q) AT=363.75n
meas tran qb5 FIND v(QB) AT=363.75n
meas tran qc5 FIND v(Q) AT=384.00n
let bad = bad + ((qa5 gt vh) ne 0) + ((qb5 gt vh) ne 1) + ((qc5 gt vh) ne 0)
meas tran qa6 FIND v(Q) AT=426.25n
meas tran qb6 FIND v(QB) AT=426.25n
meas tran qc6 FIND v(Q) AT=446.50n
let bad = bad + ((qa6 gt vh) ne 1) + ((qb6 gt vh) ne 0) + ((qc6 gt vh) ne 1)
meas tran qa7 FIND v(Q) AT=488.75n
meas tran qb7 FIND v(QB) AT=488.75n
meas tran qc7 FIND v(Q) AT=509.00n
let bad = bad + ((qa7 gt vh) ne 0) + ((qb7 gt vh) ne 1) + ((qc7 gt vh) ne 0)
echo "large_wrong = $&bad"
echo "large_checked = 24"
.endc
.end
