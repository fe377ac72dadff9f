# ----------------------------------------------------------------------
# test_sizing.py  Hand sizing of the bias line against hand and .ac
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from assayfront import sizing
from assayfront.build import build
from assayfront.sizing import (Chain, Corner, Element, Line, Mim, Resistor, Sizing,
                               SizingError, XhighPo)

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematics" / "bias_rc.spice"
BENCH     = ROOT / "benches" / "bias_ac.sp"
CONFIG    = "signoff/potentiostat.toml"

ROUND_KIT = {"sw_sky130_fd_pr__res_xhigh_po_rs": 2000.0, "sw_poly_head_res": 1.0,
             "sw_polycd": 0.0, "sw_fox_poly_cap": 1.0, "sw_cap_mim_ca": 2e-15,
             "sw_cap_mim_dw": 0.0}
PLAIN_RESISTOR = XhighPo(dl=0, dw=0, crowding=0, head=0, tc1=-1e-3, tc1_rs=0, tc2=0,
                         sub2=0, cap_area=0)


def line_sizing(r0=10e6, c0=10e-12, c1=0.0, external=0.0, c_diode=0.0, gm=10e-6,
                r_bypass=1e-3):
    resistor = Chain((Resistor(1750, 0.35, r0, 0.0, 0.0),))
    return Sizing(Corner("tt", 27), resistor, resistor, (Mim(70, 70, c0, 0.0),), c1,
                  external, c_diode, c1, gm, r_bypass, 0.5)


# ----------------------------------------------------------------------
# Hand formulas, round numbers
# ----------------------------------------------------------------------

def test_resistor_is_sheet_resistance_times_squares():
    r = sizing.xhigh_po(1000, 1, 25, ROUND_KIT, model=PLAIN_RESISTOR)
    assert r.squares == 1000
    assert r.value == pytest.approx(2e6, rel=1e-12)


def test_resistor_temperature_coefficient_sense():
    hot = sizing.xhigh_po(1000, 1, 125, ROUND_KIT, model=PLAIN_RESISTOR)
    cold = sizing.xhigh_po(1000, 1, -75, ROUND_KIT, model=PLAIN_RESISTOR)
    flat = sizing.xhigh_po(1000, 1, 125, ROUND_KIT, model=PLAIN_RESISTOR,
                           coefficients=False)
    assert hot.value == pytest.approx(1.8e6, rel=1e-12)
    assert cold.value == pytest.approx(2.2e6, rel=1e-12)
    assert flat.value == pytest.approx(2e6, rel=1e-12)


