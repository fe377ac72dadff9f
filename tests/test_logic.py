# ----------------------------------------------------------------------
# test_logic.py  Gates and groups of the control logic
# ----------------------------------------------------------------------

import itertools
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from assayfront import dev, logic, readback, views
from assayfront.blocks import CELLS
from assayfront.logic import Column, Group, Inverter, LogicError, Member, Nor2

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/potentiostat.toml"

N05 = dev.nfet_01v8(w=0.42, l=0.5)
P05 = dev.pfet_01v8(w=0.42, l=0.5)
N1  = dev.nfet_01v8(w=0.42, l=1)
P1  = dev.pfet_01v8(w=0.42, l=1)


def schematic_lines(subckt):
    text = (ROOT / "schematics" / "bias_rc.spice").read_text()
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}", text, re.M | re.S)
    return [ln for ln in body[0].splitlines() if ln.startswith("X")]


def device_lines(obj):
    return [ln for ln in views.spice_lines(obj.layout()) if ln.startswith("X")]


def written(obj, tmp_path):
    name = obj.name
    lay = obj.write(spice=tmp_path / f"{name}.spice", gds=tmp_path / f"{name}.gds",
                    lef=tmp_path / f"{name}.lef")
    return lay, tmp_path / f"{name}.gds"


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_inverter_netlist_is_the_schematic_one():
    inv = Inverter(N05, P05, name="bias_rc_inv")
    assert device_lines(inv) == schematic_lines("bias_rc_inv")
    assert views.spice_lines(inv.layout())[0] == ".subckt bias_rc_inv vdd vss a y"


def test_nor2_netlist_is_the_schematic_one():
    nor = Nor2(N05, P05, name="bias_rc_nor2")
    assert device_lines(nor) == schematic_lines("bias_rc_nor2")
    assert views.spice_lines(nor.layout())[0] == ".subckt bias_rc_nor2 vdd vss a b y"


def test_nets_renamed():
    inv = Inverter(N1, P1, a="r", y="rb", vdd="vpwr", vss="vgnd", name="i2")
    assert device_lines(inv) == [
        "Xp rb r vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1",
        "Xn rb r vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1"]
    assert inv.layout().ports == ["vpwr", "vgnd", "r", "rb"]


def test_group_keeps_member_order_and_drain_order():
    g = Group([Member(N05, "dn", "r", "pd", "vss", "vss"),
               Member(P05, "dp", "vdd", "pd", "p", "vdd")],
              ports=("r", "pd", "p"), name="delay")
    assert device_lines(g) == [
        "Xdn r pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1",
        "Xdp vdd pd p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1"]
    assert g.layout().ports == ["vdd", "vss", "r", "pd", "p"]


def test_default_ports_in_order_of_use():
    g = Group([Member(N05, "n0", "y", "a", "vss", "vss")], name="one")
    assert g.ports == ("y", "a")
    assert g.layout().ports == ["vss", "y", "a"]


# ----------------------------------------------------------------------
# Pins and layers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell, ports", [("sample_inverter", ["vdd", "vss", "a", "y"]),
                                         ("sample_nor2", ["vdd", "vss", "a", "b", "y"])])
def test_pins_on_met2(cell, ports, tmp_path):
    lay, _ = written(CELLS[cell](), tmp_path)
    assert lay.ports == ports
    for net in ports:
        pin = lay.pins[net]
        assert pin.layer == "met2" and pin.net == net
        # room for a via2 of 0.2 um with 0.085 um and 0.04 um of met2 around it
        assert pin.width >= 370 and pin.height >= 280
    assert lay.pins["vdd"].y0 > max(lay.pins[n].y1 for n in ports if n != "vdd")
    assert lay.pins["vss"].y1 < min(lay.pins[n].y0 for n in ports if n != "vss")
    lef = (tmp_path / f"{cell}.lef").read_text()
    assert re.findall(r"PIN (\S+)\s+DIRECTION \w+ ;\s+USE \w+ ;\s+PORT\s+LAYER (\S+)",
                      lef) == [(net, "met2") for net in ports]


@pytest.mark.parametrize("cell", ["sample_inverter", "sample_nor2"])
def test_met3_left_free(cell):
    lay = CELLS[cell]().layout()
    assert not [r for r in lay.rects if r.layer in ("met3", "via2", "met4", "via3")]


