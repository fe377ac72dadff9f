# ----------------------------------------------------------------------
# test_offset_hold.py  Held offsets of OTA2 against operating points
# ----------------------------------------------------------------------
# A source of 1 mV in series with the vref pin shifts OTA2's offset by
# exactly that much, so both benches must read about +1 mV; a lost sign
# or scale would read -1 mV, 0 or 2 mV.

import re
from pathlib import Path

import pytest

from bench_deck import ROOT, run_bench

SHIFT     = 1.0             # mV, planted in series with the vref pin
TOLERANCE = 0.01            # mV, between two forms of an offset (doc/ci_time.rst 3)
OWN       = 0.2             # mV, OTA2's own offset at tt_27, without mismatch


def run(folder: Path, bench: str, params: str = "", control: tuple[str, str] = ("", "")):
    """BENCH at tt and 27 C on the committed views, with SHIFT in series
    with the vref pin of the cell."""
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    wired = "xdut vdd vss vin vref re"
    assert wired in body
    body = body.replace(wired, "xdut vdd vss vin vpin re")
    body = body.replace(".control", f"vshift vpin vref dc {SHIFT}m\n{params}\n.control", 1)
    if control[0]:
        assert control[0] in body
        body = body.replace(control[0], control[1])
    return run_bench(folder, f"{bench} bench with a shifted vref pin", body)


def figures(output: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


# ----------------------------------------------------------------------
# Short form against the offset bench
# ----------------------------------------------------------------------

def test_held_offsets_equal_the_operating_points(tmp_path):
    held = run(tmp_path / "hold", "offset_hold")
    assert held.returncode == 0, held.stdout[-2000:]
    found = figures(held.stdout)
    for vcell, name in (("0", "vos_we_vcell0_mv"), ("0.35", "vos_we_vcell035_mv")):
        point = run(tmp_path / f"op_{vcell}", "offset", f".param vcell = {vcell}")
        assert point.returncode == 0, point.stdout[-2000:]
        operating = figures(point.stdout)["vos_we_mv"]
        assert abs(found[name] - SHIFT) <= OWN, (name, found[name])
        assert abs(found[name] - operating) <= TOLERANCE, (name, found[name], operating)


# ----------------------------------------------------------------------
# A window past the end of the run
# ----------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="ngspice's meas averages up to the end of the run when "
                   "the window reaches past it, and the bench does not check its windows "
                   "against the run")
def test_window_past_the_run_gives_no_figure(tmp_path):
    past = run(tmp_path / "past", "offset_hold",
               control=("from=$&start_b to=$&end_b", "from=$&start_b to=1"))
    found = figures(past.stdout)
    assert "vos_we_vcell035_mv" not in found
    assert re.search(r"(?i)error", past.stdout + past.stderr)