def test_r0_of_the_kit_by_hand():
    # l 1750 um, w 0.35 um: leff 1749.9408, width 0.35 - 0.056 - 0.0672 x 0.34
    # 2 kohm/sq body and 188.2/(w + 1.41) heads, 2 K above tnom
    kit = sizing.section_parameters("tt")
    width = 0.35 - 0.056 - 0.0672 * 0.34
    body = 2000 * 1749.9408 / width * (1 + (-1.47e-3 - 5e-7 * 2000) * 2 + 2.7e-6 * 4)
    heads = 2 * 188.2 / (width + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    r0 = sizing.xhigh_po(1750, 0.35, 27, kit)
    assert r0.value == pytest.approx(body + heads, rel=1e-9)
    assert r0.value == pytest.approx(12.844e6, rel=1e-4)
    assert r0.end_cap == pytest.approx(0.5 * 0.294 * 1752.08 * 1.06e-16, rel=1e-9)


def test_mim_area_and_edge():
    plain = sizing.mim(70, 70, ROUND_KIT)
    edged = sizing.mim(70, 70, dict(ROUND_KIT, sw_cap_mim_dw=1e-6))
    assert plain.value == pytest.approx(9.8e-12, rel=1e-12)
    assert plain.perimeter == 0
    assert edged.area == pytest.approx(9.8e-12, rel=1e-12)
    assert edged.perimeter == pytest.approx(2e-15 * 141, rel=1e-9)


def test_c0_of_the_kit_by_hand():
    c0 = sizing.mim(70, 70, sizing.section_parameters("tt"))
    assert c0.value == pytest.approx(2e-15 * 70.15 * 70.15, rel=1e-9)


def test_corner_frequency_and_slow_time_constant():
    line = line_sizing()
    assert line.fc == pytest.approx(1 / (2 * math.pi * 1e-4), rel=1e-12)
    assert line.tau_slow == pytest.approx(100e-6, rel=1e-12)
    assert line.tau_line == pytest.approx(1e-6, rel=1e-9)


def test_c1_and_external_capacitance_add_to_c0():
    assert line_sizing(c1=5e-12, external=5e-12).fc == pytest.approx(
        line_sizing().fc / 2, rel=1e-12)


def test_fast_time_constant_line_alone():
    line = line_sizing()
    assert line.tau_fast == pytest.approx(1e-6, rel=1e-6)
    assert line.tau_fast_3db == pytest.approx(1e-6, rel=1e-6)


def test_fast_time_constant_two_nodes():
    # Cg = CL = 10 pF, gm 10 uS, 100 kohm: b1 = 3 us, b2 = 1 us2, poles (3 +- 5^0.5)/2
    line = line_sizing(c_diode=10e-12, r0=1e15, r_bypass=100e3)
    assert line.b1 == pytest.approx(3e-6, rel=1e-9)
    assert line.b2 == pytest.approx(1e-12, rel=1e-9)
    assert line.tau_fast == pytest.approx((3 + 5 ** 0.5) / 2 * 1e-6, rel=1e-9)
    omega = 1 / line.tau_fast_3db
    magnitude = (1 - line.b2 * omega ** 2) ** 2 + (line.b1 * omega) ** 2
    assert magnitude == pytest.approx(2, rel=1e-9)


def test_closed_bypass_is_parallel_to_r0():
    assert line_sizing(r0=300e3, r_bypass=150e3).r_closed == pytest.approx(100e3)


# ----------------------------------------------------------------------
# Device capacitance
# ----------------------------------------------------------------------

DEVICE = Element("mos", ("xm",), "sky130_fd_pr__pfet_01v8", ("d", "line", "vdd", "vdd"))


def device_values(**given):
    values = {name: 0.0 for name in sizing.MOS_VECTORS}
    values.update(given)
    return {f"@{DEVICE.vector}[{name}]": value for name, value in values.items()}


def test_gate_capacitance_is_cgg_and_overlaps():
    values = device_values(cgg=100e-15, cgd=-10e-15, cgs=-90e-15, cgso=1e-15,
                           cgdo=2e-15, cgbo=3e-15)
    assert sizing.node_capacitance(values, DEVICE, "line") == pytest.approx(106e-15)


def test_gate_capacitance_with_a_following_drain():
    values = device_values(cgg=100e-15, cgd=-10e-15, cgs=-90e-15, cgdo=2e-15)
    ratios = {"v(xdut.d)": 0.5, "v(vdd)": 0.0, "v(xdut.line)": 1.0}
    # (cgg + cgdo) - 0.5 (10 fF + cgdo)
    assert sizing.node_capacitance(values, DEVICE, "line", ratios) == pytest.approx(96e-15)


def test_source_capacitance_is_css_overlap_and_junction():
    source = Element("mos", ("xm",), "sky130_fd_pr__pfet_01v8", ("d", "g", "line", "vdd"))
    values = {f"@{source.vector}[{name}]": 0.0 for name in sizing.MOS_VECTORS}
    values.update({f"@{source.vector}[css]": 5e-15, f"@{source.vector}[cgso]": 1e-15,
                   f"@{source.vector}[capbs]": 2e-15})
    assert sizing.node_capacitance(values, source, "line") == pytest.approx(8e-15)


def test_follow_ratio_needs_the_diode_line_to_move():
    with pytest.raises(SizingError, match="does not rise"):
        sizing.follow_ratios({"v(xdut.g)": 0.5}, {"v(xdut.g)": 0.5})
    with pytest.raises(SizingError, match="does not rise"):
        sizing.follow_ratios({"v(xdut.g)": 0.49}, {"v(xdut.g)": 0.51 - 0.03})


def test_device_vector_names():
    stack = Element("mos", ("xeiref", "xa0_0"), "sky130_fd_pr__pfet_01v8_lvt",
                    ("x1", "g", "a0_1", "vdd"))
    assert stack.vector == "m.xdut.xeiref.xa0_0.msky130_fd_pr__pfet_01v8_lvt"


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def test_kit_parameters_of_the_sections():
    tt = sizing.section_parameters("tt")
    ss = sizing.section_parameters("ss")
    assert tt["sw_sky130_fd_pr__res_xhigh_po_rs"] == 2000
    assert tt["sw_cap_mim_ca"] == 2e-15
    assert tt["sw_cap_mim_dw"] == 1.5e-7
    assert tt["sw_polycd"] == 0
    assert ss["sw_polycd"] == pytest.approx(5.5e-9)


def test_model_constants_match_the_kit():
    text = (sizing.library().parent / "continuous" / "models_resistors.spice").read_text()
    for expression in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                       "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                       "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} "
                       "tc2 = 2.7e-6 tnom = 25",
                       "tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25",
                       "sub1 = 1.2", "sub2 = 41.26e-3", "sub3 = 8.697e-3",
                       "sub4 = 24", "sub5 = 39.86"):
        assert expression in text, expression
    capacitors = (sizing.library().parent / "continuous" / "models_capacitors.spice").read_text()
    assert "crpf_precision = 1.06e-04" in capacitors
    assert "l = {l+2.08} m = 0.5" in text


