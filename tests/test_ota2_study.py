# ----------------------------------------------------------------------
# test_ota2_study.py  Readings and worst points of the OTA2 stage study
# ----------------------------------------------------------------------

import math
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

from loader import load

ROOT  = Path(__file__).resolve().parents[1]
study = load(ROOT / "studies/ota2_stage/run.py")


def point(corner, **figures):
    return study.Point("b", corner, (("vcell", "0"),), tuple(figures.items()))


# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

def test_last_line_of_each_figure():
    text = "pm_we_deg = 12\nnoise\npm_we_deg = 61.76\npeak_we = 9.29e-01\n"
    assert study.read_figures(text, ["pm_we_deg", "peak_we"]) == {"pm_we_deg": 61.76, "peak_we": 0.929}


@pytest.mark.parametrize("text, message", [
    ("pm_we_deg = 61.7\n", "peak_we: not printed"),
    ("pm_we_deg = 61.7\npeak_we = 0.9x\n", "not a number"),
    ("pm_we_deg = 61.7\npeak_we = \n", "not a number"),
    ("pm_we_deg = nan\npeak_we = 0.9\n", "not a number"),
    ("pm_we_deg = 1e999\npeak_we = 0.9\n", "not finite"),
])
def test_missing_or_garbled_figure_is_refused(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_figures(text, ["pm_we_deg", "peak_we"])


def test_spread_by_hand():
    # mean 2, sigma (n - 1) 1
    assert study.spread([1.0, 2.0, 3.0]) == pytest.approx((5.0, 2.0, 1.0))


def test_spread_needs_two_samples():
    with pytest.raises(study.StudyError, match="at least 2"):
        study.spread([4.7])


@pytest.mark.parametrize("values, expected", [
    # mean 1, sigma 1: mean + 3 sigma is the larger
    ([0.0, 1.0, 2.0], 4.0),
    # mean -1, sigma 1: mean - 3 sigma is the larger in size
    ([-2.0, -1.0, 0.0], 4.0),
    # mean 0.5, sigma 0.5: 2.0 against -1.0
    ([0.0, 0.5, 1.0], 2.0),
])
def test_two_sided_takes_the_larger_side(values, expected):
    assert study.two_sided(values)[0] == pytest.approx(expected)
    assert study.two_sided(values[::-1])[0] == pytest.approx(expected)


def test_two_sided_needs_two_samples():
    with pytest.raises(study.StudyError, match="at least 2"):
        study.two_sided([0.3])


def test_offset_statistic_just_past_its_limit():
    assert study.meets("vos_we_3sigma_mv", 2.0)
    assert not study.meets("vos_we_3sigma_mv", 2.001)


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_is_reported_in_either_order(order):
    points = [point("tt_27", vds_mnc2_mv=216.1), point("ff_85", vds_mnc2_mv=95.3)][::order]
    lines = study.report("headroom", "t", points, ["signoff sim ..."] * 2)
    assert "least vds_mnc2_mv: 95.3 at ff_85 vcell=0" in lines


def test_sampled_run_of_a_bench_without_a_sampled_figure_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study.subprocess, "run", lambda *args, **kwargs: None)
    with pytest.raises(study.StudyError, match="no sampled figure"):
        study.run_point("loop", "t", "tt_27", {"vcell": "0"}, 40)


# ----------------------------------------------------------------------
# Worst points and limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    points = [point("tt_27", pm_we_deg=61.0), point("ss_m40", pm_we_deg=54.9)][::order]
    assert study.worst(points, "pm_we_deg").corner == "ss_m40"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_peak_in_either_order(order):
    points = [point("ff_85", peak_we=1.02), point("tt_27", peak_we=0.93)][::order]
    assert study.worst(points, "peak_we").corner == "ff_85"


@pytest.mark.parametrize("name, value, met", [
    ("pm_we_deg", 55.0, True), ("pm_we_deg", 54.99, False),
    ("peak_we", 1.0, True), ("peak_we", 1.001, False),
    ("mm_3sigma_pct_fs", 1.0, True), ("mm_3sigma_pct_fs", 1.01, False),
    ("vcell_db", 60.0, True), ("vcell_db", 59.9, False),
])
def test_just_past_each_limit(name, value, met):
    assert study.meets(name, value) is met


def test_figure_without_limit_has_no_worst():
    with pytest.raises(study.StudyError, match="no limit"):
        study.worst([point("tt_27", fu_we_khz=12.0)], "fu_we_khz")


def test_no_points_have_no_worst():
    with pytest.raises(study.StudyError, match="no points"):
        study.worst([], "pm_we_deg")


@pytest.mark.parametrize("spec", ["vcell", "=0.3", "vcell="])
def test_garbled_grid_is_refused(spec):
    with pytest.raises(study.StudyError, match="NAME=V1,V2"):
        study.grid([spec])


def test_grid_is_the_product():
    assert study.grid(["vcell=-0.7,0", "load=0,1"]) == [
        {"vcell": "-0.7", "load": "0"}, {"vcell": "-0.7", "load": "1"},
        {"vcell": "0", "load": "0"}, {"vcell": "0", "load": "1"}]


# ----------------------------------------------------------------------
# Candidate netlists
# ----------------------------------------------------------------------

def test_candidates_are_what_the_generator_writes(tmp_path):
    generator = load(ROOT / "studies/ota2_stage/candidates.py")
    for name in generator.SIZES:
        committed = (ROOT / f"studies/ota2_stage/cand_{name}.spice").read_text()
        assert committed == generator.netlist(name), name


# ----------------------------------------------------------------------
# Hand estimate of the copy matching against the 40 samples
# ----------------------------------------------------------------------