@pytest.mark.parametrize("cell", ["sample_inverter", "sample_nor2"])
def test_own_taps_and_well(cell):
    lay = CELLS[cell]().layout()
    taps = sorted(lay.on("tap"), key=lambda r: r.y0)
    assert len(taps) == 2
    ptap, ntap = taps
    wells = [r for r in lay.on("nwell") if r.x0 <= ntap.x0 and ntap.x1 <= r.x1
             and r.y0 <= ntap.y0 and ntap.y1 <= r.y1]
    assert len(wells) == 1 and wells[0].net == "vdd"
    assert not any(r.y0 < ptap.y1 + 1000 for r in lay.on("nwell"))
    assert [r for r in lay.on("psdm") if r.x0 <= ptap.x0 and r.y0 <= ptap.y0
            and ptap.x1 <= r.x1 and ptap.y1 <= r.y1]
    assert [r for r in lay.on("nsdm") if r.x0 <= ntap.x0 and r.y0 <= ntap.y0
            and ntap.x1 <= r.x1 and ntap.y1 <= r.y1]


def test_short_track_grows_to_its_minimum():
    lay = Inverter(N05, P05).layout()
    assert lay.pins["a"].width == logic.TRACK_MIN
    nor = Nor2(N05, P05).layout()
    # y joins two drains, so its track is longer than the minimum
    assert nor.pins["y"].width > logic.TRACK_MIN


# ----------------------------------------------------------------------
# Widest and tallest picks, in both orders
# ----------------------------------------------------------------------

@pytest.mark.parametrize("n, p", [(N1, P05), (N05, P1)])
def test_taps_span_the_wider_row(n, p):
    lay = Inverter(n, p).layout()
    taps = lay.on("tap")
    drawn = [r for r in lay.rects if r.layer in logic.DRAWN]
    assert len({(r.x0, r.x1) for r in taps}) == 1
    assert taps[0].x0 == min(r.x0 for r in drawn)
    assert taps[0].x1 == max(r.x1 for r in drawn)


@pytest.mark.parametrize("widths", [(0.42, 1.0), (1.0, 0.42)])
def test_well_covers_the_wider_pfet(widths):
    members = [Member(dev.pfet_01v8(w=w, l=0.5), f"p{k}", "y", f"a{k}", "vdd", "vdd")
               for k, w in enumerate(widths)]
    lay = Group(members, name="pair").layout()
    tap = lay.on("tap")[0]
    well = next(r for r in lay.on("nwell") if r.x0 <= tap.x0 and tap.x1 <= r.x1)
    diffs = lay.on("diff")
    assert well.y0 == min(r.y0 for r in diffs) - dev.R.nwell_enc_diff
    assert well.y1 == tap.y1 + dev.R.nwell_enc_diff


@pytest.mark.parametrize("widths", [(0.42, 1.0), (1.0, 0.42)])
def test_channel_above_the_taller_nfet(widths):
    members = [Member(dev.nfet_01v8(w=w, l=0.5), f"n{k}", "y", f"a{k}", "vss", "vss")
               for k, w in enumerate(widths)]
    lay = Group(members, name="pair").layout()
    buses = [r for r in lay.on("met1") if r.height == dev.BUS and r.net == "y"]
    lowest = min(r.y0 for r in lay.on("met2") if r.net != "vss")
    assert lowest == max(r.y1 for r in buses) + logic.EDGE_GAP


# ----------------------------------------------------------------------
# Track order
# ----------------------------------------------------------------------

def riser(net, x0):
    return Column(net, x0, x0 + logic.STUB, 0)


@pytest.mark.parametrize("gap, order", [(140, ["a", "b"]), (135, ["b", "a"])])
def test_risers_just_apart_and_just_too_close(gap, order):
    # b rises from the nfet row next to a falling from the pfet row
    rising = [riser("b", 0)]
    falling = [riser("a", logic.STUB + gap)]
    assert logic.track_order(["a", "b"], rising, falling) == order


@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]])
def test_constraint_wins_over_either_net_order(nets):
    rising = [riser("b", 0)]
    falling = [riser("a", 0)]
    assert logic.track_order(nets, rising, falling) == ["b", "a"]


def test_crossing_risers_refused():
    rising = [riser("x", 0), riser("z", 1000)]
    falling = [riser("z", 0), riser("x", 1000)]
    with pytest.raises(LogicError, match="cross in the channel"):
        logic.track_order(["x", "z"], rising, falling)


def test_crossing_group_refused():
    g = Group([Member(N05, "n0", "x", "i", "vss", "vss"),
               Member(N05, "n1", "z", "j", "vss", "vss"),
               Member(P05, "p0", "z", "i", "vdd", "vdd"),
               Member(P05, "p1", "x", "j", "vdd", "vdd")], name="cross")
    with pytest.raises(LogicError, match="cross in the channel"):
        g.layout()


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("make", [Inverter, Nor2])
@pytest.mark.parametrize("n, p, words", [
    (P05, P05, "n must be an nfet, not pfet_01v8"),
    (N05, N05, "p must be a pfet, not nfet_01v8"),
    (P05, N05, "n must be an nfet"),
    (dev.pfet_01v8_lvt(w=0.42, l=0.5), P05, "n must be an nfet, not pfet_01v8_lvt"),
    (None, P05, "n must be an nfet of the typed devices, not None"),
    (N05, None, "p must be a pfet of the typed devices, not None"),
    ("nfet_01v8", P05, "typed devices, not 'nfet_01v8'"),
])
def test_gate_devices_refused(make, n, p, words):
    with pytest.raises(LogicError, match=words):
        make(n, p)