def write_library(folder, parameters, section="tt", end=".endl tt"):
    (folder / "parameters_x.spice").write_text(parameters)
    library = folder / "sky130.lib.spice"
    library.write_text(f".lib {section}\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"
                       f".param corner_factor=1\n.include parameters_x.spice\n{end}\n")
    return library


GOOD_PARAMETERS = "\n".join(
    f".param {name} = {{{value}+corner_factor*0.0}} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,1,1)"
    for name, value in ROUND_KIT.items())


def test_own_library_is_read(tmp_path):
    values = sizing.section_parameters("tt", path=write_library(tmp_path, GOOD_PARAMETERS))
    assert values == ROUND_KIT


def test_garbled_parameter_fails(tmp_path):
    garbled = GOOD_PARAMETERS.replace("{2e-15+corner_factor*0.0}", "{2e-15+corner_factor*}")
    with pytest.raises(SizingError, match="cannot read"):
        sizing.section_parameters("tt", path=write_library(tmp_path, garbled))


def test_missing_parameter_fails(tmp_path):
    missing = "\n".join(line for line in GOOD_PARAMETERS.splitlines()
                        if "cap_mim_dw" not in line)
    with pytest.raises(SizingError, match="gives no sw_cap_mim_dw"):
        sizing.section_parameters("tt", path=write_library(tmp_path, missing))


def test_missing_section_and_end_fail(tmp_path):
    with pytest.raises(SizingError, match="no section 'ss'"):
        sizing.section_parameters("ss", path=write_library(tmp_path, GOOD_PARAMETERS))
    with pytest.raises(SizingError, match="no .endl"):
        sizing.section_parameters("tt", path=write_library(tmp_path, GOOD_PARAMETERS, end=""))


