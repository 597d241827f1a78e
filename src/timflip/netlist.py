"""Read an xschem-written SPICE netlist: one subcircuit, its ports, its MOS devices and passives.

Only what the layout needs is interpreted: the device's nets (D G S B), its model and
W, L, nf, m (mult). Other parameters are kept as text. Passives (the kit's poly resistors and
MIM capacitors) are read with their nets, W, L and m; the MOS layout flow does not draw them.
Every fault raises NetlistError with a one-line message naming the file and line.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# Models the layout flow can draw, per kit. The kit itself must exist under $PDK_ROOT.
KIT_MODELS = {
    "sky130A": ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
}

MOS_NETS = 4  # D G S B

# Passives a netlist may hold, per kit: model -> (kind, terminals). A cell that holds one is drawn
# by a layout script of its own, because timflip.layout places MOS devices only.
_XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
KIT_PASSIVES = {
    "sky130A": {
        _XHIGH_PO: ("resistor", 3),
        **{f"{_XHIGH_PO}_{w}": ("resistor", 3) for w in ("0p35", "0p69", "1p41", "2p85", "5p73")},
        "sky130_fd_pr__cap_mim_m3_1": ("capacitor", 2),
    },
}


class NetlistError(Exception):
    """A netlist that cannot be read or drawn; the message is one line."""


@dataclass
class Device:
    name: str
    nets: tuple[str, ...]  # D G S B
    model: str
    w: float  # total width over all fingers, um
    l: float  # um
    nf: int
    m: int
    params: dict[str, str] = field(default_factory=dict)
    line: int = 0

    @property
    def kind(self) -> str:
        return "pfet" if "__pfet" in self.model else "nfet"

    def as_dict(self) -> dict:
        return {"name": self.name, "nets": list(self.nets), "model": self.model,
                "w": self.w, "l": self.l, "nf": self.nf, "m": self.m, "line": self.line}


@dataclass
class Passive:
    name: str
    nets: tuple[str, ...]  # resistor: two ends and the substrate; capacitor: top plate, bottom plate
    model: str
    kind: str  # resistor or capacitor
    w: float  # um; a fixed-width resistor's width comes from its model name
    l: float  # um
    m: int
    line: int = 0

    def as_dict(self) -> dict:
        return {"name": self.name, "nets": list(self.nets), "model": self.model, "kind": self.kind,
                "w": self.w, "l": self.l, "m": self.m, "line": self.line}


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    path: str
    passives: list[Passive] = field(default_factory=list)

    def as_dict(self) -> dict:
        return {"name": self.name, "ports": self.ports, "path": self.path,
                "devices": [d.as_dict() for d in self.devices],
                "passives": [p.as_dict() for p in self.passives]}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_kit(kit: str) -> tuple[str, ...]:
    """The models drawable on this kit; the kit must be installed under $PDK_ROOT."""
    root = pdk_root()
    if not (root / kit).is_dir():
        raise NetlistError(f"kit '{kit}' not found under {root}")
    if kit not in KIT_MODELS:
        raise NetlistError(f"kit '{kit}' has no device list in timflip.netlist (known: {', '.join(KIT_MODELS)})")
    return KIT_MODELS[kit]


def accepted(kit: str) -> str:
    """The models a netlist on this kit may hold, for messages."""
    return f"MOS {', '.join(KIT_MODELS[kit])}; passives {', '.join(KIT_PASSIVES.get(kit, {}))}"


_NUM = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)$")
_SUFFIX = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix; ValueError if it is not one."""
    t = text.strip().strip("'\"{}")
    mt = _NUM.match(t)
    if not mt:
        raise ValueError(text)
    unit = mt.group(3).lower()
    for suf in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(suf):
            return float(t[: len(t) - len(unit)]) * _SUFFIX[suf]
    return float(t[: len(t) - len(unit)]) if unit else float(t)


def _logical_lines(path: Path):
    """(line number, text) of each logical line, '+' continuations joined, comments dropped."""
    lines: list[tuple[int, str]] = []
    for num, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{num}: continuation line with nothing to continue")
            n0, prev = lines[-1]
            lines[-1] = (n0, prev + " " + text[1:].strip())
            continue
        # inline comments: ';' or '$ ' after the element
        text = re.split(r"\s;|\s\$\s", text, maxsplit=1)[0].strip()
        lines.append((num, text))
    return lines


