# Floorplan of the test netlist adiode_small.spice in function groups and two bands.
# Band 0: the mirror and driver groups; the input device XM4 (source on B) alone in a second ring.
# Band 1 shares band 0's VSS rail: the pass device's segments, each in a second ring.
gap = 1.0
track = 0.32
wide_min_w = 50
rings = ["XM4", "XMD", "XMF"]
ring_net = "VRECT"
solo_nets = ["B"]

[groups]
pmir = ["XM1", "XM2"]
pdrv = ["XM5", "XM7"]
nmir = ["XM3"]
ndrv = ["XM6", "XM8"]

[[band]]
rails = { above = "VRECT", below = "VSS" }
above = ["pmir", "pdrv"]
below = ["nmir", "XM4", "ndrv"]

[[band]]
rails = { above = "VSS" }
above = ["XMD", "XMF"]

[wide]
B = 4.0
VSS = 4.0
