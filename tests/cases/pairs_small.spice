* hand-written halves: sp lighter to outp than sn to outn, sp coupled to x2 where sn is barely coupled to x1
.subckt half VSS SP SN OUTP OUTN
X0 x1 SP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 x2 SN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X2 tail ct VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Cw0 SN OUTN 1.25e-14
Cw1 OUTP SP 7.6e-15
Cw2 SP x2 6e-15
Cw3 x2 SP 0.7f
Cw4 SN x1 3e-16
Cw5 SP VSS 2e-14
Cw6 VSS SN 2.01e-14
Cw7 x1 VSS 3e-15
Cw8 x2 VSS 3e-15
Cw9 OUTP OUTN 2e-15
Cw10 OUTP VSS 1e-13
Cw11 OUTN VSS 1.015e-13
Cw12 tail VSS 5e-15
.ends half
