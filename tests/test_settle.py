# ----------------------------------------------------------------------
# test_settle.py  Settling-time measurement of the wake-up benches
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from loader import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"

settle = load(SCRIPT)

EDGE  = 20e-6
FINAL = 750e-9
STEP  = 0.1e-6
STOP  = EDGE + 1.05e-3


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def pd_level(t):
    if t < 5e-6:
        return 0.0
    if t < EDGE - 50e-9:
        return 1.2
    return max(0.0, 0.6 - (t - EDGE) / 100e-9 * 1.2)


def write_wave(path, current, stop=STOP, pd=pd_level, header="time v(pd) eiref"):
    rows = [header]
    count = int(round(stop / STEP))
    for k in range(count + 1):
        t = k * STEP
        rows.append(f"{t:.9e} {pd(t):.6e} {current(t):.9e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def exponential(step, tau):
    return lambda t: FINAL + (step * math.exp(-(t - EDGE) / tau) if t >= EDGE else step)


def pulse(at, height, width=0.3e-6):
    return lambda t: FINAL + (height if at <= t < at + width else 0.0)


FIGURE = [settle.Figure.parse("t_us=eiref:abs:1e-9")]


def measure(path):
    return settle.measure(path, FIGURE)["t_us"]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_exponential_matches_hand_value(tmp_path):
    tau = 2e-6
    wave = write_wave(tmp_path / "w.txt", exponential(20e-9, tau))
    assert measure(wave) == pytest.approx(tau * math.log(20) * 1e6, rel=0.01)


def test_excursion_just_inside_band_is_settled(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE + 30e-6, 0.99e-9))
    assert measure(wave) == 0.0


def test_excursion_just_outside_band_counts(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE + 30e-6, 1.01e-9))
    assert measure(wave) == pytest.approx(30.3, abs=0.11)


def test_negative_excursion_counts(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE + 12e-6, -1.5e-9))
    assert measure(wave) == pytest.approx(12.3, abs=0.11)


@pytest.mark.parametrize("first, second", [(5e-9, 1.2e-9), (1.2e-9, 5e-9)])
def test_last_excursion_wins_in_both_orders(tmp_path, first, second):
    early, late = pulse(EDGE + 5e-6, first), pulse(EDGE + 40e-6, second)
    wave = write_wave(tmp_path / "w.txt",
                      lambda t: early(t) + late(t) - FINAL)
    assert measure(wave) == pytest.approx(40.3, abs=0.11)


def test_excursion_before_edge_is_ignored(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE - 10e-6, 50e-9))
    assert measure(wave) == 0.0


def test_relative_band(tmp_path):
    tau = 1e-6
    wave = write_wave(tmp_path / "w.txt", exponential(7.5e-9, tau))
    figure = settle.Figure.parse("t_us=eiref:rel:1e-3")
    result = settle.measure(wave, [figure])["t_us"]
    assert result == pytest.approx(tau * math.log(7.5 / 0.75) * 1e6, rel=0.02)


def test_outside_at_end_of_record_reports_end(tmp_path):
    late = lambda t: FINAL + (5e-9 if t > STOP - 2e-6 else 0.0)
    wave = write_wave(tmp_path / "w.txt", late)
    assert measure(wave) == pytest.approx((STOP - EDGE) * 1e6, abs=0.11)


def test_last_wake_edge_is_used(tmp_path):
    def pd(t):
        return 1.2 if (t < 2e-6 or 8e-6 <= t < EDGE) else 0.0
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE + 3e-6, 2e-9), pd=pd)
    assert measure(wave) == pytest.approx(3.3, abs=0.11)


# ----------------------------------------------------------------------
# Unreadable or unfit input
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="no waveform"):
        measure(tmp_path / "absent.txt")


def test_garbled_number_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0))
    lines = wave.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(settle.SettleError, match="unreadable"):
        measure(wave)


def test_short_row_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0))
    lines = wave.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2])
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(settle.SettleError, match="fields"):
        measure(wave)


def test_nan_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", lambda t: float("nan") if t > EDGE else FINAL)
    with pytest.raises(settle.SettleError, match="not finite"):
        measure(wave)


def test_record_too_short_for_final_value_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0), stop=EDGE + 0.9e-3)
    with pytest.raises(settle.SettleError, match="record ends"):
        measure(wave)


def test_no_wake_edge_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0), pd=lambda t: 0.0)
    with pytest.raises(settle.SettleError, match="no edge"):
        measure(wave)


def test_asleep_at_end_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0),
                      pd=lambda t: 1.2 if t > STOP - 5e-6 or 3e-6 < t < EDGE else 0.0)
    with pytest.raises(settle.SettleError, match="high at the end"):
        measure(wave)


def test_missing_column_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0), header="time v(pd) other")
    with pytest.raises(settle.SettleError, match="no column eiref"):
        measure(wave)


def test_header_without_time_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", pulse(EDGE, 0.0), header="t v(pd) eiref")
    with pytest.raises(settle.SettleError, match="header"):
        measure(wave)


@pytest.mark.parametrize("text", ["t_us", "t_us=eiref:abs", "t_us=eiref:pct:1e-9",
                                  "t_us=eiref:abs:-1e-9", "t_us=eiref:abs:nan"])
def test_garbled_figure_fails(text):
    with pytest.raises(settle.SettleError):
        settle.Figure.parse(text)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(*args, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=cwd,
                          capture_output=True, text=True)


def test_command_prints_figure(tmp_path):
    write_wave(tmp_path / "w.txt", exponential(20e-9, 2e-6))
    result = run("w.txt", "t_eiref_us=eiref:abs:1e-9", cwd=tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "t_eiref_us"
    assert float(value) == pytest.approx(2 * math.log(20), rel=0.01)


def test_command_fails_on_garbled_log(tmp_path):
    (tmp_path / "w.txt").write_text("time v(pd) eiref\n0 0 7.5e-7\nrubbish here\n")
    result = run("w.txt", "t_eiref_us=eiref:abs:1e-9", cwd=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "settle:" in result.stderr
