"""timflip command line.

    timflip netlist CELL...            netlists from xschem schematics (timflip.schematic)
    timflip layout CELL...             layouts from source (timflip.layout)
    timflip source SPEC [-o FILE]      the transducer subcircuit for the benches (timflip.source)
    timflip predict SPEC --eta-f X     every power model's prediction, with units (timflip.predict)
    timflip tables [--corners ...]     gm/ID tables of the 5 V devices at each corner (timflip.gmid)
    timflip size SPEC                  sizes from the spec, the tables and the comparator's figures, written
                                       into the schematics; predictions in build/predict.json (timflip.sizer)

A later issue adds datasheet (architecture section 5)."""

from __future__ import annotations

import importlib
import sys

COMMANDS = {"netlist": "timflip.schematic", "layout": "timflip.layout",
            "source": "timflip.source", "predict": "timflip.predict", "tables": "timflip.gmid",
            "size": "timflip.sizer"}


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: timflip {{{'|'.join(COMMANDS)}}} ... (timflip COMMAND -h for more)", file=sys.stderr)
        return 2
    return importlib.import_module(COMMANDS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
