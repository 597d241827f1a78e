"""Place a cell's devices from its floorplan and wire them on li1, met1, met2 (klayout.db).

Run with the KLayout Python ($PYTHON_EXE), from the project root:
    $PYTHON_EXE layout/place_route.py --cell build/layout/adiode_n.json \
        --floorplan layout/adiode_n.floorplan.toml --devices build/layout/devices/adiode_n \
        --out build/gds/adiode_n.gds

Inputs: the cell JSON written by timflip.layout (ports, devices with nets D G S B, and the
drawn device cell of each), one GDS per device cell from layout/devices.tcl, the floorplan.

Scheme (units nm, sky130 rules from the kit's DRC deck):
  - Rows of devices lie above and below one routing channel. The row above is placed first
    and keeps its devices as drawn (exits point down); the row below is mirrored (exits point
    up). A device named in `flip` is also mirrored left to right.
  - In each device: the gate contacts (top only) are joined by a met1 bar; drains go up by
    via1 arrays to a met2 plate; sources go to a met2 plate (wide fingers) or a met1 bar
    below the fingers (narrow ones). Each terminal leaves the device as one met1 column
    ending at the channel's edge, in the order D, B, S, G from left to right; a
    diode-connected device joins gate to drain by a met2 bridge and leaves by one column.
  - A row may have a rail (`rails`, e.g. VRECT above, VSS below) on its far side, on met1
    and met2. A body on the rail net is strapped from the tap ring's far side up to it, a
    source on the rail net by a met2 riser right of the gate column; neither enters the
    channel. "feed:NET" in a row is a met1 column from the channel to that row's rail.
  - The channel holds one horizontal met2 track per net (left-edge packing under the above-
    over-below constraints; nets in `first` take the first lanes they may, and devices below
    move right by up to max_shift to keep them there; lanes of `guard` nets keep guard_sp);
    each column runs on met1 to its net's track and lands with a via1 array. A net of [wide]
    with a wide column gets a lane of its own, wide over its wide columns. A net whose
    columns from both rows stand on one x is one straight column, with no track.
  - Each device below stands as close to the channel as the tracks over it allow: the
    channel is only as deep, locally, as its lanes there.
  - Devices named in the floorplan's `rings` get a second ring of the opposite type: an HV
    n-tap in an n-well, tied to `ring_net` by one more column.
  - Cells in a row stand `gap` apart, or `gap_wells` where both have an n-well at their edge;
    `align` starts an item below under an item (or one column) above.
  - Every port of the subcircuit is labelled on its met2 track (69/5 text, 69/16 pin) where
    the widest device on that net lands, so that a pass device's current leaves near it; a
    rail net's port on its rail, where the widest device's strap or riser lands.
Prints one line per step; exits 1 with a one-line reason on any fault.
"""

from __future__ import annotations

import argparse
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# sky130 layers (GDS layer, datatype)
LI, MCON, M1, VIA1, M2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
M2_LABEL, M2_PIN = (69, 5), (69, 16)
DIFF = (65, 20)
TAP, NSDM, LICON, NWELL, HVI = (65, 44), (93, 44), (66, 44), (64, 20), (75, 20)

# rules, nm
GRID = 5
MCON_W, MCON_S, M1_ENC_MCON, M1_ENC_MCON_END = 170, 190, 30, 60
VIA_W, VIA_S, VIA_ENC = 150, 170, 85          # 85 on every side satisfies 55 and 85
VIA_PAD = VIA_W + 2 * VIA_ENC                 # 320
STRIP_W = VIA_W + 2 * 55                      # met1 over a finger contact strip, 260
SP = 300                                      # spacing used between own metal shapes
SP_WIDE = 500                                 # next to a wide (> 3 um) shape
COL_MIN = VIA_PAD                             # narrowest column / track
RING_W = 170
LICON_W, LICON_S = 170, 170
NRING_HALF = 475                              # half width of the n-well of a second ring
RING_GAP = 1500                               # device cell edge to the n-well of its second ring
EXIT_ZONE = 1000                              # ring to channel edge: via zones, source foot, diode bridge


class LayoutFault(Exception):
    pass


def snap(v: float) -> int:
    return int(round(v / GRID)) * GRID


