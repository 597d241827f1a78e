"""Place a cell's devices from its floorplan and wire them on li1, met1, met2 (klayout.db).

Run with the KLayout Python ($PYTHON_EXE), from the project root:
    $PYTHON_EXE layout/place_route.py --cell build/layout/adiode_n.json \
        --floorplan layout/adiode_n.floorplan.toml --devices build/layout/devices \
        --out build/gds/adiode_n.gds

Inputs: the cell JSON written by timflip.layout (ports, devices with nets D G S B, and the
drawn device cell of each), one GDS per device cell from layout/devices.tcl, the floorplan.

Scheme (units nm, sky130 rules from the kit's DRC deck):
  - Rows of devices lie above and below one routing channel. A row above keeps its devices
    as drawn (exits point down); a row below is mirrored (exits point up).
  - In each device: the gate contacts (top only) are joined by a met1 bar; drains go up by
    via1 arrays to a met2 plate; sources go to a met2 plate (wide fingers) or a met1 bar
    below the fingers (narrow ones); the tap ring (body) gets an mcon pad. Each terminal
    leaves the device as one met1 column ending at the channel's edge, in the order
    D, B, S, G from left to right.
  - The channel holds one horizontal met2 track per net; each column runs on met1 to its
    net's track and lands with a via1 array. Nets named in [wide] get wide tracks, and wide
    columns on devices of at least wide_min_w um total width.
  - Devices named in the floorplan's `rings` get a second ring of the opposite type: an HV
    n-tap in an n-well, tied to `ring_net` by one more column.
  - Cells in a row stand `gap` apart, or `gap_wells` where both have an n-well at their edge.
  - Every port of the subcircuit is labelled on its met2 track (69/5 text, 69/16 pin) where
    the widest device on that net lands, so that a pass device's current leaves near it.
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
                 ring_net: str | None = None):
        self.name = inst["name"]
        self.geom = geom
        d_net, g_net, s_net, b_net = inst["nets"]
        self.shapes: list[tuple[tuple[int, int], Box]] = []
        self.exits: list[tuple[str, int, int]] = []  # net, x0, x1 at y_exit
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
        self.y_exit = r.y0 - 1300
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
            for s in s_strips:
                cx = (s.x0 + s.x1) // 2
                vias(cx - STRIP_W // 2 + 55 - VIA_ENC, s_y0, cx + STRIP_W // 2 - 55 + VIA_ENC, s_y1)
            sp_x0 = min(first_x0, scol[0])
            sp_x1 = max(last_x1, scol[1])
            add(M2, sp_x0, s_y0, sp_x1, s_y1)                 # source plate
            add(M2, scol[0], self.y_exit, scol[1], s_y0)      # source column (met2)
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

        # body: mcon pad on the ring's bottom side, met1 column down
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
        add(M1, gcol[0], self.y_exit, gcol[1], gy1)
        self.exits.append((g_net, gcol[0], gcol[1]))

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
    listed = [n for r in rows.values() for n in r if n != "*"]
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
    return {"rows": rows, "gap": snap(float(fp.get("gap", 2.0)) * 1000),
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
    wired: dict[str, Wired] = {}
    for d in devices:
        g = geoms[d["cell"]["cell"]]
        ring = fp["ring_net"] if d["name"] in fp["rings"] else None
        wired[d["name"]] = Wired(d, g, fp["wide"], d["w"] * d["m"] >= fp["wide_min_w"], ring)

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
    xplace: list[tuple[Wired, int, str]] = []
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
        return "pfet" in kind[name] or name in fp["rings"]
    row_len = {}
    for side in ("below", "above"):
        x = 0
        prev = None
        for n in fp["rows"][side]:
            w = wired[n]
            wells = prev is not None and has_well(prev) and has_well(n)
            tx = snap(x + (fp["gap_wells"] if wells else fp["gap"] if prev else 0) - w.x0)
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
            for net, a, b in mine:
                stubs.append((net, a, b, side, n))
            x = tx + w.x1
            prev = n
        row_len[side] = x

    # channel tracks (met2): constrained left-edge packing, lanes from the top down; a net
    # goes into a lane once every net that must lie above it has a lane; nets with disjoint
    # spans share a lane; wide nets get lanes of their own
    span: dict[str, list[int]] = {}
    for net, a, b, side, _ in stubs:
        s = span.setdefault(net, [a, b])
        s[0], s[1] = min(s[0], a), max(s[1], b)
    x_min = min(a for a, _ in span.values())
    for net in nets:
        a, b = span.get(net, [x_min, x_min])
        span[net] = [a, max(b, a + 2000)]
    above_of: dict[str, set[str]] = {n: set() for n in nets}
    for hi, los in over.items():
        for lo in los:
            above_of[lo].add(hi)
    lanes: list[dict] = []
    done: set[str] = set()
    while len(done) < len(nets):
        ready = sorted((n for n in nets if n not in done and above_of[n] <= done), key=lambda n: span[n][0])
        if not ready:
            raise LayoutFault("vertical constraints of the channel form a cycle")
        wide = [n for n in ready if n in fp["wide"]]
        if wide and len(wide) == len(ready):
            lanes.append({"w": fp["wide"][wide[0]], "nets": [wide[0]], "wide": True})
            done.add(wide[0])
            continue
        lane = {"w": max(fp["track"], COL_MIN), "nets": [], "wide": False}
        end = None
        for n in ready:
            if n in fp["wide"]:
                continue
            if end is None or span[n][0] >= end + SP_WIDE:
                lane["nets"].append(n)
                end = span[n][1]
        lanes.append(lane)
        done.update(lane["nets"])
    tracks: dict[str, tuple[int, int]] = {}
    y = 0
    prev_wide = True
    for lane in lanes:
        y -= SP_WIDE if (lane["wide"] or prev_wide) else SP
        for net in lane["nets"]:
            tracks[net] = (y - lane["w"], y)
        y -= lane["w"]
        prev_wide = lane["wide"]
    ch_bottom = y - SP_WIDE  # the channel spans [ch_bottom, 0]
    print(f"place_route: channel of {len(lanes)} lanes for {len(nets)} nets, {-ch_bottom / 1000:.2f} um high",
          flush=True)

    placed: list[tuple[Wired, db.Trans, bool]] = []
    for w, tx, side in xplace:
        if side == "above":   # as drawn, exits down at y = 0
            t = db.Trans(0, False, tx, -w.y_exit)
        else:                 # mirrored, exits up at y = ch_bottom
            t = db.Trans(db.Trans.M0, tx, ch_bottom + w.y_exit)
        placed.append((w, t, side == "below"))

    # draw devices and their wiring, one wrapper cell per instance
    for w, t, mirrored in placed:
        wc = layout.create_cell(f"{top_name}_{w.name}")
        wc.insert(db.CellInstArray(w.geom.cell.cell_index(), db.Trans()))
        for layer, b in w.shapes:
            wc.shapes(L(layer)).insert(b.db())
        top.insert(db.CellInstArray(wc.cell_index(), t))
    print(f"place_route: placed {len(placed)} devices ({len(fp['rows']['above'])} above the channel in "
          f"{row_len.get('above', 0) / 1000:.1f} um, {len(fp['rows']['below'])} below in "
          f"{row_len.get('below', 0) / 1000:.1f} um)", flush=True)

    # channel: met1 stubs to their net's track, via1 arrays, met2 tracks
    landing: dict[str, list[list[int]]] = {}
    for net, a, b, side, _ in stubs:
        ty0, ty1 = tracks[net]
        if side == "above":
            top.shapes(L(M1)).insert(db.Box(a, ty0, b, 0))
        else:
            top.shapes(L(M1)).insert(db.Box(a, ch_bottom, b, ty1))
        landing.setdefault(net, []).append([a, b])
    for net, spans in landing.items():  # stubs of one net from both sides may overlap: one array each
        ty0, ty1 = tracks[net]
        merged: list[list[int]] = []
        for a, b in sorted(spans):
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        for a, b in merged:
            for c in via_array(a, ty0, b, ty1):
                top.shapes(L(VIA1)).insert(c.db())
    for net, (ty0, ty1) in tracks.items():
        a, b = span[net]
        top.shapes(L(M2)).insert(db.Box(a, ty0, b, ty1))
    # labels and pins: on the port's track, where the widest device on that net meets it
    size = {d["name"]: d["w"] * d["m"] for d in devices}
    for p in data["ports"]:
        ty0, ty1 = tracks[p]
        on = [(size[i], -a, a, b) for net, a, b, _, i in stubs if net == p]
        if on:
            _, _, a, b = max(on)
        else:
            a, b = span[p][0], span[p][0] + 1000
        top.shapes(L(M2_PIN)).insert(db.Box(a, ty0, b, ty1))
        top.shapes(L(M2_LABEL)).insert(db.Text(p, db.Trans((a + b) // 2, (ty0 + ty1) // 2)))
    print(f"place_route: routed {len(tracks)} nets on met1/met2, labelled {len(data['ports'])} ports", flush=True)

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
