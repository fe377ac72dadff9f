# ----------------------------------------------------------------------
# test_loop_bench.py  Setpoint guard and figures of the loop bench
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from bench_deck import ROOT, run_bench


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_loop(folder: Path, shift: float, load: str = "0",
             bench: str = "loop", keep_op: bool = True) -> subprocess.CompletedProcess:
    """The loop bench at tt and 27 C with OTA2's setpoint input moved by
    shift, or the step bench unchanged, on electrode load `load`; without
    keep_op the loop bench's AC runs keep no operating point plot."""
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    if not keep_op:
        option = ".option noopiter klu keepopinfo"
        assert option in body
        body = body.replace(option, ".option noopiter klu")
    if bench == "loop":
        wired = "xwe   vdd vss vref wsense"
        assert wired in body
        body = body.replace(wired, "xwe   vdd vss vshift wsense")
        body = body.replace(".control", f"vshift vshift vref dc {shift}\n\n.control", 1)
    body = body.replace(".control", f".param load = {load}\n\n.control", 1)
    return run_bench(folder, "loop bench with OTA2's setpoint input moved", body)


def figures(output: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


# ----------------------------------------------------------------------
# Setpoint guard
# ----------------------------------------------------------------------

def test_guard_passes_we_just_inside_20_mv(tmp_path):
    result = run_loop(tmp_path, 0.019)
    assert result.returncode == 0, result.stdout[-2000:]
    values = figures(result.stdout)
    for name in ("pm_re_deg", "pm_we_deg", "peak_re", "peak_we"):
        assert name in values, name


def test_guard_stops_we_just_past_20_mv(tmp_path):
    result = run_loop(tmp_path, 0.021)
    assert result.returncode != 0
    assert "WE or RE is off its setpoint" in result.stdout
    assert "pm_re_deg" not in figures(result.stdout)


def test_guard_stops_we_past_20_mv_below(tmp_path):
    result = run_loop(tmp_path, -0.021)
    assert result.returncode != 0
    assert "WE or RE is off its setpoint" in result.stdout


def test_guard_stops_a_run_without_its_operating_point(tmp_path):
    # without keepopinfo no op plot is kept, so the guard reads no offset
    # and must stop the run rather than print figures
    result = run_loop(tmp_path, 0.0, keep_op=False)
    assert result.returncode != 0
    assert "off its setpoint at the operating point of AC run 1" in result.stdout
    assert "pm_re_deg" not in figures(result.stdout)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_peak_lies_below_the_ugf_gain(tmp_path):
    # the peak is taken from twice the UGF, so it must be below 1 on a
    # loop that falls monotonically there, and above 0
    values = figures(run_loop(tmp_path, 0.0).stdout)
    assert 0 < values["peak_re"] < 1
    assert 0 < values["peak_we"] < 1
    assert 55 < values["pm_re_deg"] < 90
    assert 55 < values["pm_we_deg"] < 90


# ----------------------------------------------------------------------
# Electrode load set
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench, load", [("loop", "5"), ("loop", "2.5"), ("step", "-1")])
def test_load_outside_the_set_is_refused(tmp_path, bench, load):
    result = run_loop(tmp_path, 0.0, load, bench)
    assert result.returncode != 0
    assert f"{bench}: load" in result.stdout and "is not in the set 0 to 4" in result.stdout
    assert "Doing analysis" not in result.stdout
