# ----------------------------------------------------------------------
# test_resistor.py  Serpentine poly resistor and its sample cells
# ----------------------------------------------------------------------

import math
import re
import shutil
import subprocess

import gdstk
import pytest

from assayfront import blocks, prims, resistor, tech
from assayfront.prims import Resistor

LEG_MIN = resistor.LEG_MIN_UM

EXTRACT_CONFIG = """\
kind = "analog"
kit  = "sky130"

[library]
cells     = ["{cell}"]
layout    = "build/gds/{{cell}}.gds"
schematic = "build/views/{{cell}}.spice"
"""

OP_DECK = """\
* extracted {cell}, resistance between p and n at tt
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
Xdut p 0 0 {cell}
Itest 0 p dc {current}
.control
set num_threads=1
op
print v(p)
.endc
.end
"""


def bars(path):
    """poly.res rectangles of the top cell as (x0, y0, x1, y1) in nm."""
    lib = gdstk.read_gds(str(path))
    (top,) = lib.top_level()
    layer, datatype = tech.LAYERS["poly.res"]
    out = []
    for poly in top.polygons:
        if (poly.layer, poly.datatype) != (layer, datatype):
            continue
        (x0, y0), (x1, y1) = poly.bounding_box()
        assert poly.area() == pytest.approx((x1 - x0) * (y1 - y0))
        out.append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return sorted(out)


# ----------------------------------------------------------------------
# Limits and refused input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("length, legs", [
    (LEG_MIN, 1), (4 * LEG_MIN, 4), (0.505, 1), (20, 1), (220, 5), (1750, 40),
])
def test_sizes_on_the_limits(length, legs):
    r = Resistor(length, legs)
    assert r.leg_length * legs == pytest.approx(length)


@pytest.mark.parametrize("length, legs, message", [
    (LEG_MIN - 0.005, 1, "below the kit's minimum"),
    (4 * LEG_MIN - 0.02, 4, "below the kit's minimum"),
    (0.005, 1, "below the kit's minimum"),
    (0, 1, "positive"),
    (-220, 5, "positive"),
    (220.002, 5, "grid"),
    (220.0025, 1, "grid"),
    (220, 3, "off the 5 nm grid"),
    (220, 0, "legs"),
    (220, -1, "legs"),
    (220, 2.0, "legs"),
    (220, True, "legs"),
])
def test_sizes_past_the_limits(length, legs, message):
    with pytest.raises(ValueError, match=message):
        Resistor(length, legs)


@pytest.mark.parametrize("length", ["220", None, math.nan, math.inf, True, [220]])
def test_garbled_length(length):
    with pytest.raises(ValueError, match="length"):
        Resistor(length)


@pytest.mark.parametrize("nets", [
    {"p": ""}, {"n": "a b"}, {"body": None}, {"name": 7}, {"p": " p"},
    {"p": "x", "n": "x"}, {"body": "p"}, {"n": "vss"},
])
def test_garbled_nets(nets):
    with pytest.raises(ValueError, match="must"):
        Resistor(220, 5, **nets)


# ----------------------------------------------------------------------
# Hand value
# ----------------------------------------------------------------------

def test_hand_value_from_squares():
    body = 2000 * (44 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34)
    head = 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41)
    assert Resistor(220, 5).ohms == pytest.approx(5 * (body + 2 * head), rel=1e-12)


def test_each_leg_adds_two_heads():
    one, five = Resistor(220, 1), Resistor(220, 5)
    assert five.ohms - one.ohms == pytest.approx(
        4 * (2 * resistor.HEAD_OHMS - resistor.SHEET_OHMS * resistor.LENGTH_LOSS
             / resistor.BODY_WIDTH))


@pytest.mark.parametrize("length, legs", [(20, 1), (220, 5), (1750, 40), (0.5, 1)])
def test_from_ohms_round_trip(length, legs):
    r = Resistor(length, legs)
    assert Resistor.from_ohms(r.ohms, legs=legs) == r


@pytest.mark.parametrize("ohms, legs", [(10e6, 40), (1e6, 5), (12345.0, 1)])
def test_from_ohms_within_half_a_grid_step(ohms, legs):
    r = Resistor.from_ohms(ohms, legs=legs, name="r0")
    step = resistor.SHEET_OHMS * 0.0025 / resistor.BODY_WIDTH * legs
    assert abs(r.ohms - ohms) <= step
    assert r.legs == legs and r.name == "r0"


