#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  Runs of the OTA2 output-stage study and their worst points
# ----------------------------------------------------------------------
# Runs one bench of studies/ota2_stage/study.toml for each candidate over
# a grid of corners and parameters, one signoff sim a run folder and one
# ngspice thread a run, and writes the figures of every point and the
# worst point of each figure to studies/ota2_stage/results/BENCH_CAND.txt:
#
#   python3 studies/ota2_stage/run.py loop --cand a b --corner ss_m40 tt_27 \
#       --grid vcell=-0.7,0,0.8 --grid load=0,1,2,3,4
#
# The worst point of a figure is its least value where the figure has a
# lower limit and its greatest where it has an upper one (LIMITS).

from __future__ import annotations

import argparse
import itertools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
STUDY   = Path(__file__).resolve().parent
CONFIG  = "studies/ota2_stage/study.toml"
RESULTS = STUDY / "results"

# the OTA2 netlist of each candidate; a is the stage that views/ota_we.spice
# held before stage c entered ota.OtaWe
CANDIDATES = {
    "a": "studies/ota2_stage/cand_a.spice",
    "b": "studies/ota2_stage/cand_b.spice",
    "c": "studies/ota2_stage/cand_c.spice",
    "d": "studies/ota2_stage/cand_d.spice",
    "e": "studies/ota2_stage/cand_e.spice",
    "f": "studies/ota2_stage/cand_f.spice",
    "g": "studies/ota2_stage/cand_g.spice",
    "h": "studies/ota2_stage/cand_h.spice",
    "i": "studies/ota2_stage/cand_i.spice",
    "j": "studies/ota2_stage/cand_j.spice",
    "k": "studies/ota2_stage/cand_k.spice",
    "l": "studies/ota2_stage/cand_l.spice",
    "m": "studies/ota2_stage/cand_m.spice",
    "n": "studies/ota2_stage/cand_n.spice",
    "o": "studies/ota2_stage/cand_o.spice",
    "p": "studies/ota2_stage/cand_p.spice",
    "q": "studies/ota2_stage/cand_q.spice",
    "r": "studies/ota2_stage/cand_r.spice",
    "s": "studies/ota2_stage/cand_s.spice",
    "t": "studies/ota2_stage/cand_t.spice",
}

# figures each bench prints as 'name = value'
FIGURES = {
    "loop":     ["pm_re_deg", "fu_re_khz", "peak_re", "pm_we_deg", "fu_we_khz", "peak_we"],
    "step":     ["ring_we_mv", "ring_re_mv"],
    "noise":    ["in_mos_pa", "in_rms_pa"],
    "transfer": ["err_pct_fs", "idd_ua"],
    "offset":   ["vos_re_mv", "vos_we_mv"],
    "reversal": ["err_up_pct_fs", "err_down_pct_fs", "err_pct_fs"],
    "psrr":     ["vcell_db", "ictrl_na_per_v"],
    "headroom": ["vos_we_mv", "vds_mnc2_mv", "b1_mv", "b2_mv", "gn_mv"],
}

# the figure of each bench whose samples are reduced to a statistic, and
# the names of the statistic, the mean and the sigma in the results
SAMPLED = {
    "transfer": ("err_pct_fs", "mm_3sigma_pct_fs", "mm_mean_pct_fs", "mm_sigma_pct_fs"),
    "offset":   ("vos_we_mv", "vos_we_3sigma_mv", "vos_we_mean_mv", "vos_we_sigma_mv"),
}

# (sense, limit) of the specification's row of each figure; min means the
# least value is the worst, max the greatest
LIMITS = {
    "pm_re_deg":      ("min", 55.0),
    "pm_we_deg":      ("min", 55.0),
    "peak_re":        ("max", 1.0),
    "peak_we":        ("max", 1.0),
    "ring_we_mv":     ("max", 0.5),
    "ring_re_mv":     ("max", 0.5),
    "in_rms_pa":      ("max", 100.0),
    "err_pct_fs":     ("max", 1.0),
    "idd_ua":         ("max", 10.0),
    "mm_3sigma_pct_fs": ("max", 1.0),
    "vcell_db":       ("min", 60.0),
    "ictrl_na_per_v": ("max", 10.0),
    "vos_we_3sigma_mv": ("max", 2.0),
}

