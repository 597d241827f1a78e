v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -40 140 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=B dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=FEN dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=ON dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VRECT dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {B} -115 -47 0 0 0.2 0.2 {}
T {EN} -115 -7 0 0 0.2 0.2 {}
T {FEN} -115 33 0 0 0.2 0.2 {}
T {ON} 95 -47 0 0 0.2 0.2 {}
T {VRECT} -20 -77 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {adiode_n} -40 10 0 0 0.3 0.3 {}
T {@name} -120 -100 0 0 0.2 0.2 {}
