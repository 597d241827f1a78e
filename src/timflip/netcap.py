"""Wiring capacitance of extracted nets."""

from __future__ import annotations

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

# Values are kept as exact decimals in fF, so that a sum that lands on a --max bound compares
# equal to it instead of a float rounding step above it.
_NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"
_VALUE = re.compile(rf"({_NUMBER})([afpnumAFPNUM]?)")
_SHIFT_TO_FF = {"": 15, "a": -3, "f": 0, "p": 3, "n": 6, "u": 9, "m": 12}


class NetcapError(Exception):
    """A netlist or request that netcap cannot answer; the message is one line."""


def _femtofarads(text: str) -> Decimal | None:
    match = _VALUE.fullmatch(text)
    if match is None:
        return None
    return Decimal(match.group(1)).scaleb(_SHIFT_TO_FF[match.group(2).lower()])


def _cards(path: Path) -> list[tuple[int, list[str]]]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetcapError(f"{path}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise NetcapError(f"{path}: cannot read the netlist ({err})") from None

    # join continuation lines onto their card
    cards: list[tuple[int, list[str]]] = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not cards:
                raise NetcapError(f"{path}:{number}: continuation line with no card above it")
            rest = [fields[0][1:]] if fields[0] != "+" else []
            cards[-1][1].extend(rest + fields[1:])
            continue
        cards.append((number, fields))
    return cards


def _read(path: str | Path) -> dict[str, dict[str, Decimal]]:
    path = Path(path)
    nets: dict[str, dict[str, Decimal]] = {}
    subckts = 0

    for number, fields in _cards(path):
        head = fields[0]
        where = f"{path}:{number}"

        # note subcircuit ports
        if head.lower() == ".subckt":
            subckts += 1
            if subckts > 1:
                raise NetcapError(f"{where}: a second .subckt, netcap reads a flat netlist of one subcircuit")
            for port in fields[2:]:
                nets.setdefault(port, {})
            continue
        if head.startswith("."):
            continue

        if not head[0].isalpha():
            raise NetcapError(f"{where}: cannot read line starting '{head}'")

        # add a capacitor to both of its nets
        if head[0] in "Cc":
            if len(fields) != 4:
                raise NetcapError(f"{where}: capacitor {head} has {len(fields)} fields, "
                                  "expected 'Cname net net value'")
            first, second, text = fields[1:]
            value = _femtofarads(text)
            if value is None:
                raise NetcapError(f"{where}: capacitor {head} value '{text}' is not a number "
                                  "with an optional suffix a f p n u m")
            nets.setdefault(first, {})
            nets.setdefault(second, {})
            if first != second:
                nets[first][second] = nets[first].get(second, Decimal(0)) + value
                nets[second][first] = nets[second].get(first, Decimal(0)) + value
            continue

        # note device nets
        # The last positional field is the model or the value, never a net.
        positional = [field for field in fields[1:] if "=" not in field]
        for net in positional[:-1]:
            nets.setdefault(net, {})

    if subckts == 0:
        raise NetcapError(f"{path}: no .subckt line, not an extracted netlist")
    return nets


def _known(path: str | Path, nets: dict[str, dict[str, Decimal]], net: str) -> dict[str, Decimal]:
    if net not in nets:
        raise NetcapError(f"{path}: unknown net '{net}', it has no capacitor and is on no device")
    return nets[net]


def net_caps(path: str | Path) -> dict[str, dict[str, float]]:
    """Coupling of every net to each of its neighbours, in fF."""
    return {net: {other: float(value) for other, value in neighbours.items()}
            for net, neighbours in _read(path).items()}


def wiring(path: str | Path, net: str) -> float:
    """Total capacitance on one net, in fF."""
    return float(sum(_known(path, _read(path), net).values(), Decimal(0)))


def _bounds(texts: list[str]) -> dict[str, tuple[Decimal, str]]:
    bounds = {}
    for text in texts:
        net, _, limit = text.partition("=")
        if not net or re.fullmatch(_NUMBER, limit) is None:
            raise NetcapError(f"--max '{text}' is not NET=FF")
        bounds[net] = (Decimal(limit), limit)
    return bounds


def _line(net: str, neighbours: dict[str, Decimal], top: int) -> tuple[Decimal, str]:
    total = sum(neighbours.values(), Decimal(0))
    ranked = sorted(neighbours.items(), key=lambda item: (-item[1], item[0]))[:top]
    text = f"netcap: {net} {total:.2f} fF"
    if ranked:
        text += " (" + ", ".join(f"{other} {value:.2f}" for other, value in ranked) + ")"
    return total, text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m timflip.netcap", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic-extracted SPICE netlist, e.g. build/extracted/adiode_n.spice")
    parser.add_argument("nets", nargs="+", metavar="NET", help="nets to report, e.g. o1 st")
    parser.add_argument("--top", type=int, default=5, help="neighbours to list per net (default 5)")
    parser.add_argument("--max", action="extend", nargs="+", default=[], metavar="NET=FF",
                        help="fail when a net carries more than FF femtofarads")
    args = parser.parse_args(argv)

    try:
        if args.top < 0:
            raise NetcapError(f"--top {args.top} is negative")
        bounds = _bounds(args.max)
        unasked = sorted(set(bounds) - set(args.nets))
        if unasked:
            raise NetcapError(f"--max given for {', '.join(unasked)}, which is not among the nets asked for")
        nets = _read(args.netlist)
        for net in args.nets:
            _known(args.netlist, nets, net)
    except NetcapError as err:
        print(f"netcap: error: {err}", file=sys.stderr)
        return 2

    # report every net, then fail on any bound exceeded
    status = 0
    for net in args.nets:
        total, text = _line(net, nets[net], args.top)
        if net in bounds and total > bounds[net][0]:
            text += f" over {bounds[net][1]} fF"
            status = 1
        print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
