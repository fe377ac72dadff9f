# ----------------------------------------------------------------------
# test_profile.py  CPU time table of sign-off run folders
# ----------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).parents[1] / "tools" / "profile.py"

# profile_two_benches, every figure summed from its logs apart from the tool
TWO_BENCHES = """\
=====  ====  =========  ====  ====  ====  ======  =======  =======  =============
bench  runs  netlist s  op s  dc s  ac s  tran s  noise s  total s  largest run s
=====  ====  =========  ====  ====  ====  ======  =======  =======  =============
loop      2          2     3          15                        20           12.4
step      2          1     1                  50                53           31.4
all       4          3     5          15      50                73           31.4
=====  ====  =========  ====  ====  ====  ======  =======  =======  =============
"""

# totals and netlist lines of the captured ngspice log, in seconds
REAL_TOTALS  = (0.000205775, 0.000414616)
REAL_NETLIST = (0.000357055, 0.000159203, 0.000113184)

TOTAL = "'Total analysis time (seconds)' lines"
REFUSED = [
    ("profile_total_missing",    f"run.log: 3 {TOTAL}, 4 expected"),
    ("profile_total_extra",      f"run.log: 5 {TOTAL}, 4 expected"),
    ("profile_real_totanalysis", f"run.log: 1 {TOTAL}, 3 expected"),
    ("profile_decreasing",       "run.log:24: total 3.5 s below 4 s before it"),
    ("profile_garbled",          "run.log:18: garbled line 'Total analysis time (seconds) = 2.5.0'"),
    ("profile_no_netlist",       "run.log: 0 'Subckt and Param expansion time' lines, 1 expected"),
    ("profile_outside",          "run.log: rusage all counts 1.75 s outside the analyses"),
    ("profile_untimed",          "run.sp: 'tf' runs an analysis outside op, dc, ac, tran, noise"),
    ("profile_no_control",       "run.sp: no control section"),
    ("profile_no_log",           "tt_27: run folder without run.log"),
    ("profile_no_run",           "no run folder (one holding run.sp) in"),
]


def profile(*folders: Path, json_file: Path | None = None) -> subprocess.CompletedProcess:
    options = ["--json", str(json_file)] if json_file else []
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders), *options],
                          capture_output=True, text=True)


def numbers(folder: Path, tmp_path: Path) -> dict:
    path = tmp_path / "profile.json"
    result = profile(folder, json_file=path)
    assert result.returncode == 0, result.stderr
    return json.loads(path.read_text())


# ----------------------------------------------------------------------
# Sums and attribution
# ----------------------------------------------------------------------

def test_two_benches_print_the_hand_sums(cases):
    result = profile(cases / "profile_two_benches" / "spec")
    assert result.returncode == 0, result.stderr
    assert result.stdout == TWO_BENCHES
    assert result.stderr == ""


def test_two_benches_sum_exactly(cases, tmp_path):
    spec = cases / "profile_two_benches" / "spec"
    found = numbers(spec, tmp_path)

    # every fixture time is a sum of powers of two, so float sums are exact
    assert found["benches"] == {
        "loop": {"runs": 2, "netlist_s": 1.875, "analysis_s": {"op": 3.25, "ac": 15.25},
                 "total_s": 20.375, "largest_run": str(spec / "loop" / "ss_85"),
                 "largest_run_s": 12.375},
        "step": {"runs": 2, "netlist_s": 0.875, "analysis_s": {"op": 1.375, "tran": 50.375},
                 "total_s": 52.625, "largest_run": str(spec / "step" / "tt_27"),
                 "largest_run_s": 31.375}}
    assert found["all"] == {"runs": 4, "netlist_s": 2.75,
                            "analysis_s": {"op": 4.625, "ac": 15.25, "tran": 50.375},
                            "total_s": 73.0, "largest_run": str(spec / "step" / "tt_27"),
                            "largest_run_s": 31.375}

    # one run in full
    runs = {run["folder"]: run for run in found["runs"]}
    assert len(runs) == 4
    assert runs[str(spec / "loop" / "tt_27")] == {
        "folder": str(spec / "loop" / "tt_27"), "bench": "loop", "netlist_s": 0.5,
        "analyses": [["op", 1.25], ["ac", 2.75], ["ac", 3.5]], "total_s": 8.0}


def test_analyses_out_of_order_keep_their_kind(cases, tmp_path):
    found = numbers(cases / "profile_order" / "spec", tmp_path)
    assert found["runs"][0]["analyses"] == [["ac", 2.5], ["op", 0.25], ["noise", 3.25]]
    assert found["benches"]["noise"]["analysis_s"] == {"op": 0.25, "ac": 2.5, "noise": 3.25}
    assert found["benches"]["noise"]["total_s"] == 6.75


@pytest.mark.parametrize("case, slowest", [("profile_largest_first", "ss_85"),
                                           ("profile_largest_last", "tt_27")])
def test_largest_run_in_either_place(cases, tmp_path, case, slowest):
    spec = cases / case / "spec"
    found = numbers(spec, tmp_path)
    assert found["benches"]["step"]["largest_run"] == str(spec / "step" / slowest)
    assert found["benches"]["step"]["largest_run_s"] == 41.0
    assert found["benches"]["step"]["total_s"] == 62.0

    result = profile(spec)
    assert result.stdout.splitlines()[3].split() == ["step", "2", "1", "1", "60", "62", "41.0"]


def test_real_ngspice_log(cases, tmp_path):
    found = numbers(cases / "profile_real" / "spec", tmp_path)
    op, ac = found["runs"][0]["analyses"]
    assert op == ["op", REAL_TOTALS[0]]
    assert ac == ["ac", pytest.approx(REAL_TOTALS[1] - REAL_TOTALS[0], rel=1e-12)]
    assert found["all"]["netlist_s"] == pytest.approx(sum(REAL_NETLIST), rel=1e-12)
    assert found["all"]["total_s"] == pytest.approx(sum(REAL_NETLIST) + REAL_TOTALS[1], rel=1e-12)

    # times below the last printed digit are never shown as zero
    result = profile(cases / "profile_real" / "spec")
    assert result.stdout.splitlines()[3].split() == ["divider", "1", "<1", "<1", "<1", "<1", "<0.1"]


def test_overlapping_folders_count_each_run_once(cases):
    spec = cases / "profile_two_benches" / "spec"
    result = profile(spec, spec / "loop")
    assert result.returncode == 0, result.stderr
    assert result.stdout == TWO_BENCHES


# ----------------------------------------------------------------------
# Refused trees
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", REFUSED)
def test_refused(cases, tmp_path, case, message):
    path = tmp_path / "profile.json"
    result = profile(cases / case / "spec", json_file=path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("profile: ")
    assert message in result.stderr
    assert not path.exists()


def test_missing_folder_is_refused(tmp_path):
    result = profile(tmp_path / "spec")
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"profile: {tmp_path / 'spec'}: no such folder" in result.stderr
