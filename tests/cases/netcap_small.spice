* netcap_small.spice, a hand-written test case for timflip.netcap, not an extracted cell
.subckt small A B VSS
X0 A g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.5
X1 B quiet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 A VSS 1.5f
C1 A B 0.25f
C2 VSS A 2e-15
C3 A g 500a
C4 g VSS 0.001p
C5 A A 9f
C6 B
+ VSS 3f
.ends small