def test_from_ohms_at_the_least_leg():
    least = Resistor(3 * LEG_MIN, 3).ohms
    assert Resistor.from_ohms(least, legs=3).leg_length == LEG_MIN
    with pytest.raises(ValueError, match="below the kit's minimum"):
        Resistor.from_ohms(least * 0.99, legs=3)


@pytest.mark.parametrize("ohms", [0, -1e6, math.nan, math.inf, "1e6", None, True])
def test_from_ohms_garbled(ohms):
    with pytest.raises(ValueError, match="ohms"):
        Resistor.from_ohms(ohms, legs=5)


@pytest.mark.parametrize("legs", [0, 2.5, None])
def test_from_ohms_bad_legs(legs):
    with pytest.raises(ValueError, match="legs"):
        Resistor.from_ohms(1e6, legs=legs)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_netlist_lines_of_the_sample(tmp_path):
    blocks.sample_resistor().write(spice=tmp_path / "s.spice")
    text = (tmp_path / "s.spice").read_text()
    assert ".subckt sample_resistor p n vss" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert lines == [
        "Xres_0 p res_n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=44",
        "Xres_1 res_n1 res_n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=44",
        "Xres_2 res_n2 res_n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=44",
        "Xres_3 res_n3 res_n4 vss sky130_fd_pr__res_xhigh_po_0p35 l=44",
        "Xres_4 res_n4 n vss sky130_fd_pr__res_xhigh_po_0p35 l=44",
    ]


def test_netlist_of_one_bar(tmp_path):
    r = Resistor(20, p="a", n="iref", body="sub", name="xr")
    lay = r.write(spice=tmp_path / "xr.spice")
    text = (tmp_path / "xr.spice").read_text()
    assert "Xxr a iref sub sky130_fd_pr__res_xhigh_po_0p35 l=20" in text
    assert lay.ports == ["a", "iref"]


def test_netlist_of_r0():
    els = Resistor(1750, 40, name="r0").layout().elements
    assert len(els) == 40
    assert sum(dict(e.params)["l"] for e in els) == pytest.approx(1750)
    assert els[0].nodes[0] == "p" and els[-1].nodes[1] == "n"
    assert all(a.nodes[1] == b.nodes[0] for a, b in zip(els, els[1:]))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("length, legs", [(20, 1), (220, 5), (220, 4), (1750, 40)])
def test_body_length_read_back(length, legs, tmp_path):
    Resistor(length, legs).write(gds=tmp_path / "r.gds", spice=tmp_path / "r.spice")
    found = bars(tmp_path / "r.gds")
    assert len(found) == legs
    assert all(x1 - x0 == 350 for x0, _, x1, _ in found)
    assert sum(y1 - y0 for _, y0, _, y1 in found) == round(length * 1000)
    assert len({y1 - y0 for _, y0, _, y1 in found}) == 1


@pytest.mark.parametrize("legs", [1, 2, 3, 4])
def test_heads_and_joins(legs):
    lay = Resistor(4 * legs, legs).layout()
    body = 4000
    for bar in lay.on("poly"):
        assert (bar.y0, bar.y1) == (-2080, body + 2080)
    slots = lay.on("licon")
    assert len(slots) == 2 * legs
    assert all((s.width, s.height) == (190, 2000) for s in slots)
    joins = [r for r in lay.on("li") if r.width > 350]
    assert len(joins) == legs - 1
    assert [j.y0 == body for j in joins] == [i % 2 == 0 for i in range(legs - 1)]


@pytest.mark.parametrize("legs, n_on_top", [(1, True), (2, False), (3, True), (4, False)])
def test_pins_on_metal2(legs, n_on_top):
    lay = Resistor(4 * legs, legs).layout()
    p, n = lay.pins["p"], lay.pins["n"]
    assert (p.layer, p.net, n.layer, n.net) == ("met2", "p", "met2", "n")
    assert p.y1 <= 0 and p.x0 == 0
    assert (n.y0 >= 4000) == n_on_top
    assert n.x0 == (legs - 1) * resistor.PITCH
    for layer in ("met3", "via2", "met4", "via3"):
        assert not lay.on(layer)


