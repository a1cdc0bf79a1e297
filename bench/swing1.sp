integ1 open-loop gain with one output held low, loaded by integ2's inputs as in integ_ol
xb vdd 0 ib vdd vdd bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
vdd2 vdd2 0 {vdd}
xb2 vdd2 0 vdd2 ib2 vdd2 bias
xl vdd2 0 vcm ib2 outp outn v2p v2n rst rstb v2p v2n v2p v2n integ2
cw2p v2p 0 20f
cw2n v2n 0 20f
.include bench/opamp_swing.inc
.end