@pytest.mark.parametrize("nets, words", [
    (dict(a="y"), "a and y are both on 'y'"),
    (dict(y="vss"), "y and vss are both on 'vss'"),
    (dict(vdd="vss"), "vdd and vss"),
    (dict(a=""), "a net ''"),
    (dict(a="a b"), "a net 'a b'"),
    (dict(y=3), "y net 3"),
    (dict(a=None), "a net None"),
    (dict(y="1y"), "y net '1y'"),
])
def test_inverter_nets_refused(nets, words):
    with pytest.raises(LogicError, match=words):
        Inverter(N05, P05, **nets)


@pytest.mark.parametrize("nets, words", [
    (dict(b="a"), "a and b are both on 'a'"),
    (dict(a="pm"), "a and the node between the pfets are both on 'pm'"),
    (dict(y="pm"), "node between the pfets"),
    (dict(b=""), "b net ''"),
])
def test_nor2_nets_refused(nets, words):
    with pytest.raises(LogicError, match=words):
        Nor2(N05, P05, **nets)


@pytest.mark.parametrize("name", ["", "2inv", "inv 1", None])
def test_gate_name_refused(name):
    with pytest.raises(LogicError, match="gate name"):
        Inverter(N05, P05, name=name)


def test_errors_are_value_errors():
    with pytest.raises(ValueError):
        Inverter(P05, N05)


@pytest.mark.parametrize("members, words", [
    ([], "one member or more"),
    ("n0", "one member or more"),
    ([(N05, "n0", "y", "a", "vss", "vss")], "is not a Member"),
    ([Member(None, "n0", "y", "a", "vss", "vss")], "typed transistor"),
    ([Member(N05, "n0", "y", "a", "vss", "vdd")], "body of nfet_01v8 n0 is on 'vdd'"),
    ([Member(P05, "p0", "y", "a", "vdd", "vss")], "not on the ntap net 'vdd'"),
    ([Member(N05, "n0", "y", "vdd", "vss", "vss")], "gate of n0 is on the rail"),
    ([Member(N05, "n0", "vdd", "a", "y", "vss")], "rail of the other row"),
    ([Member(P05, "p0", "y", "a", "vss", "vdd")], "rail of the other row"),
    ([Member(N05, "n0", "y", "a", "y", "vss")], "both on 'y'"),
    ([Member(N05, "n0", "y", "a", "vss", "vss"),
      Member(N05, "n0", "y", "b", "vss", "vss")], "'n0' is used twice"),
    ([Member(dev.nfet_03v3_nvt(w=0.42, l=0.5), "n0", "y", "a", "vss", "vss")],
     "thick-oxide"),
    ([Member(N05, "n 0", "y", "a", "vss", "vss")], "device name 'n 0'"),
    ([Member(N05, "n0", "", "a", "vss", "vss")], "d net of n0 ''"),
])
def test_group_members_refused(members, words):
    with pytest.raises(LogicError, match=words):
        Group(members)


def test_inner_net_on_two_terminals():
    g = Group([Member(N05, "n0", "m", "a", "vss", "vss"),
               Member(N05, "n1", "y", "b", "m", "vss")], ports=("a", "b", "y"))
    assert g.layout().ports == ["vss", "a", "b", "y"]


def test_inner_net_on_one_terminal_refused():
    with pytest.raises(LogicError, match="net 'm' reaches one terminal only"):
        Group([Member(N05, "n0", "m", "a", "vss", "vss")], ports=("a",))


@pytest.mark.parametrize("ports, words", [
    (("a", "x"), "port 'x' reaches no device"),
    (("a", "vss"), "rail 'vss' is a port of its own"),
    (("a", "a", "y"), "name a net twice"),
    ("a", "must be a list"),
    (("a", ""), "port ''"),
])
def test_group_ports_refused(ports, words):
    with pytest.raises(LogicError, match=words):
        Group([Member(N05, "n0", "y", "a", "vss", "vss")], ports=ports)


def test_group_rails_refused():
    with pytest.raises(LogicError, match="vdd and vss are both 'g'"):
        Group([Member(N05, "n0", "y", "a", "g", "g")], vdd="g", vss="g")


