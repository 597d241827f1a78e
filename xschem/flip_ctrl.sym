v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ON_N dir=in}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ARM_N dir=in}
L 4 120 -120 140 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=HON_N dir=out}
L 4 120 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=HOFF_N dir=out}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ON_P dir=in}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=ARM_P dir=in}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=HON_P dir=out}
L 4 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=HOFF_P dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VRECT dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {ON_N} -115 -127 0 0 0.2 0.2 {}
T {ARM_N} -115 -67 0 0 0.2 0.2 {}
T {HON_N} 65 -127 0 0 0.2 0.2 {}
T {HOFF_N} 55 -67 0 0 0.2 0.2 {}
T {ON_P} -115 53 0 0 0.2 0.2 {}
T {ARM_P} -115 113 0 0 0.2 0.2 {}
T {HON_P} 65 53 0 0 0.2 0.2 {}
T {HOFF_P} 55 113 0 0 0.2 0.2 {}
T {VRECT} -20 -177 0 0 0.2 0.2 {}
T {VSS} -12 162 0 0 0.2 0.2 {}
T {flip_ctrl} -45 -10 0 0 0.3 0.3 {}
T {@name} -120 -200 0 0 0.2 0.2 {}