GLOBAL  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
SLOPE   = 1.3                   # weak-inversion slope factor n
UT      = 0.02585               # V, kT/q at 27 C
I_SINK  = 0.7 / 1.25e6          # A, NMOS half at vcell = -0.7 V
I_PUSH  = 0.8 / 1.25e6          # A, PMOS half at vcell = +0.8 V
FULL    = 1.2e-6                # A
BASE    = {"op": (200, 0.5), "on": (20, 0.5)}      # views/ota_we.spice


def a_vt(model: str) -> float:
    """Threshold matching constant of one device in V um, from the kit."""
    found = re.search(rf"sw_mm_vth0_{model} = (\S+)", GLOBAL.read_text())
    assert found, model
    return float(found.group(1))


def half_sigma_pct(size, model, current):
    """sigma of the copy error of one half in % of full scale: the pair's
    threshold difference times g_m of weak inversion."""
    w, l = size
    delta_vt = math.sqrt(2) * a_vt(model) / math.sqrt(w * l)
    return 100 * current * delta_vt / (SLOPE * UT) / FULL


def predicted_3sigma(sizes) -> float:
    """Mean and 3 sigma of the larger of the two halves' errors, as the
    transfer bench takes its largest error over the window."""
    sigma_n = half_sigma_pct(sizes["on"], "sky130_fd_pr__nfet_01v8", I_SINK)
    sigma_p = half_sigma_pct(sizes["op"], "sky130_fd_pr__pfet_01v8", I_PUSH)
    draw = random.Random(1)
    values = [max(abs(draw.gauss(0, sigma_n)), abs(draw.gauss(0, sigma_p))) for _ in range(20000)]
    return study.spread(values)[0]


def simulated_3sigma(candidate: str) -> float:
    text = (ROOT / f"studies/ota2_stage/results/transfer_{candidate}.txt").read_text()
    found = re.search(r"(?m)^tt_27 victrl=0\.3\s+\S+\s+\S+\s+(\S+)", text)
    assert found, candidate
    return float(found.group(1))


@pytest.mark.parametrize("candidate", ["a", "b", "c", "d"])
def test_copy_sigma_estimate_within_a_factor_of_two(candidate):
    generator = load(ROOT / "studies/ota2_stage/candidates.py")
    sizes = BASE if candidate == "a" else generator.SIZES[candidate]
    ratio = predicted_3sigma(sizes) / simulated_3sigma(candidate)
    assert 0.5 < ratio < 2, ratio


def test_copy_estimate_sees_four_times_the_area():
    # four times the gate area halves sigma, so a wrong area is caught
    small = half_sigma_pct((10, 2), "sky130_fd_pr__nfet_01v8", I_SINK)
    large = half_sigma_pct((20, 4), "sky130_fd_pr__nfet_01v8", I_SINK)
    assert large == pytest.approx(small / 2)


# ----------------------------------------------------------------------
# Hand estimate of the output pole against the loop runs
# ----------------------------------------------------------------------

COX     = 8.3e-3                # pF/um2, 4.15 nm of gate oxide
C_PIN   = 2.0 + 2 * 0.128       # pF, WE pin of the open WE and the two 8 um MIMs

# quiescent current of each output device at vcell = 0, tt_27, load 0, in
# nA (show m in copies of the loop run folders of the study)
QUIESCENT = {"b": 11.6, "c": 11.5, "d": 26.5}


def equivalent_pole_khz(candidate: str) -> float:
    """f_u tan(PM) of the WE loop on the open WE at tt_27 and vcell = 0,
    the second pole of a loop of two poles with that margin."""
    text = (ROOT / f"studies/ota2_stage/results/loop_{candidate}.txt").read_text()
    row = re.search(r"(?m)^tt_27 vcell=0 load=1\s+(.*)$", text)
    assert row, candidate
    values = [float(value) for value in row.group(1).split()]
    pm, fu = values[3], values[4]
    return fu * math.tan(math.radians(pm))


def hand_pole_khz(candidate: str) -> float:
    """g_m of both output devices over the WE pin and the gate capacitance
    of output devices and copies, Cox W L."""
    generator = load(ROOT / "studies/ota2_stage/candidates.py")
    sizes = generator.SIZES[candidate]
    gates = 2 * (sizes["op"][0] * sizes["op"][1] + sizes["on"][0] * sizes["on"][1])
    gm = 2 * QUIESCENT[candidate] * 1e-9 / (SLOPE * UT)
    return gm / (2 * math.pi * (C_PIN + COX * gates) * 1e-12) / 1e3


@pytest.mark.parametrize("candidate", ["b", "c", "d"])
def test_output_pole_estimate_within_a_factor_of_two(candidate):
    ratio = hand_pole_khz(candidate) / equivalent_pole_khz(candidate)
    assert 0.5 < ratio < 2, ratio


@pytest.mark.xfail(reason="listed miss: stage a's loop has the poles of its NMOS path (y and gn) "
                          "and a feedforward, and its y-node pole alone reads 2.0 times the equivalent pole",
                   strict=True)
def test_output_pole_estimate_of_stage_a():
    # node y: my at 3.48 nA into the gate of my2, 0.228 pF (show m of the
    # loop deck at tt_27, vcell = 0, load 0)
    hand = 3.48e-9 / (SLOPE * UT) / (2 * math.pi * 0.228e-12) / 1e3
    ratio = hand / equivalent_pole_khz("a")
    assert 0.5 < ratio < 2, ratio


def test_gate_area_lowers_the_estimated_pole():
    assert hand_pole_khz("c") < hand_pole_khz("b") / 2
