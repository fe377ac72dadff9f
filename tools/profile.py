#!/usr/bin/env python3
# ----------------------------------------------------------------------
# profile.py  CPU seconds of sign-off runs by bench and analysis
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

KINDS   = ("op", "dc", "ac", "tran", "noise")
UNTIMED = ("run", "resume", "tf", "pz", "sens", "disto", "pss", "sp")
NETLIST = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
NUMBER  = re.compile(r"=\s*(\d+(\.\d*)?([eE][-+]?\d+)?)")
HEADER  = ["bench", "runs", "netlist s", *(f"{kind} s" for kind in KINDS),
           "total s", "largest run s"]

# ngspice prints this line for `rusage time` and `rusage all`, and prints
# nothing at all for a keyword it does not know, such as totanalysis
TOTAL   = "Total analysis time (seconds)"


class ProfileError(RuntimeError):
    """A run folder whose deck or log cannot be accounted for."""


@dataclass(frozen=True)
class Run:
    folder:    Path
    bench:     str
    netlist_s: float
    analyses:  tuple[tuple[str, float], ...]
    total_s:   float


# ----------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------

def analyses(deck: Path) -> list[str]:
    lines = [line.strip().lower() for line in deck.read_text(errors="replace").splitlines()]
    if not lines.count(".control") == lines.count(".endc") == 1 \
            or lines.index(".endc") < lines.index(".control"):
        raise ProfileError(f"{deck}: no control section (one .control line, then one .endc)")
    start, end = lines.index(".control"), lines.index(".endc")

    words = [line.split()[0] for line in lines[start + 1:end] if line]
    untimed = [word for word in words if word in UNTIMED]
    if untimed:
        raise ProfileError(f"{deck}: '{untimed[0]}' runs an analysis outside {', '.join(KINDS)}")
    return [word for word in words if word in KINDS]


def value(log: Path, number: int, line: str, label: str) -> float:
    match = NUMBER.fullmatch(line[len(label):].strip())
    if not match:
        raise ProfileError(f"{log}:{number}: garbled line '{line}'")
    return float(match.group(1))


def read_run(folder: Path) -> Run:
    log = folder / "run.log"
    if not log.is_file():
        raise ProfileError(f"{folder}: run folder without run.log")
    kinds = analyses(folder / "run.sp")

    # totals and netlist lines
    totals: list[float] = []
    places: list[int] = []
    netlist: dict[str, list[float]] = {label: [] for label in NETLIST}
    for number, raw in enumerate(log.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if line.startswith(TOTAL):
            totals.append(value(log, number, line, TOTAL))
            places.append(number)
        for label in NETLIST:
            if line.startswith(label):
                netlist[label].append(value(log, number, line, label))

    # accounting
    for label, values in netlist.items():
        if len(values) != 1:
            raise ProfileError(f"{log}: {len(values)} '{label}' lines, 1 expected")
    if len(totals) != len(kinds) + 1:
        raise ProfileError(f"{log}: {len(totals)} '{TOTAL}' lines, {len(kinds) + 1} expected "
                           f"from rusage time after each of {len(kinds)} analyses and rusage all")
    for number, before, after in zip(places[1:], totals, totals[1:]):
        if after < before:
            raise ProfileError(f"{log}:{number}: total {after:g} s below {before:g} s before it")
    if kinds and totals[-1] != totals[-2]:
        raise ProfileError(f"{log}: rusage all counts {totals[-1] - totals[-2]:g} s "
                           f"outside the analyses of run.sp")

    steps = [after - before for before, after in zip([0.0, *totals], totals)]
    netlist_s = sum(values[0] for values in netlist.values())
    return Run(folder, folder.parent.name, netlist_s, tuple(zip(kinds, steps)),
               netlist_s + totals[-1])


def run_folders(roots: list[Path]) -> list[Path]:
    folders: dict[Path, Path] = {}
    for root in roots:
        if not root.is_dir():
            raise ProfileError(f"{root}: no such folder")
        for deck in root.rglob("run.sp"):
            if deck.is_file():
                folders.setdefault(deck.parent.resolve(), deck.parent)
    if not folders:
        raise ProfileError(f"no run folder (one holding run.sp) in {', '.join(map(str, roots))}")
    return sorted(folders.values())


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    runs:          int
    netlist_s:     float
    analysis_s:    dict[str, float]
    total_s:       float
    largest_run:   str
    largest_run_s: float

    @classmethod
    def of(cls, runs: list[Run]) -> Summary:
        steps = [(kind, step) for run in runs for kind, step in run.analyses]
        seconds = {kind: sum(step for done, step in steps if done == kind)
                   for kind in KINDS if kind in {done for done, _ in steps}}
        largest = max(runs, key=lambda run: run.total_s)
        return cls(len(runs), sum(run.netlist_s for run in runs), seconds,
                   sum(run.total_s for run in runs), str(largest.folder), largest.total_s)

    def row(self, name: str) -> list[str]:
        kinds = [shown(self.analysis_s[kind]) if kind in self.analysis_s else "" for kind in KINDS]
        return [name, str(self.runs), shown(self.netlist_s), *kinds,
                shown(self.total_s), shown(self.largest_run_s, 1)]


# a time that rounds to nothing is printed as below the last digit, so a
# zero is never read as a run that was not measured
def shown(seconds: float, digits: int = 0) -> str:
    text = f"{seconds:.{digits}f}"
    return text if float(text) > 0 else f"<{10 ** -digits:g}"


def table(rows: list[list[str]]) -> str:
    widths = [max(len(cells[i]) for cells in rows) for i in range(len(HEADER))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join([cells[0].ljust(widths[0]),
                        *(cell.rjust(width) for cell, width in zip(cells[1:], widths[1:]))])
             .rstrip() for cells in rows]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="CPU seconds of sign-off runs by bench")
    parser.add_argument("folders", nargs="+", type=Path, help="folders searched for run.sp")
    parser.add_argument("--json", type=Path, help="file for the numbers of each bench and run")
    args = parser.parse_args(argv)

    try:
        runs = [read_run(folder) for folder in run_folders(args.folders)]
        benches = {name: Summary.of([run for run in runs if run.bench == name])
                   for name in sorted({run.bench for run in runs})}
        every = Summary.of(runs)
        if args.json:
            numbers = {"benches": {name: asdict(bench) for name, bench in benches.items()},
                       "all": asdict(every), "runs": [asdict(run) for run in runs]}
            args.json.write_text(json.dumps(numbers, indent=2, default=str) + "\n")
    except (ProfileError, OSError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1

    # the last row sums every column but the largest run, the slowest of all
    rows = [HEADER, *(bench.row(name) for name, bench in benches.items()), every.row("all")]
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
