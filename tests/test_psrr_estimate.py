# ----------------------------------------------------------------------
# test_psrr_estimate.py  Supply to I_ctrl, hand estimate against the bench
# ----------------------------------------------------------------------
# At 1 kHz WE moves by only 4 to 7 % of the 1 V of AC on vdd (probes of
# stage c and attempt i at tt_27 and vcell 0), so OTA2's output devices must also
# drive every capacitance from WE to a node that follows vdd, and the copy
# repeats that current into ictrl. Two such paths carried 46 of 49 nA/V in
# a probe of stage c: the compensation units from WE to a2, the source of the
# PMOS summing cascode, which sits a fixed V_SD below vdda; and the
# gate-to-well capacitance of OTA2's PMOS input device on WE (its well is
# on vdda), Cox W L (n - 1) / n in weak inversion. The units to b2 end on
# a node referred to vss and are left out.
#
#   I_ictrl = 2 pi f (N_a2 C_unit + Cox W L (n - 1) / n) x 1 V
#
# The bench's figure is compared at tt_27 and vcell = 0. A lost sign
# between the two paths would give 0.3 times the figure, a factor of 2
# either way would fall outside the 30 % allowed here.

import math
import re
from pathlib import Path

import pytest

from assayfront.ota import OtaWe
from bench_deck import ROOT, run_bench

FREQ     = 1e3                  # Hz, the bench's frequency
COX      = 8.3e-15              # F/um2, 4.15 nm of gate oxide
SLOPE    = 1.3                  # weak-inversion slope factor n
MIM_CA   = 2e-15                # F/um2, sw_cap_mim_ca of the kit
MIM_DW   = 0.15                 # um, sw_cap_mim_dw of the kit
ALLOWED  = 0.3                  # relative


def hand_ictrl_na_per_v(ota: OtaWe) -> float:
    unit = MIM_CA * (ota.comp_side + MIM_DW) ** 2
    pair = ota.stage.pair_p
    well = COX * pair.w * pair.l * pair.ns * (SLOPE - 1) / SLOPE
    return 1e9 * 2 * math.pi * FREQ * (ota.comp_p_units * unit + well)


def within(hand: float, simulated: float) -> bool:
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated <= 0:
        raise ValueError(f"no comparison of {hand} with {simulated}")
    return abs(hand / simulated - 1) <= ALLOWED


def bench_figures(folder: Path) -> dict[str, float]:
    """benches/psrr.sp at tt and 27 C, vcell = 0, on the committed views."""
    body = (ROOT / "benches/psrr.sp").read_text().split("\n", 1)[1]
    run = run_bench(folder, "psrr bench on the committed views", body)
    assert run.returncode == 0, run.stdout[-2000:]
    found = {m.group(1): float(m.group(2))
             for m in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    for name in ("vcell_db", "ictrl_na_per_v"):
        assert name in found, name
    return found


def test_supply_to_ictrl_against_the_hand_estimate(tmp_path):
    simulated = bench_figures(tmp_path)["ictrl_na_per_v"]
    hand = hand_ictrl_na_per_v(OtaWe())
    assert within(hand, simulated), (hand, simulated)


def test_estimate_counts_both_paths_with_one_sign():
    ota = OtaWe()
    unit = MIM_CA * (ota.comp_side + MIM_DW) ** 2
    both = hand_ictrl_na_per_v(ota)
    units_only = 1e9 * 2 * math.pi * FREQ * ota.comp_p_units * unit
    assert units_only < both < 2 * units_only
    # one unit more at a2 adds one unit's current
    more = hand_ictrl_na_per_v(OtaWe(comp_p_units=ota.comp_p_units + 1))
    assert more - both == pytest.approx(1e9 * 2 * math.pi * FREQ * unit)


@pytest.mark.parametrize("scale, inside", [(1 + ALLOWED - 1e-9, True), (1 + ALLOWED + 1e-9, False),
                                           (1 - ALLOWED + 1e-9, True), (1 - ALLOWED - 1e-9, False),
                                           (2.0, False), (0.5, False), (0.3, False)])
def test_comparison_just_inside_and_past_its_allowance(scale, inside):
    assert within(scale * 40.0, 40.0) is inside


@pytest.mark.parametrize("hand, simulated", [(float("nan"), 40.0), (40.0, float("inf")),
                                             (40.0, 0.0), (40.0, -40.0)])
def test_comparison_refuses_a_garbled_figure(hand, simulated):
    with pytest.raises(ValueError):
        within(hand, simulated)
