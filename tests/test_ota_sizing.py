# ----------------------------------------------------------------------
# test_ota_sizing.py  OTA hand sizing against hand and simulation
# ----------------------------------------------------------------------

import cmath
import math
import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from assayfront import gmid, ota_sizing
from assayfront.dev import Mosfet, nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
from assayfront.gmid import GmidError
from assayfront.ota import Circuit, Mim, OtaRe, OtaWe
from assayfront.ota_sizing import (FACTOR, STEER_ABOVE, Bias, Comparison, Line, Loop,
                                   OtaSizingError, Side, Term, Translinear, agrees,
                                   read_loop, settled, worst)
from assayfront.sizing import Corner, SizingError
from assayfront.tech import pdk_root

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).parent / "cases"
TT27    = Corner("tt", 27)
SSM40   = Corner("ss", -40)
EDGE    = 1e-9                  # relative step past a limit
FLICKER = ROOT / "studies" / "ota" / "flicker.sh"


@pytest.fixture(scope="module")
def hand():
    return ota_sizing.estimate(TT27, netlist=ROOT / "schematics" / "bias_rc.spice")


@pytest.fixture(scope="module")
def simulation():
    return ota_sizing.simulate(TT27, netlist=ROOT / "schematics" / "bias_rc.spice")


@pytest.fixture(scope="module")
def compared(hand, simulation):
    return {c.name: c for c in ota_sizing.comparisons(hand, simulation)}


def tables_copy(folder: Path) -> Path:
    shutil.copytree(Path(str(gmid.folder())), folder)
    return folder


# ----------------------------------------------------------------------
# Tolerances and picks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hand_high", [True, False])
def test_agreement_just_inside_and_just_past_the_factor(hand_high):
    for scale, expected in ((FACTOR * (1 - EDGE), True), (FACTOR * (1 + EDGE), False),
                            (2.0, False)):
        hand, simulated = (scale, 1.0) if hand_high else (1.0, scale)
        assert agrees(hand, simulated) is expected
        assert Comparison("x", hand, simulated, "").passes is expected


@pytest.mark.parametrize("hand, simulated", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0),
                                             (1.0, math.inf), (True, 1.0)])
def test_agreement_refuses_what_it_cannot_compare(hand, simulated):
    with pytest.raises(OtaSizingError):
        agrees(hand, simulated)


def test_factor_below_one_is_refused():
    with pytest.raises(OtaSizingError):
        agrees(1.0, 1.0, 0.9)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_picks_the_largest_in_either_order(values):
    assert worst(values) == ("b", 2.0)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": "1"}])
def test_worst_refuses_empty_or_garbled_values(values):
    with pytest.raises(OtaSizingError):
        worst(values)


def side(bias, name, sigma):
    return Side(name, bias, (Term("input pair", bias.device, sigma, 1.0),))


@pytest.mark.parametrize("order", ["rest larger", "top larger"])
def test_worse_input_pair_in_either_order(hand, order):
    stage = hand.re.stage
    small, large = 0.1e-3, 0.2e-3
    rest, top = (large, small) if order == "rest larger" else (small, large)
    picked = replace(stage, rest=side(stage.rest.input, "rest", rest),
                     top=side(stage.top.input, "top", top)).worst_side
    assert picked.offset == pytest.approx(large)


@pytest.mark.parametrize("order", ["rest larger", "top larger"])
def test_gbw_is_the_larger_of_the_two_pairs_in_either_order(hand, order):
    stage = hand.re.stage
    low, high = replace(stage.rest.input, current=10e-9), replace(stage.rest.input,
                                                                 current=40e-9)
    rest, top = (high, low) if order == "rest larger" else (low, high)
    swapped = replace(stage, rest=replace(stage.rest, input=rest),
                      top=replace(stage.top, input=top))
    gbw = replace(hand.re, stage=swapped).gbw
    assert gbw == pytest.approx(high.gm / (2 * math.pi * stage.cc), rel=1e-12)


@pytest.mark.parametrize("order", [(-0.7, 0.0, 0.8), (0.8, 0.0, -0.7)])
def test_supply_total_is_the_worst_window_point_in_either_order(hand, monkeypatch, order):
    monkeypatch.setattr(ota_sizing, "VCELL", order)
    expected = max(sum(hand.supply(v).values()) for v in order)
    point, total = hand.supply_total()
    assert total == pytest.approx(expected, rel=1e-12)
    assert sum(hand.supply(point).values()) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [(-0.7, 0.0, 0.8), (0.8, 0.0, -0.7)])
def test_copies_are_taken_at_the_window_ends_in_either_order(hand, monkeypatch, order):
    monkeypatch.setattr(ota_sizing, "VCELL", order)
    found = ota_sizing.transfer(OtaWe(), hand.we, hand.line, TT27)
    assert found.copy == pytest.approx(hand.transfer.copy, rel=1e-12)
    assert hand.we.point(0.8)[0] > 640e-9 > hand.we.point(-0.7)[0]


