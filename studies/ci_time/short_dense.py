#!/usr/bin/env python3
# ----------------------------------------------------------------------
# short_dense.py  Short and dense forms of the benches
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = "signoff/potentiostat.toml"
OUT     = "build/signoff/ci_time"
RESULTS = {"bias_step":   Path(__file__).with_name("short_dense_bias_step.txt"),
           "ota":         Path(__file__).with_name("short_dense_ota.txt"),
           "offset_hold": Path(__file__).with_name("short_dense_offset_hold.txt")}
CORES   = 6

HELD  = {"held_at_rail": "0", "fast_early": "0", "victrl": "0.5"}
NAP   = HELD | {"sleep_us": "100"}
SLEEP = HELD | {"sleep_us": "10000"}

FIGURES = {
    "bias": ["t_eiref_us", "t_line_us", "eiref_err_na", "ipd_na", "ileak_pa"],
    "step": ["ring_we_mv", "ring_re_mv"],
    "loop": ["pm_re_deg", "fu_re_khz", "peak_re", "pm_we_deg", "fu_we_khz", "peak_we"],
    "noise": ["in_mos_pa", "in_rms_pa"],
    "offset": ["vos_re_mv", "vos_we_mv"],
    "transfer": ["err_pct_fs", "idd_ua"],
    "offset_hold": ["vos_we_vcell0_mv", "vos_we_vcell035_mv"],
}


@dataclass(frozen=True)
class Point:
    label:  str
    bench:  str
    corner: str
    at:     dict[str, str]
    group:  str = "bias_step"
    dense_bench: str = ""


POINTS = [
    Point("bias_tt_27_sleep_100",   "bias", "tt_27",  NAP),
    Point("bias_ff_85_sleep_100",   "bias", "ff_85",  NAP),
    Point("bias_tt_27_sleep_10000", "bias", "tt_27",  SLEEP),
    Point("bias_ss_m40_rail_1",     "bias", "ss_m40", NAP | {"held_at_rail": "1"}),
    Point("step_tt_27_vcell_0_fast", "step", "tt_27",  {"vcell": "0", "fast": "1"}),
    Point("step_ss_m40_vcell_-0.7",  "step", "ss_m40", {"vcell": "-0.7", "fast": "0"}),

    # least margins on the schematic: phase_margin_re at ss_27 and -0.35 V,
    # loop_peak_we at ss_m40 and -0.35 V, noise at ss_85, transfer_error at
    # ff_85 and 0.7 V (signoff run of af8ec12)
    Point("loop_tt_27_vcell_0",        "loop", "tt_27",  {"vcell": "0", "fast": "0"}, "ota"),
    Point("loop_ss_27_vcell_-0.35",    "loop", "ss_27",  {"vcell": "-0.35", "fast": "0"}, "ota"),
    Point("loop_ss_m40_vcell_-0.35",   "loop", "ss_m40", {"vcell": "-0.35", "fast": "0"}, "ota"),
    Point("noise_tt_27_vcell_0",       "noise", "tt_27", {"vcell": "0"}, "ota"),
    Point("noise_ss_85_vcell_0",       "noise", "ss_85", {"vcell": "0"}, "ota"),
    Point("offset_tt_27_vcell_0",      "offset", "tt_27", {"vcell": "0"}, "ota"),
    Point("offset_tt_27_vcell_-0.7",   "offset", "tt_27", {"vcell": "-0.7"}, "ota"),
    Point("transfer_tt_27_victrl_0.3", "transfer", "tt_27", {"victrl": "0.3"}, "ota", "transfer_dense"),
    Point("transfer_ff_85_victrl_0.7", "transfer", "ff_85", {"victrl": "0.7"}, "ota", "transfer_dense"),

    # the corners of the rows offset_we_hot_vcell0 and offset_we_hot_vcell035
    Point("offset_hold_tt_85", "offset_hold", "tt_85", {}, "offset_hold", "offset_hold_dense"),
    Point("offset_hold_ff_85", "offset_hold", "ff_85", {}, "offset_hold", "offset_hold_dense"),
]


# ----------------------------------------------------------------------
# Tolerances between the forms
# ----------------------------------------------------------------------

def bound(name: str, dense: float) -> float:
    if name.startswith("t_"):
        return max(0.02 * abs(dense), 0.2)
    if name.startswith("ring_"):
        return 0.02
    if name == "eiref_err_na":
        return 0.05
    if name in ("ipd_na", "idd_ua") or name[:3] in ("fu_", "pea", "in_"):
        return 0.02 * abs(dense)
    if name.startswith("pm_"):
        return 0.5
    if name == "err_pct_fs":
        return 0.01
    if name.startswith("vos_"):
        return 0.01
    if name == "ileak_pa":
        return 1.0
    raise KeyError(name)


# ----------------------------------------------------------------------
# One run of signoff sim
# ----------------------------------------------------------------------

@dataclass
class Run:
    point:    Point
    form:     str
    command:  list[str]
    figures:  dict[str, float]
    cpu_s:    float
    spice_s:  float
    steps:    int