def test_monte_carlo_section_fails(tmp_path):
    library = write_library(tmp_path, GOOD_PARAMETERS)
    library.write_text(library.read_text().replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"))
    with pytest.raises(SizingError, match="Monte Carlo"):
        sizing.section_parameters("tt", path=library)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_line_of_the_schematic():
    line = sizing.find_line(SCHEMATIC)
    assert [e.path for e in line.r0] == [("xr0",)]
    assert line.inner == ()
    assert [e.path for e in line.c0] == [(f"xc0_{k}",) for k in range(9)]
    assert {e.path for e in line.line_mos} == {("xore",), ("xowe",), ("xbyn",), ("xbyp",)}
    assert {e.path for e in line.bypass} == {("xbyn",), ("xbyp",)}
    stack = {e.path for e in line.diode_mos if e.path[0] == "xeiref"}
    assert len(stack) == 17
    assert sizing.resistor_size(line.r0[0]) == (1750, 0.35)


def edited(tmp_path, old, new, *more):
    text = SCHEMATIC.read_text()
    pairs = [(old, new), *zip(more[::2], more[1::2])]
    for before, after in pairs:
        assert before in text, before
        text = text.replace(before, after)
    path = tmp_path / "bias_rc.spice"
    path.write_text(text)
    return path


def test_netlist_without_r0_fails(tmp_path):
    path = edited(tmp_path, "XR0 g pbias vss", "XR0 nowhere pbias vss")
    with pytest.raises(SizingError, match="xr0 on pbias is in no res_xhigh_po chain"):
        sizing.find_line(path)
    path = edited(tmp_path, "XR0 g pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1750", "")
    with pytest.raises(SizingError, match="0 res_xhigh_po paths from g to pbias"):
        sizing.find_line(path)


def test_r0_that_stops_short_fails(tmp_path):
    path = edited(tmp_path, "XR0 g pbias vss", "XR0 g nowhere vss")
    with pytest.raises(SizingError, match="does not reach pbias; it stops at nowhere, "
                                          "which has 1 resistor head$"):
        sizing.find_line(path)


def test_netlist_with_two_r0_fails(tmp_path):
    path = edited(tmp_path, "XC0_0 pbias vdd",
                  "XR1 g pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1750\nXC0_0 pbias vdd")
    with pytest.raises(SizingError, match="2 res_xhigh_po paths"):
        sizing.find_line(path)


def test_netlist_without_bypass_fails(tmp_path):
    path = edited(tmp_path, "Xbyn g byp pbias vss", "Xbyn g byp xx vss")
    path.write_text(path.read_text().replace("Xbyp g bypb pbias vdd", "Xbyp g bypb xx vdd"))
    with pytest.raises(SizingError, match="no bypass"):
        sizing.find_line(path)


def test_undefined_subcircuit_fails(tmp_path):
    path = edited(tmp_path, "pd byp bias_rc_nor2", "pd byp bias_rc_nor3")
    with pytest.raises(SizingError, match="does not define"):
        sizing.find_line(path)


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(SizingError, match="no netlist"):
        sizing.find_line(tmp_path / "none.spice")
    path = edited(tmp_path, ".subckt bias_rc vdd", ".subckt other_rc vdd")
    with pytest.raises(SizingError, match="no .subckt bias_rc"):
        sizing.find_line(path)


def test_bench_with_other_pin_order_fails(tmp_path):
    path = edited(tmp_path, ".subckt bias_rc vdd vss iref", ".subckt bias_rc vss vdd iref")
    with pytest.raises(SizingError, match="does not follow the pins"):
        sizing.bench_deck(path, Corner("tt", 27), BENCH)


# ----------------------------------------------------------------------
# R0 as a chain of segments
# ----------------------------------------------------------------------

R0_LINE = "XR0 g pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1750\n"


def chained(tmp_path, lengths, flipped=(), order=None, extra=""):
    """The schematic with R0 as segments in series from g, inner nets r0_1 on."""
    nets = ["g"] + [f"r0_{k}" for k in range(1, len(lengths))] + ["pbias"]
    lines = []
    for k, length in enumerate(lengths):
        ends = (nets[k + 1], nets[k]) if k in flipped else (nets[k], nets[k + 1])
        lines.append(f"XR0_{k} {ends[0]} {ends[1]} vss "
                     f"sky130_fd_pr__res_xhigh_po_0p35 l={length}\n")
    if order is not None:
        lines = [lines[k] for k in order]
    return edited(tmp_path, R0_LINE, "".join(lines) + extra)


def held_at(line, volts=0.5):
    return {sizing.voltage_name(net): volts for net in line.nodes}


def test_chain_is_read_from_g_in_either_listing(tmp_path):
    # listed from pbias back to g, every other segment turned round
    line = sizing.find_line(chained(tmp_path, [437.5] * 4, flipped=(1, 3),
                                    order=(3, 2, 1, 0)))
    assert [e.path for e in line.r0] == [(f"xr0_{k}",) for k in range(4)]
    assert line.nodes == ("g", "r0_1", "r0_2", "r0_3", "pbias")


def test_chain_value_is_the_sum_of_its_segments(tmp_path):
    kit = sizing.section_parameters("tt")
    line = sizing.find_line(chained(tmp_path, [437.5] * 4, flipped=(1, 3)))
    chain = sizing.r0_chain(line, 27, kit, held_at(line))
    segment = sizing.xhigh_po(437.5, 0.35, 27, kit, v_sub=-0.5)
    assert chain.value == pytest.approx(4 * segment.value, rel=1e-12)
    assert sum(s.heads for s in chain.segments) == pytest.approx(4 * segment.heads)
    assert chain.positions == pytest.approx((0, 0.25, 0.5, 0.75, 1), rel=1e-12)
    whole = sizing.xhigh_po(1750, 0.35, 27, kit, v_sub=-0.5)
    assert chain.value == pytest.approx(whole.value, rel=1e-3)
    assert chain.end_cap_line == pytest.approx(chain.end_cap_diode, rel=1e-12)


def test_unequal_segments_in_both_orders(tmp_path):
    kit = sizing.section_parameters("tt")
    results = []
    for lengths in ([400, 1200], [1200, 400]):
        line = sizing.find_line(chained(tmp_path, lengths, extra="Cw0 r0_1 vss 10f\n"))
        chain = sizing.r0_chain(line, 27, kit, held_at(line))
        results.append((chain, sizing.parasitic_capacitance(line, chain.positions,
                                                            {"v(vss)": 0.0})))
    (short, (short_line, short_diode, _)), (long, (long_line, long_diode, _)) = results
    assert short.value == pytest.approx(long.value, rel=1e-12)
    assert short.positions[1] == pytest.approx(0.25, rel=1e-3)
    assert long.positions[1] == pytest.approx(0.75, rel=1e-3)
    assert short_line == pytest.approx(10e-15 * short.positions[1], rel=1e-12)
    assert short_line == pytest.approx(long_diode, rel=1e-12)
    assert short_diode == pytest.approx(long_line, rel=1e-12)
    assert short.end_cap_line == pytest.approx(long.end_cap_diode, rel=1e-12)
    assert short.end_cap_diode == pytest.approx(long.end_cap_line, rel=1e-12)


def test_capacitor_on_an_inner_net_is_allowed(tmp_path):
    line = sizing.find_line(chained(tmp_path, [875, 875], extra="Cw0 r0_1 pd 1f\n"))
    assert [e.path for e in line.caps] == [("cw0",)]


@pytest.mark.parametrize("lengths, extra, message", [
    ([875, 875], "XRb r0_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
     "stops at r0_1, which has 3 resistor heads"),
    ([875, 875], "Xprobe vss r0_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n",
     "stops at r0_1, which a device or a substrate terminal also touches"),
    ([875, 875], "XRs pd fast r0_1 sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
     "stops at r0_1, which a device or a substrate terminal also touches"),
    ([875, 875], "XCx r0_1 vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n",
     "stops at r0_1, which a device"),
    ([875, 875], R0_LINE.replace("XR0", "XR1"), "2 res_xhigh_po paths from g to pbias"),
    ([875, 875], "XR1 g r0_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=875\n"
                 "XR2 r0_9 pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=875\n",
     "2 res_xhigh_po paths from g to pbias"),
    ([875, 875], "XR1 pbias nowhere vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
     "xr1 on pbias is in no res_xhigh_po chain from g"),
    ([875, 875], "XR1 g loop vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
                 "XR2 loop g vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
     "a res_xhigh_po chain from g returns to g"),
    ([875, 875], "XR1 g g vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
     "xr1 has both heads on g"),
])
def test_ambiguous_chain_fails(tmp_path, lengths, extra, message):
    with pytest.raises(SizingError, match=message):
        sizing.find_line(chained(tmp_path, lengths, extra=extra))


def test_chain_that_does_not_reach_pbias_fails(tmp_path):
    path = chained(tmp_path, [875, 875])
    path.write_text(path.read_text().replace("r0_1 pbias vss", "r0_1 nowhere vss"))
    with pytest.raises(SizingError, match="does not reach pbias; it stops at nowhere"):
        sizing.find_line(path)


def test_chain_through_a_pin_fails(tmp_path):
    path = chained(tmp_path, [875, 875])
    path.write_text(path.read_text().replace(" r0_1 ", " ictrl "))
    with pytest.raises(SizingError, match="stops at ictrl, which is a pin"):
        sizing.find_line(path)


def test_garbled_segment_fails(tmp_path):
    kit = sizing.section_parameters("tt")
    line = sizing.find_line(edited(tmp_path, R0_LINE,
                                   "XR0_0 g r0_1 vss sky130_fd_pr__res_xhigh_po_0p35\n"
                                   "XR0_1 r0_1 pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=875\n"))
    with pytest.raises(SizingError, match="xr0_0: res_xhigh_po without l"):
        sizing.r0_chain(line, 27, kit, held_at(line))
    line = sizing.find_line(chained(tmp_path, [875, 875]))
    with pytest.raises(SizingError, match="no voltage of v\\(xdut.r0_1\\)"):
        sizing.r0_chain(line, 27, kit, {"v(pbias)": 0.5})
    with pytest.raises(SizingError, match="positive resistance"):
        Chain(())


def test_substrate_off_the_supplies_fails(tmp_path):
    line = sizing.find_line(edited(tmp_path, R0_LINE, R0_LINE.replace(" vss ", " pd ")))
    with pytest.raises(SizingError, match="R0 substrate of xr0 on 'pd'"):
        sizing.r0_chain(line, 27, sizing.section_parameters("tt"), held_at(line))


def cap(name, first, second, value):
    return Element("cap", (name,), "c", (first, second), {"c": value})


def test_extracted_capacitors_are_shared_out_along_r0():
    caps = (cap("c1", "pbias", "vdd", "100f"), cap("c2", "vss", "g", "40f"),
            cap("c3", "g", "pbias", "4f"), cap("c4", "n1", "vss", "8f"),
            cap("c5", "n1", "n2", "2f"), cap("c6", "n2", "pbias", "1f"),
            cap("c7", "pbias", "x1", "20f"), cap("c8", "n1", "0", "2f"))
    line = Line([], (), ("n1", "n2"), (), (), (), (), caps)
    ratios = {"v(vdd)": 0.0, "v(vss)": 0.0, "v(xdut.x1)": 0.25}
    line_side, diode_side, coupling = sizing.parasitic_capacitance(
        line, (0.0, 0.25, 0.5, 1.0), ratios)

    # pbias 100 fF, the bridge 4 fF, 20 fF to x1 at 0.75, n1 10 fF at a quarter
    assert line_side == pytest.approx((100 + 4 + 15 + 2.5) * 1e-15, rel=1e-12)
    assert diode_side == pytest.approx((40 + 7.5) * 1e-15, rel=1e-12)
    assert coupling == pytest.approx(3e-15, rel=1e-12)


@pytest.mark.parametrize("caps, positions, message", [
    ((cap("c1", "pbias", "vdd", "1.2.3f"),), (0.0, 1.0), "'1.2.3f' is not a number"),
    ((cap("c1", "pbias", "vdd", "-1f"),), (0.0, 1.0), "below 0 F"),
    ((cap("c1", "pbias", "x9", "1f"),), (0.0, 1.0), "no follow ratio of v\\(xdut.x9\\)"),
    ((cap("c1", "pbias", "vdd", "1f"),), (0.0, 0.5, 1.0), "3 positions for the 2 nets"),
])
def test_garbled_extracted_capacitor_fails(caps, positions, message):
    line = Line([], (), (), (), (), (), (), caps)
    with pytest.raises(SizingError, match=message):
        sizing.parasitic_capacitance(line, positions, {"v(vdd)": 0.0})


# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

def test_sections_are_read():
    text = "junk\nsection open\nv(pbias) = 4.6e-01\nsection up\nv(pbias) = 4.5e-01\n"
    sections = sizing.read_sections(text, {"open": ["v(pbias)"], "up": ["v(pbias)"]})
    assert sections == {"open": {"v(pbias)": 0.46}, "up": {"v(pbias)": 0.45}}


@pytest.mark.parametrize("text, message", [
    ("section open\nv(xdut.g) = 4.6e-01\n", "lacks v\\(pbias\\)"),
    ("section open\nv(pbias) = 4.6.1e-01\n", "unreadable"),
    ("section open\nv(pbias) = nan\n", "not finite"),
    ("v(pbias) = 4.6e-01\n", "no section 'open'"),
    ("", "no section 'open'"),
])
def test_garbled_or_missing_op_output_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_sections(text, {"open": ["v(pbias)"]})


def test_figures_are_read():
    text = "fc_hz = 1.2e3\nfc_khz = 1.21935\ntau_fast_us = 7.97816\n"
    assert sizing.read_figures(text) == {"fc_khz": 1.21935, "tau_fast_us": 7.97816}


@pytest.mark.parametrize("text, message", [
    ("fc_khz = 1.21935\n", "printed no tau_fast_us"),
    ("fc_khz = \ntau_fast_us = 7.9\n", "unreadable"),
    ("fc_khz = 1.2.1\ntau_fast_us = 7.9\n", "unreadable"),
    ("fc_khz = -1.2\ntau_fast_us = 7.9\n", "not a positive"),
    ("fc_khz = 1.2\nfc_khz = 1.3\ntau_fast_us = 7.9\n", "printed twice"),
    ("", "printed no fc_khz"),
])
def test_garbled_or_missing_bench_output_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_figures(text)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        sizing.size(SCHEMATIC, Corner("tt", 27))


def fake_ngspice(folder, output, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    script.chmod(0o755)
    return folder


def test_garbled_ngspice_run_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, "section open\\nv(pbias) = x\\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SizingError, match="unreadable"):
        sizing.size(SCHEMATIC, Corner("tt", 27))


def test_silent_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, '')}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SizingError, match="no section"):
        sizing.size(SCHEMATIC, Corner("tt", 27))
    with pytest.raises(SizingError, match="printed no fc_khz"):
        sizing.ac_figures(SCHEMATIC, Corner("tt", 27), BENCH)


