# ----------------------------------------------------------------------
# test_cascode.py  Cascoded mirrors and the cascoded E_Iref mirror
# ----------------------------------------------------------------------

import math
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from assayfront import blocks, dev, prims, readback
from assayfront.layout import Layout
from assayfront.prims import PatternError
from assayfront.tech import RULES, KitError

SCHEMATIC = Path(__file__).parent.parent / "schematics" / "bias_rc.spice"
EIREF_PORTS = ["vdd", "g", "iref", "x1", "x2", "a", "ictrl"]


def mirror(**changes):
    args = dict(ref=dev.pfet_01v8_lvt(w=2, l=1), ratio=(1, 1), pattern="ABBA",
                dummies=2, drains=("x1", "x2"), gate="g", source="vdd",
                cascode=dev.pfet_01v8_lvt(w=2, l=0.5), cascode_gate="vc",
                outputs=("in", "out"))
    args.update(changes)
    return prims.Mirror(**args)


def nfet_mirror(**changes):
    args = dict(ref=dev.nfet_01v8_lvt(w=3, l=0.5, nf=2), ratio=(1, 2),
                pattern="BBAABB", dummies=2, drains=("x1", "x2"), gate="g",
                source="vss", cascode=dev.nfet_01v8_lvt(w=1, l=0.5),
                cascode_gate="vc", outputs=("in", "out"), cascode_body="vss")
    args.update(changes)
    return prims.Mirror(**args)


def wells(lay: Layout) -> list[tuple[int, int, int, int]]:
    """Joined n-well regions, each checked to be one rectangle."""
    shapes = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in lay.on("nwell")]
    out = []
    for poly in gdstk.boolean(shapes, [], "or"):
        (x0, y0), (x1, y1) = poly.bounding_box()
        assert poly.area() == pytest.approx((x1 - x0) * (y1 - y0))
        out.append((round(x0), round(y0), round(x1), round(y1)))
    return sorted(out)


def gap(a, b) -> float:
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def inside(rect, box) -> bool:
    return box[0] <= rect.x0 and rect.x1 <= box[2] and box[1] <= rect.y0 \
        and rect.y1 <= box[3]


def least_gap(regions) -> float:
    return min(gap(a, b) for i, a in enumerate(regions) for b in regions[i + 1:])


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_cascode_nets_and_bodies():
    lay = mirror().layout()
    cascodes = {(d.name, d.d, d.g, d.s, d.b) for d in lay.devices
                if d.name in ("ca", "cb")}
    assert cascodes == {("ca", "in", "vc", "x1", "x1"), ("cb", "out", "vc", "x2", "x2")}
    main = [d for d in lay.devices if d.name not in ("ca", "cb")]
    assert len(main) == 6
    assert all(d.s == d.b == "vdd" for d in main)
    assert sorted(d.d for d in main if d.g == "g") == ["x1", "x1", "x2", "x2"]
    assert lay.ports == ["vdd", "g", "x1", "x2", "vc", "in", "out"]


def test_shared_well_bodies():
    lay = mirror(cascode_body="vdd").layout()
    assert {d.b for d in lay.devices} == {"vdd"}


def test_nfet_cascodes_in_the_substrate():
    lay = nfet_mirror().layout()
    assert {d.b for d in lay.devices} == {"vss"}
    assert not lay.on("nwell")


def schematic_mirror() -> Counter:
    """Main and cascode devices of bias_rc_eiref, inner series nodes unnamed."""
    text = SCHEMATIC.read_text()
    body = re.search(r"^\.subckt bias_rc_eiref .*?^\.ends", text, re.S | re.M)[0]
    out: Counter = Counter()
    for line in body.splitlines():
        fields = line.split()
        if not fields or not re.match(r"X[abc]\d", fields[0]):
            continue
        nodes = [n if n in EIREF_PORTS else "inner" for n in fields[1:5]]
        params = dict(f.split("=") for f in fields[6:])
        out[(fields[5].removeprefix("sky130_fd_pr__"), *nodes,
             float(params["w"]), float(params["l"]))] += 1
    return out


def drawn_mirror(lay: Layout) -> Counter:
    out: Counter = Counter()
    for d in lay.devices:
        if d.name.startswith("dum"):
            continue
        nodes = [n if n in EIREF_PORTS else "inner" for n in (d.d, d.g, d.s, d.b)]
        out[(d.model, *nodes, float(d.w), float(d.l))] += 1
    return out


def test_eiref_cascode_matches_schematic():
    expected = schematic_mirror()
    assert sum(expected.values()) == 18
    assert drawn_mirror(blocks.eiref_cascoded().layout()) == expected


