# ----------------------------------------------------------------------
# test_cputime.py  CPU timer reports, passes exit codes and refuses
# ----------------------------------------------------------------------

import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from loader import load

TOOL = Path(__file__).parents[1] / "tools" / "cputime.py"

cputime = load(TOOL)

BURN_S = 0.3
LOOSE  = 3.0

REPORT = re.compile(r"^cputime: (?P<label>.+): (?P<cpu>\d+\.\d\d) s CPU, (?P<wall>\d+\.\d\d) s wall, "
                    r"(?P<cores>\d+) cores, target (?P<target>\S+) s CPU, (?P<verdict>within|over)$",
                    re.M)

# burns CPU in the child and prints its own process time
BURN = ("import time\n"
        f"while time.process_time() < {BURN_S}:\n"
        "    pass\n"
        "print(time.process_time())\n")

# the same burn one level down, in a grandchild that is waited for
NESTED = ("import subprocess, sys\n"
          f"subprocess.run([sys.executable, '-c', {BURN!r}], check=True)\n")


def timed(*argv):
    return subprocess.run([sys.executable, str(TOOL), *argv],
                          capture_output=True, text=True, timeout=60)


def report(result):
    found = REPORT.search(result.stdout)
    assert found, result.stdout + result.stderr
    return found


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def test_child_cpu_is_reported():
    result = timed("--label", "burn", "--target", "100", "--", sys.executable, "-c", BURN)
    assert result.returncode == 0, result.stderr
    own = float(result.stdout.splitlines()[0])
    line = report(result)
    assert line["label"] == "burn"
    assert int(line["cores"]) >= 1
    assert own <= float(line["cpu"]) + 0.01 <= LOOSE * own + 0.01
    assert line["verdict"] == "within"


def test_grandchild_cpu_is_counted():
    result = timed("--target", "100", "--", sys.executable, "-c", NESTED)
    assert result.returncode == 0, result.stderr
    own = float(result.stdout.splitlines()[0])
    assert own <= float(report(result)["cpu"]) + 0.01 <= LOOSE * own + 0.01


def test_label_defaults_to_the_command():
    result = timed("--target", "100", "--", sys.executable, "-c", "pass")
    assert report(result)["label"].endswith("-c pass")


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def test_target_below_the_burn_is_over():
    result = timed("--target", f"{BURN_S * 0.9:g}", "--", sys.executable, "-c", BURN)
    assert result.returncode == 0
    assert report(result)["verdict"] == "over"


@pytest.mark.parametrize("target, verdict", [("1.501", "within"), ("1.5", "within"),
                                             ("1.499", "over")])
def test_verdict_flips_at_the_measured_cpu(monkeypatch, capsys, target, verdict):
    readings = iter([10.0, 11.5])
    monkeypatch.setattr(cputime, "children_cpu", lambda: next(readings))
    code = cputime.main(["--label", "fixed", "--target", target, "--", sys.executable, "-c", "pass"])
    assert code == 0
    line = REPORT.search(capsys.readouterr().out)
    assert line["cpu"] == "1.50"
    assert line["verdict"] == verdict


# ----------------------------------------------------------------------
# Exit codes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 3])
def test_exit_code_is_passed_through(code):
    result = timed("--target", "100", "--", sys.executable, "-c", f"raise SystemExit({code})")
    assert result.returncode == code
    report(result)


def test_signal_is_reported_as_the_shell_does():
    kill = "import os, signal; os.kill(os.getpid(), signal.SIGTERM)"
    result = timed("--target", "100", "--", sys.executable, "-c", kill)
    assert result.returncode == 128 + signal.SIGTERM
    report(result)


def test_verdict_over_keeps_exit_code_zero():
    result = timed("--target", "0.001", "--", sys.executable, "-c", "pass")
    assert result.returncode == 0
    assert report(result)["verdict"] == "over"


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

@pytest.mark.parametrize("argv", [
    ["--target", "100"],
    ["--target", "100", "--"],
    ["--", "true"],
    ["--target", "abc", "--", "true"],
    ["--target", "0", "--", "true"],
    ["--target", "-5", "--", "true"],
    ["--target", "nan", "--", "true"],
    ["--target", "inf", "--", "true"],
])
def test_bad_call_fails(argv):
    result = timed(*argv)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not REPORT.search(result.stdout)


def test_missing_command_fails(tmp_path):
    result = timed("--target", "100", "--", str(tmp_path / "no_such_command"))
    assert result.returncode == 127
    assert "cannot start" in result.stderr
    assert not REPORT.search(result.stdout)
