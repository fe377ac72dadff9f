#!/usr/bin/env python3
# ----------------------------------------------------------------------
# body_noise.py  Input-referred thermal noise of res_xhigh_po bodies
# ----------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

BOLTZMANN   = 1.380649e-23   # J/K
BAND        = (1.0, 1e3)     # Hz
BAND_SLACK  = 1e-6           # relative, band ends as ngspice writes them
PER_DECADE  = 10             # least points a decade
SHARED      = ("frequency", "gain_test", "kelvin", "noise_mos")
PER_BODY    = ("gain", "impedance", "ohms")
CONSTANT    = ("kelvin", "noise_mos")

# a body's nets see the body in parallel with the rest of the circuit; more
# than its own resistance across them means an injection net floats
IMPEDANCE_SLACK = 1.1


class BodyNoiseError(ValueError):
    """The data file cannot be read or does not allow a measurement."""


# ----------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------

def read_table(path: Path) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BodyNoiseError(f"{path}: no data file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if len(lines) < 3:
        raise BodyNoiseError(f"{path}: fewer than two data rows")
    names = lines[0]
    if names[0] != "frequency" or len(set(names)) != len(names):
        raise BodyNoiseError(f"{path}: header '{' '.join(names)}' does not start with frequency")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BodyNoiseError(f"{path}:{number}: {len(row)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BodyNoiseError(f"{path}:{number}: unreadable number")
        if not all(math.isfinite(value) for value in values):
            raise BodyNoiseError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def bodies(columns: dict[str, list[float]]) -> list[str]:
    """Names of the bodies, each with a gain, impedance and ohms column."""
    for name in SHARED:
        if name not in columns:
            raise BodyNoiseError(f"no column {name}")
    found = [name[len("gain_"):] for name in columns
             if name.startswith("gain_") and name != "gain_test"]
    if not found:
        raise BodyNoiseError("no body columns")
    expected = set(SHARED) | {f"{part}_{body}" for body in found for part in PER_BODY}
    if stray := sorted(set(columns) - expected):
        raise BodyNoiseError(f"columns of no body: {' '.join(stray)}")
    if missing := sorted(expected - set(columns)):
        raise BodyNoiseError(f"missing columns: {' '.join(missing)}")
    return found


def constant(columns: dict[str, list[float]], name: str) -> float:
    values = columns[name]
    if any(value != values[0] for value in values):
        raise BodyNoiseError(f"column {name} is not constant")
    return values[0]


# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

def integrate(frequency: list[float], density: list[float]) -> float:
    """Integral over frequency, each interval taken as a power law as ngspice does."""
    total = 0.0
    for k in range(1, len(frequency)):
        f1, f2 = frequency[k - 1], frequency[k]
        y1, y2 = density[k - 1], density[k]
        if y1 <= 0 or y2 <= 0:
            total += (y1 + y2) / 2 * (f2 - f1)
            continue
        ratio = math.log(f2 / f1)
        power = math.log(y2 / y1) / ratio
        if abs(power + 1) < 1e-9:
            total += y1 * f1 * ratio
        else:
            total += y1 * f1 / (power + 1) * ((f2 / f1) ** (power + 1) - 1)
    return total


def check_band(frequency: list[float]) -> None:
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BodyNoiseError("frequency does not rise")
    low, high = BAND
    if abs(frequency[0] / low - 1) > BAND_SLACK or abs(frequency[-1] / high - 1) > BAND_SLACK:
        raise BodyNoiseError(f"band {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                             f"{low:g} Hz to {high:g} Hz expected")
    least = math.ceil(PER_DECADE * math.log10(high / low) - BAND_SLACK) + 1
    if len(frequency) < least:
        raise BodyNoiseError(f"{len(frequency)} points in the band, {least} or more expected")


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def measure(path: Path) -> dict[str, float]:
    """Body terms, their root sum of squares and the total with .noise, in A rms."""
    columns = read_table(path)
    names = bodies(columns)
    frequency = columns["frequency"]
    check_band(frequency)

    kelvin = constant(columns, "kelvin")
    noise_mos = constant(columns, "noise_mos")
    if not kelvin > 0:
        raise BodyNoiseError(f"temperature {kelvin} K")
    if noise_mos < 0:
        raise BodyNoiseError(f"transistor noise {noise_mos} A is negative")
    gain_test = columns["gain_test"]
    if not all(gain > 0 for gain in gain_test):
        raise BodyNoiseError("the test current does not reach the output")

    results = {}
    for body in names:
        ohms = constant(columns, f"ohms_{body}")
        if not ohms > 0:
            raise BodyNoiseError(f"body {body}: resistance {ohms} ohm")
        widest = max(columns[f"impedance_{body}"])
        if widest > IMPEDANCE_SLACK * ohms:
            raise BodyNoiseError(f"body {body}: {widest:.4g} ohm across its nets against "
                                 f"{ohms:.4g} ohm, so an injection net floats")
        density = [4 * BOLTZMANN * kelvin / ohms * (gain / test) ** 2
                   for gain, test in zip(columns[f"gain_{body}"], gain_test)]
        results[body] = math.sqrt(integrate(frequency, density))

    body_total = math.sqrt(sum(value ** 2 for value in results.values()))
    return {**{f"in_body_{body}": value for body, value in results.items()},
            "in_body": body_total,
            "in_rms": math.sqrt(body_total ** 2 + noise_mos ** 2)}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: body_noise.py DATA", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        results = measure(path)
    except BodyNoiseError as error:
        print(f"body_noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name}_pa = {value * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
