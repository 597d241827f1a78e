v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -100 140 -100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=B dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=EN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=FEN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=FON dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=HON dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=HOFF dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=ON dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VRECT dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {B} -115 -107 0 0 0.2 0.2 {}
T {EN} -115 -67 0 0 0.2 0.2 {}
T {FEN} -115 -27 0 0 0.2 0.2 {}
T {FON} -115 13 0 0 0.2 0.2 {}
T {HON} -115 53 0 0 0.2 0.2 {}
T {HOFF} -115 93 0 0 0.2 0.2 {}
T {ON} 95 -107 0 0 0.2 0.2 {}
T {VRECT} -20 -117 0 0 0.2 0.2 {}
T {VSS} -12 102 0 0 0.2 0.2 {}
T {adiode_n} -40 10 0 0 0.3 0.3 {}
T {@name} -120 -140 0 0 0.2 0.2 {}
