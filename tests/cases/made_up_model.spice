** test case: a made-up model
.subckt adiode_n B VSS
XM1 B B VSS VSS sky130_fd_pr__nfet_unobtainium L=0.5 W=1 nf=1 mult=1 m=1
.ends
.end
