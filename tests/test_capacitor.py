# ----------------------------------------------------------------------
# test_capacitor.py  MIM capacitor arrays, limits, views and extraction
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from assayfront import blocks, prims
from assayfront.build import build
from assayfront.capacitor import (ARRAY_MAX, SIDE_MAX, SIDE_MIN, Capacitor,
                                  CapacitorError, capacitance_deck, unit_farads)
from assayfront.tech import LAYERS, KitError

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/potentiostat.toml"
SAMPLE = "sample_capacitor"


def written(cap, tmp_path):
    name = cap.name
    lay = cap.write(spice=tmp_path / f"{name}.spice", gds=tmp_path / f"{name}.gds",
                    lef=tmp_path / f"{name}.lef")
    return lay, tmp_path


# ----------------------------------------------------------------------
# Limits, just inside and just past
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(2, 2), (30, 30), (2, 30), (30, 2), (22.4, 22.4),
                                  (12.005, 9.995)])
def test_sides_inside_the_limits(w, l):
    cap = Capacitor(w, l)
    assert (cap.w, cap.l) == (w, l)


@pytest.mark.parametrize("w, l, message", [
    (1.995, 10, "w=1.995 um is below"),
    (10, 1.995, "l=1.995 um is below"),
    (30.005, 10, "w=30.005 um is above"),
    (10, 30.005, "l=30.005 um is above"),
    (30.005, 1.995, "w=30.005 um is above"),
    (1.995, 30.005, "w=1.995 um is below"),
    (70, 70, "above the kit's largest MIM side of 30.0 um"),
    (10.001, 10, "not on the 5 nm grid"),
    (10, 10.0025, "not on the 5 nm grid"),
])
def test_sides_past_the_limits(w, l, message):
    with pytest.raises(CapacitorError, match=re.escape(message)):
        Capacitor(w, l)


@pytest.mark.parametrize("rows, cols", [(1, 1), (ARRAY_MAX, 1), (1, ARRAY_MAX),
                                        (ARRAY_MAX, ARRAY_MAX)])
def test_array_inside_the_limits(rows, cols):
    assert Capacitor(2, 2, rows, cols).units == rows * cols


@pytest.mark.parametrize("rows, cols", [(0, 1), (1, 0), (ARRAY_MAX + 1, 1),
                                        (1, ARRAY_MAX + 1), (-1, 2)])
def test_array_past_the_limits(rows, cols):
    with pytest.raises(CapacitorError, match="whole number from 1 to"):
        Capacitor(10, 10, rows, cols)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w", [0, -10, "10", None, True, math.nan, math.inf])
def test_garbled_side(w):
    with pytest.raises(CapacitorError, match="positive number of um"):
        Capacitor(w, 10)


@pytest.mark.parametrize("rows", [2.0, "2", True, None])
def test_garbled_rows(rows):
    with pytest.raises(CapacitorError, match="rows"):
        Capacitor(10, 10, rows=rows)


@pytest.mark.parametrize("nets, message", [
    (dict(top="a", bottom="a"), "both 'a'"),
    (dict(top=""), "top=''"),
    (dict(bottom="v dd"), "bottom='v dd'"),
    (dict(top=None), "top=None"),
    (dict(name="my cap"), "name='my cap'"),
    (dict(name=""), "name=''"),
])
def test_garbled_names(nets, message):
    with pytest.raises(CapacitorError, match=re.escape(message)):
        Capacitor(10, 10, **nets)


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        Capacitor(10, 10, kit="nokit")


# ----------------------------------------------------------------------
# Hand value and from_farads
# ----------------------------------------------------------------------

def test_hand_value_of_the_kit_model():
    # 2 fF/um2 on w and l grown by 0.15 um, as ngspice gives for one unit
    assert Capacitor(22.4, 22.4).farads == pytest.approx(1.017005e-12, rel=1e-9)
    assert Capacitor(12, 10, 2, 2).farads == pytest.approx(4 * 2e-15 * 12.15 * 10.15)


