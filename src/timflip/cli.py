"""timflip command line: `timflip netlist CELL...` and `timflip layout CELL...`.

Later issues add size, tables, predict and datasheet (architecture section 5)."""

from __future__ import annotations

import sys


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    commands = ("netlist", "layout")
    if not argv or argv[0] not in commands:
        print(f"usage: timflip {{{'|'.join(commands)}}} CELL... (timflip COMMAND -h for more)", file=sys.stderr)
        return 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "netlist":
        from timflip import schematic
        return schematic.main(rest)
    from timflip import layout
    return layout.main(rest)


if __name__ == "__main__":
    sys.exit(main())