# ----------------------------------------------------------------------
# Gates read back from the GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("obj", [
    CELLS["sample_inverter"](),
    CELLS["sample_nor2"](),
    Inverter(N1, P1, name="inv_l1"),
    Group([Member(dev.nfet_01v8(w=0.84, l=0.5, nf=2), "n0", "y", "a", "vss", "vss"),
           Member(dev.nfet_01v8_lvt(w=0.42, l=1, ns=2), "n1", "vss", "b", "y", "vss"),
           Member(dev.pfet_01v8(w=2, l=0.5, nf=2, ns=2), "p0", "y", "a", "x", "vdd"),
           Member(dev.pfet_01v8_lvt(w=0.42, l=0.35), "p1", "x", "b", "vdd", "vdd")],
          ports=("a", "b", "y"), name="mixed"),
], ids=lambda obj: obj.name)
def test_gates_in_gds_match_netlist(obj, tmp_path):
    lay, gds = written(obj, tmp_path)
    gates = readback.read_gates(gds)
    assert readback.gate_census(gates) == readback.netlist_census(lay)


def test_census_sees_a_missing_gate(tmp_path):
    lay, gds = written(CELLS["sample_nor2"](), tmp_path)
    lay.devices.pop()
    assert readback.gate_census(readback.read_gates(gds)) != readback.netlist_census(lay)


def test_census_sees_a_wrong_flavour(tmp_path):
    lay, gds = written(CELLS["sample_inverter"](), tmp_path)
    lay.devices[0] = replace(lay.devices[0], model="pfet_01v8_lvt")
    assert readback.gate_census(readback.read_gates(gds)) != readback.netlist_census(lay)


# ----------------------------------------------------------------------
# Truth tables on the extracted netlists
# ----------------------------------------------------------------------
# signoff extract runs in about a second, so the test writes the cell's
# views to build/ as `make views` does and extracts them afresh

VDD   = 1.2
HOLD  = 20e-9
EDGE  = 0.1e-9
LOAD  = 5e-15
TRUTH = {"sample_inverter": (("a",), lambda a: not a),
         "sample_nor2": (("a", "b"), lambda a, b: not (a or b))}
MEASURE = re.compile(r"^(y\d+)[ \t]*=[ \t]*([-+0-9.eE]+)", re.M)


def extract(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    path.unlink(missing_ok=True)
    if cell in CELLS:
        CELLS[cell]().write(spice=ROOT / "build" / "views" / f"{cell}.spice",
                            gds=ROOT / "build" / "gds" / f"{cell}.gds",
                            lef=ROOT / "build" / "views" / f"{cell}.lef")
    done = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise RuntimeError(f"signoff extract {cell} made no {path.name}: "
                           f"{done.stdout}{done.stderr}")
    return path


def steps(inputs):
    """Every input combination in binary order, then the first again."""
    combos = list(itertools.product((0, 1), repeat=len(inputs)))
    return combos + combos[:1]


def read_levels(text, count):
    found = dict(MEASURE.findall(text))
    names = [f"y{k}" for k in range(count)]
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return [float(found[n]) for n in names]


def truth_deck(cell, netlist, inputs):
    ports = re.search(rf"^\.subckt {cell} (.*)$", netlist.read_text(), re.M)[1].split()
    combos = steps(inputs)
    lines = [f"{cell} truth table on the extracted netlist",
             f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/"
             "sky130.lib.spice tt",
             f".include {netlist}",
             f"vdd vdd 0 {VDD}", "vss vss 0 0", f"cy y 0 {LOAD}"]
    for i, net in enumerate(inputs):
        points = []
        for k, combo in enumerate(combos):
            level = VDD * combo[i]
            points += [f"{k * HOLD + EDGE:.4g} {level}", f"{(k + 1) * HOLD:.4g} {level}"]
        lines.append(f"v{net} {net} 0 pwl(0 {VDD * combos[0][i]} {' '.join(points)})")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    lines.append(f".tran 10p {len(combos) * HOLD:.4g}")
    lines += [".control", "set num_threads=1", "run"]
    for k in range(len(combos)):
        lines.append(f"meas tran y{k} find v(y) at={(k + 1) * HOLD - 1e-9:.4g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", combos


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_truth_table_on_extracted_netlist(cell, tmp_path):
    inputs, function = TRUTH[cell]
    netlist = extract(cell)
    deck, combos = truth_deck(cell, netlist, inputs)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    levels = read_levels(done.stdout, len(combos))
    wrong = [(combo, round(level, 3)) for combo, level in zip(combos, levels)
             if not (level > 0.9 * VDD if function(*combo) else level < 0.1 * VDD)]
    assert not wrong, f"{cell}: output wrong for {wrong}"


def test_extract_of_an_unlisted_cell_fails():
    with pytest.raises(RuntimeError, match="made no nocell.spice"):
        extract("nocell")


@pytest.mark.parametrize("text", ["", "y0 = 1.2\n", "y0 = 1.2\ny1 = \n", "garbled\x00"])
def test_missing_levels_fail(text):
    with pytest.raises(RuntimeError, match="printed no (y0, )?y1$"):
        read_levels(text, 2)
