* converge deck: a small bench for the deck rewriting of timflip.converge

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/adiode_n.spice
.include ../build/netlist/flip_ctrl.spice

.param vdd=3.7

Vdd vsup 0 {vdd}
R1  vsup 0 1k

.control
set num_threads=1
* the tolerances of every analysis
option method=gear reltol=1e-4 trtol=1
op
let x = v(vsup)
echo "vsup_v = $&x"
quit 0
.endc
.end