def test_failing_ngspice_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'fine', 1)}"
                               f"{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SizingError, match="exit status 1"):
        sizing.ac_figures(SCHEMATIC, Corner("tt", 27), BENCH)


def test_ngspice_error_line_fails(tmp_path):
    with pytest.raises(SizingError, match="ngspice failed"):
        sizing.run_ngspice("broken deck\nr1 a 0 {undefined_parameter}\n.end\n", tmp_path)


# ----------------------------------------------------------------------
# Agreement limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hand, simulated, result", [
    (1.24, 1.0, True), (1.26, 1.0, False), (0.76, 1.0, True), (0.74, 1.0, False),
    (2.0, 1.0, False), (1.0, 2.0, False),
])
def test_agreement_limit(hand, simulated, result):
    assert sizing.agrees(hand, simulated) is result


@pytest.mark.parametrize("hand, simulated", [(math.nan, 1.0), (1.0, 0.0), (0.0, 1.0),
                                             (1.0, math.inf), ("1", 1.0)])
def test_agreement_of_unusable_values_fails(hand, simulated):
    with pytest.raises(SizingError):
        sizing.agrees(hand, simulated)


def test_bad_corner_and_capacitance_fail():
    with pytest.raises(SizingError, match="PROCESS_TEMP"):
        Corner.parse("tt27")
    assert Corner.parse("ss_m40") == Corner("ss", -40)
    with pytest.raises(SizingError, match="0 F or more"):
        sizing.size(SCHEMATIC, Corner("tt", 27), c_external=-1e-12)


