integ2 unity-gain frequency and dc gain, dc loop closed through the dac resistors
* the bias block's 10 uA from an ideal source, so that the row holds integ2 alone
iib vdd ib 10u
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ2
* stand-in for the comparator a side: its 203k string to the dac node, and 37 to 42 fF at 1 MHz of string
* poly and preamp gate (comp alone in ac at every corner and range, 19 to 24 fF at 76 MHz), the largest taken
rlp outp vcm 200k
rln outn vcm 200k
clp outp 0 42f
cln outn 0 42f
.include bench/opamp_gbw.inc
.end
