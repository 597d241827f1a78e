v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes of MPD, MPF, MR1, MR2, MR3 written by the sizer: timflip size spec/reference.toml. Do not edit them here; change spec/sizer.toml or xschem/sizes.toml and run it again.} -300 -480 0 0 0.3 0.3 {}
T {adiode_n: ground-referred active diode D2 of flip_rect. Pass device from B to VSS in two segments (MPD delivery, MPF flip),
comparator COM_N sensing B against VSS with a preset offset, so that it releases before the current reverses; Schmitt trigger; gates and drivers.
ON is the comparator's state. flip_ctrl keeps the delivery rule: HON holds the delivery gate on for the minimum on-time, HOFF holds it off after the release.
FEN enables the flip segment and raises the bias (MRS), FON forces the segment on at the start of a flip; the comparator ends the flip. EN = 0: bias off, o1 high, s2 = ON = gd = gf = 0.
Supplied from VRECT; nfet_g5v0d10v5 and pfet_g5v0d10v5 only. Bias mirrors and input pair are sized by area for mismatch.
cg is decoupled to VSS only (MCG), so a step on VRECT does not move the trip point.
ON and s2 can pulse high for up to about 1 us while the bias starts after EN rises (Review decks, case 3), so the control arms the diode and raises FEN only once the bias runs.} -300 -400 0 0 0.4 0.4 {}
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
W=4
L=8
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
W=32
L=8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 170 0 1 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 40 200 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 230 0 1 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 200 0 1 {name=l16 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=MN1
W=4
L=8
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
W=4
L=8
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
T {1a. Flip mode: while FEN is high MRS shorts MR2-3, so the cell draws 2.3 to 6.1 uA instead of 0.9 to 2.1 uA
and the comparator ends a flip 68 ns early to 96 ns late against the current's zero over the corners (cmp bench, flip part)} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 800 0 0 {name=MRS
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 770 0 1 {name=l901 sig_type=std_logic lab=r1}
C {lab_pin.sym} 40 800 0 0 {name=l902 sig_type=std_logic lab=fenb}
C {lab_pin.sym} 80 830 0 1 {name=l903 sig_type=std_logic lab=rs}
C {lab_pin.sym} 80 800 0 1 {name=l904 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 800 0 0 {name=MFI1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 770 0 1 {name=l905 sig_type=std_logic lab=fenb}
C {lab_pin.sym} 300 800 0 0 {name=l906 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 340 830 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 800 0 1 {name=l908 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 800 0 0 {name=MFI2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 770 0 1 {name=l909 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 800 0 0 {name=l910 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 600 830 0 1 {name=l911 sig_type=std_logic lab=fenb}
C {lab_pin.sym} 600 800 0 1 {name=l912 sig_type=std_logic lab=VRECT}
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
W=4
L=8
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
T {3. COM_N: common-gate stage, MN3/MN4 = 1.25 sets the preset offset; MC1-2 clamp o1 near 1.8 V while EN = 1 (MCE); MCG holds cg} 1960 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 0 0 0 {name=MP3
W=12
L=4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 -30 0 1 {name=l57 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2000 0 0 0 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2040 30 0 1 {name=l59 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2040 0 0 1 {name=l60 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 0 0 0 {name=MN3
W=7.5
L=12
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
W=6
L=12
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
W=12
L=4
nf=4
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
W=8
L=4
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l89 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2980 0 0 0 {name=l90 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3020 30 0 1 {name=l91 sig_type=std_logic lab=sh}
C {lab_pin.sym} 3020 0 0 1 {name=l92 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 0 0 0 {name=MSF
W=16
L=2
nf=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 600 0 0 {name=MCG
W=12
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2040 570 0 1 {name=l1089 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 600 0 0 {name=l1090 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2040 630 0 1 {name=l1091 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 600 0 1 {name=l1092 sig_type=std_logic lab=VSS}
T {5. Gates and drivers: gd = EN.!HOFF.(s2 + HON), gf = EN.FEN.(s2 + FON), ON = s2} 3920 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 0 0 0 {name=MH1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 -30 0 1 {name=l2001 sig_type=std_logic lab=hoffb}
C {lab_pin.sym} 3960 0 0 0 {name=l2002 sig_type=std_logic lab=HOFF}
C {lab_pin.sym} 4000 30 0 1 {name=l2003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 0 0 1 {name=l2004 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 0 0 0 {name=MH2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 -30 0 1 {name=l2005 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 0 0 0 {name=l2006 sig_type=std_logic lab=HOFF}
C {lab_pin.sym} 4260 30 0 1 {name=l2007 sig_type=std_logic lab=hoffb}
C {lab_pin.sym} 4260 0 0 1 {name=l2008 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 0 0 0 {name=MG1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 -30 0 1 {name=l2009 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4480 0 0 0 {name=l2010 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 30 0 1 {name=l2011 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4520 0 0 1 {name=l2012 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4760 0 0 0 {name=MG2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 -30 0 1 {name=l2013 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4740 0 0 0 {name=l2014 sig_type=std_logic lab=hoffb}
C {lab_pin.sym} 4780 30 0 1 {name=l2015 sig_type=std_logic lab=g2}
C {lab_pin.sym} 4780 0 0 1 {name=l2016 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 200 0 0 {name=MG3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 170 0 1 {name=l2017 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3960 200 0 0 {name=l2018 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4000 230 0 1 {name=l2019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 200 0 1 {name=l2020 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 200 0 0 {name=MG4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 170 0 1 {name=l2021 sig_type=std_logic lab=g2}
C {lab_pin.sym} 4220 200 0 0 {name=l2022 sig_type=std_logic lab=HON}
C {lab_pin.sym} 4260 230 0 1 {name=l2023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4260 200 0 1 {name=l2024 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 200 0 0 {name=MG5
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 170 0 1 {name=l2025 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4480 200 0 0 {name=l2026 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4520 230 0 1 {name=l2027 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4520 200 0 1 {name=l2028 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4760 200 0 0 {name=MG6
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 170 0 1 {name=l2029 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4740 200 0 0 {name=l2030 sig_type=std_logic lab=hoffb}
C {lab_pin.sym} 4780 230 0 1 {name=l2031 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4780 200 0 1 {name=l2032 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 400 0 0 {name=MG7
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 370 0 1 {name=l2033 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3960 400 0 0 {name=l2034 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4000 430 0 1 {name=l2035 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4000 400 0 1 {name=l2036 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 400 0 0 {name=MG8
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 370 0 1 {name=l2037 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4220 400 0 0 {name=l2038 sig_type=std_logic lab=HON}
C {lab_pin.sym} 4260 430 0 1 {name=l2039 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4260 400 0 1 {name=l2040 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 400 0 0 {name=MD1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 370 0 1 {name=l2041 sig_type=std_logic lab=gd}
C {lab_pin.sym} 4480 400 0 0 {name=l2042 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4520 430 0 1 {name=l2043 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 400 0 1 {name=l2044 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4760 400 0 0 {name=MD2
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 370 0 1 {name=l2045 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4740 400 0 0 {name=l2046 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4780 430 0 1 {name=l2047 sig_type=std_logic lab=gd}
C {lab_pin.sym} 4780 400 0 1 {name=l2048 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 600 0 0 {name=MB4
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 570 0 1 {name=l2049 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 3960 600 0 0 {name=l2050 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4000 630 0 1 {name=l2051 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4000 600 0 1 {name=l2052 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4240 600 0 0 {name=MB5
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 570 0 1 {name=l2053 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4220 600 0 0 {name=l2054 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 4260 630 0 1 {name=l2055 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4260 600 0 1 {name=l2056 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 600 0 0 {name=MB6
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 570 0 1 {name=l2057 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4480 600 0 0 {name=l2058 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4520 630 0 1 {name=l2059 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 600 0 1 {name=l2060 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4760 600 0 0 {name=MB7
W=1.5
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 570 0 1 {name=l2061 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4740 600 0 0 {name=l2062 sig_type=std_logic lab=FON}
C {lab_pin.sym} 4780 630 0 1 {name=l2063 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 600 0 1 {name=l2064 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 800 0 0 {name=MB1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 770 0 1 {name=l2065 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3960 800 0 0 {name=l2066 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4000 830 0 1 {name=l2067 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4000 800 0 1 {name=l2068 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 800 0 0 {name=MB2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 770 0 1 {name=l2069 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 800 0 0 {name=l2070 sig_type=std_logic lab=FEN}
C {lab_pin.sym} 4260 830 0 1 {name=l2071 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4260 800 0 1 {name=l2072 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 800 0 0 {name=MB3
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 770 0 1 {name=l2073 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4480 800 0 0 {name=l2074 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4520 830 0 1 {name=l2075 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4520 800 0 1 {name=l2076 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4760 800 0 0 {name=MB8
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 770 0 1 {name=l2077 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4740 800 0 0 {name=l2078 sig_type=std_logic lab=FON}
C {lab_pin.sym} 4780 830 0 1 {name=l2079 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4780 800 0 1 {name=l2080 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 1000 0 0 {name=MF1
W=4
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4000 970 0 1 {name=l2081 sig_type=std_logic lab=gf}
C {lab_pin.sym} 3960 1000 0 0 {name=l2082 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4000 1030 0 1 {name=l2083 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 1000 0 1 {name=l2084 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4240 1000 0 0 {name=MF2
W=8
L=0.5
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4260 970 0 1 {name=l2085 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4220 1000 0 0 {name=l2086 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 4260 1030 0 1 {name=l2087 sig_type=std_logic lab=gf}
C {lab_pin.sym} 4260 1000 0 1 {name=l2088 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 1000 0 0 {name=MO1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4520 970 0 1 {name=l2089 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4480 1000 0 0 {name=l2090 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4520 1030 0 1 {name=l2091 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 1000 0 1 {name=l2092 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4760 1000 0 0 {name=MO2
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4780 970 0 1 {name=l2093 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 4740 1000 0 0 {name=l2094 sig_type=std_logic lab=s1}
C {lab_pin.sym} 4780 1030 0 1 {name=l2095 sig_type=std_logic lab=ON}
C {lab_pin.sym} 4780 1000 0 1 {name=l2096 sig_type=std_logic lab=VRECT}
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
C {ipin.sym} -300 120 0 0 {name=p7 lab=FON}
C {ipin.sym} -300 160 0 0 {name=p8 lab=HON}
C {ipin.sym} -300 200 0 0 {name=p9 lab=HOFF}
C {opin.sym} -300 240 0 0 {name=p4 lab=ON}
C {iopin.sym} -300 280 0 0 {name=p5 lab=VRECT}
C {iopin.sym} -300 320 0 0 {name=p6 lab=VSS}
