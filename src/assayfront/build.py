# ----------------------------------------------------------------------
# build.py  Write every view of the named cells
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .blocks import CELLS, SCHEMATICS


def build(cell: str, out: Path) -> None:
    if cell in SCHEMATICS:
        SCHEMATICS[cell]().write(spice=out / "views" / f"{cell}.spice")
        return
    if cell not in CELLS:
        raise SystemExit(f"build: unknown cell '{cell}'; cells are "
                         f"{', '.join(sorted(CELLS) + sorted(SCHEMATICS))}")
    CELLS[cell]().write(spice=out / "views" / f"{cell}.spice",
                        gds=out / "gds" / f"{cell}.gds",
                        lef=out / "views" / f"{cell}.lef")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m assayfront.build",
                                     description="Write GDS, SPICE and LEF of cells.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--list", action="store_true", help="print the cell names")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(sorted(CELLS) + sorted(SCHEMATICS)))
        return 0
    for cell in args.cells or sorted(CELLS) + sorted(SCHEMATICS):
        build(cell, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
