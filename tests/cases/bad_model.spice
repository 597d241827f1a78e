** test case: a device type the flow does not draw
.subckt adiode_n B VSS
XM1 B B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
.end
