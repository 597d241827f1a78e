** test case: a MOS with three nets
.subckt adiode_n B VSS
XM1 B B VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
.end
