"""Place and wire a cell from its floorplan (klayout.db).

Run with the KLayout Python ($PYTHON_EXE), from the project root:
    $PYTHON_EXE layout/place_route.py --cell build/layout/adiode_n.json \
        --floorplan layout/adiode_n.floorplan.toml --devices build/layout/devices/adiode_n \
        --out build/gds/adiode_n.gds

The floorplan's keys and the scheme are described in the layout guide (doc/layout.md).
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
VIA2, M3 = (69, 44), (70, 20)
M3_LABEL, M3_PIN = (70, 5), (70, 16)
DIFF, POLY = (65, 20), (66, 20)
TAP, NSDM, PSDM, LICON, NWELL, HVI, HVNTM = (65, 44), (93, 44), (94, 20), (66, 44), (64, 20), (75, 20), (125, 20)

# rules, nm
GRID = 5
MCON_W, MCON_S, M1_ENC_MCON, M1_ENC_MCON_END = 170, 190, 30, 60
VIA_W, VIA_S, VIA_ENC = 150, 170, 85          # 85 on every side satisfies 55 and 85
VIA_PAD = VIA_W + 2 * VIA_ENC                 # 320
VIA2_W, VIA2_S = 200, 200
M3_W, M3_SP, M3_SP_WIDE = 400, 300, 400       # a met3 crossing, its spacing (over 3 um wide: 400)
STRIP_W = VIA_W + 2 * 55                      # met1 over a finger contact strip, 260
SP = 300                                      # spacing used between own metal shapes
SP_WIDE = 500                                 # next to a wide (> 3 um) shape
COL_MIN = VIA_PAD                             # narrowest column / track
RING_W = 170
LICON_W, LICON_S = 170, 170
NRING_HALF = 475                              # half width of the n-well of an n-tap ring
HVI_P = 330                                   # hvi past the centre line of a p-tap ring
RING_GAP = 1500                               # device cell edge to the n-well of its second ring
EXIT_ZONE = 1000                              # ring to channel edge: via zones, source foot, diode bridge
TAP_DIFF_SP = 370                             # least diffusion to tap ring in a group (HV)
STRAP_PITCH = 8000                            # body straps of a group's ring to its rail
PIN_H = 600                                   # met3 pin at the cell's edge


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

    def moved(self, dx, dy, mirror=False):
        if mirror:   # x -> -x, then shift
            return Box(dx - self.x1, self.y0 + dy, dx - self.x0, self.y1 + dy)
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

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


def via2_array(x0, y0, x1, y1):
    """via2 cuts in the overlap of a met2 and a met3 shape (85 nm of met2 and met3 round each)."""
    return via_array(x0, y0, x1, y1, VIA2_W, VIA2_S, 85, 85)


def tap_ring(c: Box, kind: str, fill_well: bool = False) -> list[tuple[tuple[int, int], Box]]:
    """Tap ring on centre line c, in the generator's cross-section (tap 0.29, implant 0.54, li
    0.17, licon on pitch 0.34). kind "n": an n-tap in an n-well 0.475 past the centre line (the
    whole inside too when fill_well), hvi over it; kind "p": a p-tap, hvi 0.33 past it."""
    shapes = []
    x0, y0, x1, y1 = c.x0, c.y0, c.x1, c.y1

    def ring(layer, half):
        for b in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                  (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
            shapes.append((layer, Box(*b)))
    ring(TAP, 145)
    ring(NSDM if kind == "n" else PSDM, 270)
    ring(LI, 85)
    if kind == "n":
        if fill_well:
            shapes.append((NWELL, Box(x0 - NRING_HALF, y0 - NRING_HALF, x1 + NRING_HALF, y1 + NRING_HALF)))
        else:
            ring(NWELL, NRING_HALF)
    out = NRING_HALF if kind == "n" else HVI_P
    shapes.append((HVI, Box(x0 - out, y0 - out, x1 + out, y1 + out)))
    for (a0, a1, b, horiz) in ((x0, x1, y0, True), (x0, x1, y1, True), (y0, y1, x0, False), (y0, y1, x1, False)):
        for cut in via_array(a0 + 300, -85, a1 - 300, 85, LICON_W, LICON_S, 0, 0):
            if horiz:
                shapes.append((LICON, Box(cut.x0, b + cut.y0, cut.x1, b + cut.y1)))
            else:
                shapes.append((LICON, Box(b + cut.y0, cut.x0, b + cut.y1, cut.x1)))
    return shapes


def ring_outer(kind: str) -> int:
    """How far a ring's outermost layer lies past its centre line."""
    return NRING_HALF if kind == "n" else max(HVI_P, 270)


def ring_clearance(centre: Box, diffs: list[Box]) -> int:
    """Least distance from any diffusion box to the inner edge of the tap of a ring on centre
    line `centre`; negative where a box crosses it."""
    ix0, iy0, ix1, iy1 = centre.x0 + 145, centre.y0 + 145, centre.x1 - 145, centre.y1 - 145
    return min(min(d.x0 - ix0, d.y0 - iy0, ix1 - d.x1, iy1 - d.y1) for d in diffs)


# ---------------------------------------------------------------- device analysis

class DeviceGeom:
    """What place_route needs to know of a generator-drawn device, in its own nm. A device drawn
    without its ring (for a function group) takes `ring` from the same device drawn with one."""

    def __init__(self, layout: db.Layout, cell: db.Cell, ring: Box | None = None):
        self.cell = cell
        li_ = layout.find_layer(*LI)
        m1_ = layout.find_layer(*M1)
        df_ = layout.find_layer(*DIFF)
        if li_ is None or m1_ is None or df_ is None:
            raise LayoutFault(f"device cell {cell.name}: no li1, met1 or diff shapes")
        self.bbox = cell.bbox()

        def region(spec):
            idx = layout.find_layer(*spec)
            return db.Region(cell.begin_shapes_rec(idx)) if idx is not None else db.Region()
        if ring is None:
            rb = region(LI).bbox()
            self.ring = Box(rb.left, rb.bottom, rb.right, rb.top)
        else:
            self.ring = ring
        diff = region(DIFF).bbox()
        self.diff = Box(diff.left, diff.bottom, diff.right, diff.top)
        core = region(DIFF) + region(POLY) + region(LICON) + region(LI) + region(MCON) + region(M1)
        cb = core.bbox()
        self.core = Box(cb.left, cb.bottom, cb.right, cb.top)
        self.implants = {}
        for spec in (NSDM, PSDM, HVNTM):
            r = region(spec)
            if not r.is_empty():
                b = r.bbox()
                self.implants[spec] = Box(b.left, b.bottom, b.right, b.top)
        m1 = [s.bbox() for s in region(M1).each()]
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


# ---------------------------------------------------------------- items of a row

class Item:
    """Something a row places: shapes and cell instances in its own coordinates, its exits to the
    channel (net, x0, x1 at y_exit, pointing down) and its straps to the row's rail (net, layer,
    x0, x1, y0; each runs up from y0 to the rail)."""
    flip = False
    well = False

    def flipped(self):
        """Mirror left to right: exits and extent as placed (shapes and rail_pins stay as drawn;
        the placement's transformation mirrors them)."""
        self.flip = True
        self.exits = sorted(((n, -b, -a) for n, a, b in self.exits), key=lambda e: e[1])
        self.x0, self.x1 = -self.x1, -self.x0
        return self

