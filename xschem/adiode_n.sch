v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes of MPD, MPF, MR1, MR2, MR3 written by the sizer: timflip size spec/reference.toml. Do not edit them here; change spec/sizer.toml or xschem/sizes.toml and run it again.} -300 -480 0 0 0.3 0.3 {}
T {adiode_n: ground-referred active diode D2 of flip_rect (architecture 3.1). Pass device B to VSS in two segments (MPD delivery, MPF flip, L 0.5, widths from the sizer),
comparator COM_N sensing B against VSS with a preset offset (it releases at B about -11 to -29 mV over corners, before the current reverses), Schmitt trigger, drivers.
EN = 1: bias on, the diode works; EN = 0: bias off, o1 high, st low, gd = gf = ON = 0 (idle, R8). FEN = 1 enables the flip segment. ON = 1 while the diode conducts.
Supplied from VRECT. Devices nfet_g5v0d10v5 and pfet_g5v0d10v5 only. MPD, MPF and the bias resistor MR1-MR3 are sized by the sizer (line above); the rest is hand-sized.} -300 -400 0 0 0.4 0.4 {}
T {1. Bias: PMOS beta multiplier (MP2/MP1 = 8), PMOS resistor MR1-3 on while EN is high} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 0 0 0 {name=MR1
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 -30 0 1 {name=l1 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 80 30 0 1 {name=l3 sig_type=std_logic lab=r1}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MR2
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=r1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=r2}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 400 0 0 {name=MR3
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 370 0 1 {name=l209 sig_type=std_logic lab=r2}
C {lab_pin.sym} 560 400 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 600 430 0 1 {name=l211 sig_type=std_logic lab=rs}
C {lab_pin.sym} 600 400 0 1 {name=l212 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 0 0 0 {name=MP1
W=1
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 30 0 1 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 0 0 1 {name=l12 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 200 0 0 {name=MP2
W=8
L=2
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 170 0 1 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 40 200 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 230 0 1 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 200 0 1 {name=l16 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=MN1
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 300 200 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 200 0 0 {name=MN2
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 200 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 400 0 0 {name=MPE
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 370 0 1 {name=l25 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 400 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 430 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 400 0 1 {name=l28 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=MNE
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 400 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 340 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2. EN buffer; start-up: MSA-MSB feed nb while EN = 1 and run is low; run rises once the bias runs} 980 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MI1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MI2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l37 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1280 0 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 30 0 1 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 0 0 1 {name=l40 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MSA
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=l41 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1540 0 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 30 0 1 {name=l43 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1580 0 0 1 {name=l44 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 200 0 0 {name=MSB
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 1 {name=l45 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=run}
C {lab_pin.sym} 1060 230 0 1 {name=l47 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 200 0 1 {name=l48 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MRU
W=1
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l49 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 230 0 1 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 200 0 0 {name=MRD
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1580 170 0 1 {name=l53 sig_type=std_logic lab=run}
C {lab_pin.sym} 1540 200 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {3. COM_N: common-gate stage, MN3/MN4 = 1.25 sets the preset offset; MC1-2 clamp o1 near 1.8 V while EN = 1 (MCE)} 1960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 0 0 0 {name=MP3
W=3
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 -30 0 1 {name=l57 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2000 0 0 0 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2040 30 0 1 {name=l59 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2040 0 0 1 {name=l60 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 0 0 0 {name=MN3
W=1.25
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2300 -30 0 1 {name=l61 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2260 0 0 0 {name=l62 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2300 30 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 0 0 0 {name=MN4
W=1
L=6
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2560 -30 0 1 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2520 0 0 0 {name=l66 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2560 30 0 1 {name=l67 sig_type=std_logic lab=B}
C {lab_pin.sym} 2560 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 200 0 0 {name=MP4
W=3
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 170 0 1 {name=l69 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2000 200 0 0 {name=l70 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2040 230 0 1 {name=l71 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2040 200 0 1 {name=l72 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 200 0 0 {name=MC1
W=0.42
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2300 170 0 1 {name=l73 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2260 200 0 0 {name=l74 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2300 230 0 1 {name=l75 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2300 200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 200 0 0 {name=MC2
W=0.42
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2560 170 0 1 {name=l77 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2520 200 0 0 {name=l78 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2560 230 0 1 {name=l79 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2560 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 400 0 0 {name=MPO
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 370 0 1 {name=l81 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2000 400 0 0 {name=l82 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2040 430 0 1 {name=l83 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2040 400 0 1 {name=l84 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 400 0 0 {name=MNC
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2300 370 0 1 {name=l85 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2260 400 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2300 430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 400 0 0 {name=MCE
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2560 370 0 1 {name=l205 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2520 400 0 0 {name=l206 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2560 430 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 400 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {4. Schmitt trigger o1 -> st, starved by MSH/MSF (unbalanced: feedback MS3 only), buffered to s2} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 0 0 0 {name=MSH
W=4
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l89 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2980 0 0 0 {name=l90 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3020 30 0 1 {name=l91 sig_type=std_logic lab=sh}
C {lab_pin.sym} 3020 0 0 1 {name=l92 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 0 0 0 {name=MSF
W=8
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3280 -30 0 1 {name=l93 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3240 0 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3280 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3520 0 0 0 {name=MS1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3540 -30 0 1 {name=l97 sig_type=std_logic lab=sh}
C {lab_pin.sym} 3500 0 0 0 {name=l98 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3540 30 0 1 {name=l99 sig_type=std_logic lab=p1}
C {lab_pin.sym} 3540 0 0 1 {name=l100 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 200 0 0 {name=MS2
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l101 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2980 200 0 0 {name=l102 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3020 230 0 1 {name=l103 sig_type=std_logic lab=st}
C {lab_pin.sym} 3020 200 0 1 {name=l104 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 200 0 0 {name=MS3
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3280 170 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 200 0 0 {name=l106 sig_type=std_logic lab=st}
C {lab_pin.sym} 3280 230 0 1 {name=l107 sig_type=std_logic lab=p1}
C {lab_pin.sym} 3280 200 0 1 {name=l108 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 200 0 0 {name=MS4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3540 170 0 1 {name=l109 sig_type=std_logic lab=st}
C {lab_pin.sym} 3500 200 0 0 {name=l110 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3540 230 0 1 {name=l111 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3540 200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MSI
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 370 0 1 {name=l113 sig_type=std_logic lab=st}
C {lab_pin.sym} 2980 400 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 400 0 0 {name=MT1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3280 370 0 1 {name=l117 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3240 400 0 0 {name=l118 sig_type=std_logic lab=st}
C {lab_pin.sym} 3280 430 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 400 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3520 400 0 0 {name=MT2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3540 370 0 1 {name=l121 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3500 400 0 0 {name=l122 sig_type=std_logic lab=st}
C {lab_pin.sym} 3540 430 0 1 {name=l123 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3540 400 0 1 {name=l124 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 600 0 0 {name=MT3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 570 0 1 {name=l125 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2980 600 0 0 {name=l126 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3020 630 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 600 0 0 {name=MT4
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3280 570 0 1 {name=l129 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3240 600 0 0 {name=l130 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3280 630 0 1 {name=l131 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3280 600 0 1 {name=l132 sig_type=std_logic lab=VRECT}
T {5. Gating and drivers: gd = s2.EN, gf = s2.EN.FEN, ON = s2.EN} 3920 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 0 0 0 {name=MA1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 -30 0 1 {name=l133 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3960 0 0 0 {name=l134 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4000 30 0 1 {name=l135 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4000 0 0 1 {name=l136 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 0 0 0 {name=MA2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 -30 0 1 {name=l137 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 0 0 0 {name=l138 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4260 30 0 1 {name=l139 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4260 0 0 1 {name=l140 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 0 0 0 {name=MA3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 -30 0 1 {name=l141 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4480 0 0 0 {name=l142 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4520 30 0 1 {name=l143 sig_type=std_logic lab=na}
C {lab_pin.sym} 4520 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 200 0 0 {name=MA4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 170 0 1 {name=l145 sig_type=std_logic lab=na}
C {lab_pin.sym} 3960 200 0 0 {name=l146 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4000 230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 200 0 0 {name=MD1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 170 0 1 {name=l149 sig_type=std_logic lab=gd}
C {lab_pin.sym} 4220 200 0 0 {name=l150 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4260 230 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 200 0 0 {name=MD2
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 170 0 1 {name=l153 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4480 200 0 0 {name=l154 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4520 230 0 1 {name=l155 sig_type=std_logic lab=gd}
C {lab_pin.sym} 4520 200 0 1 {name=l156 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 400 0 0 {name=MO1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 370 0 1 {name=l157 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3960 400 0 0 {name=l158 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4000 430 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 400 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 400 0 0 {name=MO2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 370 0 1 {name=l161 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 400 0 0 {name=l162 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4260 430 0 1 {name=l163 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4260 400 0 1 {name=l164 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 400 0 0 {name=MB1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 370 0 1 {name=l165 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4480 400 0 0 {name=l166 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4520 430 0 1 {name=l167 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4520 400 0 1 {name=l168 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 600 0 0 {name=MB2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 570 0 1 {name=l169 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3960 600 0 0 {name=l170 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4000 630 0 1 {name=l171 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4000 600 0 1 {name=l172 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 600 0 0 {name=MB3
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 570 0 1 {name=l173 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 600 0 0 {name=l174 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 4260 630 0 1 {name=l175 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4260 600 0 1 {name=l176 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 600 0 0 {name=MB4
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 570 0 1 {name=l177 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4480 600 0 0 {name=l178 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4520 630 0 1 {name=l179 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 4520 600 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 800 0 0 {name=MB5
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 770 0 1 {name=l181 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 3960 800 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4000 830 0 1 {name=l183 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 4000 800 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 800 0 0 {name=MB6
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 770 0 1 {name=l185 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 4220 800 0 0 {name=l186 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 4260 830 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 800 0 0 {name=MF1
W=4
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 770 0 1 {name=l189 sig_type=std_logic lab=gf}
C {lab_pin.sym} 4480 800 0 0 {name=l190 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4520 830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 1000 0 0 {name=MF2
W=8
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 970 0 1 {name=l193 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3960 1000 0 0 {name=l194 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4000 1030 0 1 {name=l195 sig_type=std_logic lab=gf}
C {lab_pin.sym} 4000 1000 0 1 {name=l196 sig_type=std_logic lab=VRECT}
T {6. Pass device: delivery segment MPD, flip segment MPF} 4900 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4960 0 0 0 {name=MPD
W=0.61
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4980 -30 0 1 {name=l197 sig_type=std_logic lab=B}
C {lab_pin.sym} 4940 0 0 0 {name=l198 sig_type=std_logic lab=gd}
C {lab_pin.sym} 4980 30 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 0 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5220 0 0 0 {name=MPF
W=160
L=0.5
nf=16
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 5240 -30 0 1 {name=l201 sig_type=std_logic lab=B}
C {lab_pin.sym} 5200 0 0 0 {name=l202 sig_type=std_logic lab=gf}
C {lab_pin.sym} 5240 30 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5240 0 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=B}
C {ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=FEN}
C {opin.sym} -300 120 0 0 {name=p4 lab=ON}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VRECT}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}

