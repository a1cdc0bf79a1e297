* cut short before .ends
.subckt half VSS SP SN
Cw0 SP VSS 2e-14
Cw1 SN VSS 2e-14
