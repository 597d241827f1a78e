v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {B} -55 -47 0 0 0.2 0.2 {}
T {VSS} -12 42 0 0 0.2 0.2 {}
T {damper} -35 -10 0 0 0.3 0.3 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
