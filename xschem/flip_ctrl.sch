v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip_ctrl: delivery rule of both active diodes} -300 -560 0 0 0.5 0.5 {}
T {One turn-on and one release of the delivery gate per delivery, for D2 (half N, adiode_n) and D1 (half P, adiode_p). The two halves are identical and independent; device names end in N or P by half.
ARM low: both latches reset, HON = 0, HOFF = 1. ARM high: the first ON high sets seen and starts the timer, and HON = seen.!tm holds the gate on for the minimum on-time.
After tm the first ON low sets done, and HOFF = done holds the gate off until ARM falls. Static CMOS from VRECT (1.7 to 5.0 V), nfet_g5v0d10v5 and pfet_g5v0d10v5 only.} -300 -480 0 0 0.35 0.35 {}
T {Minimum on-time 5.2 us at tt 27 C and 3.7 V, 2.4 to 8.2 us over the corners at 3.7 and 5.0 V, 13 to 30 us at 1.7 V (extracted, fctrl bench). After a turn-on B jumps to about 0 V while the inductor's current is still near zero,
so the comparator would release at once. The current passes the release current (about 4 uA) within about L/Ron = 0.1 us, and the transducer's node must then move a few mV past the release point
(about 2.5 mV/us at 66 uA into 25 nF), so 2 us leave at least 5 mV. Longer than about 10 us would hold a false turn-on against reverse current. The nominal sits above 4 us because the spread is about 3.5 to 1.
MRA carries about 2 uA and the 1:9.3 mirror discharges tc (MTC, W 14.5 L 10) at about 0.2 uA, about 0.5 V/us; 2 uA into tc would need about 5 pF a half. The Schmitt trigger gives tm a full-rail edge, so no latch sees the slow node.
Each latch has its reset input at the foot of its stack and its set computed by a static gate, so no internal node of a stack shares charge with a latch node when an input moves.} -300 -250 0 0 0.3 0.3 {}
T {Half N (delivery rule of D2, adiode_n)} 0 -40 0 0 0.5 0.5 {}
T {Latch seen: seenb = !(ARM.(seen + ON)), ARM at the foot of the stack; seen = !seenb; onb = !ON} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 200 0 0 {name=MIAN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 170 0 1 {name=l1 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 200 0 0 {name=l2 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 80 230 0 1 {name=l3 sig_type=std_logic lab=onb_n}
C {lab_pin.sym} 80 200 0 1 {name=l4 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=MIBN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=l5 sig_type=std_logic lab=onb_n}
C {lab_pin.sym} 300 200 0 0 {name=l6 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 340 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 200 0 0 {name=MSAN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 1 {name=l9 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 200 0 0 {name=l10 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 600 230 0 1 {name=l11 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 600 200 0 1 {name=l12 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 200 0 0 {name=MSBN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 170 0 1 {name=l13 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 820 200 0 0 {name=l14 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 860 230 0 1 {name=l15 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 860 200 0 1 {name=l16 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 400 0 0 {name=MSCN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 370 0 1 {name=l17 sig_type=std_logic lab=sb_n}
C {lab_pin.sym} 40 400 0 0 {name=l18 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 80 430 0 1 {name=l19 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 80 400 0 1 {name=l20 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=MSDN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l21 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 300 400 0 0 {name=l22 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 340 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 400 0 0 {name=MSEN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 370 0 1 {name=l25 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 560 400 0 0 {name=l26 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 600 430 0 1 {name=l27 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 600 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 400 0 0 {name=MSFN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 370 0 1 {name=l29 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 820 400 0 0 {name=l30 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 860 430 0 1 {name=l31 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 860 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 600 0 0 {name=MSGN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 570 0 1 {name=l33 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 600 0 0 {name=l34 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 80 630 0 1 {name=l35 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 80 600 0 1 {name=l36 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 600 0 0 {name=MSHN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 570 0 1 {name=l37 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 300 600 0 0 {name=l38 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 340 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Minimum on-time: MRA (long PMOS, on while seen = 1) feeds the mirror MRC-MTA, which discharges tc (MOS capacitor MTC) from VRECT.
MTB precharges tc while seen = 0. MTE-MTF with the keeper MTD form a Schmitt trigger (low trip) from tc to tm; MRB stops the reference once tm rises.} 1100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 200 0 0 {name=MRAN
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 170 0 1 {name=l41 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1140 200 0 0 {name=l42 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 1180 230 0 1 {name=l43 sig_type=std_logic lab=r1_n}
C {lab_pin.sym} 1180 200 0 1 {name=l44 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 200 0 0 {name=MRBN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1440 170 0 1 {name=l45 sig_type=std_logic lab=r1_n}
C {lab_pin.sym} 1400 200 0 0 {name=l46 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1440 230 0 1 {name=l47 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1440 200 0 1 {name=l48 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 200 0 0 {name=MRCN
W=3.9
L=4
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l49 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1660 200 0 0 {name=l50 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1700 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 200 0 0 {name=MTAN
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1960 170 0 1 {name=l53 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1920 200 0 0 {name=l54 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1960 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 400 0 0 {name=MTBN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 370 0 1 {name=l57 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1140 400 0 0 {name=l58 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 1180 430 0 1 {name=l59 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1180 400 0 1 {name=l60 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 400 0 0 {name=MTCN
W=14.5
L=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1440 370 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 400 0 0 {name=l62 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1440 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 400 0 0 {name=MTDN
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1700 370 0 1 {name=l65 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1660 400 0 0 {name=l66 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1700 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 400 0 0 {name=MTEN
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1960 370 0 1 {name=l69 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1920 400 0 0 {name=l70 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1960 430 0 1 {name=l71 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1960 400 0 1 {name=l72 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 600 0 0 {name=MTFN
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 570 0 1 {name=l73 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 1140 600 0 0 {name=l74 sig_type=std_logic lab=tc_n}
C {lab_pin.sym} 1180 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {Latch done: setb = !(tm.seen.onb), done = !(setb.doneb), doneb = !(done.ARM)} 2200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 200 0 0 {name=MDAN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 170 0 1 {name=l77 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2240 200 0 0 {name=l78 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 2280 230 0 1 {name=l79 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 2280 200 0 1 {name=l80 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 200 0 0 {name=MDBN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 170 0 1 {name=l81 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2500 200 0 0 {name=l82 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 2540 230 0 1 {name=l83 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 2540 200 0 1 {name=l84 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 200 0 0 {name=MDCN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 170 0 1 {name=l85 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 200 0 0 {name=l86 sig_type=std_logic lab=onb_n}
C {lab_pin.sym} 2800 230 0 1 {name=l87 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 2800 200 0 1 {name=l88 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 200 0 0 {name=MDDN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 170 0 1 {name=l89 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 3020 200 0 0 {name=l90 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 3060 230 0 1 {name=l91 sig_type=std_logic lab=dc_n}
C {lab_pin.sym} 3060 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 400 0 0 {name=MDEN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 370 0 1 {name=l93 sig_type=std_logic lab=dc_n}
C {lab_pin.sym} 2240 400 0 0 {name=l94 sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 2280 430 0 1 {name=l95 sig_type=std_logic lab=dd_n}
C {lab_pin.sym} 2280 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 400 0 0 {name=MDFN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 370 0 1 {name=l97 sig_type=std_logic lab=dd_n}
C {lab_pin.sym} 2500 400 0 0 {name=l98 sig_type=std_logic lab=onb_n}
C {lab_pin.sym} 2540 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 400 0 0 {name=MDGN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 370 0 1 {name=l101 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 400 0 0 {name=l102 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 2800 430 0 1 {name=l103 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2800 400 0 1 {name=l104 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 400 0 0 {name=MDHN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 370 0 1 {name=l105 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3020 400 0 0 {name=l106 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 3060 430 0 1 {name=l107 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 3060 400 0 1 {name=l108 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 600 0 0 {name=MDIN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 570 0 1 {name=l109 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2240 600 0 0 {name=l110 sig_type=std_logic lab=setb_n}
C {lab_pin.sym} 2280 630 0 1 {name=l111 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 2280 600 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 600 0 0 {name=MDJN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 570 0 1 {name=l113 sig_type=std_logic lab=de_n}
C {lab_pin.sym} 2500 600 0 0 {name=l114 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 2540 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 600 0 0 {name=MDKN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 570 0 1 {name=l117 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 600 0 0 {name=l118 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2800 630 0 1 {name=l119 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 2800 600 0 1 {name=l120 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 600 0 0 {name=MDLN
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 570 0 1 {name=l121 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3020 600 0 0 {name=l122 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 3060 630 0 1 {name=l123 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 3060 600 0 1 {name=l124 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 800 0 0 {name=MDMN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 770 0 1 {name=l125 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 2240 800 0 0 {name=l126 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 2280 830 0 1 {name=l127 sig_type=std_logic lab=db_n}
C {lab_pin.sym} 2280 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 800 0 0 {name=MDNN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 770 0 1 {name=l129 sig_type=std_logic lab=db_n}
C {lab_pin.sym} 2500 800 0 0 {name=l130 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 2540 830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {Outputs, 100 fF each: HON = !(seenb + tm), HOFF = !(doneb.ARM)} 3300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 200 0 0 {name=MOAN
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3380 170 0 1 {name=l133 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3340 200 0 0 {name=l134 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 3380 230 0 1 {name=l135 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 3380 200 0 1 {name=l136 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 200 0 0 {name=MOBN
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3640 170 0 1 {name=l137 sig_type=std_logic lab=oa_n}
C {lab_pin.sym} 3600 200 0 0 {name=l138 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 3640 230 0 1 {name=l139 sig_type=std_logic lab=HON_N}
C {lab_pin.sym} 3640 200 0 1 {name=l140 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 200 0 0 {name=MOCN
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3900 170 0 1 {name=l141 sig_type=std_logic lab=HON_N}
C {lab_pin.sym} 3860 200 0 0 {name=l142 sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 3900 230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 200 0 0 {name=MODN
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4160 170 0 1 {name=l145 sig_type=std_logic lab=HON_N}
C {lab_pin.sym} 4120 200 0 0 {name=l146 sig_type=std_logic lab=tm_n}
C {lab_pin.sym} 4160 230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 400 0 0 {name=MOEN
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3380 370 0 1 {name=l149 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3340 400 0 0 {name=l150 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 3380 430 0 1 {name=l151 sig_type=std_logic lab=HOFF_N}
C {lab_pin.sym} 3380 400 0 1 {name=l152 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 400 0 0 {name=MOFN
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3640 370 0 1 {name=l153 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3600 400 0 0 {name=l154 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 3640 430 0 1 {name=l155 sig_type=std_logic lab=HOFF_N}
C {lab_pin.sym} 3640 400 0 1 {name=l156 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 400 0 0 {name=MOGN
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3900 370 0 1 {name=l157 sig_type=std_logic lab=HOFF_N}
C {lab_pin.sym} 3860 400 0 0 {name=l158 sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 3900 430 0 1 {name=l159 sig_type=std_logic lab=ob_n}
C {lab_pin.sym} 3900 400 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 400 0 0 {name=MOHN
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4160 370 0 1 {name=l161 sig_type=std_logic lab=ob_n}
C {lab_pin.sym} 4120 400 0 0 {name=l162 sig_type=std_logic lab=ARM_N}
C {lab_pin.sym} 4160 430 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 400 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {Half P (delivery rule of D1, adiode_p)} 0 1360 0 0 0.5 0.5 {}
T {Latch seen: seenb = !(ARM.(seen + ON)), ARM at the foot of the stack; seen = !seenb; onb = !ON} 0 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 1600 0 0 {name=MIAP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 1570 0 1 {name=l165 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 1600 0 0 {name=l166 sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 80 1630 0 1 {name=l167 sig_type=std_logic lab=onb_p}
C {lab_pin.sym} 80 1600 0 1 {name=l168 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1600 0 0 {name=MIBP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 1570 0 1 {name=l169 sig_type=std_logic lab=onb_p}
C {lab_pin.sym} 300 1600 0 0 {name=l170 sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 340 1630 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1600 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 1600 0 0 {name=MSAP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 1570 0 1 {name=l173 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 1600 0 0 {name=l174 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 600 1630 0 1 {name=l175 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 600 1600 0 1 {name=l176 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1600 0 0 {name=MSBP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 1570 0 1 {name=l177 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 820 1600 0 0 {name=l178 sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 860 1630 0 1 {name=l179 sig_type=std_logic lab=sb_p}
C {lab_pin.sym} 860 1600 0 1 {name=l180 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 1800 0 0 {name=MSCP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 1770 0 1 {name=l181 sig_type=std_logic lab=sb_p}
C {lab_pin.sym} 40 1800 0 0 {name=l182 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 80 1830 0 1 {name=l183 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 80 1800 0 1 {name=l184 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1800 0 0 {name=MSDP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 1770 0 1 {name=l185 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 300 1800 0 0 {name=l186 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 340 1830 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 1800 0 0 {name=MSEP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 1770 0 1 {name=l189 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 560 1800 0 0 {name=l190 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 600 1830 0 1 {name=l191 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 600 1800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1800 0 0 {name=MSFP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 1770 0 1 {name=l193 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 820 1800 0 0 {name=l194 sig_type=std_logic lab=ON_P}
C {lab_pin.sym} 860 1830 0 1 {name=l195 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 860 1800 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 2000 0 0 {name=MSGP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 1970 0 1 {name=l197 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 40 2000 0 0 {name=l198 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 80 2030 0 1 {name=l199 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 80 2000 0 1 {name=l200 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 2000 0 0 {name=MSHP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 1970 0 1 {name=l201 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 300 2000 0 0 {name=l202 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 340 2030 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2000 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {Minimum on-time: MRA (long PMOS, on while seen = 1) feeds the mirror MRC-MTA, which discharges tc (MOS capacitor MTC) from VRECT.
MTB precharges tc while seen = 0. MTE-MTF with the keeper MTD form a Schmitt trigger (low trip) from tc to tm; MRB stops the reference once tm rises.} 1100 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1600 0 0 {name=MRAP
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 1570 0 1 {name=l205 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1140 1600 0 0 {name=l206 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 1180 1630 0 1 {name=l207 sig_type=std_logic lab=r1_p}
C {lab_pin.sym} 1180 1600 0 1 {name=l208 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 1600 0 0 {name=MRBP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1440 1570 0 1 {name=l209 sig_type=std_logic lab=r1_p}
C {lab_pin.sym} 1400 1600 0 0 {name=l210 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 1440 1630 0 1 {name=l211 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1440 1600 0 1 {name=l212 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1600 0 0 {name=MRCP
W=3.9
L=4
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1700 1570 0 1 {name=l213 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1660 1600 0 0 {name=l214 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1700 1630 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1600 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1940 1600 0 0 {name=MTAP
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1960 1570 0 1 {name=l217 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1920 1600 0 0 {name=l218 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1960 1630 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 1600 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1800 0 0 {name=MTBP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 1770 0 1 {name=l221 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1140 1800 0 0 {name=l222 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 1180 1830 0 1 {name=l223 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1180 1800 0 1 {name=l224 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 1800 0 0 {name=MTCP
W=14.5
L=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1440 1770 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1800 0 0 {name=l226 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1440 1830 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1800 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1800 0 0 {name=MTDP
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1700 1770 0 1 {name=l229 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1660 1800 0 0 {name=l230 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 1700 1830 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1800 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 1800 0 0 {name=MTEP
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1960 1770 0 1 {name=l233 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 1920 1800 0 0 {name=l234 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1960 1830 0 1 {name=l235 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 1960 1800 0 1 {name=l236 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 2000 0 0 {name=MTFP
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1180 1970 0 1 {name=l237 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 1140 2000 0 0 {name=l238 sig_type=std_logic lab=tc_p}
C {lab_pin.sym} 1180 2030 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2000 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {Latch done: setb = !(tm.seen.onb), done = !(setb.doneb), doneb = !(done.ARM)} 2200 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 1600 0 0 {name=MDAP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 1570 0 1 {name=l241 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2240 1600 0 0 {name=l242 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 2280 1630 0 1 {name=l243 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 2280 1600 0 1 {name=l244 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 1600 0 0 {name=MDBP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 1570 0 1 {name=l245 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2500 1600 0 0 {name=l246 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 2540 1630 0 1 {name=l247 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 2540 1600 0 1 {name=l248 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 1600 0 0 {name=MDCP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 1570 0 1 {name=l249 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 1600 0 0 {name=l250 sig_type=std_logic lab=onb_p}
C {lab_pin.sym} 2800 1630 0 1 {name=l251 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 2800 1600 0 1 {name=l252 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 1600 0 0 {name=MDDP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 1570 0 1 {name=l253 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 3020 1600 0 0 {name=l254 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 3060 1630 0 1 {name=l255 sig_type=std_logic lab=dc_p}
C {lab_pin.sym} 3060 1600 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 1800 0 0 {name=MDEP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 1770 0 1 {name=l257 sig_type=std_logic lab=dc_p}
C {lab_pin.sym} 2240 1800 0 0 {name=l258 sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 2280 1830 0 1 {name=l259 sig_type=std_logic lab=dd_p}
C {lab_pin.sym} 2280 1800 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 1800 0 0 {name=MDFP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 1770 0 1 {name=l261 sig_type=std_logic lab=dd_p}
C {lab_pin.sym} 2500 1800 0 0 {name=l262 sig_type=std_logic lab=onb_p}
C {lab_pin.sym} 2540 1830 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 1800 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 1800 0 0 {name=MDGP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 1770 0 1 {name=l265 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 1800 0 0 {name=l266 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 2800 1830 0 1 {name=l267 sig_type=std_logic lab=done_p}
C {lab_pin.sym} 2800 1800 0 1 {name=l268 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 1800 0 0 {name=MDHP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 1770 0 1 {name=l269 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3020 1800 0 0 {name=l270 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 3060 1830 0 1 {name=l271 sig_type=std_logic lab=done_p}
C {lab_pin.sym} 3060 1800 0 1 {name=l272 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 2000 0 0 {name=MDIP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 1970 0 1 {name=l273 sig_type=std_logic lab=done_p}
C {lab_pin.sym} 2240 2000 0 0 {name=l274 sig_type=std_logic lab=setb_p}
C {lab_pin.sym} 2280 2030 0 1 {name=l275 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 2280 2000 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 2000 0 0 {name=MDJP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 1970 0 1 {name=l277 sig_type=std_logic lab=de_p}
C {lab_pin.sym} 2500 2000 0 0 {name=l278 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 2540 2030 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 2000 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 2000 0 0 {name=MDKP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2800 1970 0 1 {name=l281 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 2760 2000 0 0 {name=l282 sig_type=std_logic lab=done_p}
C {lab_pin.sym} 2800 2030 0 1 {name=l283 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 2800 2000 0 1 {name=l284 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 2000 0 0 {name=MDLP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3060 1970 0 1 {name=l285 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3020 2000 0 0 {name=l286 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 3060 2030 0 1 {name=l287 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 3060 2000 0 1 {name=l288 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 2200 0 0 {name=MDMP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2280 2170 0 1 {name=l289 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 2240 2200 0 0 {name=l290 sig_type=std_logic lab=done_p}
C {lab_pin.sym} 2280 2230 0 1 {name=l291 sig_type=std_logic lab=db_p}
C {lab_pin.sym} 2280 2200 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 2200 0 0 {name=MDNP
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2540 2170 0 1 {name=l293 sig_type=std_logic lab=db_p}
C {lab_pin.sym} 2500 2200 0 0 {name=l294 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 2540 2230 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 2200 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {Outputs, 100 fF each: HON = !(seenb + tm), HOFF = !(doneb.ARM)} 3300 1440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 1600 0 0 {name=MOAP
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3380 1570 0 1 {name=l297 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3340 1600 0 0 {name=l298 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 3380 1630 0 1 {name=l299 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 3380 1600 0 1 {name=l300 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 1600 0 0 {name=MOBP
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3640 1570 0 1 {name=l301 sig_type=std_logic lab=oa_p}
C {lab_pin.sym} 3600 1600 0 0 {name=l302 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 3640 1630 0 1 {name=l303 sig_type=std_logic lab=HON_P}
C {lab_pin.sym} 3640 1600 0 1 {name=l304 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 1600 0 0 {name=MOCP
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3900 1570 0 1 {name=l305 sig_type=std_logic lab=HON_P}
C {lab_pin.sym} 3860 1600 0 0 {name=l306 sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 3900 1630 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 1600 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 1600 0 0 {name=MODP
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4160 1570 0 1 {name=l309 sig_type=std_logic lab=HON_P}
C {lab_pin.sym} 4120 1600 0 0 {name=l310 sig_type=std_logic lab=tm_p}
C {lab_pin.sym} 4160 1630 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 1600 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 1800 0 0 {name=MOEP
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3380 1770 0 1 {name=l313 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3340 1800 0 0 {name=l314 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 3380 1830 0 1 {name=l315 sig_type=std_logic lab=HOFF_P}
C {lab_pin.sym} 3380 1800 0 1 {name=l316 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 1800 0 0 {name=MOFP
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3640 1770 0 1 {name=l317 sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 3600 1800 0 0 {name=l318 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 3640 1830 0 1 {name=l319 sig_type=std_logic lab=HOFF_P}
C {lab_pin.sym} 3640 1800 0 1 {name=l320 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 1800 0 0 {name=MOGP
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3900 1770 0 1 {name=l321 sig_type=std_logic lab=HOFF_P}
C {lab_pin.sym} 3860 1800 0 0 {name=l322 sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 3900 1830 0 1 {name=l323 sig_type=std_logic lab=ob_p}
C {lab_pin.sym} 3900 1800 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 1800 0 0 {name=MOHP
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4160 1770 0 1 {name=l325 sig_type=std_logic lab=ob_p}
C {lab_pin.sym} 4120 1800 0 0 {name=l326 sig_type=std_logic lab=ARM_P}
C {lab_pin.sym} 4160 1830 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 1800 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ON_N}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ARM_N}
C {opin.sym} -300 80 0 0 {name=p3 lab=HON_N}
C {opin.sym} -300 120 0 0 {name=p4 lab=HOFF_N}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ON_P}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ARM_P}
C {opin.sym} -300 240 0 0 {name=p7 lab=HON_P}
C {opin.sym} -300 280 0 0 {name=p8 lab=HOFF_P}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VRECT}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
T {Hold capacitors on the latch nodes, about 47 fF each with the gate inverted (22 fF otherwise), so that a kick of a few fC cannot flip a latch: seen's are NMOS to VSS,
done's PMOS to VRECT, so that one node of each latch holds 47 fF in either state.
With tens of fC alone the solver accepted steps in which seen and done both flipped while ON was low (cmp bench, 3 of 30 samples).} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 1040 0 0 {name=MHSN
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 1010 0 1 {name=lh0a sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1040 0 0 {name=lh0b sig_type=std_logic lab=seen_n}
C {lab_pin.sym} 80 1070 0 1 {name=lh0c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1040 0 1 {name=lh0d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1040 0 0 {name=MHSBN
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 1010 0 1 {name=lh1a sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1040 0 0 {name=lh1b sig_type=std_logic lab=seenb_n}
C {lab_pin.sym} 340 1070 0 1 {name=lh1c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1040 0 1 {name=lh1d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 1040 0 0 {name=MHDN
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 1010 0 1 {name=lh2a sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 1040 0 0 {name=lh2b sig_type=std_logic lab=done_n}
C {lab_pin.sym} 600 1070 0 1 {name=lh2c sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 600 1040 0 1 {name=lh2d sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1040 0 0 {name=MHDBN
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 1010 0 1 {name=lh3a sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 820 1040 0 0 {name=lh3b sig_type=std_logic lab=doneb_n}
C {lab_pin.sym} 860 1070 0 1 {name=lh3c sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 860 1040 0 1 {name=lh3d sig_type=std_logic lab=VRECT}
T {Hold capacitors on the latch nodes, about 47 fF each with the gate inverted (22 fF otherwise), so that a kick of a few fC cannot flip a latch: seen's are NMOS to VSS,
done's PMOS to VRECT, so that one node of each latch holds 47 fF in either state.
With tens of fC alone the solver accepted steps in which seen and done both flipped while ON was low (cmp bench, 3 of 30 samples).} 0 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 2440 0 0 {name=MHSP
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 80 2410 0 1 {name=lh4a sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 2440 0 0 {name=lh4b sig_type=std_logic lab=seen_p}
C {lab_pin.sym} 80 2470 0 1 {name=lh4c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2440 0 1 {name=lh4d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 2440 0 0 {name=MHSBP
W=4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 2410 0 1 {name=lh5a sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 2440 0 0 {name=lh5b sig_type=std_logic lab=seenb_p}
C {lab_pin.sym} 340 2470 0 1 {name=lh5c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 2440 0 1 {name=lh5d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 2440 0 0 {name=MHDP
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 2410 0 1 {name=lh6a sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 560 2440 0 0 {name=lh6b sig_type=std_logic lab=done_p}
C {lab_pin.sym} 600 2470 0 1 {name=lh6c sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 600 2440 0 1 {name=lh6d sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2440 0 0 {name=MHDBP
W=4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 2410 0 1 {name=lh7a sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 820 2440 0 0 {name=lh7b sig_type=std_logic lab=doneb_p}
C {lab_pin.sym} 860 2470 0 1 {name=lh7c sig_type=std_logic lab=VRECT}
C {lab_pin.sym} 860 2440 0 1 {name=lh7d sig_type=std_logic lab=VRECT}
