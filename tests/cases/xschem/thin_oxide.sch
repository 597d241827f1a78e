v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test case: an inverter drawn with 1.8 V devices, which the project's flow does not draw (must fail)} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} -100 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 120 0 0 {name=p4 lab=VSS}
