# ----------------------------------------------------------------------
# test_views.py  Views written from one object agree with each other
# ----------------------------------------------------------------------

import re

import pytest

from assayfront import blocks, dev, prims, readback
from assayfront.readback import ReadbackError

LEF_PIN = re.compile(r"PIN (\S+)\s+DIRECTION \w+ ;\s+USE \w+ ;\s+PORT\s+"
                     r"LAYER (\S+) ;\s+RECT ([-\d. ]+) ;", re.S)


def written(obj, tmp_path, name):
    lay = obj.write(spice=tmp_path / f"{name}.spice", gds=tmp_path / f"{name}.gds",
                    lef=tmp_path / f"{name}.lef")
    return lay, tmp_path / f"{name}.gds"


# ----------------------------------------------------------------------
# Devices read back from the GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("obj", [
    blocks.eiref_mirror(),
    prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=4), ratio=(1, 1), pattern="ABBA"),
    prims.Mirror(ref=dev.pfet_01v8_lvt(w=3, l=0.5, nf=3), ratio=(1, 2), pattern="BAB"),
    prims.Mirror(ref=dev.nfet_03v3_nvt(w=1, l=0.5), ratio=(1, 1), pattern="ABBA"),
    prims.Mirror(ref=dev.nfet_01v8_lvt(w=4, l=1, nf=2, ns=3), ratio=(1, 1), pattern="AB"),
])
def test_gates_in_gds_match_netlist(obj, tmp_path):
    lay, gds = written(obj, tmp_path, "cell")
    assert readback.gate_census(readback.read_gates(gds)) == readback.netlist_census(lay)


def test_netlist_lines(tmp_path):
    lay, _ = written(blocks.eiref_mirror(), tmp_path, "eiref_mirror")
    text = (tmp_path / "eiref_mirror.spice").read_text()
    assert ".subckt eiref_mirror vdd iref ictrl" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    # six units of four gates in series, two of them dummies
    assert len(lines) == len(lay.devices) == 24
    assert sum(ln.split()[2] == "vdd" for ln in lines) == 8
    assert sum(ln.split()[1:3] == ["ictrl", "iref"] for ln in lines) == 2


def test_census_sees_a_missing_gate(tmp_path):
    lay, gds = written(blocks.eiref_mirror(), tmp_path, "eiref_mirror")
    lay.devices.pop()
    assert readback.gate_census(readback.read_gates(gds)) != readback.netlist_census(lay)


def test_missing_gds(tmp_path):
    with pytest.raises(ReadbackError, match="no such"):
        readback.read_gates(tmp_path / "none.gds")


def test_garbled_gds(cases):
    with pytest.raises(ReadbackError):
        readback.read_gates(cases / "garbled_gds.bin")


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def test_lef_pins_on_metal(tmp_path):
    lay, _ = written(blocks.eiref_mirror(), tmp_path, "eiref_mirror")
    lef = (tmp_path / "eiref_mirror.lef").read_text()
    pins = {name: (layer, [float(v) for v in rect.split()])
            for name, layer, rect in LEF_PIN.findall(lef)}
    assert set(pins) == {"vdd", "iref", "ictrl"}
    for name, (layer, rect) in pins.items():
        assert layer in ("met1", "met2")
        shape = lay.pins[name]
        assert rect == [shape.x0 / 1000, shape.y0 / 1000, shape.x1 / 1000, shape.y1 / 1000]
        assert shape.layer == layer and shape.net == name
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef)
    x0, y0, x1, y1 = lay.bbox()
    assert (float(size[1]), float(size[2])) == ((x1 - x0) / 1000, (y1 - y0) / 1000)


def test_every_metal_in_lef(tmp_path):
    lay, _ = written(blocks.eiref_mirror(), tmp_path, "eiref_mirror")
    lef = (tmp_path / "eiref_mirror.lef").read_text()
    rects = len(re.findall(r"^\s+RECT ", lef, re.M))
    assert rects == sum(len(lay.on(layer)) for layer in ("li", "met1", "met2"))


def test_write_refuses_a_layout_without_pins(tmp_path):
    class Bare(prims.Mirror):
        def layout(self):
            lay = super().layout()
            lay.pins.clear()
            lay.ports.clear()
            return lay

    with pytest.raises(ValueError, match="no pins"):
        Bare(ref=dev.nfet_01v8_lvt(w=2, l=4)).write(gds=tmp_path / "x.gds")
