#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gmid.py  gm/ID tables from ngspice sweeps of the kit
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# run from a checkout with any python3, so read the package beside the
# tool rather than an installed copy that may be older
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from assayfront import gmid                                          # noqa: E402
from assayfront.dev import DeviceError, Mosfet                       # noqa: E402
from assayfront.sizing import (Corner, SizingError, library,         # noqa: E402
                               run_ngspice, section_lines)
from assayfront.tech import DEFAULT_KIT, KitError, kit_path          # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

WIDTH      = 10.0           # um
VDS        = 0.6            # V, magnitude
VDD        = 1.2            # V, source of a PMOS
VGS_STOP   = 1.2            # V
VGS_STEP   = 0.02           # V
JOBS       = 4              # ngspice processes at once
PROCESSES  = ("tt", "ss", "ff")
TEMPS      = (-40, 27, 37, 85)
QUANTITIES = ("id", "gm", "gds", "cgg")


@dataclass(frozen=True)
class Sweep:
    device:    str                  # without the kit prefix
    polarity:  str                  # n or p
    lengths:   tuple[float, ...]    # um
    vgs_start: float                # V


# nfet_03v3_nvt is a native device with its threshold below 0 V, so its
# sweep starts at -0.6 V to reach weak inversion; its longest bin ends
# at 0.908 um
SWEEPS = (
    Sweep("nfet_01v8_lvt", "n", (0.5, 1, 2, 4, 8), 0.0),
    Sweep("pfet_01v8_lvt", "p", (0.5, 1, 2, 4, 8), 0.0),
    Sweep("nfet_03v3_nvt", "n", (0.5, 0.7, 0.9), -0.6),
)


class GeneratorError(RuntimeError):
    """A sweep that could not be run or read."""


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def vector(sweep: Sweep, index: int, quantity: str) -> str:
    return f"@m.x{index}.m{gmid.PREFIX}{sweep.device}[{quantity}]"


def points(sweep: Sweep) -> int:
    return round((VGS_STOP - sweep.vgs_start) / VGS_STEP) + 1


