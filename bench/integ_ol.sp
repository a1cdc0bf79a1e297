integ1 open-loop gain, dc loop closed through the dac resistors
xb vdd 0 ib vdd vdd bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
* stand-in for integ2's inputs: 100k to its virtual ground
rlp outp vcm 100k
rln outn vcm 100k
.include bench/opamp_ol.inc
.end