def test_c0_of_bias_rc():
    # 70 um x 70 um in the schematic, above the largest side
    cap = Capacitor.from_farads(unit_farads(70, 70))
    assert (cap.rows, cap.cols, cap.w, cap.l) == (3, 3, 23.235, 23.235)
    assert cap.farads == pytest.approx(9.842045e-12, rel=2e-4)


def test_xdc_of_bias_rc():
    cap = Capacitor.from_farads(unit_farads(22.4, 22.4))
    assert (cap.rows, cap.cols, cap.w, cap.l) == (1, 1, 22.4, 22.4)


@pytest.mark.parametrize("c, units, side", [
    (unit_farads(SIDE_MAX, SIDE_MAX), 1, SIDE_MAX),
    (unit_farads(SIDE_MAX, SIDE_MAX) * 1.001, 4, 14.935),
    (unit_farads(SIDE_MIN, SIDE_MIN), 1, SIDE_MIN),
])
def test_smallest_square_array(c, units, side):
    cap = Capacitor.from_farads(c)
    assert cap.units == units and cap.w == cap.l == side


@pytest.mark.parametrize("rows, cols", [(2, 3), (3, 2)])
def test_from_farads_on_a_given_array(rows, cols):
    cap = Capacitor.from_farads(1e-12, rows, cols, top="p", bottom="n", name="c1")
    assert (cap.rows, cap.cols, cap.top, cap.bottom, cap.name) == (rows, cols, "p", "n", "c1")
    assert cap.farads == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("c, rows, cols, message", [
    (unit_farads(SIDE_MIN, SIDE_MIN) * 0.999, None, None, "below"),
    (4 * unit_farads(SIDE_MIN, SIDE_MIN) * 0.999, 2, 2, "below"),
    (unit_farads(SIDE_MAX, SIDE_MAX) * 1.001, 1, 1, "above"),
    (ARRAY_MAX ** 2 * unit_farads(SIDE_MAX, SIDE_MAX) * 1.001, None, None, "above"),
])
def test_from_farads_past_the_limits(c, rows, cols, message):
    with pytest.raises(CapacitorError, match=message):
        Capacitor.from_farads(c, rows, cols)


@pytest.mark.parametrize("c, rows, cols, message", [
    (0, None, None, "positive number of farads"),
    (-1e-12, None, None, "positive number of farads"),
    ("9.8p", None, None, "positive number of farads"),
    (None, None, None, "positive number of farads"),
    (math.nan, None, None, "positive number of farads"),
    (True, None, None, "positive number of farads"),
    (1e-12, 2, None, "both rows and cols"),
    (1e-12, None, 2, "both rows and cols"),
    (1e-12, 0, 2, "rows=0"),
    (1e-12, 2, 2.5, "cols=2.5"),
])
def test_from_farads_garbled(c, rows, cols, message):
    with pytest.raises(CapacitorError, match=re.escape(message)):
        Capacitor.from_farads(c, rows, cols)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_netlist_lines_top_plate_first(tmp_path):
    cap = Capacitor(12, 10, 2, 3, top="pbias", bottom="vdd", name="c0")
    written(cap, tmp_path)
    text = (tmp_path / "c0.spice").read_text()
    assert ".subckt c0 pbias vdd\n" in text
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(lines) == 6
    assert len({ln[0] for ln in lines}) == 6
    assert all(ln[1:] == ["pbias", "vdd", "sky130_fd_pr__cap_mim_m3_1", "w=12", "l=10"]
               for ln in lines)


def test_netlist_of_the_sample_cell():
    committed = (ROOT / "views" / f"{SAMPLE}.spice").read_text()
    lines = [ln for ln in committed.splitlines() if ln.startswith("X")]
    assert lines == [f"X{SAMPLE}_{r}_{c} top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=10"
                     for r in range(2) for c in range(2)]


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rows, cols", [(1, 3), (3, 1)])
def test_pins_on_met2_at_opposite_edges(rows, cols):
    lay = Capacitor(10, 12, rows, cols, top="t", bottom="b").layout().normalised()
    x0, y0, x1, y1 = lay.bbox()
    assert lay.ports == ["t", "b"]
    top, bot = lay.pins["t"], lay.pins["b"]
    assert top.layer == bot.layer == "met2"
    assert (top.net, bot.net) == ("t", "b")
    assert bot.x0 == x0 and top.x1 == x1
    assert (bot.y0, bot.y1) == (top.y0, top.y1) == (y0, y1)