class Wired(Item):
    """A device with its finger wiring and exit columns, in the device's coordinates. A device of
    a function group (grouped) is drawn without a ring of its own: the group's ring is its body."""

    def __init__(self, inst: dict, geom: DeviceGeom, widths: dict[str, int], wide_dev: bool,
                 ring_net: str | None = None, rail_net: str | None = None, grouped: bool = False,
                 ring_kind: str = "n", bar_drain: bool = False):
        self.name = inst["name"]
        self.geom = geom
        self.insts = [(geom.cell, db.Trans())]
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

        def bar_below(these, what):
            """Extend these strips down to a met1 bar between the fingers and the ring: its y0, y1."""
            y1 = g.sy0 - 140
            y0 = r.y0 + RING_W + M1_ENC_MCON + 140
            if y1 - y0 < 140:
                raise LayoutFault(f"{self.name}: no room for the {what} bar below the fingers")
            for s in these:
                cx = (s.x0 + s.x1) // 2
                add(M1, cx - STRIP_W // 2, y1, cx + STRIP_W // 2, s.y0)
            return y0, y1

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
        if not grouped and bcol[1] > r.x1 - RING_W:
            raise LayoutFault(f"{self.name}: no room for the body tap on the ring")

        # source
        if split:
            mid = (g.sy0 + g.sy1) // 2
            d_y0, d_y1 = mid + 150, g.sy1
            s_y0, s_y1 = g.sy0, mid - 150
            if src_rail or bar_drain:  # source on the far half: drain half (or bar) next to the channel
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
            bar_y0, bar_y1 = bar_below(s_strips, "source")
            bx0 = min(s_strips[0].x0, scol[0])
            bx1 = max(s_strips[-1].x1 + (STRIP_W - s_strips[-1].w) // 2, scol[1])
            add(M1, bx0, bar_y0, bx1, bar_y1)                  # source bar (met1)
            add(M1, scol[0], self.y_exit, scol[1], bar_y0)     # source column (met1)
            s_right = bx1
        if not src_rail:
            self.exits.append((s_net, scol[0], scol[1]))

        # drain of a quiet net: each drain strip down to a met1 bar below the fingers and a met1
        # column, so that no met2 plate runs over the gates beside the source plate
        if split and bar_drain:
            bar_y0, bar_y1 = bar_below(d_strips, "drain")
            add(M1, dcol[0], bar_y0, d_strips[-1].x1 + (STRIP_W - d_strips[-1].w) // 2, bar_y1)
            add(M1, dcol[0], self.y_exit, dcol[1], bar_y0)
            self.exits.append((d_net, dcol[0], dcol[1]))
        # drain: via1 on each drain strip, met2 plate, met2 column down the left side
        for s in (d_strips if not (split and bar_drain) else []):
            cx = (s.x0 + s.x1) // 2
            if d_y1 - d_y0 < VIA_PAD:
                raise LayoutFault(f"{self.name}: contact strips too short for a via")
            vias(cx - STRIP_W // 2 + 55 - VIA_ENC, d_y0, cx + STRIP_W // 2 - 55 + VIA_ENC, d_y1)
            if not split:  # a via pad taller than a short strip
                add(M1, cx - STRIP_W // 2, d_y0, cx + STRIP_W // 2, d_y1)
        if not (split and bar_drain):
            dplate_x1 = d_strips[-1].x1 + (STRIP_W - d_strips[-1].w) // 2
            add(M2, dcol[0], d_y0, dplate_x1, d_y1)                # drain plate
            add(M2, dcol[0], self.y_exit, dcol[1], d_y1)           # drain column (met2)
            add(M1, dcol[0], self.y_exit, dcol[1], vz_top)
            vias(dcol[0], self.y_exit, dcol[1], vz_top)
            self.exits.append((d_net, dcol[0], dcol[1]))

        # body: mcon pad on the ring's bottom side, met1 column down; or, when the body is the
        # row's rail net, a pad on the ring's top side and a met1 strap up to the rail
        if grouped:
            pass
        elif body_rail:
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
            self.shapes.extend(tap_ring(Box(*ring_c), ring_kind))
            cy = ring_c[1]
            for c in via_array(padx0, cy - 85, padx0 + COL_MIN, cy + 85, MCON_W, MCON_S, 75, 0):
                self.shapes.append((MCON, c))
            add(M1, padx0, self.y_exit, padx0 + COL_MIN, cy + 85 + M1_ENC_MCON)
            self.exits.append((ring_net, padx0, padx0 + COL_MIN))

        ext = geom.core if grouped else Box(bb.left, bb.bottom, bb.right, bb.top)
        xs = [b.x0 for _, b in self.shapes] + [b.x1 for _, b in self.shapes]
        self.x0 = min(min(xs), ext.x0)
        self.x1 = max(max(xs), ext.x1)
        self.y1 = max(ext.y1, max(b.y1 for _, b in self.shapes))
        self.ys0 = min(ext.y0, min(b.y0 for _, b in self.shapes))
        self.exits.sort(key=lambda e: e[1])
        for (n1, a0, a1), (n2, b0, b1) in zip(self.exits, self.exits[1:]):
            if b0 - a1 < SP:
                raise LayoutFault(f"{self.name}: exits of {n1} and {n2} closer than {SP} nm")


class Group(Item):
    """A function group: devices drawn without rings, abutted left to right with their ring
    bottoms on one line, in one shared tap ring that is their body. kind "n" (NMOS in a p-tap
    ring) or "p" (PMOS in an n-tap ring, in one n-well)."""

    def __init__(self, name: str, members: list[Wired], kind: str, body_net: str, rail_net: str | None):
        self.name = name
        self.well = kind == "p"
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.insts: list[tuple[db.Cell, db.Trans]] = []
        self.exits: list[tuple[str, int, int]] = []
        self.rail_pins: list[tuple[str, tuple[int, int], int, int, int]] = []
        diffs: list[tuple[str, Box]] = []
        implants: dict[tuple[int, int], Box] = {}
        x = 0
        lx0 = ly1 = None
        lx1 = 0
        for m in members:
            r = m.geom.ring
            dx, dy = x - m.x0, -r.y0
            mir = m.flip
            for layer, b in m.shapes:
                self.shapes.append((layer, b.moved(dx, dy, mir)))
            self.insts.append((m.geom.cell, db.Trans(db.Trans.M90 if mir else db.Trans.R0, dx, dy)))
            self.exits.extend((n, a + dx, b + dx) for n, a, b in m.exits)
            for net, layer, a, b, y0 in m.rail_pins:
                a2, b2 = (dx - b, dx - a) if mir else (a + dx, b + dx)
                self.rail_pins.append((net, layer, a2, b2, y0 + dy))
            ring = r.moved(dx, dy, mir)
            lx0 = ring.x0 if lx0 is None else min(lx0, ring.x0)
            lx1 = max(lx1, ring.x1)
            ly1 = ring.y1 if ly1 is None else max(ly1, ring.y1)
            diffs.append((m.name, m.geom.diff.moved(dx, dy, mir)))
            for spec, ib in m.geom.implants.items():
                ib = ib.moved(dx, dy, mir)
                u = implants.get(spec)
                implants[spec] = ib if u is None else Box(min(u.x0, ib.x0), min(u.y0, ib.y0),
                                                          max(u.x1, ib.x1), max(u.y1, ib.y1))
            x = dx + m.x1 + SP
        self.y_exit = -EXIT_ZONE

        # body: straps from the ring's top side to the row's rail, or one column to the channel
        if rail_net == body_net:
            span = lx1 - lx0 - 600 - COL_MIN
            count = max(1, span // STRAP_PITCH + 1)
            for k in range(count):
                sx0 = snap(lx0 + 300 + (span * k / (count - 1) if count > 1 else span / 2))
                by0, by1 = ly1 - RING_W, ly1
                for c in via_array(sx0, by0, sx0 + COL_MIN, by1, MCON_W, MCON_S, M1_ENC_MCON_END, 0):
                    self.shapes.append((MCON, c))
                self.shapes.append((M1, Box(sx0, by0 - M1_ENC_MCON, sx0 + COL_MIN, by1)))
                self.rail_pins.append((body_net, M1, sx0, sx0 + COL_MIN, by0 - M1_ENC_MCON))
        else:
            left = min(min(a for _, a, _ in self.exits), min(b.x0 for l, b in self.shapes if l in (M1, M2)))
            bx1 = left - SP
            bx0 = bx1 - COL_MIN
            lx0 = min(lx0, bx0 - 200)
            for c in via_array(bx0, 0, bx1, RING_W, MCON_W, MCON_S, M1_ENC_MCON_END, 0):
                self.shapes.append((MCON, c))
            self.shapes.append((M1, Box(bx0, self.y_exit, bx1, RING_W + M1_ENC_MCON)))
            self.exits.append((body_net, bx0, bx1))

        centre = Box(lx0 + 85, 85, lx1 - 85, ly1 - 85)
        self.shapes.extend(tap_ring(centre, "n" if kind == "p" else "p", fill_well=True))
        for spec, ib in implants.items():
            self.shapes.append((spec, ib))
        check_group(name, centre, diffs)

        self.exits.sort(key=lambda e: e[1])
        for (n1, a0, a1), (n2, b0, b1) in zip(self.exits, self.exits[1:]):
            if b0 - a1 < SP:
                raise LayoutFault(f"group {name}: exits of {n1} and {n2} closer than {SP} nm")
        out = ring_outer("n" if kind == "p" else "p")
        xs = [b.x0 for _, b in self.shapes] + [b.x1 for _, b in self.shapes]
        self.x0 = min(min(xs), centre.x0 - out)
        self.x1 = max(max(xs), centre.x1 + out)
        self.y1 = max(centre.y1 + out, max(b.y1 for _, b in self.shapes))
        self.ys0 = min(b.y0 for _, b in self.shapes)


def check_group(name: str, centre: Box, diffs: list[tuple[str, Box]]) -> None:
    """Every device's diffusion inside the group's ring, at least TAP_DIFF_SP from its tap."""
    for dev, d in diffs:
        gap = ring_clearance(centre, [d])
        if gap < TAP_DIFF_SP:
            raise LayoutFault(f"group {name}: {dev}'s diffusion lies {gap} nm from the ring's tap, "
                              f"under {TAP_DIFF_SP} nm")


class Feed(Item):
    """A feed-through in a row: one met1 column from the channel to the row's rail net."""

    def __init__(self, name: str, net: str, width: int):
        self.name = name
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.insts = []
        self.exits = [(net, 0, width)]
        self.rail_pins = [(net, M1, 0, width, 0)]
        self.y_exit, self.x0, self.x1, self.y1, self.ys0 = 0, 0, width, 0, 0


class SubCell(Item):
    """Another cell's layout placed as an item: its met3 pins on its lower edge are its exits
    (stacked down to met1 columns), and pins on its upper edge of the row's rail net are strapped
    up to the rail on met3."""

    def __init__(self, name: str, cell: db.Cell, layout: db.Layout, rail_net: str | None):
        self.name = f"cell:{name}"
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.insts = [(cell, db.Trans())]
        self.exits = []
        self.rail_pins = []
        bb = cell.bbox()
        pins = cell_pins(layout, cell)
        if not pins:
            raise LayoutFault(f"sub-cell {name}: no met3 pin with a label")
        self.y_exit = bb.bottom - EXIT_ZONE
        for net, p in pins:
            if p.y0 <= bb.bottom + GRID:
                if p.w < COL_MIN + 80:
                    raise LayoutFault(f"sub-cell {name}: pin {net} is {p.w} nm wide, under {COL_MIN + 80}")
                z0, z1 = bb.bottom - 700, bb.bottom - 300
                self.shapes.append((M3, Box(p.x0, z0, p.x1, p.y1)))
                self.shapes.append((M2, Box(p.x0, z0, p.x1, z1)))
                self.shapes.extend((VIA2, c) for c in via2_array(p.x0, z0, p.x1, z1))
                self.shapes.extend((VIA1, c) for c in via_array(p.x0, z0, p.x1, z1))
                self.shapes.append((M1, Box(p.x0, self.y_exit, p.x1, z1)))
                self.exits.append((net, p.x0, p.x1))
            elif p.y1 >= bb.top - GRID and net == rail_net:
                self.rail_pins.append((net, M3, p.x0, p.x1, p.y0))
            else:
                raise LayoutFault(f"sub-cell {name}: pin {net} faces neither the channel nor a rail of {net}")
        self.exits.sort(key=lambda e: e[1])
        self.x0, self.x1, self.y1, self.ys0 = bb.left, bb.right, bb.top, self.y_exit


def cell_pins(layout: db.Layout, cell: db.Cell) -> list[tuple[str, Box]]:
    """Labelled met3 pins of a cell's top: (net, pin box)."""
    lab, pin = layout.find_layer(*M3_LABEL), layout.find_layer(*M3_PIN)
    if lab is None or pin is None:
        return []
    boxes = [s.bbox() for s in cell.shapes(pin).each() if not s.is_text()]
    out = []
    for s in cell.shapes(lab).each():
        if s.is_text():
            pt = s.text.trans.disp
            hit = [b for b in boxes if b.contains(db.Point(pt.x, pt.y))]
            if not hit:
                raise LayoutFault(f"cell {cell.name}: label {s.text.string} lies on no met3 pin")
            out.append((s.text.string, Box(hit[0].left, hit[0].bottom, hit[0].right, hit[0].top)))
    return out

# ---------------------------------------------------------------- the floorplan

BAND_KEYS = {"above", "below", "rails", "first", "guard", "align"}
TOP_KEYS = BAND_KEYS | {"gap", "gap_wells", "wide_min_w", "track", "rail_w", "feed_w", "min_channel",
                        "rings", "ring_net", "ring_net_p", "solo_nets", "guard_sp", "max_shift", "flip",
                        "wide", "groups", "cells", "band", "ports", "at", "apart", "bar_drain"}


def load_floorplan(path: Path, devices: list[dict]) -> dict:
    try:
        fp = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutFault(f"{path}: floorplan not found") from None
    except tomllib.TOMLDecodeError as exc:
        raise LayoutFault(f"{path}: {exc}") from None
    for key in fp:
        if key not in TOP_KEYS:
            raise LayoutFault(f"{path}: unknown key '{key}'")
    names = [d["name"] for d in devices]
    kind = {d["name"]: ("p" if "pfet" in d["cell"]["model"] else "n") for d in devices}
    nets_of = {d["name"]: d["nets"] for d in devices}
    nets_all = {net for d in devices for net in d["nets"]}

    # second rings and the nets that keep a device alone
    rings = list(fp.get("rings", []))
    for n in rings:
        if n not in names:
            raise LayoutFault(f"{path}: ring around {n}, which is not in the netlist")
    ring_net = {"n": fp.get("ring_net", ""), "p": fp.get("ring_net_p", "")}
    for n in rings:
        if ring_net[kind[n]] not in nets_all:
            key = "ring_net" if kind[n] == "n" else "ring_net_p"
            raise LayoutFault(f"{path}: {key} '{ring_net[kind[n]]}' (second ring of {n}) is no net of the cell")
    solo_nets = list(fp.get("solo_nets", []))
    for n in names:
        on = [net for net in nets_of[n] if net in solo_nets]
        if on and n not in rings:
            raise LayoutFault(f"{path}: {n} has a terminal on {on[0]} but no second ring (add it to rings)")

    # function groups
    groups: dict[str, list[str]] = {}
    owner: dict[str, str] = {}
    for g, members in dict(fp.get("groups", {})).items():
        if g in names:
            raise LayoutFault(f"{path}: group {g} has the name of an instance")
        if not isinstance(members, list) or not all(isinstance(n, str) for n in members):
            raise LayoutFault(f"{path}: group {g}: expected a list of instance names")
        if not members:
            raise LayoutFault(f"{path}: group {g} is empty")
        for n in members:
            if n not in names:
                raise LayoutFault(f"{path}: group {g}: instance {n} is not in the netlist")
            if n in owner:
                raise LayoutFault(f"{path}: instance {n} stands in groups {owner[n]} and {g}")
            if n in rings:
                raise LayoutFault(f"{path}: {n} has a second ring, so it stands alone, not in group {g}")
            owner[n] = g
        if len({kind[n] for n in members}) > 1:
            raise LayoutFault(f"{path}: group {g} mixes NMOS and PMOS")
        if len({nets_of[n][3] for n in members}) > 1:
            raise LayoutFault(f"{path}: group {g} mixes body nets")
        groups[g] = list(members)
    cells = {k: str(v) for k, v in dict(fp.get("cells", {})).items()}

    # bands: [[band]] tables, or the top-level rows as one band
    raw = list(fp.get("band", []))
    if not raw:
        raw = [{k: fp[k] for k in BAND_KEYS if k in fp}]
    elif any(k in fp for k in BAND_KEYS):
        raise LayoutFault(f"{path}: rows, rails, first, guard and align go in [[band]] tables once any is given")
    bands = []
    placed: dict[str, str] = {}
    for i, b in enumerate(raw):
        for key in b:
            if key not in BAND_KEYS:
                raise LayoutFault(f"{path}: band {i}: unknown key '{key}'")
        rows = {"above": list(b.get("above", [])), "below": list(b.get("below", []))}
        rails = dict(b.get("rails", {}))
        for key, net in rails.items():
            if key not in rows or net not in nets_all:
                raise LayoutFault(f"{path}: band {i}: rail '{key} = {net}' names no row or no net of the cell")
        for key, r in rows.items():
            for n in r:
                where = f"band {i} {key}"
                if n == "*":
                    continue
                if n.startswith("feed:"):
                    if n[5:] != rails.get(key):
                        raise LayoutFault(f"{path}: {n} in {where}, whose rail net is '{rails.get(key, '')}'")
                    continue
                if n.startswith("cell:"):
                    if n[5:] not in cells:
                        raise LayoutFault(f"{path}: {n} in {where} names no entry of [cells]")
                elif n in owner:
                    raise LayoutFault(f"{path}: instance {n} is placed twice (in group {owner[n]} and alone, "
                                      f"{where})")
                elif n not in names and n not in groups:
                    raise LayoutFault(f"{path}: instance {n} is not in the netlist, nor a group")
                if n in placed:
                    what = "group" if n in groups else "instance"
                    raise LayoutFault(f"{path}: {what} {n} is placed twice ({placed[n]} and {where})")
                placed[n] = where
        align = dict(b.get("align", {}))
        for n, m in align.items():   # NAME = "OTHER" or "OTHER:NET" (OTHER's column of NET)
            if not (n in rows["below"] or n.split("#")[0] in rows["below"]) or m.split(":")[0] not in rows["above"]:
                raise LayoutFault(f"{path}: band {i}: align {n} = {m}: {n} must be below, "
                                  f"{m.split(':')[0]} above")
        bands.append({"rows": rows, "rails": rails, "first": list(b.get("first", [])),
                      "guard": list(b.get("guard", [])), "align": align})
    rest = [n for n in names if n not in placed and n not in owner]
    rest += [g for g in groups if g not in placed]
    for b in bands:
        for key, r in b["rows"].items():
            if "*" in r:
                i = r.index("*")
                r[i:i + 1] = rest
                rest = []
    if rest:
        raise LayoutFault(f"{path}: instances or groups not placed (add them or '*'): {', '.join(rest)}")
    at = {}
    for n, x in dict(fp.get("at", {})).items():
        if n not in placed:
            raise LayoutFault(f"{path}: at: {n} is placed in no row")
        at[n] = snap(float(x) * 1000)
    apart = [list(p) for p in fp.get("apart", [])]
    for p in apart:
        if len(p) != 2 or any(n not in nets_all for n in p):
            raise LayoutFault(f"{path}: apart {p}: expected two nets of the cell")
    ports = dict(fp.get("ports", {}))
    for p, edge in ports.items():
        if edge not in ("top", "bottom"):
            raise LayoutFault(f"{path}: port {p}: edge '{edge}' is neither top nor bottom")
    return {"bands": bands, "groups": groups, "owner": owner, "cells": cells, "ports": ports, "at": at,
            "apart": apart, "bar_drain": [n for n in fp.get("bar_drain", [])],
            "gap": snap(float(fp.get("gap", 2.0)) * 1000),
            "rail_w": snap(float(fp.get("rail_w", 1.0)) * 1000),
            "flip": list(fp.get("flip", [])),
            "guard_sp": snap(float(fp.get("guard_sp", 0.3)) * 1000),
            "max_shift": snap(float(fp.get("max_shift", 2.0)) * 1000),
            "feed_w": snap(float(fp.get("feed_w", 0.5)) * 1000),
            "min_channel": snap(float(fp.get("min_channel", 1.0)) * 1000),
            "wide": {k: snap(float(v) * 1000) for k, v in fp.get("wide", {}).items()},
            "rings": rings, "ring_net": ring_net, "solo_nets": solo_nets,
            "gap_wells": snap(float(fp.get("gap_wells", 2.0)) * 1000),
            "wide_min_w": float(fp.get("wide_min_w", 50.0)),
            "track": snap(float(fp.get("track", 0.5)) * 1000)}

# ---------------------------------------------------------------- a band: two rows about one channel

class Band:
    """Two rows about one routing channel, in the band's own coordinates: the row above is drawn
    as is (exits pointing down to y = 0), the row below mirrored; a rail beyond each row's far side."""

    def __init__(self, index: int, spec: dict, items: dict[str, Item], fp: dict):
        self.index = index
        self.fp = fp
        self.rails = spec["rails"]
        self.first = spec["first"]
        self.guard = spec["guard"]
        self.align = spec["align"]
        self.items = items
        self.rows = {"above": [], "below": []}
        for side in ("above", "below"):
            seen: dict[str, int] = {}
            for n in spec["rows"][side]:
                if n.startswith("feed:"):
                    k = seen.get(n, 0)
                    seen[n] = k + 1
                    n = f"{n}#{k}"
                self.rows[side].append(n)
        self.nets: list[str] = []

    # ---- x placement of both rows, with the channel's vertical constraints
    def place_x(self):
        fp, items = self.fp, self.items
        nets = []
        for side in ("above", "below"):
            for n in self.rows[side]:
                for net, _, _ in items[n].exits:
                    if net not in nets:
                        nets.append(net)
        self.nets = nets
        # A column from above may share x with one from below only if the above one's net can
        # lie on a higher track: that order is a vertical constraint (above net over below net),
        # and the constraints must stay free of cycles.
        self.xplace: list[tuple[Item, int, str]] = []
        self.stubs: list[tuple[str, int, int, str, str]] = []  # net, x0, x1, side, item
        over: dict[str, set[str]] = {n: set() for n in nets}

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

        self.row_len = {}
        prio = {n: i for i, n in enumerate(self.first)}
        left: dict[str, int] = {}
        col: dict[tuple[str, str], int] = {}
        for side in ("above", "below"):
            x = 0
            prev = None
            for n in self.rows[side]:
                w = items[n]
                wells = prev is not None and items[prev].well and w.well
                tx = snap(x + (fp["gap_wells"] if wells else fp["gap"] if prev else 0) - w.x0)
                if n in self.align:
                    m = self.align[n]
                    if ":" in m:   # this item's column of NET (else its first) under OTHER's column of NET
                        other, net = m.split(":")
                        if (other, net) not in col:
                            raise LayoutFault(f"band {self.index}: align {n} = {m}: {other} has no column of {net}")
                        mine_x = next((a for nt, a, _ in w.exits if nt == net), w.exits[0][1])
                        tx = max(tx, col[(other, net)] - mine_x)
                    else:          # this item's left edge under OTHER's
                        tx = max(tx, left[m] - w.x0)
                if n in fp["at"]:
                    tx = max(tx, fp["at"][n] - w.x0)
                tx_first = tx
                while True:
                    mine = [(net, a + tx, b + tx) for net, a, b in w.exits]
                    new_edges = set()
                    ok = True
                    for net, a, b in mine:
                        for net2, a2, b2, s2, _ in self.stubs:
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
                self.xplace.append((w, tx, side))
                left[n] = tx + w.x0
                for net, a, b in mine:
                    self.stubs.append((net, a, b, side, n))
                    col.setdefault((n, net), a)
                x = tx + w.x1
                prev = n
            self.row_len[side] = x
        self.over = over
        self.x_lo = min((tx + w.x0 for w, tx, _ in self.xplace), default=0)
        self.x_hi = max((tx + w.x1 for w, tx, _ in self.xplace), default=0)

    def spans(self) -> dict[str, list[int]]:
        span: dict[str, list[int]] = {}
        for net, a, b, _, _ in self.stubs:
            s = span.setdefault(net, [a, b])
            s[0], s[1] = min(s[0], a), max(s[1], b)
        return span

    # ---- channel tracks, the row below, drawing
    def route(self, layout: db.Layout, cell: db.Cell, top_name: str, extra: dict[str, list[list[int]]],
              keep: set[str]):
        fp = self.fp

        def L(spec):
            return layout.layer(*spec)
        # channel tracks (met2): constrained left-edge packing, lanes from the top down; a net
        # goes into a lane once every net that must lie above it has a lane; nets with disjoint
        # spans share a lane. A net of [wide] that has a wide column in the channel gets a lane
        # of its own, the track's width over its wide columns and an ordinary track elsewhere.
        nets = list(self.nets) + [n for n in extra if n not in self.nets]
        over = {n: set(self.over.get(n, ())) for n in nets}
        track_w = max(fp["track"], COL_MIN)
        span = self.spans()
        for net, segs in extra.items():
            s = span.setdefault(net, list(segs[0]))
            for a, b in segs:
                s[0], s[1] = min(s[0], a), max(s[1], b)
        # a net whose columns from both rows all stand on one x (a feed under its one column from
        # above) needs no track: one met1 column crosses the channel
        straight: set[str] = set()
        for net in span:
            cs = [(a, b, side) for n2, a, b, side, _ in self.stubs if n2 == net]
            if (net not in keep and net not in extra and {c[2] for c in cs} == {"above", "below"}
                    and len({(a, b) for a, b, _ in cs}) == 1):
                straight.add(net)
        for net in straight:
            del span[net]
        self.straight = straight
        routed = [n for n in nets if n in span]
        # a track at least 2 um long, kept within the band's items
        for net in routed:
            a, b = span[net]
            if b - a < 2000:
                b = min(a + 2000, max(b, self.x_hi))
                span[net] = [min(a, b - 2000), b]
        wide_seg: dict[str, list[int]] = {}
        for net, a, b, side, _ in self.stubs:
            if net in fp["wide"] and b - a > COL_MIN:
                ws_ = wide_seg.setdefault(net, [a, b])
                ws_[0], ws_[1] = min(ws_[0], a), max(ws_[1], b)
        for net, segs in extra.items():   # a wide crossing lands on the wide part of its track
            if net in wide_seg:
                for a, b in segs:
                    wide_seg[net] = [min(wide_seg[net][0], a), max(wide_seg[net][1], b)]
        above_of: dict[str, set[str]] = {n: set() for n in nets}
        for hi, los in over.items():
            for lo in los:
                above_of[lo].add(hi)
        prio = {n: i for i, n in enumerate(self.first)}
        apart = {frozenset(p) for p in fp["apart"]}
        lanes: list[dict] = []
        done: set[str] = set(n for n in nets if n not in span)
        while len(done) < len(nets):
            ready = sorted((n for n in nets if n not in done and above_of[n] <= done),
                           key=lambda n: (prio.get(n, len(prio)), span[n][0]))
            if not ready:
                raise LayoutFault(f"band {self.index}: vertical constraints of the channel form a cycle")
            wide = [n for n in ready if n in wide_seg]
            if wide and len(wide) == len(ready):
                lanes.append({"w": fp["wide"][wide[0]], "nets": [wide[0]], "wide": True})
                done.add(wide[0])
                continue
            lane = {"w": track_w, "nets": [], "wide": False}
            taken: list[list[int]] = []
            beside = [(m, span[m]) for m in (lanes[-1]["nets"] if lanes else [])]
            for n in ready:
                if n in wide_seg:
                    continue
                a, b = span[n]
                if any(frozenset((n, m)) in apart and a < sb and b > sa for m, (sa, sb) in beside):
                    continue
                if all(a >= e + SP_WIDE or b + SP_WIDE <= s0 for s0, e in taken):
                    lane["nets"].append(n)
                    taken.append([a, b])
            lanes.append(lane)
            done.update(lane["nets"])
        tracks: dict[str, tuple[int, int]] = {}
        boxes: list[tuple[str, Box]] = []
        y = 0
        prev_wide = False
        prev_guard = False
        for lane in lanes:
            guard = any(n in self.guard for n in lane["nets"])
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
        self.tracks, self.boxes, self.wide_seg, self.span = tracks, boxes, wide_seg, span
        print(f"place_route: band {self.index}: channel of {len(lanes)} lanes for {len(routed)} nets, "
              f"{-(y - SP_WIDE) / 1000:.2f} um at its deepest", flush=True)

        # rows: above as drawn with exits at y = 0; below mirrored, each item as high as the
        # tracks over its width allow (the channel is only as deep as its lanes are, locally)
        placed: list[tuple[Item, db.Trans, bool]] = []
        for w, tx, side in self.xplace:
            if side == "above":
                t = db.Trans(db.Trans.M90 if w.flip else db.Trans.R0, tx, -w.y_exit)
            else:
                x0, x1 = tx + w.x0 - SP_WIDE, tx + w.x1 + SP_WIDE
                edge = -fp["min_channel"]
                for net, bx in boxes:
                    if bx.x0 < x1 and bx.x1 > x0:
                        edge = min(edge, bx.y0 - (SP_WIDE if bx.h > 3000 else SP))
                for net, a, b, s2, _ in self.stubs:   # stubs from above reach down to their tracks
                    if s2 == "above" and a < x1 and b > x0 and net not in straight:
                        edge = min(edge, self.land(net, a, b)[0] - SP_WIDE)
                t = db.Trans(db.Trans.R180 if w.flip else db.Trans.M0, tx, edge + w.y_exit)
                w.edge = edge
            placed.append((w, t, side == "below"))

        # items and their wiring, one wrapper cell each
        for w, t, mirrored in placed:
            if not w.shapes and not w.insts:
                continue
            wc = layout.create_cell(f"{top_name}_{w.name}".replace(":", "_"))
            for c, tr in w.insts:
                wc.insert(db.CellInstArray(c.cell_index(), tr))
            for layer, b in w.shapes:
                wc.shapes(L(layer)).insert(b.db())
            cell.insert(db.CellInstArray(wc.cell_index(), t))
        n_dev = sum(1 for w, _, _ in placed if not isinstance(w, Feed))
        print(f"place_route: band {self.index}: placed {n_dev} items ({len(self.rows['above'])} above the "
              f"channel in {self.row_len.get('above', 0) / 1000:.1f} um, {len(self.rows['below'])} below in "
              f"{self.row_len.get('below', 0) / 1000:.1f} um)", flush=True)

        # rails: one per row that names one, beyond the row's far edge, on met1 and met2
        self.rail_box: dict[str, Box] = {}
        for side, net in self.rails.items():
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
            self.rail_box[side] = rb
            for layer in (M1, M2):   # via1 along it once the cell's full-width rail is drawn
                cell.shapes(L(layer)).insert(rb.db())
        by_net = {net: self.rail_box[side] for side, net in self.rails.items() if side in self.rail_box}
        for w, t, mirrored in placed:
            for net, layer, a, b, y0 in w.rail_pins:
                rb = by_net.get(net)
                side = "below" if mirrored else "above"
                if rb is None or self.rails.get(side) != net:
                    raise LayoutFault(f"{w.name}: strap to a rail of {net}, which its row has not")
                p = t.trans(db.Point(a, y0))
                q = t.trans(db.Point(b, y0))
                xa, xb = min(p.x, q.x), max(p.x, q.x)
                if mirrored:
                    cell.shapes(L(layer)).insert(db.Box(xa, rb.y0, xb, p.y))
                else:
                    cell.shapes(L(layer)).insert(db.Box(xa, p.y, xb, rb.y1))
                if layer == M3:
                    for c in via2_array(xa, rb.y0, xb, rb.y1):
                        cell.shapes(L(VIA2)).insert(c.db())

        # channel: met1 stubs to their net's track, via1 arrays, met2 tracks
        edge_of = {w.name: getattr(w, "edge", 0) for w, _, _ in placed}
        landing: dict[str, list[list[int]]] = {}
        for net, a, b, side, inst in self.stubs:
            if net in straight:
                if side == "below":
                    cell.shapes(L(M1)).insert(db.Box(a, edge_of[inst], b, 0))
                continue
            ty0, ty1 = self.land(net, a, b)
            if side == "above":
                cell.shapes(L(M1)).insert(db.Box(a, ty0, b, 0))
            else:
                cell.shapes(L(M1)).insert(db.Box(a, edge_of[inst], b, ty1))
            landing.setdefault(net, []).append([a, b])
        for net, spans in landing.items():  # stubs of one net from both sides may overlap: one array each
            merged: list[list[int]] = []
            for a, b in sorted(spans):
                if merged and a <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], b)
                else:
                    merged.append([a, b])
            for a, b in merged:
                ty0, ty1 = self.land(net, a, b)
                for c in via_array(a, ty0, b, ty1):
                    cell.shapes(L(VIA1)).insert(c.db())
        for net, bx in boxes:
            cell.shapes(L(M2)).insert(bx.db())
        self.placed = placed

    def land(self, net, a, b):
        """The track shape a column or crossing lands on: y0, y1."""
        ws_ = self.wide_seg.get(net)
        ty0, ty1 = self.tracks[net]
        if ws_ and a >= ws_[0] and b <= ws_[1]:
            return ty1 - self.fp["wide"][net], ty1
        return ty0, ty1

# ---------------------------------------------------------------- the cell

def read_device(layout: db.Layout, devdir: Path, cname: str, ring: Box | None = None) -> DeviceGeom:
    gds = devdir / f"{cname}.gds"
    if not gds.is_file():
        raise LayoutFault(f"{gds}: device GDS missing (run layout/devices.tcl)")
    layout.read(str(gds))
    c = layout.cell(cname)
    if c is None:
        raise LayoutFault(f"{gds}: holds no cell {cname}")
    return DeviceGeom(layout, c, ring)


def load_subcell(layout: db.Layout, name: str, path: str) -> db.Cell:
    gds = Path(path)
    if not gds.is_file():
        raise LayoutFault(f"{gds}: GDS of sub-cell {name} not found")
    src = db.Layout()
    src.read(str(gds))
    tops = src.top_cells()
    if len(tops) != 1:
        raise LayoutFault(f"{gds}: {len(tops)} top cells, expected one")
    c = layout.create_cell(name)
    c.copy_tree(tops[0])
    return c


def make_items(fp: dict, spec: dict, devices: list[dict], geoms: dict, geoms_ng: dict,
               layout: db.Layout) -> dict[str, Item]:
    """The items of one band's rows, keyed as the band names them (feeds as feed:NET#k)."""
    by_name = {d["name"]: d for d in devices}

    def kind(n):
        return "p" if "pfet" in by_name[n]["cell"]["model"] else "n"
    items: dict[str, Item] = {}
    for side in ("above", "below"):
        rail = spec["rails"].get(side)
        seen: dict[str, int] = {}
        for n in spec["rows"][side]:
            if n.startswith("feed:"):
                k = seen.get(n, 0)
                seen[n] = k + 1
                items[f"{n}#{k}"] = Feed(f"{n}#{k}", n[5:], fp["feed_w"])
            elif n.startswith("cell:"):
                items[n] = SubCell(n[5:], load_subcell(layout, n[5:], fp["cells"][n[5:]]), layout, rail)
                if n in fp["flip"]:
                    items[n].flipped()
            elif n in fp["groups"]:
                members = []
                for m in fp["groups"][n]:
                    d = by_name[m]
                    w = Wired(d, geoms_ng[d["cell"]["cell"]], fp["wide"], d["w"] * d["m"] >= fp["wide_min_w"],
                              None, rail, grouped=True, bar_drain=d["nets"][0] in fp["bar_drain"])
                    if m in fp["flip"]:
                        w.flipped()
                    members.append(w)
                first = fp["groups"][n][0]
                items[n] = Group(n, members, kind(first), by_name[first]["nets"][3], rail)
                if n in fp["flip"]:
                    items[n].flipped()
            else:
                d = by_name[n]
                ring = fp["ring_net"][kind(n)] if n in fp["rings"] else None
                w = Wired(d, geoms[d["cell"]["cell"]], fp["wide"], d["w"] * d["m"] >= fp["wide_min_w"],
                          ring, rail, ring_kind=kind(n), bar_drain=d["nets"][0] in fp["bar_drain"])
                # an n-well at the item's edge: a PMOS in its own ring, or an NMOS in a second n-tap ring
                w.well = (kind(n) == "p") != bool(ring)
                if n in fp["flip"]:
                    w.flipped()
                items[n] = w
    return items


def plan_crossings(bands: list[Band], fp: dict, ports: list[str], size: dict[str, float],
                   x_lo: int, x_hi: int) -> list[dict]:
    """The met3 crossings: a net's tracks in several bands, a rail net's track to its rail, rails
    of one net in bands that do not meet, and every port to its pin at the cell's top or bottom
    edge. Each gets an x of its own (crossings run over every band); a crossing's x is added to
    the span of each track it lands on."""
    nb = len(bands)
    spans = [b.spans() for b in bands]
    rail_nets = {net for b in bands for net in b.rails.values()}
    where: dict[str, list[int]] = {}
    for b in bands:
        for net in spans[b.index]:
            where.setdefault(net, []).append(b.index)
    rails_of: dict[str, list[tuple[int, str]]] = {}
    for b in bands:
        for side in ("above", "below"):
            if side in b.rails:
                rails_of.setdefault(b.rails[side], []).append((b.index, side))
    feeds = [{it.exits[0][0] for n, it in b.items.items() if n.startswith("feed:")} for b in bands]
    crossings: list[dict] = []

    def add(net, ends, desired, lo, hi):
        w = max(M3_W, fp["wide"].get(net, 0))
        crossings.append({"net": net, "ends": ends, "desired": desired, "lo": lo, "hi": hi, "w": w})

    # a net's tracks in several bands
    for net, bs in where.items():
        if net in rail_nets:
            continue
        for a, b in zip(bs, bs[1:]):
            s1, s2 = spans[a][net], spans[b][net]
            lo, hi = max(s1[0], s2[0]), min(s1[1], s2[1])
            if hi <= lo:
                lo, hi = min(s1[0], s2[0]), max(s1[1], s2[1])
            add(net, [("track", a), ("track", b)], (lo + hi) // 2, lo, hi)
    # a rail net's track to a rail of that net, unless a feed in its band ties it
    for net, bs in where.items():
        if net not in rail_nets:
            continue
        for bi in bs:
            if net in feeds[bi]:
                continue
            target = min(rails_of[net], key=lambda r: (abs(r[0] - bi), r[1]))
            s = spans[bi][net]
            add(net, [("track", bi), ("rail",) + target], (s[0] + s[1]) // 2, s[0], s[1])
    # rails of one net: those of two bands that meet are one; the others are joined at both ends
    for net, rs in rails_of.items():
        joined: list[list[tuple[int, str]]] = []
        for r in sorted(rs):
            if joined and r[1] == "above" and joined[-1][-1] == (r[0] - 1, "below"):
                joined[-1].append(r)
            else:
                joined.append([r])
        for g1, g2 in zip(joined, joined[1:]):
            for desired in (x_lo, x_hi):
                add(net, [("rail",) + g1[0], ("rail",) + g2[0]], desired, x_lo, x_hi)
    # ports: a pin at the top or bottom edge
    for p in ports:
        given = fp["ports"].get(p)
        if p in where and p not in rail_nets:
            bs = where[p]
            edge = given or ("top" if min(bs) <= nb - 1 - max(bs) else "bottom")
            bi = min(bs) if edge == "top" else max(bs)
            stubs = [(size.get(i, 0), b - a, -a, a, b) for net, a, b, _, i in bands[bi].stubs if net == p]
            _, _, _, a, b = max(stubs)
            s = spans[bi][p]
            add(p, [("track", bi), ("edge", edge)], (a + b) // 2, s[0], s[1])
        elif p in rails_of:
            rs = rails_of[p]
            if given:
                edge = given
            elif (0, "above") in rs:
                edge = "top"
            elif (nb - 1, "below") in rs:
                edge = "bottom"
            else:
                edge = "top" if min(r[0] for r in rs) <= nb - 1 - max(r[0] for r in rs) else "bottom"
            r = min(rs) if edge == "top" else max(rs)
            add(p, [("rail",) + r, ("edge", edge)], x_lo, x_lo, x_hi)
        else:
            raise LayoutFault(f"port {p} reaches neither a track nor a rail")

    # an x for each, the narrowest range first; outside its range only where none is left in it
    taken: list[tuple[int, int]] = []

    def free(x0, w):
        for a0, a1 in taken:
            sp = M3_SP_WIDE if max(w, a1 - a0) > 3000 else M3_SP
            if not (x0 >= a1 + sp or x0 + w + sp <= a0):
                return False
        return x_lo <= x0 and x0 + w <= x_hi
    for c in sorted(crossings, key=lambda c: c["hi"] - c["lo"]):
        w = c["w"]
        found = None
        for strict in (True, False):
            for k in range(8000):
                off = ((k + 1) // 2) * 50 * (1 if k % 2 else -1)
                x0 = snap(c["desired"] - w / 2 + off)
                if strict and (x0 < c["lo"] or x0 + w > c["hi"]):
                    continue
                if free(x0, w):
                    found = x0
                    break
            if found is not None:
                break
        if found is None:
            raise LayoutFault(f"no room for a met3 crossing of {c['net']}")
        c["x0"], c["x1"] = found, found + w
        taken.append((found, found + w))
    return crossings


def build(cell_json: Path, floorplan: Path, devdir: Path, out: Path) -> dict:
    data = json.loads(cell_json.read_text())
    top_name = data["name"]
    devices = data["devices"]
    fp = load_floorplan(floorplan, devices)
    print(f"place_route: {top_name}: {len(devices)} devices, {len(data['ports'])} ports, "
          f"{len(fp['groups'])} groups, {len(fp['bands'])} bands", flush=True)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)

    def L(spec):
        return layout.layer(*spec)

    # device cells: with their ring, and without it for the devices of a group
    geoms: dict[str, DeviceGeom] = {}
    geoms_ng: dict[str, DeviceGeom] = {}
    for d in devices:
        cname = d["cell"]["cell"]
        if cname not in geoms:
            geoms[cname] = read_device(layout, devdir, cname)
        if d["name"] in fp["owner"] and cname not in geoms_ng:
            geoms_ng[cname] = read_device(layout, devdir, f"{cname}_ng", geoms[cname].ring)
    print(f"place_route: read {len(geoms)} device cells, {len(geoms_ng)} of them also without a ring",
          flush=True)

    # bands: x placement, then the crossings, then channels and drawing
    bands = []
    for i, spec in enumerate(fp["bands"]):
        items = make_items(fp, spec, devices, geoms, geoms_ng, layout)
        bands.append(Band(i, spec, items, fp))
    for b in bands:
        b.place_x()
    x_lo = min(b.x_lo for b in bands)
    x_hi = max(b.x_hi for b in bands)
    size = {d["name"]: d["w"] * d["m"] for d in devices}
    for g, members in fp["groups"].items():
        size[g] = sum(size[m] for m in members)
    crossings = plan_crossings(bands, fp, data["ports"], size, x_lo, x_hi)
    for b in bands:
        extra: dict[str, list[list[int]]] = {}
        for c in crossings:
            for end in c["ends"]:
                if end == ("track", b.index):
                    extra.setdefault(c["net"], []).append([c["x0"], c["x1"]])
        b.cell = layout.create_cell(f"{top_name}_band{b.index}")
        b.route(layout, b.cell, top_name, extra, set(extra))

    # stack the bands top down: two that share a rail net meet on one rail
    off = [0] * len(bands)
    for k in range(1, len(bands)):
        prev, cur = bands[k - 1], bands[k]
        net = prev.rails.get("below")
        if net and net == cur.rails.get("above") and "below" in prev.rail_box and "above" in cur.rail_box:
            off[k] = off[k - 1] + prev.rail_box["below"].y0 - cur.rail_box["above"].y0
        else:
            off[k] = off[k - 1] + prev.cell.bbox().bottom - cur.cell.bbox().top - 2 * SP_WIDE
    for b, o in zip(bands, off):
        b.off = o
        top.insert(db.CellInstArray(b.cell.cell_index(), db.Trans(0, o)))
    cx0 = min(x_lo, top.bbox().left)
    cx1 = max(x_hi, top.bbox().right)
    for b in bands:   # every rail runs the cell's full width
        for rb in b.rail_box.values():
            full = Box(cx0, rb.y0 + b.off, cx1, rb.y1 + b.off)
            for layer in (M1, M2):
                top.shapes(L(layer)).insert(full.db())
            for c in via_array(full.x0, full.y0, full.x1, full.y1):
                top.shapes(L(VIA1)).insert(c.db())
    bb = top.bbox()

    # met3 crossings and the ports' pins
    def end_box(c, end):
        if end[0] == "track":
            b = bands[end[1]]
            ty0, ty1 = b.land(c["net"], c["x0"], c["x1"])
            return ty0 + b.off, ty1 + b.off
        if end[0] == "rail":
            b = bands[end[1]]
            rb = b.rail_box[end[2]]
            return rb.y0 + b.off, rb.y1 + b.off
        return (bb.top - PIN_H, bb.top) if end[1] == "top" else (bb.bottom, bb.bottom + PIN_H)
    pins = 0
    for c in crossings:
        x0, x1 = c["x0"], c["x1"]
        spans = [end_box(c, e) for e in c["ends"]]
        y0 = min(s[0] for s in spans)
        y1 = max(s[1] for s in spans)
        edges = [e for e in c["ends"] if e[0] == "edge"]
        if not (edges and edges[0][1] == "bottom"):
            y0 -= 100
        if not (edges and edges[0][1] == "top"):
            y1 += 100
        top.shapes(L(M3)).insert(db.Box(x0, y0, x1, y1))
        for e, (e0, e1) in zip(c["ends"], spans):
            if e[0] == "track":
                cuts = via_array(x0, e0, x1, e1, VIA2_W, VIA2_S, 100, 60)
            elif e[0] == "rail":
                cuts = via2_array(x0, e0, x1, e1)
            else:
                top.shapes(L(M3_PIN)).insert(db.Box(x0, e0, x1, e1))
                top.shapes(L(M3_LABEL)).insert(db.Text(c["net"], db.Trans((x0 + x1) // 2, (e0 + e1) // 2)))
                pins += 1
                continue
            if not cuts:
                raise LayoutFault(f"met3 crossing of {c['net']}: no via2 fits on its {e[0]}")
            for cut in cuts:
                top.shapes(L(VIA2)).insert(cut.db())
    print(f"place_route: {len(crossings) - pins} met3 crossings, {pins} ports pinned on met3 at the cell's "
          f"top and bottom edges", flush=True)

    # figures: area, and the device cells' boxes over it
    dev_area = 0.0
    for b in bands:
        for w, _, _ in b.placed:
            for c, _ in getattr(w, "insts", []):
                if isinstance(w, SubCell):
                    continue
                cb = c.bbox()
                dev_area += cb.width() * cb.height() * 1e-6
    for c in layout.top_cells():   # device cells read for their rings only
        if c.cell_index() != top.cell_index():
            layout.delete_cell_rec(c.cell_index())
    bb = top.bbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    area = bb.width() * bb.height() * 1e-6
    print(f"place_route: device boxes {dev_area:.0f} um2, {100 * dev_area / area:.1f} % of the cell", flush=True)
    print(f"place_route: wrote {out}: {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um = {area:.0f} um2",
          flush=True)
    return {"width_um": bb.width() / 1000, "height_um": bb.height() / 1000, "area_um2": area,
            "device_um2": dev_area}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="place and route one cell (klayout.db)")
    ap.add_argument("--cell", required=True, help="cell JSON written by timflip.layout")
    ap.add_argument("--floorplan", required=True, help="the cell's floorplan (TOML)")
    ap.add_argument("--devices", required=True, help="folder of device GDS files")
    ap.add_argument("--out", required=True, help="GDS to write")
    args = ap.parse_args(argv)
    try:
        build(Path(args.cell), Path(args.floorplan), Path(args.devices), Path(args.out))
    except LayoutFault as exc:
        print(f"place_route: error: {exc}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
