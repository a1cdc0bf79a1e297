integ1 open-loop gain, dc loop closed through the dac resistors, loaded by integ2's inputs
xb vdd 0 ib vdd vdd bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ1

* load: integ2 with its dac resistors on its own outputs, so op-amp 1 drives integ2's 100k input resistors
* into virtual grounds that integ2 holds at every frequency, as the loop holds them in operation
* hazard: closed through 1e9 h instead, integ2 holds nothing at the 1 hz gain point and the load reads 200k
* integ2 and its bias on a supply of their own, so idd_ua stays the bias and integ1
vdd2 vdd2 0 {vdd}
xb2 vdd2 0 vdd2 ib2 vdd2 bias
xl vdd2 0 vcm ib2 outp outn v2p v2n rst rstb v2p v2n v2p v2n integ2
cw2p v2p 0 20f
cw2n v2n 0 20f
.include bench/opamp_ol.inc
.end
