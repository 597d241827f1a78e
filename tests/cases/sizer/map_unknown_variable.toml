# A deliberately broken copy of xschem/sizes.toml for tests/test_sizer.py: w_sw2 misspelt w_sw3.
# From the sizer's variables to the instances of the xschem schematics (read by timflip.sizer).
# `timflip size spec/reference.toml` writes each variable into every instance named here, in each
# cell whose schematic xschem/CELL.sch exists; a cell not drawn yet is reported and left out.
#   param "W": W in multiples of step_um, nf = W / finger_um (one finger when finger_um is absent)
#   param "L": the bias resistor's length, L = L_char (I_char / i_cmp)^(1 / iq_exponent), in steps
#              of step_um (spec/sizer.toml, [comparator])
# i_cmp is the enabled comparator's current at tt, 3.7 V (uA); the widths are in um.

[[map]]
variable = "i_cmp"
cell = "adiode_n"
instances = ["MR1", "MR2", "MR3"]
param = "L"
step_um = 0.01

[[map]]
variable = "w_d2_flip"          # D2's flip segment
cell = "adiode_n"
instances = ["MPF"]
param = "W"
step_um = 10.0
finger_um = 10.0

[[map]]
variable = "w_d2_dlv"           # D2's delivery segment
cell = "adiode_n"
instances = ["MPD"]
param = "W"
step_um = 0.01

[[map]]
variable = "w_d1_flip"          # D1's flip segment
cell = "adiode_p"
instances = ["MPF"]
param = "W"
step_um = 10.0
finger_um = 10.0

[[map]]
variable = "w_d1_dlv"           # D1's delivery segment
cell = "adiode_p"
instances = ["MPD"]
param = "W"
step_um = 0.01

[[map]]
variable = "w_sw1"              # SW1, PMOS, A to VRECT
cell = "sw_half"
instances = ["MSW1"]
param = "W"
step_um = 10.0
finger_um = 10.0

[[map]]
variable = "w_sw3"              # SW2, NMOS, A to VSS
cell = "sw_half"
instances = ["MSW2"]
param = "W"
step_um = 10.0
finger_um = 10.0