def sim_command(point: Point, form: str, out: str) -> list[str]:
    bench = point.dense_bench if form == "dense" and point.dense_bench else point.bench
    dense = form == "dense" and not point.dense_bench
    at = dict(point.at) | ({"dense": "1"} if dense else {})
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", point.corner,
               "--samples", "0", "-j", "1", "--out", out]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    return command


def last_value(text: str, name: str) -> float | None:
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    return float(found[-1]) if found else None


def run_one(point: Point, form: str, root: Path = ROOT) -> Run:
    out = f"{OUT}/{point.label}_{form}"
    command = sim_command(point, form, out)
    timer = tempfile.NamedTemporaryFile(suffix=".time", delete=False)
    timer.close()
    subprocess.run(["time", "-f", "%U %S", "-o", timer.name, *command], cwd=root,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    user, system = map(float, Path(timer.name).read_text().split()[-2:])
    Path(timer.name).unlink()

    # one run folder below spec/BENCH
    logs = sorted((root / out / "spec").glob("*/*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{out}: {len(logs)} run folders, one expected")
    text = logs[0].read_text(errors="replace")
    post = logs[0].with_name("post.log")
    if post.is_file():
        text += post.read_text(errors="replace")
    figures = {name: last_value(text, name) for name in FIGURES[point.bench]}
    return Run(point, form, command, figures, user + system,
               last_value(text, r"Total analysis time \(seconds\)") or float("nan"),
               int(last_value(text, "Transient timepoints") or 0))


# ----------------------------------------------------------------------
# Fault ota_we_boost with the short form of step
# ----------------------------------------------------------------------

def fault_check() -> str:
    scratch = Path(tempfile.mkdtemp(prefix="ci_time_fault_"))
    try:
        clone = scratch / "repo"
        subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
        for deck in ("benches/bias.sp", "benches/step.sp"):
            shutil.copy(ROOT / deck, clone / deck)
        with open(ROOT / "tests/faults/ota_we_boost.patch") as patch:
            subprocess.run(["patch", "-p1"], stdin=patch, cwd=clone, check=True,
                           stdout=subprocess.DEVNULL)
        subprocess.run(["make", "views"], cwd=clone, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        command = ["signoff", "sim", CONFIG, "step", "--schematic", "--corner", "tt_27",
                   "--at", "vcell=0", "--at", "fast=1", "-j", "1"]
        done = subprocess.run(command, cwd=clone, capture_output=True, text=True)
        rows = [line for line in done.stdout.splitlines() if line.startswith("row step_ring_we")]
        logs = sorted((clone / "build/signoff/potentiostat.sim.step/spec/step").glob("*/run.log"))
        ring = last_value(logs[0].read_text(errors="replace"), "ring_we_mv") if len(logs) == 1 else None
        return "\n".join([f"    {' '.join(command)}", f"    ring_we_mv = {ring}", *[f"    {row}" for row in rows]])
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(runs: list[Run], points: list[Point]) -> list[str]:
    by = {(run.point.label, run.form): run for run in runs}
    lines = [f"{'point':26s} {'figure':13s} {'short':>11s} {'dense':>11s} {'diff':>10s} {'bound':>8s}  inside"]
    for point in points:
        short, dense = by[point.label, "short"], by[point.label, "dense"]
        for name in FIGURES[point.bench]:
            low, high = short.figures[name], dense.figures[name]
            if low is None or high is None:
                lines.append(f"{point.label:26s} {name:13s} {'none':>11s} {'none':>11s}")
                continue
            limit = bound(name, high)
            inside = "yes" if abs(low - high) <= limit else "NO"
            lines.append(f"{point.label:26s} {name:13s} {low:11.5g} {high:11.5g} {low - high:+10.4g} {limit:8.3g}  {inside}")
    lines += ["", f"{'point':26s} {'form':6s} {'cpu_s':>7s} {'ngspice_s':>10s} {'timepoints':>11s}"]
    for point in points:
        for form in ("short", "dense"):
            run = by[point.label, form]
            lines.append(f"{point.label:26s} {form:6s} {run.cpu_s:7.1f} {run.spice_s:10.2f} {run.steps:11d}")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--fault", action="store_true", help="also check fault ota_we_boost in a scratch clone")
    parser.add_argument("--group", choices=sorted(RESULTS), default="bias_step")
    args = parser.parse_args(argv)

    points = [point for point in POINTS if point.group == args.group]
    jobs = [(point, form) for point in points for form in ("short", "dense")]
    with ThreadPoolExecutor(CORES) as pool:
        runs = list(pool.map(lambda job: run_one(*job), jobs))

    lines = [f"# generated by studies/ci_time/{Path(__file__).name}, on the schematic",
             "# cpu_s: user and system CPU of the whole signoff sim (GNU time);",
             "# ngspice_s: Total analysis time of rusage all; timepoints: Transient timepoints", ""]
    lines += ["commands:"] + [f"    {' '.join(run.command)}" for run in runs] + [""]
    lines += table(runs, points)
    if args.fault:
        lines += ["", "fault ota_we_boost, short form of step, in a scratch clone:", fault_check()]
    RESULTS[args.group].write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
