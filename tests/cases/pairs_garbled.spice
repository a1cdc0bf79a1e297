* a capacitor without its value
.subckt half VSS SP SN
Cw0 SP VSS 2e-14
Cw1 SN VSS
.ends half