def test_pins_in_lef(tmp_path):
    lay, folder = written(blocks.sample_capacitor(), tmp_path)
    lef = (folder / f"{SAMPLE}.lef").read_text()
    pins = dict(re.findall(r"PIN (\S+)\s+DIRECTION \w+ ;\s+USE \w+ ;\s+PORT\s+LAYER (\S+) ;",
                           lef))
    assert pins == {"top": "met2", "bot": "met2"}
    assert "LAYER met3 ;" in lef and "LAYER met4 ;" in lef


def test_top_plate_reaches_its_pin():
    lay = Capacitor(10, 10, 2, 2).layout()
    strap = next(r for r in lay.on("met3") if r.net == "top")
    pin = lay.pins["top"]
    sheet = lay.on("met4")[0]
    capm_x1 = max(r.x1 for r in lay.on("capm"))
    assert strap.x0 > capm_x1 and sheet.x1 > strap.x0
    assert strap.x0 <= pin.x0 and pin.x1 <= strap.x1
    cuts = [r for r in lay.on("via3") if r.x0 >= strap.x0]
    assert cuts and all(r.x1 <= sheet.x1 for r in cuts)


# ----------------------------------------------------------------------
# capm read back from the GDS
# ----------------------------------------------------------------------

def capm_polygons(path):
    lib = gdstk.read_gds(str(path))
    (cell,) = lib.top_level()
    layer, datatype = LAYERS["capm"]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


@pytest.mark.parametrize("w, l, rows, cols", [(12, 10, 2, 2), (10, 12, 1, 3),
                                              (22.4, 22.4, 1, 1)])
def test_capm_area_in_gds(w, l, rows, cols, tmp_path):
    cap = Capacitor(w, l, rows, cols, name="readback")
    written(cap, tmp_path)
    polygons = capm_polygons(tmp_path / "readback.gds")
    assert len(polygons) == rows * cols
    for p in polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (w, l)
        assert p.area() == pytest.approx(w * l)
    assert sum(p.area() for p in polygons) == pytest.approx(cap.capm_area)


def test_capm_area_sees_a_missing_unit(tmp_path):
    cap = Capacitor(12, 10, 2, 2, name="readback")
    lay = cap.layout()
    lay.rects.remove(lay.on("capm")[0])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("readback")
    layer, datatype = LAYERS["capm"]
    for r in lay.on("capm"):
        cell.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                 layer=layer, datatype=datatype))
    lib.write_gds(str(tmp_path / "readback.gds"))
    area = sum(p.area() for p in capm_polygons(tmp_path / "readback.gds"))
    assert area != pytest.approx(cap.capm_area)


def test_capacitor_is_a_primitive():
    assert prims.Capacitor is Capacitor


# ----------------------------------------------------------------------
# Extracted sample cell against the hand value
# ----------------------------------------------------------------------



def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the extracted sample cannot be checked")
    return path


def test_extracted_sample_against_hand_value(tmp_path):
    # signoff extract reads the built views, so the sample is built here first
    signoff, ngspice = tool("signoff"), tool("ngspice")
    netlist = ROOT / "build" / "extracted" / f"{SAMPLE}.spice"
    netlist.unlink(missing_ok=True)
    build(SAMPLE, ROOT / "build")
    done = subprocess.run([signoff, "extract", CONFIG, SAMPLE], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    text = netlist.read_text()
    assert len(re.findall(r"sky130_fd_pr__cap_mim_m3_1", text)) == 4

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    deck = tmp_path / "cap.sp"
    deck.write_text(capacitance_deck(cell=SAMPLE, kit=kit, netlist=netlist))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    found = re.findall(r"^cap\s*=\s*(\S+)", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    extracted = float(found[0])
    hand = blocks.sample_capacitor().farads

    # the kit's extraction adds about 5 % of wiring between the plates
    assert 1.0 <= extracted / hand <= 1.10, (extracted, hand)
