# ----------------------------------------------------------------------
# test_body_noise.py  res_xhigh_po body noise against hand values
# ----------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from assayfront import sizing

from loader import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "body_noise.py"

body_noise = load(SCRIPT)

BOLTZMANN = 1.380649e-23     # J/K
BANDWIDTH = 999.0            # Hz, 1 Hz to 1 kHz
LOAD      = 1e6              # ohm, rload of body_noise_one.sp
TOLERANCE = 0.03             # relative, a factor of 2 in power is 41 %
PAST      = 1.035            # load scale just past the tolerance


def agrees(value, hand):
    return abs(value / hand - 1) <= TOLERANCE


def hand_body(ohms, celsius):
    """Body noise referred through R / load: sqrt(4 k T R B) / load."""
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms * BANDWIDTH) / LOAD


def hand_load(celsius):
    """Load noise, which enters whole: sqrt(4 k T B / load)."""
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * BANDWIDTH / LOAD)


# ----------------------------------------------------------------------
# One resistor in ngspice
# ----------------------------------------------------------------------

def simulate(cases, folder, celsius, extra=()):
    """Runs body_noise_one.sp at tt; the printed figures and the script's."""
    lines = (cases / "body_noise_one.sp").read_text().splitlines()
    deck = "\n".join([f"* body_noise_one at tt, {celsius} C", *sizing.section_lines("tt"),
                      f".temp {celsius}", *lines[1:], *extra, ".end"]) + "\n"
    output = sizing.run_ngspice(deck, folder)
    printed = {}
    for name in ("ohms_circuit", "in_mos_pa"):
        found = re.search(rf"^{name} = (\S+)$", output, re.M)
        if not found:
            raise RuntimeError(f"ngspice printed no {name}: {output[-2000:]}")
        printed[name] = float(found[1])
    return printed, body_noise.measure(folder / "noise_body.txt")


@pytest.mark.parametrize("celsius", [27, 85])
def test_body_term_matches_hand_value(cases, tmp_path, celsius):
    printed, measured = simulate(cases, tmp_path, celsius)
    hand = hand_body(printed["ohms_circuit"], celsius)
    assert agrees(measured["in_body_one"], hand), (measured["in_body_one"], hand)
    assert measured["in_body"] == pytest.approx(measured["in_body_one"])


def test_noise_analysis_sees_the_load_alone(cases, tmp_path):
    # a body that ngspice counted would add R / load, 74 % of the load's power
    printed, measured = simulate(cases, tmp_path, 27)
    assert agrees(printed["in_mos_pa"] * 1e-12, hand_load(27))
    total = math.hypot(printed["in_mos_pa"] * 1e-12, measured["in_body"])
    assert measured["in_rms"] == pytest.approx(total, rel=1e-4)


def test_load_just_past_tolerance_fails(cases, tmp_path):
    printed, measured = simulate(cases, tmp_path, 27, [f".param load = {LOAD * PAST:g}"])
    hand = hand_body(printed["ohms_circuit"], 27)
    assert not agrees(measured["in_body_one"], hand)
    assert agrees(measured["in_body_one"] * PAST, hand)


# ----------------------------------------------------------------------
# Tables written here
# ----------------------------------------------------------------------

OHMS   = 2e6
KELVIN = 300.0


def table_rows(points=31, low=1.0, high=1e3, impedance=0.5 * OHMS, kelvin=KELVIN):
    rows = ["frequency gain_test kelvin noise_mos gain_x impedance_x ohms_x"]
    for k in range(points):
        f = low * (high / low) ** (k / (points - 1))
        rows.append(f"{f:.10e} 0.5 {kelvin:.6e} 3e-12 0.25 {impedance:.6e} {OHMS:.6e}")
    return rows


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_flat_table_integrates_exactly(tmp_path):
    measured = body_noise.measure(write(tmp_path / "t.txt", table_rows()))
    hand = math.sqrt(4 * BOLTZMANN * KELVIN / OHMS * 0.25 * BANDWIDTH)
    assert measured["in_body_x"] == pytest.approx(hand, rel=1e-9)
    assert measured["in_rms"] == pytest.approx(math.hypot(hand, 3e-12), rel=1e-9)


def test_power_law_integrates_exactly():
    frequency = [10 ** (k / 10) for k in range(31)]
    assert body_noise.integrate(frequency, [1 / f for f in frequency]) \
        == pytest.approx(math.log(1e3), rel=1e-9)
    assert body_noise.integrate(frequency, [f * f for f in frequency]) \
        == pytest.approx((1e9 - 1) / 3, rel=1e-9)


# ----------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------

def refused(path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "_pa =" not in run.stdout
    return run.stderr


def test_missing_file_fails(tmp_path):
    assert "no data file" in refused(tmp_path / "absent.txt")


def test_garbled_file_fails(cases):
    assert "unreadable number" in refused(cases / "body_noise_garbled.txt")


def test_empty_file_fails(tmp_path):
    assert "fewer than two data rows" in refused(write(tmp_path / "t.txt", []))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "band"),
    (lambda rows: table_rows(high=100.0), "band"),
    (lambda rows: table_rows(points=21), "points in the band"),
    (lambda rows: table_rows(impedance=1.2 * OHMS), "injection net floats"),
    (lambda rows: table_rows(kelvin=0.0), "temperature"),
    (lambda rows: rows[:5] + [rows[5].replace("3.000000e+02", "3.100000e+02")] + rows[6:],
     "not constant"),
    (lambda rows: [rows[0] + " extra"] + [row + " 1" for row in rows[1:]], "no body"),
    (lambda rows: [" ".join(row.split()[:-1]) for row in rows], "missing columns"),
    (lambda rows: [rows[0]] + [rows[2], rows[1]] + rows[3:], "does not rise"),
    (lambda rows: rows[:3] + [rows[3].replace(" 0.25 ", " nan ")] + rows[4:], "not finite"),
    (lambda rows: rows[:3] + [rows[3] + " 1"] + rows[4:], "fields"),
    (lambda rows: [rows[0].replace("frequency", "time")] + rows[1:], "header"),
])
def test_bad_table_fails(tmp_path, change, message):
    assert message in refused(write(tmp_path / "t.txt", change(table_rows())))