# ----------------------------------------------------------------------
# Against ngspice on the schematic
# ----------------------------------------------------------------------

# fc is compared with R0 as ngspice evaluates it (no tc1, tc2), and must
# agree within 2 %, so that C1 of 0.27 pF counted twice or not at all shows
@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_85"])
def test_hand_values_match_ac(corner):
    result = sizing.compare(SCHEMATIC, Corner.parse(corner), BENCH)
    assert sizing.agrees(result.sizing.fc_flat, result.ac["fc_khz"] * 1e3)
    assert abs(result.fc_ratio - 1) < 0.02
    assert sizing.agrees(result.sizing.tau_fast_3db, result.ac["tau_fast_us"] * 1e-6)


def test_external_capacitance_matches_ac():
    bare = sizing.compare(SCHEMATIC, Corner("tt", 27), BENCH)
    loaded = sizing.compare(SCHEMATIC, Corner("tt", 27), BENCH, c_external=1e-12)
    assert abs(loaded.fc_ratio - 1) < 0.02
    assert loaded.ac["fc_khz"] / bare.ac["fc_khz"] == pytest.approx(
        loaded.sizing.fc / bare.sizing.fc, rel=0.01)
    assert loaded.ac["fc_khz"] < 0.95 * bare.ac["fc_khz"]