def deck(sweep: Sweep, corner: Corner, kit: str) -> str:
    model = gmid.PREFIX + sweep.device
    lines = [f"* gm/ID sweep of {model} at {corner.name}",
             *section_lines(corner.process, kit),
             f".temp {corner.temp:g}"]

    # sources; vgs is V_SG for a PMOS
    if sweep.polarity == "n":
        lines += ["vgs g 0 0", f"vds d 0 {VDS:g}"]
        source = "0"
    else:
        lines += [f"vdd s 0 {VDD:g}", "vgs s g 0", f"vds d 0 {VDD - VDS:g}"]
        source = "s"

    # one device per length, body at source
    for index, length in enumerate(sweep.lengths):
        lines.append(f"x{index} d g {source} {source} {model} w={WIDTH:g} l={length:g}")
    saved = [vector(sweep, i, q) for i in range(len(sweep.lengths)) for q in QUANTITIES]
    lines += [".save " + " ".join(saved),
              f".dc vgs {sweep.vgs_start:g} {VGS_STOP:g} {VGS_STEP:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata sweep.dat all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def read_sweep(path: Path, sweep: Sweep) -> dict[str, list[float]]:
    if not path.is_file():
        raise GeneratorError(f"{path}: ngspice wrote no sweep")
    lines = path.read_text().splitlines()
    if not lines:
        raise GeneratorError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    columns: dict[str, list[float]] = {name: [] for name in names}

    # wrdata with a single scale still repeats it as the last column
    first = {name: names.index(name) for name in columns}
    for line in lines[1:]:
        cells = line.split()
        if len(cells) != len(names):
            raise GeneratorError(f"{path}: cannot read '{line.strip()}'")
        try:
            for name, index in first.items():
                columns[name].append(float(cells[index]))
        except ValueError:
            raise GeneratorError(f"{path}: cannot read '{line.strip()}'") from None
    wanted = ["v-sweep"] + [vector(sweep, i, q).lower()
                            for i in range(len(sweep.lengths)) for q in QUANTITIES]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise GeneratorError(f"{path}: no {', '.join(missing)}")
    scale = columns["v-sweep"]
    if len(scale) != points(sweep) or abs(scale[0] - sweep.vgs_start) > 1e-6 \
            or abs(scale[-1] - VGS_STOP) > 1e-6:
        raise GeneratorError(f"{path}: {len(scale)} points, not {points(sweep)} "
                             f"from {sweep.vgs_start:g} V to {VGS_STOP:g} V")
    return columns


def rows(columns: dict[str, list[float]], sweep: Sweep) -> list[str]:
    lines = []
    for index, length in enumerate(sweep.lengths):
        for k, vgs in enumerate(columns["v-sweep"]):
            current, gm, gds, cgg = (columns[vector(sweep, index, q).lower()][k]
                                     for q in QUANTITIES)
            if not (current > 0 and gm > 0 and gds > 0 and cgg > 0) \
                    or not all(map(math.isfinite, (current, gm, gds, cgg))):
                raise GeneratorError(f"{sweep.device} l={length:g}: id {current:g}, "
                                     f"gm {gm:g}, gds {gds:g} or cgg {cgg:g} not above 0 "
                                     f"at vgs={vgs:g} V")
            lines.append(f"{length:g},{round(vgs, 4) + 0.0:g},{current / WIDTH:.3e},"
                         f"{gm / current:.5g},{gds / current:.4g},"
                         f"{cgg * 1e15 / (WIDTH * length):.4g}")
    return lines


def simulator() -> str:
    executable = shutil.which("ngspice")
    if executable is None:
        raise GeneratorError("ngspice is not on PATH")
    result = subprocess.run([executable, "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or match is None:
        raise GeneratorError("ngspice -v gave no version")
    return f"ngspice-{match.group(1)}"


def table(sweep: Sweep, corner: Corner, kit: str, version: str, work: Path) -> str:
    folder = work / f"{sweep.device}_{corner.name}"
    run_ngspice(deck(sweep, corner, kit), folder)
    columns = read_sweep(folder / "sweep.dat", sweep)
    settings = {"kit": kit,
                "library": str(library(kit).relative_to(kit_path(kit))),
                "section": corner.process,
                "temp_c": f"{corner.temp:g}",
                "device": gmid.PREFIX + sweep.device,
                "w_um": f"{WIDTH:g}",
                "vds_v": f"{VDS:g}",
                "vbs_v": "0",
                "vgs_step_v": f"{VGS_STEP:g}",
                "simulator": version}
    text = "\n".join([gmid.first_line(settings), ",".join(gmid.COLUMNS),
                      *rows(columns, sweep)]) + "\n"
    gmid.check(gmid.parse(text, folder.name), sweep.device, corner.name, kit, folder.name)
    return text


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gmid.py",
                                     description="gm/ID tables of nfet_01v8_lvt, "
                                                 "pfet_01v8_lvt and nfet_03v3_nvt.")
    parser.add_argument("--out", type=Path, required=True,
                        help="folder of the tables; each kit gets its own folder in it")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--work", type=Path,
                        help="keep decks and logs here (default: a scratch folder)")
    args = parser.parse_args(argv)

    jobs = [(sweep, Corner(process, temp)) for sweep in SWEEPS
            for process in PROCESSES for temp in TEMPS]
    try:
        for sweep in SWEEPS:
            for length in sweep.lengths:
                Mosfet(sweep.device, WIDTH, length, kit=args.kit)
        version = simulator()
        with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
            work = args.work or Path(scratch)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                texts = list(pool.map(lambda job: table(*job, args.kit, version, work),
                                      jobs))
    except (GeneratorError, SizingError, DeviceError, KitError, gmid.GmidError) as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1

    out = args.out / args.kit
    out.mkdir(parents=True, exist_ok=True)
    for (sweep, corner), text in zip(jobs, texts):
        (out / gmid.file_name(sweep.device, corner.name)).write_text(text)
    total = sum(len(text) for text in texts)
    print(f"gmid: {len(texts)} tables, {total / 1024:.0f} KiB, in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
