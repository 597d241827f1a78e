# Floorplan of the test netlist adiode_small.spice (cell adiode_n).
# Rows of instance names, left to right; "above" lies over the routing channel as drawn,
# "below" under it, mirrored. "*" stands for every instance not named elsewhere.
above = ["XM1", "XM2", "XM5", "XM7", "XM3", "XM4", "XM6", "XM8"]
below = ["XMD", "XMF"]
gap = 2.0          # um between device cells
wide_min_w = 50    # um total width from which a device gets wide drain and source exits
track = 0.5        # um, met2 track width of ordinary nets

rings = ["XMD", "XMF"]   # second ring (HV n-tap in n-well) around the pass device's segments
ring_net = "VRECT"

[wide]             # um, met2 track width of the flip-current nets
B = 4.0
VSS = 4.0