@pytest.mark.parametrize("copy_p, copy_n, side", [(1.01, 1.0, "PMOS"), (1.0, 1.01, "NMOS")])
def test_copy_gain_error_is_the_worse_end_in_either_order(hand, copy_p, copy_n, side):
    ab = replace(hand.we, copy_p=copy_p, copy_n=copy_n)
    found = ota_sizing.transfer(OtaWe(), ab, hand.line, TT27)
    end = ab.point(0.8)[0] if side == "PMOS" else ab.point(-0.7)[1]
    assert found.gain_error == pytest.approx(0.01 * end, rel=1e-9)


@pytest.mark.parametrize("line, mark", [
    (Line("a", 1.0, 1.0 * (1 + EDGE)), "over"),
    (Line("a", 1.0, 1.0), ""),
    (Line("a", 1.0, 1.0 * (1 - EDGE), "min"), "below"),
    (Line("a", 1.0, 1.0, "min"), ""),
    (Line("a", 1.0, None), "none"),
    (Line("a", None, 5.0), "")])
def test_budget_marks(line, mark):
    assert line.mark == mark


def test_unknown_limit_is_refused():
    with pytest.raises(OtaSizingError):
        _ = Line("a", 1.0, 2.0, "most").mark


def loop_text(values):
    return "\n".join(f"{f:.10e} {t.real:.10e} {t.imag:.10e}" for f, t in values)


def single_pole(gain=1000.0, pole=10.0, points=20):
    frequencies = [10 ** (k / points) for k in range(0, 6 * points + 1)]
    return [(f, -gain / (1 + 1j * f / pole)) for f in frequencies]


def test_loop_reading_by_hand():
    # -A/(1 + jf/p) falls through 1 at p sqrt(A2 - 1), phase 180 - atan(f/p)
    loop = read_loop(loop_text(single_pole()))
    ugf = 10.0 * math.sqrt(1000.0 ** 2 - 1)
    assert loop.ugf == pytest.approx(ugf, rel=2e-3)
    assert loop.phase_margin == pytest.approx(180 - math.degrees(math.atan(ugf / 10)),
                                              abs=0.05)
    assert loop.dc_gain == pytest.approx(abs(single_pole()[0][1]), rel=1e-9)
    assert settled(loop)


def test_loop_resonance_above_the_ugf_is_seen():
    values = [(f, t * (1 + 99 * cmath.exp(-((math.log10(f) - 5.5) / 0.05) ** 2)))
              for f, t in single_pole()]
    loop = read_loop(loop_text(values))
    assert loop.peak > 1
    assert not settled(loop)


@pytest.mark.parametrize("lead", [-1.0, 1.0])
def test_loop_phase_on_either_side_of_180_at_the_first_frequency(lead):
    # a lead of 1 degree puts T just past 180 degrees, where atan2 gives -179
    turn = cmath.exp(1j * math.radians(lead))
    loop = read_loop(loop_text([(f, t * turn) for f, t in single_pole()]))
    ugf = 10.0 * math.sqrt(1000.0 ** 2 - 1)
    assert loop.phase_margin == pytest.approx(
        180 - math.degrees(math.atan(ugf / 10)) + lead, abs=0.05)


@pytest.mark.parametrize("peak, expected", [(1 - EDGE, True), (1.0, False)])
def test_settled_just_below_and_at_one(peak, expected):
    assert settled(Loop(1e4, 60.0, 1e5, peak)) is expected


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("1 -2 0\n", "fewer than two"),
    ("1 -2 0\n2 -1\n", "not 3 finite"),
    ("1 -2 0\n2 x 0\n", "not a number"),
    ("2 -2 0\n1 -1 0\n", "does not rise"),
    ("1 -0.5 0\n2 -0.2 0\n", "below 1 at the first"),
    ("1 -5 0\n2 -4 0\n", "does not fall through 1")])
def test_garbled_loop_data_fails(text, message):
    with pytest.raises(OtaSizingError, match=message):
        read_loop(text)


def test_garbled_loop_file_fails():
    with pytest.raises(OtaSizingError, match="not a number"):
        read_loop((CASES / "loop_garbled.txt").read_text(), columns=6)


def test_loop_file_with_two_frequencies_fails():
    with pytest.raises(OtaSizingError, match="two frequencies differ"):
        read_loop("1 -2 0 1 -5 0\n2 -1 0 3 -5 0\n", columns=6)


# ----------------------------------------------------------------------
# Hand formulas
# ----------------------------------------------------------------------