@pytest.mark.parametrize("legs", [1, 3])
def test_marker_width_and_enclosure(legs):
    lay = Resistor(4 * legs, legs).layout()
    (urpm,) = lay.on("urpm")
    x0, y0, x1, y1 = lay.bbox(("poly",))
    assert urpm.width >= 1270 and urpm.height >= 1270
    assert min(x0 - urpm.x0, urpm.x1 - x1, y0 - urpm.y0, urpm.y1 - y1) >= 400
    for layer, grow in (("npc", 95), ("psdm", 110)):
        (r,) = lay.on(layer)
        assert (r.x0, r.y0, r.x1, r.y1) == (x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def test_r0_about_square():
    x0, y0, x1, y1 = Resistor(1750, 40).layout().bbox()
    width, height = (x1 - x0) / 1000, (y1 - y0) / 1000
    assert 1.0 <= height / width <= 1.6, (width, height)


def test_sample_sits_in_a_ptap_ring():
    lay = blocks.sample_resistor().layout()
    assert lay.ports == ["p", "n", "vss"]
    assert lay.pins["vss"].layer == "met1"
    assert lay.on("tap") and not lay.on("nwell")
    assert {e.nodes[2] for e in lay.elements} == {"vss"}


# ----------------------------------------------------------------------
# Extracted resistance against the hand value
# ----------------------------------------------------------------------

def extract(cell, root):
    """Views of one cell and Magic's netlist of it, through signoff extract."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the cell cannot be extracted")
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "extract.toml").write_text(EXTRACT_CONFIG.format(cell=cell))
    run = subprocess.run(["signoff", "extract", "signoff/extract.toml", cell],
                         cwd=root, capture_output=True, text=True, timeout=300)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if run.returncode or not netlist.is_file():
        raise RuntimeError(f"signoff extract {cell} failed ({run.returncode}): "
                           f"{run.stdout}{run.stderr}")
    return netlist


def simulated_ohms(cell, netlist, root, current=1e-9):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = root / "op.sp"
    deck.write_text(OP_DECK.format(cell=cell, kit=tech.kit_path(), netlist=netlist,
                                   current=current))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=root,
                         capture_output=True, text=True, timeout=300)
    found = re.search(r"^v\(p\)\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode or not found:
        raise RuntimeError(f"ngspice gave no v(p) ({run.returncode}): "
                           f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(found[1]) / current


def built(cell, root):
    obj = blocks.CELLS[cell]()
    obj.write(spice=root / "build" / "views" / f"{cell}.spice",
              gds=root / "build" / "gds" / f"{cell}.gds",
              lef=root / "build" / "views" / f"{cell}.lef")
    return obj


@pytest.mark.parametrize("cell, legs", [("sample_resistor", 5),
                                        ("sample_resistor_r0", 40)])
def test_extracted_sample_against_hand_value(cell, legs, tmp_path):
    ring = built(cell, tmp_path)
    netlist = extract(cell, tmp_path)

    # one device for each bar, at the drawn length
    text = netlist.read_text()
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) l=(\S+)",
                         text, re.M)
    res = ring.around
    assert len(devices) == res.legs == legs
    assert {d[3] for d in devices} == {"res_xhigh_po_0p35"}
    assert {d[2] for d in devices} == {"vss"}
    assert [float(d[4]) for d in devices] == [res.leg_length] * res.legs

    ohms = simulated_ohms(cell, netlist, tmp_path)
    assert ohms == pytest.approx(res.ohms, rel=0.02)


def test_extraction_of_a_missing_layout_fails(tmp_path):
    built("sample_resistor", tmp_path)
    (tmp_path / "build" / "gds" / "sample_resistor.gds").unlink()
    with pytest.raises(RuntimeError, match="signoff extract"):
        extract("sample_resistor", tmp_path)


def test_extraction_of_a_garbled_layout_fails(tmp_path, cases):
    built("sample_resistor", tmp_path)
    shutil.copy(cases / "garbled_gds.bin",
                tmp_path / "build" / "gds" / "sample_resistor.gds")
    with pytest.raises(RuntimeError, match="signoff extract"):
        extract("sample_resistor", tmp_path)


def test_simulation_of_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt sample_resistor p n vss\nXr p n vss nomodel l=1\n.ends\n")
    with pytest.raises(RuntimeError, match="v\\(p\\)"):
        simulated_ohms("sample_resistor", netlist, tmp_path)
