"""timflip command line.

    timflip netlist CELL...            netlists from xschem schematics (timflip.schematic)
    timflip layout CELL...             layouts from source (timflip.layout)
    timflip source SPEC [-o FILE]      the transducer subcircuit for the benches (timflip.source)
    timflip predict SPEC --eta-f X     every power model's prediction, with units (timflip.predict);
                                       --load R adds VRECT and the power at that load
    timflip tables [--corners ...]     gm/ID tables of the 5 V devices at each corner (timflip.gmid)
    timflip size SPEC                  sizes from the spec, the tables and the comparator's figures, written
                                       into the schematics; predictions in build/predict.json (timflip.sizer)

A later issue adds datasheet (architecture section 5)."""

from __future__ import annotations

import importlib
import sys

COMMANDS = {
    "predict": ("timflip.predict", "SPEC --eta-f X [--load R]", "every power model's prediction, with units"),
    "size": ("timflip.sizer", "SPEC [--no-write]", "sizes from the spec and the tables, into the schematics"),
    "tables": ("timflip.gmid", "[--corners ...] [--jobs N]", "gm/ID tables of the 5 V devices at each corner"),
    "source": ("timflip.source", "SPEC [-o FILE]", "the transducer subcircuit that the benches include"),
    "netlist": ("timflip.schematic", "CELL...", "netlists from the xschem schematics"),
    "layout": ("timflip.layout", "CELL...", "layouts built from source"),
}


def usage() -> str:
    lines = ["usage: timflip COMMAND ...  (run from the repository's root; timflip COMMAND -h for more)", ""]
    for name, (_, args, what) in COMMANDS.items():
        lines.append(f"  timflip {name + ' ' + args:36s} {what}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] in (["-h"], ["--help"]):
        print(usage())
        return 0
    if not argv or argv[0] not in COMMANDS:
        print(usage(), file=sys.stderr)
        return 2
    return importlib.import_module(COMMANDS[argv[0]][0]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
