* hand-written halves, mirror images: sp to x1 as sn to x2
.subckt half VSS SP SN OUTP OUTN
X0 x1 SP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 x2 SN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
Cw0 SP OUTP 7.6e-15
Cw1 OUTN SN 7.6e-15
Cw2 SP x1 6.7e-15
Cw3 x2 SN 6.7e-15
Cw4 SP VSS 2e-14
Cw5 SN VSS 2e-14
Cw6 x1 VSS 3e-15
Cw7 x2 VSS 3e-15
Cw8 OUTP VSS 1e-13
Cw9 OUTN VSS 1e-13
.ends half