def test_bias_line_of_the_schematic_by_hand():
    # the diode is two chains of four W 20 L 20 gates, W/L 0.5, and each ibn
    # output a W 2 L 12 device behind a switch
    line = ota_sizing.bias_line(ROOT / "schematics" / "bias_rc.spice")
    assert line.unit == pytest.approx(750e-9 / 0.5, rel=1e-12)
    assert line.eiref == pytest.approx(750e-9, rel=1e-12)
    assert line.ibn == pytest.approx({"ibn_re": 1.5e-6 * 2 / 12,
                                      "ibn_we": 1.5e-6 * 2 / 12}, rel=1e-12)
    assert line.diode.area == pytest.approx(3200, rel=1e-12)


NA = 1e-9
NA2 = 1e-18


def law(hand, k_p, k_n):
    """OTA2's class-AB law with loop products of k_p and k_n (A2)."""
    return replace(hand.we, loop_p=Translinear(math.sqrt(k_p), 1, 1, 1, 1),
                   loop_n=Translinear(math.sqrt(k_n), 1, 1, 1, 1))


def test_translinear_product_by_hand():
    # 10 nA through diodes of W/L 2 and 5, devices of W/L 100 and 10
    loop = Translinear(10 * NA, 2, 5, 100, 10)
    assert loop.product == pytest.approx(100 * NA2 * 1000 / 10, rel=1e-12)


@pytest.mark.parametrize("field", ["bias", "outer", "inner", "output", "floating"])
@pytest.mark.parametrize("value", [0.0, -EDGE, math.nan, math.inf, True, "1"])
def test_translinear_loop_refuses_what_is_not_above_zero(field, value):
    values = {"bias": 10 * NA, "outer": 1, "inner": 1, "output": 1, "floating": 1}
    with pytest.raises(OtaSizingError):
        Translinear(**(values | {field: value}))


def test_translinear_loop_takes_a_value_just_above_zero():
    assert Translinear(10 * NA, EDGE, 1, 1, 1).product > 0


def test_class_ab_by_hand(hand):
    # products of 300 and 100 nA2 sharing 20 nA: the floating pair splits
    # 15:5, both outputs carry 400 / 20 = 20 nA
    ab = law(hand, 300 * NA2, 100 * NA2)
    assert ab.split(0.0, 20 * NA) == pytest.approx((15 * NA, 5 * NA), rel=1e-12)
    assert ab.outputs(0.0, 20 * NA) == pytest.approx((20 * NA, 20 * NA), rel=1e-12)
    assert ab.floors(20 * NA) == pytest.approx((15 * NA, 5 * NA), rel=1e-12)

    # 100 and 100 nA2, 30 nA out: 3x2 - 80x + 200 = 0 in nA
    ab = law(hand, 100 * NA2, 100 * NA2)
    float_p = (80 - math.sqrt(80 ** 2 - 4 * 3 * 200)) / 6 * NA
    p, n = ab.outputs(30 * NA, 20 * NA)
    assert p == pytest.approx(100 * NA2 / float_p, rel=1e-9)
    assert n == pytest.approx(100 * NA2 / (20 * NA - float_p), rel=1e-9)


@pytest.mark.parametrize("k_p, k_n", [(300 * NA2, 100 * NA2), (100 * NA2, 300 * NA2)])
@pytest.mark.parametrize("current", [-640 * NA, -30 * NA, 0.0, 30 * NA, 640 * NA])
def test_class_ab_law_holds_in_either_order(hand, k_p, k_n, current):
    ab = law(hand, k_p, k_n)
    float_p, float_n = ab.split(current, 20 * NA)
    p, n = ab.outputs(current, 20 * NA)
    assert float_p + float_n == pytest.approx(20 * NA, rel=1e-12)
    assert (p * float_p, n * float_n) == pytest.approx((k_p, k_n), rel=1e-12)
    assert p - n == pytest.approx(current, rel=1e-9, abs=1e-21)

    # the same law seen from the other side
    mirrored = law(hand, k_n, k_p).outputs(-current, 20 * NA)
    assert mirrored == pytest.approx((n, p), rel=1e-9)


@pytest.mark.parametrize("current", [-10 * NA * (1 + EDGE), -10 * NA * (1 - EDGE)])
def test_class_ab_law_on_either_side_of_its_change_of_root(hand, current):
    # the root changes form where I I_s + K_p + K_n = 0, here at -10 nA
    ab = law(hand, 100 * NA2, 100 * NA2)
    p, n = ab.outputs(current, 20 * NA)
    assert p - n == pytest.approx(current, rel=1e-9)
    assert p == pytest.approx(ab.outputs(-10 * NA, 20 * NA)[0], rel=1e-6)