def _tokens(text: str) -> list[str]:
    """Split on blanks, keeping quoted or braced expressions (which may hold blanks) whole."""
    toks: list[str] = []
    cur = ""
    quote = None
    depth = 0
    for ch in text:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
            continue
        if ch in "'\"":
            quote = ch
            cur += ch
        elif ch == "{":
            depth += 1
            cur += ch
        elif ch == "}":
            depth -= 1
            cur += ch
        elif ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if quote or depth:
        raise ValueError("unterminated quote or brace")
    if cur:
        toks.append(cur)
    # join 'name = value' written with blanks
    out: list[str] = []
    i = 0
    while i < len(toks):
        t = toks[i]
        if i + 2 < len(toks) and toks[i + 1] == "=":
            out.append(t + "=" + toks[i + 2])
            i += 3
        elif t.endswith("=") and i + 1 < len(toks):
            out.append(t + toks[i + 1])
            i += 2
        else:
            out.append(t)
            i += 1
    return out


def _split(toks: list[str]) -> tuple[list[str], dict[str, str]]:
    """An element's positional tokens (nets, then model) and its parameters, keys in lower case."""
    pos = [t for t in toks[1:] if "=" not in t]
    kv = {}
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            kv[k.strip().lower()] = v.strip()
    return pos, kv


def _device(path: Path, num: int, toks: list[str], models: tuple[str, ...], kit: str) -> Device:
    where = f"{path}:{num}"
    name = toks[0]
    pos, kv = _split(toks)
    if not pos:
        raise NetlistError(f"{where}: device {name} has no nets and no model")
    model = pos[-1]
    nets = tuple(pos[:-1])
    if model not in models:
        raise NetlistError(f"{where}: device {name} uses model '{model}', which timflip does not accept on {kit} "
                           f"(accepted: {accepted(kit)})")
    if len(nets) != MOS_NETS:
        raise NetlistError(f"{where}: device {name} ({model}) has {len(nets)} nets, a MOS has {MOS_NETS} (D G S B)")

    def num_of(key: str, default: str | None) -> float:
        text = kv.get(key, default)
        if text is None:
            raise NetlistError(f"{where}: device {name} has no {key.upper()}")
        try:
            return spice_number(text)
        except ValueError:
            raise NetlistError(f"{where}: device {name} has {key.upper()}={text}, not a number") from None

    w = num_of("w", None)
    l = num_of("l", None)
    nf = num_of("nf", "1")
    # xschem writes the multiplier twice (mult=N m=N); m wins when both are given
    m = num_of("m", None) if "m" in kv else num_of("mult", "1")
    # xschem's sky130 symbols state W and L in um; a value in metres is converted
    if w < 1e-3:
        w *= 1e6
    if l < 1e-3:
        l *= 1e6
    for key, val in (("nf", nf), ("m", m)):
        if val < 1 or abs(val - round(val)) > 1e-9:
            raise NetlistError(f"{where}: device {name} has {key}={val:g}, not a positive whole number")
    if w <= 0 or l <= 0:
        raise NetlistError(f"{where}: device {name} has W={w:g} L={l:g}; both must be positive")
    rest = {k: v for k, v in kv.items() if k not in ("w", "l", "nf", "m", "mult")}
    return Device(name, nets, model, round(w, 6), round(l, 6), int(round(nf)), int(round(m)), rest, num)


def _passive(path: Path, num: int, toks: list[str], kit: str) -> Passive:
    where = f"{path}:{num}"
    name = toks[0]
    pos, kv = _split(toks)
    model = pos[-1]
    nets = tuple(pos[:-1])
    kind, terminals = KIT_PASSIVES[kit][model]
    if len(nets) != terminals:
        raise NetlistError(f"{where}: {kind} {name} ({model}) has {len(nets)} nets, not {terminals}")

    def num_of(key: str) -> float:
        try:
            return spice_number(kv[key])
        except KeyError:
            raise NetlistError(f"{where}: {kind} {name} has no {key.upper()}") from None
        except ValueError:
            raise NetlistError(f"{where}: {kind} {name} has {key.upper()}={kv[key]}, not a number") from None

    # a fixed-width resistor (res_xhigh_po_0p69) takes its width from its name
    fixed = re.fullmatch(rf"{_XHIGH_PO}_(\d)p(\d+)", model)
    w = float(f"{fixed[1]}.{fixed[2]}") if fixed else num_of("w")
    l = num_of("l")
    m = next((num_of(key) for key in ("m", "mult", "mf") if key in kv), 1.0)
    if w < 1e-3:
        w *= 1e6
    if l < 1e-3:
        l *= 1e6
    if m < 1 or abs(m - round(m)) > 1e-9:
        raise NetlistError(f"{where}: {kind} {name} has m={m:g}, not a positive whole number")
    if w <= 0 or l <= 0:
        raise NetlistError(f"{where}: {kind} {name} has W={w:g} L={l:g}; both must be positive")
    return Passive(name, nets, model, kind, round(w, 6), round(l, 6), int(round(m)), num)


