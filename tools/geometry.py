#!/usr/bin/env python3
# ----------------------------------------------------------------------
# geometry.py  Common-centroid and guard-ring check of one cell
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

from assayfront.geometry import GeometryError, check


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="geometry.py",
                                     description="Common-centroid and guard-ring check "
                                                 "of one GDS cell against its netlist.")
    parser.add_argument("gds", type=Path, help="GDS file")
    parser.add_argument("spice", type=Path, help="netlist written by the typed object")
    parser.add_argument("--cell", help="top cell and subcircuit (default: the GDS stem)")
    args = parser.parse_args(argv)
    cell = args.cell or args.gds.stem

    try:
        results, _ = check(args.gds, args.spice, cell)
    except GeometryError as error:
        print(f"geometry {cell}: FAILED, {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"geometry {cell}: FAILED, the check crashed", file=sys.stderr)
        return 2

    if not results:
        print(f"geometry {cell}: note, no matched group is declared; nothing to check")
        print(f"geometry {cell}: pass")
        return 0
    for result in results:
        for line in result.lines:
            print(f"geometry {cell}: {result.kind} {result.name}: {line}")
        for fault in result.faults:
            print(f"geometry {cell}: {result.kind} {result.name}: FAIL {fault}")
    failed = [r.name for r in results if not r.passed]
    if failed:
        print(f"geometry {cell}: FAIL in {', '.join(failed)}")
        return 1
    print(f"geometry {cell}: pass, {len(results)} groups")
    return 0


if __name__ == "__main__":
    sys.exit(main())