def test_eiref_cascode_netlist_lines(tmp_path):
    blocks.eiref_cascoded().write(spice=tmp_path / "e.spice")
    text = (tmp_path / "e.spice").read_text()
    assert ".subckt eiref_cascode vdd g iref x1 x2 a ictrl" in text
    assert "Xca a iref x1 x1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1" in text
    assert "Xcb ictrl iref x2 x2 sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(lines) == 26


@pytest.mark.parametrize("ratio, pattern", [((1, 2), "BAB"), ((2, 1), "ABA")])
def test_cascode_follows_the_ratio(ratio, pattern):
    m = mirror(ratio=ratio, pattern=pattern)
    for letter, parts in zip("AB", ratio):
        c = m.cascode_device(letter)
        assert (c.w, c.nf, c.l) == (2 * parts, parts, 0.5)
    widths = {d.name: d.w for d in m.layout().devices if d.name in ("ca", "cb")}
    assert widths == {"ca": 2 * ratio[0], "cb": 2 * ratio[1]}


def test_cascode_device_refusals():
    with pytest.raises(PatternError, match="none of the letters"):
        mirror().cascode_device("C")
    with pytest.raises(PatternError, match="no cascodes"):
        mirror(cascode=None, cascode_gate="vc", outputs=None).cascode_device("A")


# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"cascode": "pfet_01v8_lvt"}, "typed device"),
    ({"cascode": dev.nfet_01v8_lvt(w=2, l=0.5)}, "polarity"),
    ({"outputs": ("in",)}, "1 output nets for 2"),
    ({"outputs": ("in", "out", "spare")}, "3 output nets for 2"),
    ({"outputs": "io"}, "tuple of net names"),
    ({"outputs": 7}, "tuple of net names"),
    ({"outputs": ("in", "")}, "net name"),
    ({"outputs": ("in", "o ut")}, "net name"),
    ({"outputs": ("in", None)}, "net name"),
    ({"cascode_gate": ""}, "net name"),
    ({"cascode_body": None}, "net name"),
    ({"outputs": ("out", "out")}, "output net out repeats"),
    ({"drains": ("x1", "x1")}, "drain net x1 repeats"),
    ({"outputs": ("x2", "out")}, "also a drain net"),
    ({"outputs": ("in", "vdd")}, "source net"),
    ({"outputs": ("g", "out")}, "gate net"),
    ({"cascode_gate": "x1"}, "also a drain net"),
    ({"cascode_gate": "vdd"}, "source net"),
    ({"cascode_gate": "g"}, "gate net"),
    ({"cascode_body": "x1"}, "signal net"),
    ({"cascode_body": "out"}, "signal net"),
    ({"cascode_body": "vc"}, "signal net"),
    ({"cascode_space": -5}, "cascode_space"),
    ({"cascode_space": 3}, "cascode_space"),
    ({"cascode_space": 2.5}, "cascode_space"),
    ({"cascode_space": True}, "cascode_space"),
    ({"cascode_space": "320"}, "cascode_space"),
])
def test_refused_cascode_input(changes, message):
    with pytest.raises(PatternError, match=message):
        mirror(**changes)


@pytest.mark.parametrize("changes", [
    {"outputs": ("in", "out")}, {"cascode_gate": "vb"}, {"cascode_body": "vdd"},
    {"cascode_space": 2040},
])
def test_cascode_options_without_a_cascode(changes):
    args = {"cascode": None, "outputs": None, **changes}
    with pytest.raises(PatternError, match="need a cascode device"):
        mirror(**args)


@pytest.mark.parametrize("changes, message", [
    ({"cascode_body": "source"}, "isolated p-well"),
    ({"cascode_body": "vdd"}, "substrate 'vss'"),
])
def test_refused_nfet_bodies(changes, message):
    with pytest.raises(PatternError, match=message):
        nfet_mirror(**changes)


def test_cascode_of_a_missing_kit():
    with pytest.raises(KitError, match="nokit"):
        dev.pfet_01v8_lvt(w=2, l=0.5, kit="nokit")


@pytest.mark.parametrize("space", [0, 5])
def test_cascode_space_at_the_limits(space):
    m = mirror(cascode_space=space)
    main, upper = m.parts()
    assert min(r.y0 for r in upper.on("nwell")) - main.bbox()[3] == space


def test_default_outputs():
    assert mirror(outputs=None).outputs == ("oa", "ob")


# ----------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------

def test_own_well_per_cascode():
    m = mirror()
    lay = m.layout()
    regions = wells(lay)
    assert len(regions) == 3
    assert least_gap(regions) >= RULES.nwell_space
    main_well = min(regions, key=lambda box: box[1])
    for box in regions:
        if box == main_well:
            assert not any(inside(r, box) for r in lay.on("tap"))
            continue
        taps = [r for r in lay.on("tap") if inside(r, box)]
        assert len(taps) == 1
        tied = {r.net for r in lay.on("met1") if (r.x0, r.y0, r.x1, r.y1) ==
                (taps[0].x0, taps[0].y0, taps[0].x1, taps[0].y1)}
        labels = {r.net for r in lay.on("nwell") if inside(r, box)}
        assert len(tied) == 1 and tied == labels
    assert {r.net for r in lay.on("nwell")} == {"vdd", "x1", "x2"}