@pytest.mark.parametrize("k_p, k_n", [(300 * NA2, 100 * NA2), (100 * NA2, 300 * NA2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_device_turned_off_keeps_its_floor(hand, k_p, k_n, sign):
    ab = law(hand, k_p, k_n)
    floor_p, floor_n = ab.floors(20 * NA)
    p, n = ab.outputs(sign * 1e-3, 20 * NA)
    off, floor = (n, floor_n) if sign > 0 else (p, floor_p)
    assert floor < off < floor * (1 + 1e-3)


@pytest.mark.parametrize("summing", [0.0, -EDGE * NA, math.nan, "20e-9", None])
def test_class_ab_law_refuses_a_summing_current_not_above_zero(hand, summing):
    with pytest.raises(OtaSizingError, match="summing current"):
        hand.we.outputs(0.0, summing)
    with pytest.raises(OtaSizingError, match="summing current"):
        hand.we.floors(summing)


def test_class_ab_law_takes_a_summing_current_just_above_zero(hand):
    p, n = hand.we.outputs(0.0, EDGE * NA)
    assert p == pytest.approx(n, rel=1e-9)


@pytest.mark.parametrize("current", [math.nan, math.inf, True, "0"])
def test_class_ab_law_refuses_a_garbled_output_current(hand, current):
    with pytest.raises(OtaSizingError, match="output current"):
        hand.we.outputs(current, 20 * NA)


@pytest.mark.parametrize("common_mode, steered", [(STEER_ABOVE, False),
                                                  (STEER_ABOVE * (1 + EDGE), True)])
def test_summing_current_just_at_and_just_past_the_steering(hand, common_mode, steered):
    stage = replace(hand.we.stage, steered_top=40 * NA)
    expected = stage.fixed_top + 40 * NA - stage.steered / 2 if steered else stage.fixed_top
    assert stage.summing(common_mode) == pytest.approx(expected, rel=1e-12)


def test_class_ab_of_the_object_follows_its_fields(hand):
    w = OtaWe()

    def s(device):
        return device.w / (device.l * device.ns)

    # the PMOS loop from ibn (250 nA into W/L 0.5), the NMOS loop from pbias
    bias_p = 250e-9 * s(w.loop_p_sink) / s(w.bias.diode)
    bias_n = 1.5e-6 * s(w.loop_n_source)
    k_p = bias_p ** 2 * s(w.out_p) * s(w.float_p) / (s(w.loop_p_outer) * s(w.loop_p_inner))
    k_n = bias_n ** 2 * s(w.out_n) * s(w.float_n) / (s(w.loop_n_outer) * s(w.loop_n_inner))
    summing = 1.5e-6 * s(w.stage.fixed_top)
    assert hand.we.loop_p.product == pytest.approx(k_p, rel=1e-12)
    assert hand.we.loop_n.product == pytest.approx(k_n, rel=1e-12)
    assert hand.we.quiescent() == pytest.approx((k_p + k_n) / summing, rel=1e-12)
    assert hand.we.outputs(0.0, summing) == pytest.approx(
        (hand.we.quiescent(), hand.we.quiescent()), rel=1e-12)


def test_supply_of_ota2_counts_the_loop_branches(hand):
    w = OtaWe()
    extra = hand.we.extra
    assert set(extra) == {"vcp2 sink", "vcn2 source", "PMOS loop bias", "NMOS loop bias"}
    assert extra["PMOS loop bias"] == pytest.approx(hand.we.loop_p.bias, rel=1e-12)
    assert extra["NMOS loop bias"] == pytest.approx(
        1.5e-6 * w.loop_n_source.w / (w.loop_n_source.l * w.loop_n_source.ns), rel=1e-12)
    _, vref = ota_sizing.setpoints(0.8)
    assert hand.we.supply(0.8) == pytest.approx(
        hand.we.stage.supply(vref) + hand.we.point(0.8)[0] + sum(extra.values()), rel=1e-12)


@pytest.mark.parametrize("field, device", [
    ("loop_p_outer", pfet_01v8_lvt(90, 1)), ("loop_p_inner", pfet_01v8(80, 4)),
    ("loop_n_outer", nfet_01v8_lvt(2, 4)), ("loop_n_inner", nfet_01v8(40, 4))])
def test_loop_of_two_thresholds_is_refused(hand, field, device):
    with pytest.raises(OtaSizingError, match="two thresholds"):
        ota_sizing.class_ab(replace(OtaWe(), **{field: device}), hand.line, TT27)


@pytest.mark.parametrize("field, device", [("loop_p_sink", nfet_01v8(0.42, 13, ns=2)),
                                           ("loop_n_source", pfet_01v8(0.42, 12, ns=8))])
def test_loop_bias_of_another_model_than_its_diode_is_refused(hand, field, device):
    with pytest.raises(OtaSizingError, match="does not follow"):
        ota_sizing.class_ab(replace(OtaWe(), **{field: device}), hand.line, TT27)


@pytest.fixture(scope="module")
def flicker_study():
    run = subprocess.run(["sh", str(FLICKER)], capture_output=True, text=True,
                         env=os.environ | {"PDK_ROOT": str(pdk_root())})
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip().removesuffix("_pa")] = float(value) * 1e-12
    return values


@pytest.mark.parametrize("model, study", [("pfet_01v8_lvt", "pfet"),
                                          ("nfet_01v8_lvt", "nfet")])
def test_hand_noise_against_the_flicker_study(flicker_study, model, study):
    # thermal 4kT (2n/3) gm plus flicker K gm2 / (W L f) at the study's point;
    # the reference is kept to four digits, half a unit of which is 2.5e-4
    w, l = ota_sizing.NOISE_SIZE
    bias = ota_sizing.look_up(Mosfet(model, w, l), ota_sizing.NOISE_CURRENT, TT27)
    thermal = 4 * ota_sizing.BOLTZMANN * (TT27.temp + 273.15) * 2 * bias.slope / 3 * bias.gm
    flicker = ota_sizing.flicker_coefficient(model) * bias.gm ** 2 \
        / (w * l * ota_sizing.NOISE_FREQUENCY)
    assert math.sqrt(thermal + flicker) == pytest.approx(flicker_study[study], rel=2.5e-4)


def test_pelgrom_by_hand():
    device = pfet_01v8_lvt(75, 20)
    assert ota_sizing.sigma_pair(device) == pytest.approx(
        math.sqrt(2) * 10.9e-3 / math.sqrt(1500), rel=1e-12)
    stack = nfet_01v8_lvt(1.6, 20, ns=11)
    assert ota_sizing.sigma_pair(stack) == pytest.approx(
        math.sqrt(2) * 5.5e-3 / math.sqrt(1.6 * 220), rel=1e-12)


def test_miller_capacitance_from_the_units():
    assert ota_sizing.miller_capacitance(OtaRe().circuits()[-1]) == pytest.approx(
        5 * 29 * 29 * 2e-15, rel=1e-12)


def test_indirect_capacitance_from_the_units(hand):
    # three and two units of 29 um into a2 and b2, one of 8 um from each gate
    w = replace(OtaWe(), comp_p_units=3, comp_n_units=2, comp_side=29.0, damping_side=8.0)
    parts = ota_sizing.indirect_capacitance(w.circuits()[-1])
    assert parts == pytest.approx({"a2": 3 * 29 ** 2 * 2e-15, "b2": 2 * 29 ** 2 * 2e-15,
                                   "gp": 8 ** 2 * 2e-15, "gn": 8 ** 2 * 2e-15}, rel=1e-12)
    assert ota_sizing.class_ab(w, hand.line, TT27).stage.cc == pytest.approx(
        (5 * 29 ** 2 + 2 * 8 ** 2) * 2e-15, rel=1e-12)


@pytest.mark.parametrize("present, missing", [("a2", "b2"), ("b2", "a2")])
def test_indirect_compensation_without_one_cascode_source_fails(present, missing):
    top = Circuit("t", ("out",), mims=[Mim("c0", present, "out", 29.0),
                                       Mim("c1", "gp", "out", 8.0)])
    with pytest.raises(OtaSizingError, match=f"to {missing}$"):
        ota_sizing.indirect_capacitance(top)


def test_split_gain_against_the_node_equations(hand):
    # gp: (g_up + gm_p + gds) v_gp - (n gm_n + gds) v_gn = 0
    # gn: -(gm_p + gds) v_gp + (g_dn + n gm_n + gds) v_gn = gm1 v_in
    stage = replace(hand.we.stage, up=4e9, down=2e9)
    point = gmid.Point(math.nan, 1.0, 25.0, 0.5, 1.0)
    float_p = Bias(pfet_01v8_lvt(40, 4), 6 * NA, 4, 1, point, 1.3)
    float_n = Bias(nfet_01v8_lvt(4, 4), 10 * NA, 4, 1, point, 1.4)
    gds = (6 + 10) * NA * 0.5
    a = 1 / 4e9 + 25 * 6 * NA + gds
    b = 1.4 * 25 * 10 * NA + gds
    det = a * (1 / 2e9 + b) - b * (25 * 6 * NA + gds)
    split = ota_sizing.split_node(stage, float_p, float_n)
    assert split.gain == pytest.approx(stage.rest.input.gm * a / det, rel=1e-12)
    assert split.systematic * split.gain == pytest.approx(stage.systematic * stage.gain,
                                                          rel=1e-12)


def test_first_stage_gain_is_taken_at_the_summing_node():
    assert ota_sizing.stage_output(OtaRe()) == "o2"
    assert ota_sizing.stage_output(OtaWe()) == "gn"


def test_long_device_is_looked_up_at_the_longest_table():
    long = ota_sizing.look_up(nfet_01v8_lvt(10, 16), 100e-9, TT27)
    short = gmid.at_current_density("nfet_01v8_lvt", "tt_27", 8, 2 * 100e-9 / 10)
    assert long.length == 8
    assert long.point.gm_id == pytest.approx(short.gm_id, rel=1e-12)
    assert long.gds == pytest.approx(short.gds_id * 100e-9, rel=1e-12)


def test_series_gates_count_as_one_long_gate():
    stack = ota_sizing.look_up(pfet_01v8_lvt(2, 20, ns=6), 20e-9, TT27)
    single = ota_sizing.look_up(pfet_01v8_lvt(2, 8), 20e-9 * 120 / 8, TT27)
    assert stack.point.gm_id == pytest.approx(single.point.gm_id, rel=1e-12)


def test_current_below_the_table_takes_the_largest_gm_id():
    bias = ota_sizing.look_up(pfet_01v8_lvt(200, 0.5), 1e-12, TT27)
    assert bias.point.gm_id == gmid.gm_id_range("pfet_01v8_lvt", "tt_27", 0.5)[1]
    with pytest.raises(OtaSizingError, match="no V_GS"):
        _ = bias.vgs


@pytest.mark.parametrize("corner", gmid.available()["pfet_01v8_lvt"])
def test_every_tabled_corner_has_an_estimate(corner):
    e = ota_sizing.estimate(Corner.parse(corner))
    assert all(line.value is None or math.isfinite(line.value)
               for table in ota_sizing.budget_tables(e) for line in table.lines)


def test_device_without_a_table_takes_the_lvt_table_of_its_polarity():
    found = ota_sizing.stand_in(pfet_01v8(200, 0.5), 640e-9, TT27)
    lvt = gmid.at_current_density("pfet_01v8_lvt", "tt_27", 0.5, 640e-9 / 200)
    assert found.device.model == "pfet_01v8"
    assert found.point.gm_id == pytest.approx(lvt.gm_id, rel=1e-12)


def test_quiescent_copy_mismatch_by_hand(hand):
    q = hand.we.quiescent()
    terms = []
    for device, a_vt in ((OtaWe().out_p, 6.25e-3), (OtaWe().out_n, 3.53e-3)):
        gm_id = ota_sizing.stand_in(device, q, TT27).point.gm_id
        terms.append(q * gm_id * math.sqrt(2) * a_vt / math.sqrt(device.w * device.l))
    assert hand.transfer.quiescent == pytest.approx(math.hypot(*terms), rel=1e-12)


def test_printed_tables_carry_every_mark(hand):
    for table in ota_sizing.budget_tables(hand):
        rows = ota_sizing.render(table).splitlines()[3:3 + len(table.lines)]
        for line, row in zip(table.lines, rows, strict=True):
            assert row.startswith(line.name)
            words = row.split()
            if line.mark:
                assert words[-1] == line.mark
            else:
                assert words[-1] not in ("over", "below", "none")


# ----------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="no gm/ID table"):
        ota_sizing.estimate(TT27, tables=tmp_path)


def test_garbled_table_fails(tmp_path):
    folder = tables_copy(tmp_path / "tables")
    shutil.copy(CASES / "gmid_garbled.csv", folder / "pfet_01v8_lvt_tt_27.csv")
    with pytest.raises(GmidError, match="not a number"):
        ota_sizing.estimate(TT27, tables=folder)


def test_copied_tables_give_the_packaged_estimate(tmp_path, hand):
    copied = ota_sizing.estimate(TT27, tables=tables_copy(tmp_path / "tables"))
    assert copied.re.gbw == hand.re.gbw
    assert copied.transfer.eiref == hand.transfer.eiref


def test_corner_without_tables_fails():
    with pytest.raises(GmidError, match="corner 'tt_50'"):
        ota_sizing.estimate(Corner("tt", 50))


def test_device_without_any_table_fails():
    with pytest.raises(GmidError, match="no gm/ID table of device"):
        ota_sizing.look_up(pfet_01v8(200, 0.5), 640e-9, TT27)


@pytest.mark.parametrize("current", [0.0, -1e-9, math.nan, True])
def test_current_that_is_not_above_zero_fails(current):
    with pytest.raises(OtaSizingError):
        ota_sizing.look_up(pfet_01v8_lvt(10, 1), current, TT27)


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no netlist"):
        ota_sizing.estimate(TT27, netlist=tmp_path / "bias_rc.spice")


@pytest.mark.parametrize("case, message", [
    ("bias_rc_no_output.spice", "no single E_Iref output"),
    ("bias_rc_no_ibn.spice", "reaches ibn_we"),
    ("bias_rc_unended.spice", "no .ends")])
def test_garbled_bias_netlist_fails(case, message):
    with pytest.raises(SizingError, match=message):
        ota_sizing.estimate(TT27, netlist=CASES / case)


def test_bench_without_its_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="no netlist"):
        ota_sizing.bench_lines(TT27, OtaRe(), OtaWe(), tmp_path / "bias_rc.spice")


def test_bench_of_an_unknown_kit_fails():
    with pytest.raises(SizingError, match="nokit"):
        ota_sizing.bench_lines(TT27, OtaRe(), OtaWe(), ROOT / "schematics" / "bias_rc.spice",
                               kit="nokit")


def test_section_without_the_mismatch_switch_fails(monkeypatch):
    monkeypatch.setattr(ota_sizing, "section_lines", lambda process, kit: [".param x=1"])
    with pytest.raises(OtaSizingError, match="mc_mm_switch"):
        ota_sizing.mismatch_lines("tt")


def test_operating_point_with_a_missing_figure_fails(monkeypatch):
    monkeypatch.setattr(ota_sizing, "run_ngspice", lambda deck, folder: "section devices\n")
    with pytest.raises(SizingError, match="lacks"):
        ota_sizing.operating_point(TT27, OtaRe(), OtaWe(),
                                   ROOT / "schematics" / "bias_rc.spice")


def test_loop_run_without_its_data_fails(monkeypatch):
    monkeypatch.setattr(ota_sizing, "run_ngspice", lambda deck, folder: "")
    with pytest.raises(OtaSizingError, match="no loop.txt"):
        ota_sizing.loop_gain(TT27, OtaRe(), OtaWe(), "ota_re",
                             ROOT / "schematics" / "bias_rc.spice")


def test_too_few_samples_fail():
    with pytest.raises(OtaSizingError):
        ota_sizing.sample_sigma([1.0])
    with pytest.raises(OtaSizingError):
        ota_sizing.measure_avt(pfet_01v8(200, 0.5), instances=1)


# ----------------------------------------------------------------------
# Against the schematic
# ----------------------------------------------------------------------

# The first-stage gain of OTA1 counts the tabled gds of the long bottom
# mirror and top sources, which the kit's model puts about three times
# lower than the .ac run of the schematic shows.
GAIN_MISS = pytest.mark.xfail(strict=True, reason=(
    "hand first-stage gain of OTA1 is 1.63e4, the .ac run at 0.01 Hz gives 5.33e3, "
    "a factor of 3.05"))

# The NMOS summing cascode of OTA2 (mnc2) has 216 mV across it at vcell 0,
# so both summing cascodes are in saturation as the hand gain takes them;
# the remaining factor was not traced.
SPLIT_GAIN_MISS = pytest.mark.xfail(strict=True, reason=(
    "hand first-stage gain of OTA2 at gn is 1.12e4, the .ac run at 0.01 Hz gives 4943, "
    "a factor of 2.26"))

# The hand systematic offset counts only V(o2) - V(o1) over the first-stage
# gain, which leaves out other imbalances of the schematic.
SYSTEMATIC_MISS = pytest.mark.xfail(strict=True, reason=(
    "hand 2.8 uV against -28.9 uV at vcell 0 in the .op"))

# OTA2's line is a bound, the swing from o1 to the worse rail over the hand
# gain; with its bottom mirror at 5/100 um, o1 sits at 0.50 V and the bound
# lies above the .op's figure by more than the factor
SYSTEMATIC_BOUND_MISS = pytest.mark.xfail(strict=True, reason=(
    "hand bound 63.8 uV against -15.4 uV at vcell 0 in the .op, a factor of 4.1"))

# The hand loop products are 290 and 86 nA2, the .op gives 148 and 301 nA2:
# the PMOS loop carries 6.2 nA against the hand 8.1 nA, and mbn2 sits on m1 at 0.47 V
# against mfn on gn at 0.39 V, so the body effect that the products leave
# out favours mfn. The quiescent current, their sum over the summing
# current, agrees; the split and the floors do not.
SPLIT_MISS = {
    "OTA2 floating PMOS current at rest": pytest.mark.xfail(strict=True, reason=(
        "hand 11.56 nA against 5.63 nA in the .op at vcell 0, a factor of 2.05")),
    "OTA2 floating NMOS current at rest": pytest.mark.xfail(strict=True, reason=(
        "hand 3.44 nA against 11.46 nA in the .op at vcell 0, a factor of 0.30")),
    "OTA2 NMOS output at vcell +0.8, off side": pytest.mark.xfail(strict=True, reason=(
        "hand 5.92 nA against 16.40 nA in the .op, a factor of 0.36")),
    "OTA2 PMOS output at vcell -0.7, off side": pytest.mark.xfail(strict=True, reason=(
        "hand 19.52 nA against 6.20 nA in the .op, a factor of 3.15"))}


@pytest.mark.parametrize("name", ["OTA1 GBW against loop UGF", "OTA2 GBW against loop UGF"])
def test_gbw_against_the_loop_ugf(compared, name):
    assert compared[name].passes, compared[name]


@pytest.mark.parametrize("name", ["OTA2 quiescent current, NMOS output",
                                  "OTA2 quiescent current, PMOS output"])
def test_quiescent_current_against_the_op(compared, name):
    assert compared[name].passes, compared[name]


@pytest.mark.parametrize("name", ["OTA2 PMOS loop bias", "OTA2 NMOS loop bias"]
                         + [pytest.param(name, marks=miss)
                            for name, miss in SPLIT_MISS.items()])
def test_class_ab_split_against_the_op(compared, name):
    assert compared[name].passes, compared[name]


@pytest.mark.parametrize("name", ["OTA1 offset sigma, PMOS pair (vcell 0)",
                                  "OTA2 offset sigma, PMOS pair (vcell 0)"])
def test_offset_sigma_against_the_mismatch_run(compared, name):
    assert compared[name].passes, compared[name]


def test_offset_lines_take_the_pair_compared_at_rest(hand):
    # the PMOS pair of each OTA has the larger hand sigma, so the budget
    # line holds the figure compared above
    assert hand.re.stage.worst_side is hand.re.stage.rest
    assert hand.we.stage.worst_side is hand.we.stage.rest


@pytest.mark.parametrize("name", ["OTA1 offset sigma, NMOS pair (vcell -0.7)",
                                  "OTA2 offset sigma, NMOS pair (vcell +0.8)"])
def test_offset_sigma_of_the_nmos_pairs(compared, name):
    assert compared[name].passes, compared[name]


# The hand line at +0.8 adds the E_Iref and PMOS copy terms in quadrature;
# the 20 seeded runs give about half of it.
TRANSFER_MISS = pytest.mark.xfail(strict=True, reason=(
    "hand 6.62 nA against 3.56 nA from the 20 seeded runs at vcell +0.8, a factor of 1.86"))


@pytest.mark.parametrize("name", [
    "transfer sigma at vcell 0, E_Iref and quiescent copy",
    pytest.param("transfer sigma at vcell +0.8, E_Iref and PMOS copy", marks=TRANSFER_MISS),
    "transfer sigma at vcell -0.7, E_Iref and NMOS copy"])
def test_transfer_sigma_against_the_mismatch_run(compared, name):
    assert compared[name].passes, compared[name]


@pytest.mark.parametrize("name", ["OTA1 PMOS pair gm", "OTA2 PMOS pair gm",
                                  "OTA1 output gm at rest",
                                  "supply current at the worst window point"])
def test_gm_and_supply_against_the_op(compared, name):
    assert compared[name].passes, compared[name]


def test_every_comparison_is_tested(compared):
    assert len(compared) == 21


@pytest.mark.parametrize("index, ota", [
    pytest.param(0, "OTA1", marks=GAIN_MISS), pytest.param(1, "OTA2", marks=SPLIT_GAIN_MISS)])
def test_first_stage_gain_against_the_ac_run(hand, simulation, index, ota):
    stage = (hand.re.stage, hand.we.stage)[index]
    assert agrees(stage.gain, simulation.loops[index].stage_gain)


@pytest.mark.parametrize("ota, figure", [
    pytest.param("OTA1", "vos_re", marks=SYSTEMATIC_MISS),
    pytest.param("OTA2", "vos_we", marks=SYSTEMATIC_BOUND_MISS)])
def test_systematic_offset_against_the_op(hand, simulation, ota, figure):
    stage = hand.re.stage if ota == "OTA1" else hand.we.stage
    assert agrees(stage.systematic, abs(simulation.op.window[0.0][figure]))


@pytest.mark.parametrize("index, ota", [
    pytest.param(0, "OTA1"),
    pytest.param(1, "OTA2")])
def test_loop_gain_stays_below_one_above_the_ugf(simulation, index, ota):
    assert settled(simulation.loops[index]), simulation.loops[index]


@pytest.fixture(scope="module")
def loop_ss_m40():
    return ota_sizing.loop_gain(SSM40, OtaRe(), OtaWe(), "ota_we",
                                ROOT / "schematics" / "bias_rc.spice")


def test_loop_of_ota2_at_ss_m40_stays_below_one_above_the_ugf(loop_ss_m40):
    assert settled(loop_ss_m40), loop_ss_m40


def test_gbw_of_ota2_at_ss_m40_against_the_loop_ugf(loop_ss_m40):
    hand = ota_sizing.estimate(SSM40, netlist=ROOT / "schematics" / "bias_rc.spice").we.stage
    assert agrees(hand.gbw(hand.rest), loop_ss_m40.ugf), loop_ss_m40


@pytest.mark.parametrize("name", ["mop", "mon"])
def test_avt_constants_come_from_the_short_run(name):
    device = next(f.device for f in OtaWe().circuits()[-1].fets if f.name == name)
    measured = ota_sizing.measure_avt(device, TT27)
    assert measured == pytest.approx(ota_sizing.A_VT[device.model], rel=5e-3)