def test_c1_alone_matches_ac(tmp_path):
    # C0 of one 5 um x 5 um unit leaves C1 as most of the line
    units = [f"XC0_{k} pbias vdd sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2\n" for k in range(9)]
    path = edited(tmp_path, units[0], units[0].replace("w=23.2 l=23.2", "w=5 l=5"),
                  *[text for unit in units[1:] for text in (unit, "")])
    result = sizing.compare(path, Corner("tt", 27), BENCH)
    assert result.sizing.c1 > 3 * result.sizing.c0
    assert abs(result.fc_ratio - 1) < 0.05


@pytest.mark.xfail(strict=True, reason="ngspice applies no tc1, tc2 to the res_xhigh_po "
                   "body, whose r is an equation (google/skywater-pdk issue 169), so the "
                   "simulated R0 is flat over temperature and the kit's coefficients put "
                   "the hand fc 15 % off at -40 and 85 C")
@pytest.mark.parametrize("corner", ["ss_m40", "ff_85"])
def test_hand_fc_with_resistor_coefficients_matches_ac(corner):
    result = sizing.compare(SCHEMATIC, Corner.parse(corner), BENCH)
    assert abs(result.sizing.fc / (result.ac["fc_khz"] * 1e3) - 1) < 0.02


def run_deck(folder, corner, body):
    deck = "\n".join([f"bias_rc check at {corner.name}",
                      *sizing.section_lines(corner.process),
                      f".include {SCHEMATIC}", f".temp {corner.temp:g}",
                      ".option rshunt=1e15", *body, ".end"]) + "\n"
    return sizing.run_ngspice(deck, folder)


SOURCES = ["vdd vdd 0 1.2", "vss vss 0 0", "vpd pd 0 0", "vctrl ictrl 0 0.5",
           "vre ibn_re 0 0.5", "vwe ibn_we 0 0.5",
           "xdut vdd vss iref ictrl pd fast pbias ibn_re ibn_we bias_rc"]