# figures with no row of their own whose least value is reported
LEAST = ["vds_mnc2_mv"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(RuntimeError):
    """A run that gave no figure, or a figure that could not be read."""


# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """The last 'name = value' line of each figure; a missing, garbled or
    non-finite value is an error, never a zero."""
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
        if not lines:
            raise StudyError(f"{name}: not printed")
        value = lines[-1]
        if not re.fullmatch(NUMBER, value):
            raise StudyError(f"{name}: '{value}' is not a number")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise StudyError(f"{name}: {value} is not finite")
    return figures


def spread(values: list[float]) -> tuple[float, float, float]:
    """Mean plus 3 sigma, mean and sigma (n - 1) of the sample figures."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples, at least 2 needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean + 3 * sigma, mean, sigma


def two_sided(values: list[float]) -> tuple[float, float, float]:
    """The larger of |mean + 3 sigma| and |mean - 3 sigma|, mean and sigma,
    for a figure held within a band about zero."""
    _, mean, sigma = spread(values)
    return max(abs(mean + 3 * sigma), abs(mean - 3 * sigma)), mean, sigma


# ----------------------------------------------------------------------
# Worst points
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    cand:    str
    corner:  str
    at:      tuple[tuple[str, str], ...]
    figures: tuple[tuple[str, float], ...]

    def value(self, name: str) -> float:
        return dict(self.figures)[name]

    def where(self) -> str:
        return " ".join([self.corner] + [f"{k}={v}" for k, v in self.at])


def worst(points: list[Point], name: str) -> Point:
    """The point whose figure is furthest to the failing side of its row."""
    if name not in LIMITS:
        raise StudyError(f"{name}: no limit, so no worst point")
    if not points:
        raise StudyError(f"{name}: no points")
    sense, _ = LIMITS[name]
    pick = min if sense == "min" else max
    return pick(points, key=lambda point: point.value(name))


def meets(name: str, value: float) -> bool:
    sense, limit = LIMITS[name]
    return value >= limit if sense == "min" else value <= limit


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_point(bench: str, cand: str, corner: str, at: dict[str, str], samples: int) -> tuple[Point, str]:
    label = "_".join([bench, cand, corner] + [f"{k}_{v}" for k, v in at.items()] + ([f"mc{samples}"] if samples else []))
    if samples and bench not in SAMPLED:
        raise StudyError(f"{label}: bench {bench} has no sampled figure")
    out = f"build/signoff/ota2_stage/{label}"
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner,
               "--samples", str(samples), "-j", "1", "--out", out, "-D", f"ota_we={CANDIDATES[cand]}"]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    # a bench whose every row draws samples has no nominal run
    nominal = [log for log in logs if "_sample_" not in log.parent.name]
    figures = {}
    if nominal or not samples:
        if len(nominal) != 1:
            raise StudyError(f"{label}: {len(nominal)} nominal run folders, one expected\n{done.stdout}{done.stderr}")
        text = nominal[0].read_text(errors="replace")
        post = nominal[0].with_name("post.log")
        if post.is_file():
            text += post.read_text(errors="replace")
        figures = read_figures(text, FIGURES[bench])
    if samples:
        figure, *names = SAMPLED[bench]
        drawn = [log for log in logs if "_sample_" in log.parent.name]
        if len(drawn) != samples:
            raise StudyError(f"{label}: {len(drawn)} sample runs, {samples} expected")
        values = [read_figures(log.read_text(errors="replace"), [figure])[figure] for log in drawn]
        reduce = spread if bench == "transfer" else two_sided
        figures |= dict(zip(names, reduce(values)))
    return Point(cand, corner, tuple(at.items()), tuple(figures.items())), " ".join(command)


def grid(specs: list[str]) -> list[dict[str, str]]:
    axes = []
    for spec in specs:
        name, _, values = spec.partition("=")
        if not name or not values:
            raise StudyError(f"--grid {spec}: NAME=V1,V2 expected")
        axes.append([(name, value) for value in values.split(",")])
    return [dict(combo) for combo in itertools.product(*axes)]


def report(bench: str, cand: str, points: list[Point], commands: list[str]) -> list[str]:
    names = [name for name, _ in points[0].figures]
    lines = [f"# generated by studies/ota2_stage/{Path(__file__).name}: bench {bench}, candidate {cand}",
             f"# netlist of OTA2: {CANDIDATES[cand]}; schematic, combined library, signoff's .spiceinit",
             "# first command of the grid:", f"#   {commands[0]}", ""]
    lines.append(f"{'point':40s} " + " ".join(f"{name:>15s}" for name in names))
    for point in points:
        lines.append(f"{point.where():40s} " + " ".join(f"{point.value(name):15.6g}" for name in names))
    lines.append("")
    for name in names:
        if name in LIMITS:
            bad = worst(points, name)
            state = "meets" if meets(name, bad.value(name)) else "misses"
            lines.append(f"worst {name}: {bad.value(name):.6g} at {bad.where()} ({state} {LIMITS[name][0]} {LIMITS[name][1]:g})")
        elif name in LEAST:
            least = min(points, key=lambda point: point.value(name))
            lines.append(f"least {name}: {least.value(name):.6g} at {least.where()}")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--cand", nargs="+", choices=sorted(CANDIDATES), required=True)
    parser.add_argument("--corner", nargs="+", required=True)
    parser.add_argument("--grid", action="append", default=[])
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--tag", default="")
    args = parser.parse_args(argv)

    jobs = [(cand, corner, at) for cand in args.cand for corner in args.corner for at in grid(args.grid)]
    with ThreadPoolExecutor(args.cores) as pool:
        done = list(pool.map(lambda job: run_point(args.bench, *job, args.samples), jobs))
    RESULTS.mkdir(exist_ok=True)
    for cand in args.cand:
        mine = [(point, command) for point, command in done if point.cand == cand]
        lines = report(args.bench, cand, [p for p, _ in mine], [c for _, c in mine])
        name = f"{args.bench}_{cand}{'_' + args.tag if args.tag else ''}.txt"
        (RESULTS / name).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