def parse(path: str | os.PathLike, kit: str = "sky130A", subckt: str | None = None) -> Subckt:
    """Parse the netlist at path; return the subcircuit `subckt` (default: the first one)."""
    path = Path(path)
    models = check_kit(kit)
    passives = KIT_PASSIVES.get(kit, {})
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found (build it with `make netlists`)")
    found: list[Subckt] = []
    cur: Subckt | None = None
    start = 0
    for num, text in _logical_lines(path):
        low = text.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"{path}:{num}: .subckt inside .subckt {cur.name} (line {start}) before its .ends")
            parts = text.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}:{num}: .subckt without a name")
            ports = [p for p in parts[2:] if "=" not in p]
            cur = Subckt(parts[1], ports, [], str(path))
            start = num
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise NetlistError(f"{path}:{num}: .ends without .subckt")
            found.append(cur)
            cur = None
            continue
        if low.startswith(".end"):
            break
        if low.startswith("."):
            continue  # .include, .param, .option and the like: not the layout's business
        if cur is None:
            continue  # top-level elements (xschem's test harness): not part of the cell
        first = low[0]
        try:
            toks = _tokens(text)
        except ValueError as exc:
            raise NetlistError(f"{path}:{num}: cannot parse '{text[:60]}': {exc}") from None
        if first in "xm":
            if len(toks) < 3:
                raise NetlistError(f"{path}:{num}: cannot parse element line '{text[:60]}'")
            pos, _ = _split(toks)
            if pos and pos[-1] in passives:
                cur.passives.append(_passive(path, num, toks, kit))
            else:
                cur.devices.append(_device(path, num, toks, models, kit))
        elif first.isalpha():
            elem = toks[0]
            raise NetlistError(f"{path}:{num}: element {elem} is not a device timflip accepts on {kit} "
                               f"(accepted: {accepted(kit)})")
        else:
            raise NetlistError(f"{path}:{num}: cannot parse line '{text[:60]}'")
    if cur is not None:
        raise NetlistError(f"{path}:{start}: .subckt {cur.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}:1: no .subckt in the file")
    if subckt is None:
        return found[0]
    for s in found:
        if s.name == subckt:
            return s
    raise NetlistError(f"{path}:1: no .subckt {subckt} (found: {', '.join(s.name for s in found)})")


def unique_devices(sub: Subckt) -> dict[str, dict]:
    """Drawn device cells: name -> model, per-finger w, l, nf (m folded into fingers)."""
    cells: dict[str, dict] = {}
    for d in sub.devices:
        cells.setdefault(cell_name(d), device_cell(d))
    return cells


def device_cell(d: Device) -> dict:
    nf = d.nf * d.m
    wf = round(d.w / d.nf, 3)
    return {"cell": cell_name(d), "model": d.model, "w": wf, "l": d.l, "nf": nf, "guard": 1}


def cell_name(d: Device) -> str:
    def fmt(v: float) -> str:
        return f"{v:g}".replace(".", "p").replace("-", "m")
    wf = round(d.w / d.nf, 3)
    short = "nf5" if d.kind == "nfet" else "pf5"
    return f"{short}_w{fmt(wf)}_l{fmt(d.l)}_nf{d.nf * d.m}"


def main(argv: list[str] | None = None) -> int:
    import argparse
    import json
    import sys
    ap = argparse.ArgumentParser(prog="python3 -m timflip.netlist", description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="a SPICE netlist written by xschem, e.g. build/netlist/adiode_n.spice")
    ap.add_argument("--kit", default="sky130A", help="PDK the devices must come from (default sky130A)")
    ap.add_argument("--subckt", help="the subcircuit to read (default the netlist's first)")
    args = ap.parse_args(argv)
    try:
        sub = parse(args.netlist, args.kit, args.subckt)
    except NetlistError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    json.dump(sub.as_dict(), sys.stdout, indent=1)
    print()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