def test_diode_gm_capacitance_and_bypass_match_ac(tmp_path):
    corner = Corner("tt", 27)
    hand = sizing.size(SCHEMATIC, corner)
    diode = run_deck(tmp_path / "diode", corner, SOURCES + [
        "vfast fast 0 0", "iref iref vss dc 750n ac 1", ".control",
        "ac dec 200 1 10meg", "let h = db(v(xdut.g)) - db(v(xdut.g)[0])",
        "meas ac f_diode when h=-3.0103 fall=1", "let z = mag(v(xdut.g)[0])",
        "echo section diode", "print z f_diode", ".endc"])
    bypass = run_deck(tmp_path / "bypass", corner, SOURCES + [
        "vfast fast 0 1.2", "iref iref vss dc 750n", "itest pbias 0 dc 0 ac 1",
        ".control", "ac lin 1 1 1", "let r = mag(v(xdut.g) - v(pbias))",
        "echo section bypass", "print r", ".endc"])
    values = sizing.read_sections(diode + bypass, {"diode": ["z", "f_diode"],
                                                   "bypass": ["r"]})
    gm = 1 / values["diode"]["z"]
    c_diode = gm / (2 * math.pi * values["diode"]["f_diode"])
    assert hand.gm == pytest.approx(gm, rel=0.02)
    assert hand.c_diode == pytest.approx(c_diode, rel=0.10)
    assert hand.r_closed == pytest.approx(values["bypass"]["r"], rel=0.05)


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_flat_r0_matches_ngspice(tmp_path, temp):
    corner = Corner("tt", temp)
    output = run_deck(tmp_path, corner, [
        "xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1750", "itest 0 a 10n", ".control",
        "op", "let r = v(a) / 10n", "echo section r", "print r", ".endc"])
    simulated = sizing.read_sections(output, {"r": ["r"]})["r"]["r"]
    kit = sizing.section_parameters("tt")
    flat = sizing.xhigh_po(1750, 0.35, temp, kit, coefficients=False)
    assert flat.value == pytest.approx(simulated, rel=1e-3)


# ----------------------------------------------------------------------
# Against ngspice on the extracted netlist
# ----------------------------------------------------------------------
# signoff extract reads the built views, so bias_rc is built into build/
# first and extracted there afresh, in a few seconds

def extract_bias_rc(root=ROOT):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH, so bias_rc cannot be extracted")
    netlist = root / "build" / "extracted" / "bias_rc.spice"
    netlist.unlink(missing_ok=True)
    build("bias_rc", root / "build")
    done = subprocess.run([signoff, "extract", CONFIG, "bias_rc"], cwd=root,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract bias_rc wrote no {netlist} (exit status "
                    f"{done.returncode}): {done.stdout}{done.stderr}")
    return netlist


def test_extracted_line_is_read():
    line = sizing.find_line(extract_bias_rc())
    assert len(line.r0) == 40 and len(line.inner) == 39
    assert {e.params["l"] for e in line.r0} == {"43.75"}
    assert len(line.c0) == 9 and len(line.bypass) == 2
    assert len([e for e in line.diode_mos if e.model.endswith("pfet_01v8_lvt")]) == 16


# the limits of test_hand_values_match_ac on the schematic
@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_85"])
def test_hand_values_match_ac_on_extracted_netlist(corner):
    result = sizing.compare(extract_bias_rc(), Corner.parse(corner), BENCH)
    assert result.sizing.c_line_parasitic > 0 and result.sizing.c_diode_parasitic > 0
    assert sizing.agrees(result.sizing.fc_flat, result.ac["fc_khz"] * 1e3)
    assert abs(result.fc_ratio - 1) < 0.02
    assert sizing.agrees(result.sizing.tau_fast_3db, result.ac["tau_fast_us"] * 1e-6)


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="signoff is not on PATH"):
        extract_bias_rc(tmp_path)


def test_extraction_that_writes_nothing_fails(tmp_path, monkeypatch):
    # a netlist left from an earlier run must not stand in for a fresh one
    stale = tmp_path / "build" / "extracted" / "bias_rc.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(SCHEMATIC.read_text())
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(pytest.fail.Exception, match="wrote no .*bias_rc.spice"):
        extract_bias_rc(tmp_path)


def test_extracted_netlist_without_ngspice_fails(monkeypatch, tmp_path):
    netlist = extract_bias_rc()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        sizing.compare(netlist, Corner("tt", 27), BENCH)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_prints_the_table(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert sizing.main(["bias", "--corners", "tt_27,ss_m40", "--ac"]) == 0
    out = capsys.readouterr().out
    assert "fc .ac kHz" in out
    assert out.count("\n") == 5
    assert " tt_27 " in out and "ss_m40 " in out


def test_command_line_fails_on_a_bad_input(capsys, tmp_path):
    assert sizing.main(["bias", "--corners", "tt27"]) == 1
    assert sizing.main(["bias", "--netlist", str(tmp_path / "none.spice"),
                        "--corners", "tt_27"]) == 1
    assert "no netlist" in capsys.readouterr().err
