** a MIM capacitor drawn with three nets
.subckt damper B VSS
XCD d VSS B sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=4 m=4
.ends
.end
