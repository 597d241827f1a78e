# Layout from a floorplan

A cell's layout is built from its schematic netlist and a floorplan that you write. Magic's
sky130 device generators draw every unique device twice, with its own tap ring and without it
(`layout/devices.tcl`), and `layout/place_route.py` places and wires them with klayout.db:

    make layouts                          # every cell of the Makefile's CELLS
    python3 -m timflip.layout adiode_n    # one cell: build/gds/adiode_n.gds

The damper is the exception. It holds only the kit's passives, and its own Magic script
(`layout/damper.tcl`) draws and wires them.

## How a cell is placed

Devices are grouped by function: an input pair with its loads, a mirror, a latch, a driver
chain, a resistor chain. A function group is drawn without per-device rings. Its devices stand
side by side, 0.3 um of metal apart, with their ring bottoms on one line. One shared tap ring
encloses them and is their body contact: a p-tap ring for NMOS, or an n-tap ring in one n-well
for PMOS. Every diffusion keeps at least 0.37 um from the ring's tap, and the placer stops with an
error if one does not.

Pass devices, switches and every device with a terminal on a pin that can leave the rails
(`solo_nets`, pin B) stand alone in the generator's ring. They also get a second ring of the
opposite type, which collects what a forward-biased junction injects. An NMOS gets an HV n-tap in
an n-well tied to `ring_net`. A PMOS gets a p-tap tied to `ring_net_p`, the variant that adiode_p's
PMOS pass device needs. No signed-off cell uses the p-tap variant yet. On the test netlist
tests/cases/adiode_small.spice with two PMOS in p-tap rings, it passed signoff's drc and lvs in a
probe run on 2026-12-21 (a configuration of its own under build/probe, not committed).

Groups and single devices are the items of rows. A band is two rows about one routing channel:

| part | layers | what it holds |
|---|---|---|
| row above | as drawn | items with their exits pointing down to the channel |
| channel | met2 tracks, met1 columns | one track per net, packed into lanes from the top down |
| row below | mirrored | items with their exits pointing up; each stands as close as the lanes over it allow |
| rails | met1 and met2 | beyond each row's far side; bodies and rail-side sources strap straight to them |

Bands are stacked from the top down. Two bands whose facing rails carry the same net share that
rail, so a cell usually alternates VRECT, VSS, VRECT. Every rail runs the full width of the cell.

Met3 is kept for vertical crossings, which run over every band:

- a net with tracks in two bands is joined at an x where both tracks can reach
- a rail net's track (a source on VSS in a PMOS row, say) is tied to a rail of that net, unless a
  feed-through in its row does it
- rails of one net that do not meet are joined at both ends of the cell
- every port is pinned on met3 at the cell's top or bottom edge, so that a cell above can wire it

Each crossing gets an x of its own. A net on the floorplan's `wide` list gets a crossing and pin
of its width (pin B carries the 30 mA flip current).

Another cell's layout can stand in a row as an item (`cell:NAME` with its GDS under `[cells]`).
Its met3 pins on its lower edge become exits to the channel, and pins of the row's rail net on its
upper edge are strapped to the rail. This is how flip_rect and afb_rect will be assembled from
their sub-cells. The damper already has its pins there and places this way
(`tests/test_place_route.py`).

## Floorplan keys

A floorplan is a TOML file, `layout/CELL.floorplan.toml`. Lengths are in um.

| key | meaning |
|---|---|
| `[groups]` | `NAME = ["XM1", "XM2"]`: a function group, its devices left to right |
| `[[band]]` | one band, top down: `above`, `below` (items left to right, `"*"` for every item not named), `rails` (`{ above = "VRECT", below = "VSS" }`), `first` (nets that take the first lanes they may), `guard` (lanes kept `guard_sp` from their neighbours), `[band.align]` |
| `align` | `ITEM = "OTHER"` starts an item below under OTHER's left edge; `ITEM = "OTHER:NET"` puts the item's column of NET under OTHER's |
| `[at]` | `ITEM = x`: the item's left edge at or right of x |
| `flip` | items or group members mirrored left to right |
| `rings`, `ring_net`, `ring_net_p` | devices that get a second ring, and its net for NMOS and for PMOS |
| `solo_nets` | a device with a terminal on one of these must stand alone in a second ring |
| `apart` | pairs of nets that never take neighbouring lanes |
| `bar_drain` | nets whose drains are joined on met1 below the fingers, so that no met2 plate runs over the gates beside the source plate |
| `[wide]` | `NET = width`: met2 lane, crossing and pin width of a high-current net |
| `[ports]` | `NET = "top"` or `"bottom"`: the edge of a port's pin (default, the nearer) |
| `[cells]` | `NAME = "path.gds"`: sub-cells placed as `cell:NAME` |
| `gap`, `gap_wells` | space between items, and between two items with an n-well at their facing edges |
| `track`, `rail_w`, `feed_w`, `min_channel`, `guard_sp`, `max_shift`, `wide_min_w` | track, rail and feed widths, the least channel, guard spacing, how far an item may move right to keep a `first` net high, and the device width from which drains and sources get wide exits |

A floorplan without `[[band]]` tables is one band, its rows given at the top level. Every fault in
a floorplan stops the placer with one line: an unknown key, device or group, an item placed twice,
a device in two groups, a group that mixes NMOS and PMOS or body nets, a device of `solo_nets`
without a second ring, or a second ring whose net the cell lacks.

## The cells as built

Sign-off run I (`signoff run signoff/rectifier.toml -j 7 --out build/l19/runI`, 2026-12-21, the
working tree committed with this guide) gives these areas. The device boxes are the drawn device cells
(a grouped device without its ring, a device alone with its ring), from the placer's log.

| cell | devices | groups | bands | area (um2) | device boxes |
|---|---|---|---|---|---|
| adiode_n | 65 | 11 | 2 | 9,613 | 16.2 % |
| flip_ctrl | 90 | 4 | 2 | 7,733 | 11.7 % |
| damper | 2 | own script | | 2,715 | 80.9 % (four MIM units and the resistor) |

adiode_n's band 0 holds the analog part. The PMOS mirror and the Schmitt trigger's PMOS stand
above the channel. The NMOS mirror, cg's diode, the input device XMN4 (alone, in its second ring),
the clamp and the trigger's NMOS stand below. XMP4 and XMN4 are mirrored so that their o1 drains
face the trigger. Band 1 holds the gate logic (NMOS over PMOS), the drivers next to the pass
device's segments, cg's capacitor, the enable's PMOS and the bias resistor chain. flip_ctrl has
one band for each half, its PMOS and NMOS logic in one group each (the latches' hold capacitors
among them) and the timer capacitor alone.

The comparator's slow nodes carry this extracted wiring (`signoff extract signoff/rectifier.toml
adiode_n`, then `python3 -m timflip.netcap build/extracted/adiode_n.spice o1 st`, on run I's layout,
which is also run H's):

| net | wiring (fF) | target (fF) | largest neighbours (fF) |
|---|---|---|---|
| o1 | 17.99 | 10 | VSS 4.49, VRECT 3.91, pb 3.49, st 1.01 |
| st | 12.56 | 7 | VSS 3.30, VRECT 2.49, pb 1.23, nb 1.23 |

Both are over their targets, and signoff/pending lists them with what was tried. The layout of
commit 0f60c42 (one channel, a ring per device, 16,134 um2), extracted and measured the same way,
carries 22.43 and 13.19 fF.
