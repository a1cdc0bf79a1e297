integ2 open-loop gain with one output held low, comparator load as in integ2_ol
xb vdd 0 ib vdd ibc bias
xdut vdd 0 vcm ib inp inn dp dn rst rstb outp outn outp outn integ2
xc vdd 0 ibc outp outn vcm vcm 0 vdd 0 0 q qb comp
.include bench/opamp_swing.inc
.end
