** test case: a garbled element line
.subckt adiode_n B VSS
XM1 B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XM2 B 'oops VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
.end
