v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {damper: series R and C from pin B to VSS. It damps the ring of L (390 uH) with C_pin (2 pF) that follows each release
of an active diode (5.7 MHz, Z0 14.0 kOhm). The MIM's top plate is on d, its bottom plate (met3) on VSS.} -300 -480 0 0 0.4 0.4 {}
T {R 14 kOhm (res_xhigh_po_0p69, L 4.44 um), C 4 pF (cap_mim_m3_1, 4 units of 22.2 x 22.2 um).
By hand for a 6 uA release (python -m timflip.damper spec/reference.toml): B moves 52.0 mV at most
and stays within 1 mV after 0.47 us. L and C_pin alone: 83.8 mV, decay 156 us, within 1 mV after 691 us.} -300 -380 0 0 0.3 0.3 {}
T {R is the kit's high-resistance poly because 5 V devices held on leave a dead band at mid-rail when VRECT is low.
A transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5, W 1 L 10, is 5.8 MOhm at B = 0.68 V and 318 MOhm at 0.85 V
with VRECT 1.7 V at tt (design review E4).} -300 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=RD
L=4.44
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CD
model=cap_mim_m3_1
W=22.2
L=22.2
MF=4
spiceprefix=X
}
C {lab_pin.sym} 200 170 0 1 {name=l4 sig_type=std_logic lab=d}
C {lab_pin.sym} 200 230 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=B}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