@pytest.mark.parametrize("ratio, pattern", [((1, 2), "BAB"), ((2, 1), "ABA")])
def test_unequal_cascodes_in_both_orders(ratio, pattern):
    m = mirror(ratio=ratio, pattern=pattern)
    main, upper = m.parts()
    regions = wells(upper)
    assert len(regions) == 2
    assert gap(*regions) >= RULES.nwell_space
    x0, _, x1, _ = upper.bbox()
    assert x0 + x1 == main.bbox()[0] + main.bbox()[2]
    x0, _, x1, _ = upper.bbox(("diff", "poly", "li", "nwell"))
    for net in ("vc", "in", "out"):
        track = upper.pins[net]
        assert track.x0 < x0 and track.x1 > x1


def test_shared_well():
    main, upper = mirror(cascode_body="vdd").parts()
    regions = wells(upper)
    assert len(regions) == 1
    assert {r.net for r in upper.on("nwell")} == {"vdd"}
    assert not upper.on("tap")
    assert all(inside(r, regions[0]) for r in upper.on("diff"))
    assert gap(regions[0], wells(main)[0]) >= RULES.nwell_space


def test_eiref_cascode_wells():
    lay = blocks.eiref_cascoded().layout()
    regions = wells(lay)
    assert len(regions) == 3
    assert least_gap(regions) == RULES.nwell_space
    assert {r.net for r in lay.on("nwell")} == {"vdd", "x1", "x2"}


def test_ring_space_just_short():
    m = blocks.eiref_cascoded().mirror()
    m.cascode_space -= RULES.grid
    lay = blocks.ring_main_row(m, EIREF_PORTS, "short")
    assert least_gap(wells(lay)) == RULES.nwell_space - RULES.grid


def test_drops_clear_of_main_vias():
    main, _ = nfet_mirror().parts()
    vias = main.on("via")
    for i, a in enumerate(vias):
        for b in vias[i + 1:]:
            assert not (a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1)


# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

def test_eiref_cascode_pins():
    lay = blocks.eiref_cascoded().write()
    assert lay.ports == EIREF_PORTS
    assert all(lay.pins[net].layer == "met2" and lay.pins[net].net == net
               for net in EIREF_PORTS)
    assert not lay.on("met3")
    width = lay.bbox()[2] - lay.bbox()[0]
    plain = blocks.eiref_mirror().write()
    assert width <= plain.bbox()[2] - plain.bbox()[0]


def test_plain_mirror_has_one_part():
    m = prims.Mirror(ref=dev.pfet_01v8_lvt(w=2, l=1), ratio=(1, 1), pattern="ABBA")
    main, upper = m.parts()
    assert upper is None
    assert main.rects == m.layout().rects


def test_mirror_attributes_with_cascodes():
    m = mirror()
    assert m.units == ["dummy", "A", "B", "B", "A", "dummy"]
    assert m.letters == "AB" and m.common_centroid
    assert m.centroids() == {"A": 0.0, "B": 0.0}
    assert m.device("A").w == 4


def test_ring_main_row_refuses_a_plain_mirror():
    with pytest.raises(ValueError, match="no cascodes"):
        blocks.ring_main_row(blocks.eiref_mirror().mirror(), ["vdd"], "plain")


def test_ring_main_row_refuses_wrong_ports():
    with pytest.raises(ValueError, match="differ from the pins"):
        blocks.ring_main_row(mirror(), ["vdd", "g"], "short")


# ----------------------------------------------------------------------
# Gates read back from the GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("obj", [
    blocks.eiref_cascoded(), blocks.sample_cascode_mirror(),
    mirror(cascode_body="vdd"), mirror(ratio=(2, 1), pattern="ABA"), nfet_mirror(),
])
def test_gates_in_gds_match_netlist(obj, tmp_path):
    lay = obj.write(gds=tmp_path / "cell.gds")
    census = readback.gate_census(readback.read_gates(tmp_path / "cell.gds"))
    assert census == readback.netlist_census(lay)


def test_eiref_cascode_gates(tmp_path):
    lay = blocks.eiref_cascoded().write(gds=tmp_path / "e.gds")
    census = readback.gate_census(readback.read_gates(tmp_path / "e.gds"))
    assert census == Counter({("pfet_01v8_lvt", 20.0, 20.0): 24,
                              ("pfet_01v8_lvt", 8.0, 4.0): 2})
    lay.devices = [d for d in lay.devices if d.name != "cb"]
    assert census != readback.netlist_census(lay)
