integ1 unity-gain frequency and dc gain, dc loop closed through the dac resistors
* the bias block's 10 uA from an ideal source, so that the row holds integ1 alone
iib vdd ib 10u
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1
* stand-in for integ2's inputs: 100k to its virtual ground
rlp outp vcm 100k
rln outn vcm 100k
.include bench/opamp_gbw.inc
.end
