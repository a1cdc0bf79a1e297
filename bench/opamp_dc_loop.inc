* op-amp closed at dc through its dac resistors by 1e9 h; the deck gives bias, dut, load and the drive at ip0, in0
vdd vdd 0 {vdd}
vcm vcm0 0 {vcm}
rcm vcm0 vcm 10
rip ip0 inp 100
rin in0 inn 100
lp outp dp 1e9
ln outn dn 1e9
cdp dp dpa 1
cdn dn dna 1
rdp dpa vcm 200
rdn dna vcm 200
vrst rst 0 0
vrstb rstb 0 {vdd}
cwp outp 0 20f
cwn outn 0 20f