def snap_down(v: float) -> int:
    return int(v // GRID) * GRID


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = int(x0), int(y0), int(x1), int(y1)

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def db(self):
        return db.Box(self.x0, self.y0, self.x1, self.y1)

    def __repr__(self):
        return f"Box({self.x0},{self.y0},{self.x1},{self.y1})"


def via_array(x0, y0, x1, y1, cut=VIA_W, space=VIA_S, enc_x=VIA_ENC, enc_y=VIA_ENC):
    """Cuts centred in the box, each `enc` inside its edges; empty if none fits."""
    pitch = cut + space
    ax0, ax1 = x0 + enc_x, x1 - enc_x
    ay0, ay1 = y0 + enc_y, y1 - enc_y
    nx = (ax1 - ax0 - cut) // pitch + 1 if ax1 - ax0 >= cut else 0
    ny = (ay1 - ay0 - cut) // pitch + 1 if ay1 - ay0 >= cut else 0
    cuts = []
    if nx <= 0 or ny <= 0:
        return cuts
    sx = snap_down(ax0 + (ax1 - ax0 - (nx - 1) * pitch - cut) / 2)
    sy = snap_down(ay0 + (ay1 - ay0 - (ny - 1) * pitch - cut) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * pitch, sy + j * pitch
            cuts.append(Box(cx, cy, cx + cut, cy + cut))
    return cuts


# ---------------------------------------------------------------- device analysis

class DeviceGeom:
    """What place_route needs to know of a generator-drawn device, in its own nm."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.cell = cell
        li_ = layout.find_layer(*LI)
        m1_ = layout.find_layer(*M1)
        df_ = layout.find_layer(*DIFF)
        if li_ is None or m1_ is None or df_ is None:
            raise LayoutFault(f"device cell {cell.name}: no li1, met1 or diff shapes")
        self.bbox = cell.bbox()
        ring = db.Region(cell.begin_shapes_rec(li_)).bbox()
        self.ring = Box(ring.left, ring.bottom, ring.right, ring.top)
        diff = db.Region(cell.begin_shapes_rec(df_)).bbox()
        m1 = [s.bbox() for s in db.Region(cell.begin_shapes_rec(m1_)).each()]
        self.strips = sorted((Box(b.left, b.bottom, b.right, b.top) for b in m1
                              if b.bottom < diff.top and b.top > diff.bottom), key=lambda b: b.x0)
        self.gates = sorted((Box(b.left, b.bottom, b.right, b.top) for b in m1
                             if b.bottom >= diff.top), key=lambda b: b.x0)
        if len(self.strips) < 2 or not self.gates:
            raise LayoutFault(f"device cell {cell.name}: found {len(self.strips)} contact strips and "
                              f"{len(self.gates)} gate contacts; expected at least 2 and 1")
        ys0 = {s.y0 for s in self.strips}
        ys1 = {s.y1 for s in self.strips}
        if len(ys0) != 1 or len(ys1) != 1:
            raise LayoutFault(f"device cell {cell.name}: contact strips of unequal height")
        self.sy0, self.sy1 = ys0.pop(), ys1.pop()
        self.nf = len(self.strips) - 1


# ---------------------------------------------------------------- one device, wired

class Wired:
    """A device with its finger wiring and exit columns, in the device's coordinates."""

    def __init__(self, inst: dict, geom: DeviceGeom, widths: dict[str, int], wide_dev: bool,
                 ring_net: str | None = None, rail_net: str | None = None):
        self.name = inst["name"]
        self.geom = geom
        d_net, g_net, s_net, b_net = inst["nets"]
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.exits: list[tuple[str, int, int]] = []  # net, x0, x1 at y_exit
        # straps to the row's rail, on the far side of the device from the channel:
        # (net, layer, x0, x1, y0); each runs from y0 outwards (up, in device coordinates) to the rail
        self.rail_pins: list[tuple[str, tuple[int, int], int, int, int]] = []
        body_rail = rail_net is not None and b_net == rail_net
        src_rail = rail_net is not None and s_net == rail_net
        diode = d_net == g_net
        g = geom
        r = g.ring

        def width(net, term):
            if wide_dev and term in ("D", "S"):
                return widths.get(net, COL_MIN)
            return COL_MIN

        wd, ws, wb, wg = width(d_net, "D"), width(s_net, "S"), COL_MIN, COL_MIN
        strips = g.strips
        d_strips = strips[0::2]
        s_strips = strips[1::2]
        first_x0 = strips[0].x0 - (STRIP_W - strips[0].w) // 2
        last_x1 = strips[-1].x1 + (STRIP_W - strips[-1].w) // 2
        split = g.sy1 - g.sy0 >= 1500
        self.y_exit = r.y0 - EXIT_ZONE
        bb = g.bbox
        if ring_net:  # the n-well ring's centre line lies RING_GAP + half its well outside the device
            ring_c = [bb.left - RING_GAP - NRING_HALF, bb.bottom - RING_GAP - NRING_HALF,
                      bb.right + RING_GAP + NRING_HALF, bb.top + RING_GAP + NRING_HALF]
            self.y_exit = min(self.y_exit, ring_c[1] - NRING_HALF - SP)
        vz_top = r.y0 - 340  # via zone of met2 columns: [y_exit, vz_top]

        def add(layer, x0, y0, x1, y1):
            self.shapes.append((layer, Box(x0, y0, x1, y1)))

        def vias(x0, y0, x1, y1):
            for c in via_array(x0, y0, x1, y1):
                self.shapes.append((VIA1, c))

        # widen every contact strip on met1 so that a via1 sits on it
        for s in strips:
            cx = (s.x0 + s.x1) // 2
            add(M1, cx - STRIP_W // 2, s.y0, cx + STRIP_W // 2, s.y1)

        # columns, left to right: D, B, S, G
        sp_d = SP_WIDE if wd > 3000 else SP
        dcol = (first_x0 - sp_d - wd, first_x0 - sp_d)
        bcol = (dcol[1] + SP, dcol[1] + SP + wb)
        scol0 = bcol[1] + (SP_WIDE if ws > 3000 else SP)
        scol = (scol0, scol0 + ws)
        if bcol[1] > r.x1 - RING_W:
            raise LayoutFault(f"{self.name}: no room for the body tap on the ring")

        # source
        if split:
            mid = (g.sy0 + g.sy1) // 2
            d_y0, d_y1 = mid + 150, g.sy1
            s_y0, s_y1 = g.sy0, mid - 150
            if src_rail:  # source to the rail on the far side: drain half next to the channel
                d_y0, d_y1, s_y0, s_y1 = s_y0, s_y1, d_y0, d_y1
            for s in s_strips:
                cx = (s.x0 + s.x1) // 2
                vias(cx - STRIP_W // 2 + 55 - VIA_ENC, s_y0, cx + STRIP_W // 2 - 55 + VIA_ENC, s_y1)
            sp_x0 = min(first_x0, scol[0])
            sp_x1 = max(last_x1, scol[1])
            add(M2, sp_x0, s_y0, sp_x1, s_y1)                 # source plate
            if not src_rail:
                add(M2, scol[0], self.y_exit, scol[1], s_y0)  # source column (met2)
                add(M1, scol[0], self.y_exit, scol[1], vz_top)
                vias(scol[0], self.y_exit, scol[1], vz_top)
            s_right = sp_x1
        else:
            yc = (g.sy0 + g.sy1) // 2
            d_y0, d_y1 = yc - VIA_PAD // 2, yc + VIA_PAD // 2
            bar_y1 = g.sy0 - 140
            bar_y0 = r.y0 + RING_W + M1_ENC_MCON + 140
            if bar_y1 - bar_y0 < 140:
                raise LayoutFault(f"{self.name}: no room for the source bar below the fingers")
            for s in s_strips:
                cx = (s.x0 + s.x1) // 2
                add(M1, cx - STRIP_W // 2, bar_y1, cx + STRIP_W // 2, s.y0)
            bx0 = min(s_strips[0].x0, scol[0])
            bx1 = max(s_strips[-1].x1 + (STRIP_W - s_strips[-1].w) // 2, scol[1])
            add(M1, bx0, bar_y0, bx1, bar_y1)                  # source bar (met1)
            add(M1, scol[0], self.y_exit, scol[1], bar_y0)     # source column (met1)
            s_right = bx1
        if not src_rail:
            self.exits.append((s_net, scol[0], scol[1]))

        # drain: via1 on each drain strip, met2 plate, met2 column down the left side
        for s in d_strips:
            cx = (s.x0 + s.x1) // 2
            if d_y1 - d_y0 < VIA_PAD:
                raise LayoutFault(f"{self.name}: contact strips too short for a via")
            vias(cx - STRIP_W // 2 + 55 - VIA_ENC, d_y0, cx + STRIP_W // 2 - 55 + VIA_ENC, d_y1)
            if not split:  # a via pad taller than a short strip
                add(M1, cx - STRIP_W // 2, d_y0, cx + STRIP_W // 2, d_y1)
        dplate_x1 = d_strips[-1].x1 + (STRIP_W - d_strips[-1].w) // 2
        add(M2, dcol[0], d_y0, dplate_x1, d_y1)                # drain plate
        add(M2, dcol[0], self.y_exit, dcol[1], d_y1)           # drain column (met2)
        add(M1, dcol[0], self.y_exit, dcol[1], vz_top)
        vias(dcol[0], self.y_exit, dcol[1], vz_top)
        self.exits.append((d_net, dcol[0], dcol[1]))

        # body: mcon pad on the ring's bottom side, met1 column down; or, when the body is the
        # row's rail net, a pad on the ring's top side and a met1 strap up to the rail
        if body_rail:
            by0, by1 = r.y1 - RING_W, r.y1
            bx0 = max(r.x0 + 300, (r.x0 + r.x1) // 2 - COL_MIN // 2 - 600)
            bx1 = bx0 + COL_MIN
            for c in via_array(bx0, by0, bx1, by1, MCON_W, MCON_S, M1_ENC_MCON_END, 0):
                self.shapes.append((MCON, c))
            add(M1, bx0, by0 - M1_ENC_MCON, bx1, by1)
            self.rail_pins.append((b_net, M1, bx0, bx1, by0 - M1_ENC_MCON))
        else:
            by0, by1 = r.y0, r.y0 + RING_W
            bx0, bx1 = bcol
            for c in via_array(bx0, by0, bx1, by1, MCON_W, MCON_S, M1_ENC_MCON_END, 0):
                self.shapes.append((MCON, c))
            add(M1, bx0, self.y_exit, bx1, by1 + M1_ENC_MCON)
            self.exits.append((b_net, bx0, bx1))

        # gate: met1 bar over the top gate contacts, met1 column down the right side
        gx0 = max(scol[1], last_x1, s_right) + (SP_WIDE if ws > 3000 else SP)
        gcol = (gx0, gx0 + wg)
        gy0 = min(b.y0 for b in g.gates)
        gy1 = max(b.y1 for b in g.gates)
        add(M1, g.gates[0].x0, gy0, gcol[1], gy1)
        if diode and not (split and not src_rail):
            # diode-connected: gate column joins the drain column by a met2 bridge across the
            # exit zone (above a source foot), so that one column leaves the device (not where a
            # met2 source column would lie in the bridge's way)
            jy0 = self.y_exit + COL_MIN + SP + 40
            jy1 = jy0 + COL_MIN
            add(M2, dcol[0], jy0, gcol[1], jy1)
            vias(gcol[0], jy0, gcol[1], jy1)
            add(M1, gcol[0], jy0, gcol[1], gy1)
        else:
            add(M1, gcol[0], self.y_exit, gcol[1], gy1)
            self.exits.append((g_net, gcol[0], gcol[1]))

        if src_rail:
            # source on the row's rail net: met2 riser right of the gate column, out to the rail;
            # fed by the source plate (split) or by a met2 foot from the source column
            sp_r = SP_WIDE if ws > 3000 else SP
            rx0 = gcol[1] + sp_r
            rx1 = rx0 + ws
            if split:
                add(M2, s_right - 10, s_y0, rx1, s_y1)
                ry0 = s_y0
            else:
                add(M2, scol[0], self.y_exit, rx1, self.y_exit + COL_MIN)
                vias(scol[0], self.y_exit, scol[1], self.y_exit + COL_MIN)
                ry0 = self.y_exit
            add(M2, rx0, ry0, rx1, max(bb.top, r.y1))
            self.rail_pins.append((s_net, M2, rx0, rx1, ry0))

        if ring_net:
            # second ring, of the opposite type: HV n-tap in an n-well tied to ring_net, around
            # the device's own p-tap ring; it collects what a forward-biased drain injects
            padx0 = max(max(e[2] for e in self.exits) + SP, ring_c[2] - 400 - COL_MIN)
            ring_c[2] = max(ring_c[2], padx0 + COL_MIN + 400)
            self._nring(*ring_c)
            cy = ring_c[1]
            for c in via_array(padx0, cy - 85, padx0 + COL_MIN, cy + 85, MCON_W, MCON_S, 75, 0):
                self.shapes.append((MCON, c))
            add(M1, padx0, self.y_exit, padx0 + COL_MIN, cy + 85 + M1_ENC_MCON)
            self.exits.append((ring_net, padx0, padx0 + COL_MIN))

        xs = [b.x0 for _, b in self.shapes] + [b.x1 for _, b in self.shapes]
        self.x0 = min(min(xs), bb.left)
        self.x1 = max(max(xs), bb.right)
        self.y1 = max(bb.top, max(b.y1 for _, b in self.shapes))
        self.ys0 = min(bb.bottom, min(b.y0 for _, b in self.shapes))
        self.exits.sort(key=lambda e: e[1])
        for (n1, a0, a1), (n2, b0, b1) in zip(self.exits, self.exits[1:]):
            if b0 - a1 < SP:
                raise LayoutFault(f"{self.name}: exits of {n1} and {n2} closer than {SP} nm")
        self.flip = False

    def flipped(self):
        """Mirror left to right: exits and extent as placed (shapes and rail_pins stay as drawn;
        the placement's transformation mirrors them)."""
        self.flip = True
        self.exits = sorted(((n, -b, -a) for n, a, b in self.exits), key=lambda e: e[1])
        self.x0, self.x1 = -self.x1, -self.x0
        return self


    def _nring(self, x0, y0, x1, y1):
        """HV n-tap ring on centre line (x0, y0)-(x1, y1): the generator's cross-section
        (tap 0.29, nsdm 0.54, li 0.17, licon on pitch 0.34, n-well 0.33 past the tap);
        hvi covers the ring and all it holds."""
        def ring(layer, half):
            for b in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                      (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
                self.shapes.append((layer, Box(*b)))
        ring(TAP, 145)
        ring(NSDM, 270)
        ring(LI, 85)
        ring(NWELL, NRING_HALF)
        self.shapes.append((HVI, Box(x0 - NRING_HALF, y0 - NRING_HALF, x1 + NRING_HALF, y1 + NRING_HALF)))
        for (a0, a1, b, horiz) in ((x0, x1, y0, True), (x0, x1, y1, True), (y0, y1, x0, False), (y0, y1, x1, False)):
            for c in via_array(a0 + 300, -85, a1 - 300, 85, LICON_W, LICON_S, 0, 0):
                if horiz:
                    self.shapes.append((LICON, Box(c.x0, b + c.y0, c.x1, b + c.y1)))
                else:
                    self.shapes.append((LICON, Box(b + c.y0, c.x0, b + c.y1, c.x1)))


class Feed:
    """A feed-through in a row: one met1 column from the channel to the row's rail net."""

    def __init__(self, name: str, net: str, width: int):
        self.name = name
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.exits = [(net, 0, width)]
        self.rail_pins = [(net, M1, 0, width, 0)]
        self.y_exit, self.x0, self.x1, self.y1, self.ys0 = 0, 0, width, 0, 0


# ---------------------------------------------------------------- the cell

def load_floorplan(path: Path, devices: list[dict]) -> dict:
    try:
        fp = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutFault(f"{path}: floorplan not found") from None
    except tomllib.TOMLDecodeError as exc:
        raise LayoutFault(f"{path}: {exc}") from None
    names = [d["name"] for d in devices]
    rows = {"above": list(fp.get("above", [])), "below": list(fp.get("below", []))}
    rails = dict(fp.get("rails", {}))
    for key, r in rows.items():
        for n in r:
            if n.startswith("feed:") and n[5:] != rails.get(key):
                raise LayoutFault(f"{path}: {n} in row {key}, whose rail net is '{rails.get(key, '')}'")
    listed = [n for r in rows.values() for n in r if n != "*" and not n.startswith("feed:")]
    for n in listed:
        if n not in names:
            raise LayoutFault(f"{path}: instance {n} is not in the netlist")
        if listed.count(n) > 1:
            raise LayoutFault(f"{path}: instance {n} is placed twice")
    rest = [n for n in names if n not in listed]
    for key, r in rows.items():
        if "*" in r:
            i = r.index("*")
            r[i:i + 1] = rest
            rest = []
    if rest:
        raise LayoutFault(f"{path}: instances not placed (add them or '*'): {', '.join(rest)}")
    rings = list(fp.get("rings", []))
    for n in rings:
        if n not in names:
            raise LayoutFault(f"{path}: ring around {n}, which is not in the netlist")
    nets = {net for d in devices for net in d["nets"]}
    if rings and fp.get("ring_net") not in nets:
        raise LayoutFault(f"{path}: ring_net '{fp.get('ring_net', '')}' is no net of the cell")
    nets_all = {net for d in devices for net in d["nets"]}
    for key, net in rails.items():
        if key not in rows or net not in nets_all:
            raise LayoutFault(f"{path}: rail '{key} = {net}' names no row or no net of the cell")
    align = dict(fp.get("align", {}))
    for n, m in align.items():   # NAME = "OTHER" or "OTHER:NET" (OTHER's column of NET)
        if not (n in rows["below"] or n.split("#")[0] in rows["below"]) or m.split(":")[0] not in rows["above"]:
            raise LayoutFault(f"{path}: align {n} = {m}: {n} must be below, {m.split(':')[0]} above")
    return {"rows": rows, "gap": snap(float(fp.get("gap", 2.0)) * 1000),
            "rails": rails, "first": list(fp.get("first", [])), "rail_w": snap(float(fp.get("rail_w", 1.0)) * 1000), "align": align,
            "flip": list(fp.get("flip", [])), "guard": list(fp.get("guard", [])),
            "guard_sp": snap(float(fp.get("guard_sp", 0.3)) * 1000),
            "max_shift": snap(float(fp.get("max_shift", 2.0)) * 1000),
            "feed_w": snap(float(fp.get("feed_w", 0.5)) * 1000),
            "min_channel": snap(float(fp.get("min_channel", 1.0)) * 1000),
            "wide": {k: snap(float(v) * 1000) for k, v in fp.get("wide", {}).items()},
            "rings": list(fp.get("rings", [])), "ring_net": fp.get("ring_net", ""),
            "gap_wells": snap(float(fp.get("gap_wells", 2.0)) * 1000),
            "wide_min_w": float(fp.get("wide_min_w", 50.0)),
            "track": snap(float(fp.get("track", 0.5)) * 1000)}


def build(cell_json: Path, floorplan: Path, devdir: Path, out: Path) -> dict:
    data = json.loads(cell_json.read_text())
    top_name = data["name"]
    devices = data["devices"]
    fp = load_floorplan(floorplan, devices)
    print(f"place_route: {top_name}: {len(devices)} devices, {len(data['ports'])} ports", flush=True)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    geoms: dict[str, DeviceGeom] = {}
    for d in devices:
        cname = d["cell"]["cell"]
        if cname in geoms:
            continue
        gds = devdir / f"{cname}.gds"
        if not gds.is_file():
            raise LayoutFault(f"{gds}: device GDS missing (run layout/devices.tcl)")
        layout.read(str(gds))
        c = layout.cell(cname)
        if c is None:
            raise LayoutFault(f"{gds}: holds no cell {cname}")
        geoms[cname] = DeviceGeom(layout, c)
    print(f"place_route: read {len(geoms)} device cells", flush=True)

    def L(spec):
        return layout.layer(*spec)

    by_name = {d["name"]: d for d in devices}
    wired: dict[str, Wired | Feed] = {}
    for side in ("below", "above"):
        rail = fp["rails"].get(side)
        for n in fp["rows"][side]:
            if n.startswith("feed:"):
                k = sum(1 for m in wired if m.startswith(n))
                name = f"{n}#{k}"
                wired[name] = Feed(name, n[5:], fp["feed_w"])
                continue
            d = by_name[n]
            g = geoms[d["cell"]["cell"]]
            ring = fp["ring_net"] if n in fp["rings"] else None
            wired[n] = Wired(d, g, fp["wide"], d["w"] * d["m"] >= fp["wide_min_w"], ring, rail)
            if n in fp["flip"]:
                wired[n].flipped()
    row_names = {"below": [], "above": []}
    for side in ("below", "above"):
        seen: dict[str, int] = {}
        for n in fp["rows"][side]:
            if n.startswith("feed:"):
                k = seen.get(n, 0)
                seen[n] = k + 1
                row_names[side].append(f"{n}#{k}")
            else:
                row_names[side].append(n)

    nets = []
    for d in devices:
        for n in d["nets"]:
            if n not in nets:
                nets.append(n)
    for p in data["ports"]:
        if p not in nets:
            nets.append(p)

    # x placement, row by row. A column from above may share x with one from below only if
    # the above one's net can lie on a higher track: that order is a vertical constraint
    # (above net over below net), and the constraints must stay free of cycles.
    xplace: list[tuple[Wired | Feed, int, str]] = []
    stubs: list[tuple[str, int, int, str, str]] = []  # net, x0, x1, side, instance
    over: dict[str, set[str]] = {n: set() for n in nets}  # net -> nets that must lie below it

    def reaches(graph, a, b):
        seen, todo = set(), [a]
        while todo:
            n = todo.pop()
            if n == b:
                return True
            if n not in seen:
                seen.add(n)
                todo.extend(graph[n])
        return False

    kind = {d["name"]: d["cell"]["model"] for d in devices}

    def has_well(name):  # an n-well at the cell's edge: a PMOS, or a device in a second ring
        return name in kind and ("pfet" in kind[name] or name in fp["rings"])
    row_len = {}
    prio = {n: i for i, n in enumerate(fp["first"])}
    left: dict[str, int] = {}
    col: dict[tuple[str, str], int] = {}   # (instance, net) -> x of that exit column
    for side in ("above", "below"):
        x = 0
        prev = None
        for n in row_names[side]:
            w = wired[n]
            wells = prev is not None and has_well(prev) and has_well(n)
            tx = snap(x + (fp["gap_wells"] if wells else fp["gap"] if prev else 0) - w.x0)
            if n in fp["align"]:
                m = fp["align"][n]
                if ":" in m:   # this item's first column over OTHER's column of NET
                    tx = max(tx, col[tuple(m.split(":"))] - w.exits[0][1])
                else:          # this item's left edge under OTHER's
                    tx = max(tx, left[m] - w.x0)
            tx_first = tx
            while True:
                mine = [(net, a + tx, b + tx) for net, a, b in w.exits]
                new_edges = set()
                ok = True
                for net, a, b in mine:
                    for net2, a2, b2, s2, _ in stubs:
                        if s2 == side or not (a < b2 + SP and b > a2 - SP):
                            continue
                        if net2 != net:
                            new_edges.add((net, net2) if side == "above" else (net2, net))
                        elif not (a < b2 and b > a2):
                            ok = False  # same net, too close to merge cleanly
                if ok and tx - tx_first < fp["max_shift"]:
                    # a net of `first` forced under a later one: try a little further right
                    ok = not any(lo in prio and prio[lo] < prio.get(hi, len(prio)) for hi, lo in new_edges)
                trial = {k: set(v) for k, v in over.items()}
                for hi, lo in (new_edges if ok else ()):
                    if reaches(trial, lo, hi):
                        ok = False
                        break
                    trial[hi].add(lo)
                if ok:
                    break
                tx += 250
            over = trial
            xplace.append((w, tx, side))
            left[n] = tx + w.x0
            for net, a, b in mine:
                stubs.append((net, a, b, side, n))
                col.setdefault((n, net), a)
            x = tx + w.x1
            prev = n
        row_len[side] = x

    # channel tracks (met2): constrained left-edge packing, lanes from the top down; a net
    # goes into a lane once every net that must lie above it has a lane; nets with disjoint
    # spans share a lane. A net of [wide] that has a wide column in the channel gets a lane of
    # its own, the track's width over its wide columns and an ordinary track elsewhere.
    track_w = max(fp["track"], COL_MIN)
    span: dict[str, list[int]] = {}
    for net, a, b, side, _ in stubs:
        s = span.setdefault(net, [a, b])
        s[0], s[1] = min(s[0], a), max(s[1], b)
    # a net whose columns from both rows all stand on one x (a feed under its one column from
    # above) needs no track: one met1 column crosses the channel
    straight: set[str] = set()
    for net in span:
        cs = [(a, b, side) for n2, a, b, side, _ in stubs if n2 == net]
        if ({c[2] for c in cs} == {"above", "below"} and len({(a, b) for a, b, _ in cs}) == 1):
            straight.add(net)
    for net in straight:
        del span[net]
    routed = [n for n in nets if n in span]
    for net in routed:
        a, b = span[net]
        span[net] = [a, max(b, a + 2000)]
    wide_seg: dict[str, list[int]] = {}
    for net, a, b, side, _ in stubs:
        if net in fp["wide"] and b - a > COL_MIN:
            ws_ = wide_seg.setdefault(net, [a, b])
            ws_[0], ws_[1] = min(ws_[0], a), max(ws_[1], b)
    above_of: dict[str, set[str]] = {n: set() for n in nets}
    for hi, los in over.items():
        for lo in los:
            above_of[lo].add(hi)
    lanes: list[dict] = []
    done: set[str] = set(n for n in nets if n not in span)
    while len(done) < len(nets):
        ready = sorted((n for n in nets if n not in done and above_of[n] <= done),
                       key=lambda n: (prio.get(n, len(prio)), span[n][0]))
        if not ready:
            raise LayoutFault("vertical constraints of the channel form a cycle")
        wide = [n for n in ready if n in wide_seg]
        if wide and len(wide) == len(ready):
            lanes.append({"w": fp["wide"][wide[0]], "nets": [wide[0]], "wide": True})
            done.add(wide[0])
            continue
        lane = {"w": track_w, "nets": [], "wide": False}
        taken: list[list[int]] = []
        for n in ready:
            if n in wide_seg:
                continue
            a, b = span[n]
            if all(a >= e + SP_WIDE or b + SP_WIDE <= s0 for s0, e in taken):
                lane["nets"].append(n)
                taken.append([a, b])
        lanes.append(lane)
        done.update(lane["nets"])
    tracks: dict[str, tuple[int, int]] = {}       # narrow track: y0, y1
    boxes: list[tuple[str, Box]] = []             # every track shape
    y = 0
    prev_wide = False
    prev_guard = False
    for lane in lanes:
        guard = any(n in fp["guard"] for n in lane["nets"])
        y -= max(SP_WIDE if (lane["wide"] or prev_wide) else SP,
                 fp["guard_sp"] if (guard or prev_guard) and lane is not lanes[0] else 0)
        prev_guard = guard
        for net in lane["nets"]:
            a, b = span[net]
            tracks[net] = (y - track_w, y)
            boxes.append((net, Box(a, y - track_w, b, y)))
            if net in wide_seg:
                boxes.append((net, Box(wide_seg[net][0], y - lane["w"], wide_seg[net][1], y)))
        y -= lane["w"]
        prev_wide = lane["wide"]
    ch_bottom = y - SP_WIDE
    print(f"place_route: channel of {len(lanes)} lanes for {len(routed)} nets, {-ch_bottom / 1000:.2f} um at "
          f"its deepest", flush=True)

    def land(net, a, b):  # the track shape a column lands on: y0, y1
        ws_ = wide_seg.get(net)
        ty0, ty1 = tracks[net]
        if ws_ and a >= ws_[0] and b <= ws_[1]:
            return ty1 - fp["wide"][net], ty1
        return ty0, ty1

    # rows: above as drawn with exits at y = 0; below mirrored, each device as high as the
    # tracks over its width allow (the channel is only as deep as its lanes are, locally)
    placed: list[tuple[Wired | Feed, db.Trans, bool]] = []
    for w, tx, side in xplace:
        flip = getattr(w, "flip", False)
        if side == "above":
            t = db.Trans(db.Trans.M90 if flip else db.Trans.R0, tx, -w.y_exit)
        else:
            x0, x1 = tx + w.x0 - SP_WIDE, tx + w.x1 + SP_WIDE
            edge = -fp["min_channel"]
            for net, bx in boxes:
                if bx.x0 < x1 and bx.x1 > x0:
                    edge = min(edge, bx.y0 - (SP_WIDE if bx.h > 3000 else SP))
            for net, a, b, s2, _ in stubs:   # stubs from above reach down to their tracks
                if s2 == "above" and a < x1 and b > x0 and net not in straight:
                    edge = min(edge, land(net, a, b)[0] - SP_WIDE)
            t = db.Trans(db.Trans.R180 if flip else db.Trans.M0, tx, edge + w.y_exit)
            w.edge = edge
        placed.append((w, t, side == "below"))

    # draw devices and their wiring, one wrapper cell per instance
    for w, t, mirrored in placed:
        if isinstance(w, Feed):
            continue
        wc = layout.create_cell(f"{top_name}_{w.name}")
        wc.insert(db.CellInstArray(w.geom.cell.cell_index(), db.Trans()))
        for layer, b in w.shapes:
            wc.shapes(L(layer)).insert(b.db())
        top.insert(db.CellInstArray(wc.cell_index(), t))
    n_dev = sum(1 for w, _, _ in placed if not isinstance(w, Feed))
    print(f"place_route: placed {n_dev} devices ({len(row_names['above'])} items above the channel in "
          f"{row_len.get('above', 0) / 1000:.1f} um, {len(row_names['below'])} below in "
          f"{row_len.get('below', 0) / 1000:.1f} um)", flush=True)

    # rails: one per row that names one, beyond the row's far edge, on met1 and met2
    rail_box: dict[str, Box] = {}
    for side, net in fp["rails"].items():
        ext = []
        for w, t, mirrored in placed:
            if (side == "below") != mirrored:
                continue
            for yy in (w.y1, w.ys0):
                ext.append(t.trans(db.Point(0, yy)).y)
        if not ext:
            continue
        xs = [t.disp.x + w.x0 for w, t, m in placed] + [t.disp.x + w.x1 for w, t, m in placed]
        if side == "above":
            y0 = max(ext) + SP_WIDE
            rb = Box(min(xs), y0, max(xs), y0 + fp["rail_w"])
        else:
            y1 = min(ext) - SP_WIDE
            rb = Box(min(xs), y1 - fp["rail_w"], max(xs), y1)
        rail_box[net] = rb
        for layer in (M1, M2):
            top.shapes(L(layer)).insert(rb.db())
        for c in via_array(rb.x0, rb.y0, rb.x1, rb.y1):
            top.shapes(L(VIA1)).insert(c.db())
    rail_land: list[tuple[str, int, int, str]] = []   # net, x0, x1, instance
    rail_pad: dict[tuple[str, int, int], Box] = {}
    for w, t, mirrored in placed:
        for net, layer, a, b, y0 in w.rail_pins:
            rb = rail_box.get(net)
            if rb is None:
                raise LayoutFault(f"{w.name}: strap to a rail of {net}, which has none")
            p = t.trans(db.Point(a, y0))
            q = t.trans(db.Point(b, y0))
            xa, xb = min(p.x, q.x), max(p.x, q.x)
            if mirrored:
                top.shapes(L(layer)).insert(db.Box(xa, rb.y0, xb, p.y))
            else:
                top.shapes(L(layer)).insert(db.Box(xa, p.y, xb, rb.y1))
            if layer == M2 and xb - xa > 3000:   # a wide riser: its pin is its square end on the rail
                pad = (Box(xa, rb.y0, xb, min(p.y, rb.y0 + xb - xa)) if mirrored
                       else Box(xa, max(p.y, rb.y1 - (xb - xa)), xb, rb.y1))
                rail_pad[(net, xa, xb)] = pad
            rail_land.append((net, xa, xb, w.name))

    # channel: met1 stubs to their net's track, via1 arrays, met2 tracks
    edge_of = {w.name: getattr(w, "edge", 0) for w, _, _ in placed}
    landing: dict[str, list[list[int]]] = {}
    for net, a, b, side, inst in stubs:
        if net in straight:
            if side == "below":
                top.shapes(L(M1)).insert(db.Box(a, edge_of[inst], b, 0))
            continue
        ty0, ty1 = land(net, a, b)
        if side == "above":
            top.shapes(L(M1)).insert(db.Box(a, ty0, b, 0))
        else:
            top.shapes(L(M1)).insert(db.Box(a, edge_of[inst], b, ty1))
        landing.setdefault(net, []).append([a, b])
    for net, spans in landing.items():  # stubs of one net from both sides may overlap: one array each
        if net in straight:
            continue
        merged: list[list[int]] = []
        for a, b in sorted(spans):
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        for a, b in merged:
            ty0, ty1 = land(net, a, b)
            for c in via_array(a, ty0, b, ty1):
                top.shapes(L(VIA1)).insert(c.db())
    for net, bx in boxes:
        top.shapes(L(M2)).insert(bx.db())
    # labels and pins: on the port's track, where the widest device on that net meets it; a
    # rail net's on its rail, where the widest device's strap lands
    size = {d["name"]: d["w"] * d["m"] for d in devices}
    for p in data["ports"]:
        if p in rail_box:
            rb = rail_box[p]
            on = [(size.get(i, 0), b - a, -a, a, b) for net, a, b, i in rail_land if net == p]
            _, _, _, a, b = max(on)
            ty0, ty1 = rb.y0, rb.y1
            if (p, a, b) in rail_pad:
                ty0, ty1 = rail_pad[(p, a, b)].y0, rail_pad[(p, a, b)].y1
        elif p in tracks:
            on = [(size[i], -a, a, b) for net, a, b, _, i in stubs if net == p and i in size]
            _, _, a, b = max(on)
            ty0, ty1 = land(p, a, b)
        else:
            raise LayoutFault(f"port {p} reaches neither a track nor a rail")
        top.shapes(L(M2_PIN)).insert(db.Box(a, ty0, b, ty1))
        top.shapes(L(M2_LABEL)).insert(db.Text(p, db.Trans((a + b) // 2, (ty0 + ty1) // 2)))
    print(f"place_route: routed {len(tracks)} nets on met1/met2, {len(rail_box)} rails, labelled "
          f"{len(data['ports'])} ports", flush=True)

    bb = top.bbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    area = bb.width() * bb.height() * 1e-6
    print(f"place_route: wrote {out}: {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um = {area:.0f} um2",
          flush=True)
    return {"width_um": bb.width() / 1000, "height_um": bb.height() / 1000, "area_um2": area}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="place and route one cell (klayout.db)")
    ap.add_argument("--cell", required=True, help="cell JSON written by timflip.layout")
    ap.add_argument("--floorplan", required=True)
    ap.add_argument("--devices", required=True, help="folder of device GDS files")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        build(Path(args.cell), Path(args.floorplan), Path(args.devices), Path(args.out))
    except LayoutFault as exc:
        print(f"place_route: error: {exc}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
