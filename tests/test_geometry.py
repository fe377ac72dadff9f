# ----------------------------------------------------------------------
# test_geometry.py  Centroid and guard-ring check passes, fails and refuses
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from assayfront import blocks, dev, geometry, prims, views
from assayfront.geometry import CENTROID_TOLERANCE_NM, CUT_GAP_NM, GeometryError
from assayfront.layout import Layout
from assayfront.tech import LAYERS

TOOL = Path(__file__).parents[1] / "tools" / "geometry.py"


def run(gds, spice, *extra):
    return subprocess.run([sys.executable, str(TOOL), str(gds), str(spice), *extra],
                          capture_output=True, text=True, env=dict(os.environ))


def written(obj, tmp_path, name):
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    obj.write(spice=spice, gds=gds)
    return gds, spice


def built(tmp_path, cell):
    return written(blocks.CELLS[cell](), tmp_path, cell)


def results(gds, spice, cell):
    found, _ = geometry.check(gds, spice, cell)
    return {r.kind: r for r in found}


def faults(gds, spice, cell):
    return [f for r in geometry.check(gds, spice, cell)[0] for f in r.faults]


# ----------------------------------------------------------------------
# Planted faults, drawn into a copy of the GDS
# ----------------------------------------------------------------------

def unit_ref(cell):
    obj = blocks.CELLS[cell]()
    mirror = obj.mirror() if callable(obj.mirror) else obj.mirror
    return mirror.ref


class Edit:
    """A GDS read in nm, with the column of each unit of its mirror row."""

    def __init__(self, gds, cell, top=None):
        self.path = gds
        self.lib = gdstk.read_gds(str(gds), unit=1e-9)
        self.cell = self.lib.top_level()[0]
        self.top = top

        # the mirror row is the lowest row of diffusion
        low = min(p.bounding_box()[0][1] for p in self.on("diff"))
        diffs = sorted((p for p in self.on("diff") if p.bounding_box()[0][1] == low),
                       key=lambda p: p.bounding_box()[0][0])
        self.x = [p.bounding_box()[0][0] for p in diffs]
        self.pitch = self.x[1] - self.x[0]
        pad = unit_ref(cell).layout().bbox(("diff", "poly", "li", "met1"))[0]
        self.left = pad - prims.UNIT_GAP // 2

    def on(self, name):
        layer, datatype = LAYERS[name]
        return [p for p in self.cell.polygons if (p.layer, p.datatype) == (layer, datatype)]

    def column(self, i):
        x0 = self.x[i] + self.left
        x1 = x0 + self.pitch
        shapes = [p for p in self.cell.polygons
                  if x0 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= x1]
        if self.top is None:
            return shapes

        # below the top, and not part of a tap that crosses it to a cascode
        taps = [p.bounding_box() for p in shapes
                if p.bounding_box()[0][1] < self.top < p.bounding_box()[1][1]]
        return [p for p in shapes if p.bounding_box()[1][1] <= self.top
                and not any(a[0] <= p.bounding_box()[0][0] and a[1] <= p.bounding_box()[0][1]
                            and p.bounding_box()[1][0] <= b[0]
                            and p.bounding_box()[1][1] <= b[1] for a, b in taps)]

    def shift(self, i, dx):
        for p in self.column(i):
            p.translate(dx, 0)
        return self

    def swap(self, i, j):
        first, second = self.column(i), self.column(j)
        for p in first:
            p.translate(self.x[j] - self.x[i], 0)
        for p in second:
            p.translate(self.x[i] - self.x[j], 0)
        return self

    def turn(self, i):
        """Mirror a unit in its column, then move its gates back to where they were."""
        middle = self.x[i] + self.left + self.pitch / 2
        shapes = self.column(i)
        (x0, _), (x1, _) = next(p for p in shapes if p in self.on("diff")).bounding_box()
        back = (x0 + x1) - 2 * middle
        for p in shapes:
            p.mirror((middle, 0), (middle, 1))
            p.translate(back, 0)
        return self

    def redrain(self, i, y, dy):
        """Move the via of unit i that lands at height y by dy, its met1 stretched along."""
        via = next(p for p in self.column(i) if p in self.on("via")
                   and p.bounding_box()[0][1] < y < p.bounding_box()[1][1])
        (vx0, vy0), (vx1, vy1) = via.bounding_box()
        stub = next(p for p in self.column(i) if p in self.on("met1")
                    and p.bounding_box()[0][0] <= vx0 and vx1 <= p.bounding_box()[1][0]
                    and p.bounding_box()[0][1] <= vy0 and vy1 <= p.bounding_box()[1][1])
        (x0, y0), (x1, y1) = stub.bounding_box()
        layer, datatype = LAYERS["met1"]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1 + max(dy, 0)),
                                      layer=layer, datatype=datatype))
        via.translate(0, dy)
        return self

    def remove(self, shapes):
        self.cell.remove(*shapes)
        return self

    def ring(self):
        (x0, y0), (x1, y1) = gdstk.boolean(self.on("tap"), [], "or")[0].bounding_box()
        return x0, y0, x1, y1

    def side(self, name, layer):
        """Shapes of a layer whose centre lies on one side of the ring."""
        x0, y0, x1, y1 = self.ring()
        width = prims.RING
        test = {"left":   lambda x, y: x < x0 + width,
                "right":  lambda x, y: x > x1 - width,
                "bottom": lambda x, y: y < y0 + width and x0 + width < x < x1 - width,
                "top":    lambda x, y: y > y1 - width and x0 + width < x < x1 - width}[name]
        out = []
        for p in self.on(layer):
            (a, b), (c, d) = p.bounding_box()
            if test((a + c) / 2, (b + d) / 2):
                out.append(p)
        return sorted(out, key=lambda p: p.bounding_box()[0])

    def tap_gap(self, name, width=1000):
        x0, y0, x1, y1 = self.ring()
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        cut = {"top":  gdstk.rectangle((xm - width / 2, y1 - 400), (xm + width / 2, y1 + 10)),
               "left": gdstk.rectangle((x0 - 10, ym - width / 2), (x0 + 400, ym + width / 2))}[name]
        taps = self.on("tap")
        layer, datatype = LAYERS["tap"]
        rest = gdstk.boolean(taps, cut, "not", layer=layer, datatype=datatype)
        self.remove(taps)
        self.cell.add(*rest)
        return self

    def save(self):
        self.lib.write_gds(str(self.path))
        return self.path


# ----------------------------------------------------------------------
# Clean cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(blocks.CELLS))
def test_built_cell_passes(tmp_path, cell):
    gds, spice = built(tmp_path, cell)
    done = run(gds, spice)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith(f"geometry {cell}: pass")


def test_rewritten_gds_still_passes(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    Edit(gds, "sample_nvt_mirror").save()
    assert faults(gds, spice, "sample_nvt_mirror") == []


def test_centroids_are_measured(tmp_path):
    gds, spice = built(tmp_path, "sample_pfet_ratio")
    found = results(gds, spice, "sample_pfet_ratio")["mirror"]
    assert set(found.centroids) == {"A", "B", "C"}
    assert all(abs(c) < 1e-6 for xy in found.centroids.values() for c in xy)
    assert len(found.gates) == 10


def test_declaration_in_the_netlist(tmp_path):
    lay = blocks.eiref_mirror().write(spice=tmp_path / "e.spice")
    net = geometry.read_netlist(tmp_path / "e.spice", "eiref_mirror")
    mirror, ring = net.groups
    assert mirror.sequence == ("dummy", "A", "B", "B", "A", "dummy")
    assert mirror.units[1][1] == tuple("X" + d for d in lay.groups[0].units[1].devices)
    assert len(mirror.units[1][1]) == 4
    assert (ring.kind, ring.net, ring.around) == ("ring", "vdd", ("eiref_mirror",))


def test_place_carries_groups():
    inner = prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=4), ratio=(1, 1), pattern="ABBA",
                         name="m").layout()
    outer = Layout("top")
    outer.place(inner, dx=100, nets={"s": "vss"}, prefix="x1_")
    group = outer.groups[0]
    assert group.name == "x1_m"
    assert group.units[0].devices == ("x1_dum0",)
    assert {d.name for d in outer.devices} == {d for u in group.units for d in u.devices}


def test_cell_without_groups_passes_with_a_note(tmp_path):
    lay = dev.nfet_01v8(w=1, l=0.15).layout("m1", d="d", g="g", s="s", b="s")
    lay.name = "bare"
    for net in ("d", "g", "s"):
        lay.pin(net, lay.anchors[net])
    views.write_spice(lay, tmp_path / "bare.spice")
    views.write_gds(lay, tmp_path / "bare.gds")
    done = run(tmp_path / "bare.gds", tmp_path / "bare.spice")
    assert done.returncode == 0, done.stderr
    assert "note, no matched group" in done.stdout


def test_ring_around_no_row_is_still_checked(tmp_path):
    lay = dev.nfet_01v8(w=1, l=0.15).layout("m1", d="d", g="g", s="vss", b="vss")
    lay.name = "ringed"
    for net in ("d", "g"):
        lay.pin(net, lay.anchors[net])
    gds, spice = written(prims.GuardRing(around=lay, kind="ptap"), tmp_path, "ringed")
    found = results(gds, spice, "ringed")["ring"]
    assert found.passed, found.faults
    assert any("no group inside it" in line for line in found.lines)


# ----------------------------------------------------------------------
# Mirror faults
# ----------------------------------------------------------------------

@pytest.mark.parametrize("i, j, a_right", [(1, 2, True), (3, 4, False)])
def test_swapped_units_fail(tmp_path, i, j, a_right):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    edit = Edit(gds, "sample_nvt_mirror")
    pitch = edit.pitch
    edit.swap(i, j).save()
    found = results(gds, spice, "sample_nvt_mirror")["mirror"]
    a, b = found.centroids["A"], found.centroids["B"]
    assert (a[0] > b[0]) == a_right
    assert abs(a[0] - b[0]) == pytest.approx(pitch)
    assert any("past the 5 nm tolerance" in f for f in found.faults)
    assert any("differs from the declared" in f for f in found.faults)


@pytest.mark.parametrize("shift, passes", [(9, True), (-9, True), (11, False), (-11, False)])
def test_centroid_tolerance(tmp_path, shift, passes):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    Edit(gds, "sample_nvt_mirror").shift(1, shift).save()
    found = results(gds, spice, "sample_nvt_mirror")["mirror"]
    a, b = found.centroids["A"], found.centroids["B"]
    assert abs(a[0] - b[0]) == pytest.approx(abs(shift) / 2)
    assert (abs(shift) / 2 <= CENTROID_TOLERANCE_NM) == passes
    assert found.passed == passes, found.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, end):
    gds, spice = built(tmp_path, "sample_nfet_mirror")
    edit = Edit(gds, "sample_nfet_mirror")
    index = 0 if end == "left" else len(edit.x) - 1
    edit.remove(edit.column(index)).save()
    found = results(gds, spice, "sample_nfet_mirror")["mirror"]
    assert f"0 dummies drawn at the {end} end of the row, 1 declared" in found.faults


def test_declared_row_without_dummies_fails(tmp_path):
    mirror = prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=0.5), ratio=(1, 1), pattern="ABBA",
                          dummies=0, drains=("in", "out"), gate="in", source="vss",
                          name="bare_row")
    gds, spice = written(blocks.Sample("bare_row", mirror, "ptap", "vss"), tmp_path,
                         "bare_row")
    found = results(gds, spice, "bare_row")["mirror"]
    assert any("has no dummy at its left and right end" in f for f in found.faults)


@pytest.mark.parametrize("cell, unit", [("sample_nvt_mirror", 1), ("sample_nvt_mirror", 4),
                                        ("eiref_mirror", 2)])
def test_unit_turned_the_other_way_fails(tmp_path, cell, unit):
    gds, spice = built(tmp_path, cell)
    Edit(gds, cell).turn(unit).save()
    found = results(gds, spice, cell)["mirror"]
    assert len(found.faults) == 1, found.faults
    assert found.faults[0].startswith(f"unit {unit} ") and "turned the other way" in found.faults[0]
    assert all(abs(c) < 1e-6 for xy in found.centroids.values() for c in xy)


def test_group_not_in_the_gds_fails(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    edit = Edit(gds, "sample_nvt_mirror")
    edit.remove(edit.on("diff")).save()
    found = results(gds, spice, "sample_nvt_mirror")
    assert found["mirror"].faults == ["none of its units is found in the GDS"]
    assert any("not found in the GDS" in f for f in found["ring"].faults)
    assert run(gds, spice).returncode == 1


def test_units_that_cannot_be_told_apart_are_undecided(tmp_path):
    mirror = prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=0.5), ratio=(1, 1), pattern="ABBA",
                          drains=("out", "out"), gate="in", source="vss", name="same")
    gds, spice = written(blocks.Sample("same", mirror, "ptap", "vss"), tmp_path, "same")
    with pytest.raises(GeometryError, match="cannot be told apart"):
        geometry.check(gds, spice, "same")
    assert run(gds, spice).returncode == 2


def test_label_off_its_metal_is_undecided(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    edit = Edit(gds, "sample_nvt_mirror")
    label = next(lb for lb in edit.cell.labels if lb.text == "out")
    label.origin = (label.origin[0], label.origin[1] + 5000)
    edit.save()
    with pytest.raises(GeometryError, match="lies on no met2 shape"):
        geometry.check(gds, spice, "sample_nvt_mirror")


# ----------------------------------------------------------------------
# Nets without a label
# ----------------------------------------------------------------------

class Bare(views.Drawable):
    """sample_cascode_mirror with the labels of some nets taken off."""

    def __init__(self, nets):
        self.nets = nets

    def layout(self):
        lay = blocks.sample_cascode_mirror().layout()
        lay.name = "bare"
        for net in self.nets:
            del lay.pins[net]
            lay.ports.remove(net)
        return lay


def bare(tmp_path, nets=("x1", "x2")):
    """The cell without labels, the heights of its drain trunks, and the top of both."""
    gds, spice = written(Bare(nets), tmp_path, "bare")
    labelled, _ = built(tmp_path, "sample_cascode_mirror")
    cell = gdstk.read_gds(str(labelled), unit=1e-9).top_level()[0]
    heights = {lb.text: lb.origin[1] for lb in cell.labels}
    top = max(p.bounding_box()[1][1] for p in Edit(labelled, "sample_cascode_mirror").on("met2")
              if p.bounding_box()[0][1] < heights["x2"] < p.bounding_box()[1][1])
    return gds, spice, heights, top


def test_unlabelled_drains_are_mapped(tmp_path):
    gds, spice, _, _ = bare(tmp_path)
    assert "x1" not in {lb.text for lb in gdstk.read_gds(str(gds)).top_level()[0].labels}
    found = results(gds, spice, "bare")
    assert all(r.passed for r in found.values()), [r.faults for r in found.values()]
    assert "2 declared nets without a label mapped one to one: x1, x2" in found["mirror"].lines
    assert run(gds, spice).returncode == 0


def test_unlabelled_drains_swapped_units_fail(tmp_path):
    gds, spice, _, top = bare(tmp_path)
    Edit(gds, "sample_cascode_mirror", top=top).swap(1, 2).save()
    found = results(gds, spice, "bare")["mirror"]
    assert any("drawn row dummy,B,A,B,A,dummy differs" in f for f in found.faults), found.faults
    assert any("past the 5 nm tolerance" in f for f in found.faults)
    assert run(gds, spice).returncode == 1


def test_unlabelled_drain_on_the_other_net_fails(tmp_path):
    gds, spice, heights, top = bare(tmp_path)
    edit = Edit(gds, "sample_cascode_mirror", top=top)
    edit.redrain(1, heights["x1"], heights["x2"] - heights["x1"]).save()
    found = results(gds, spice, "bare")
    assert found["mirror"].faults == [
        "no one-to-one mapping of unlabelled drawn nets onto x1, x2 gives the declared "
        "units (2 A, 2 B) with their connections"]
    assert any("not found in the GDS" in f for f in found["ring"].faults)
    assert run(gds, spice).returncode == 1


def test_unlabelled_drains_and_outputs_are_undecided(tmp_path):
    gds, spice, _, _ = bare(tmp_path, ("x1", "x2", "in", "out"))
    with pytest.raises(GeometryError, match="2 mappings of unlabelled drawn nets onto "
                                            "x1, x2 fit"):
        geometry.check(gds, spice, "bare")
    assert run(gds, spice).returncode == 2


# ----------------------------------------------------------------------
# Guard-ring faults
# ----------------------------------------------------------------------

@pytest.mark.parametrize("side", ["top", "left"])
def test_gap_in_the_tap_fails(tmp_path, side):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    Edit(gds, "sample_nvt_mirror").tap_gap(side).save()
    found = results(gds, spice, "sample_nvt_mirror")["ring"]
    assert any("is open" in f for f in found.faults), found.faults


@pytest.mark.parametrize("cut, side", [("licon", "left"), ("licon", "right"),
                                       ("licon", "top"), ("mcon", "bottom")])
def test_contacts_missing_along_a_side_fail(tmp_path, cut, side):
    gds, spice = built(tmp_path, "sample_pfet_ratio")
    edit = Edit(gds, "sample_pfet_ratio")
    edit.remove(edit.side(side, cut)).save()
    found = results(gds, spice, "sample_pfet_ratio")["ring"]
    assert any(f" {cut} cuts, widest gap" in f for f in found.faults), found.faults


@pytest.mark.parametrize("cut, count, passes", [("licon", 4, True), ("licon", 5, False),
                                               ("mcon", 4, True), ("mcon", 5, False)])
def test_run_of_missing_cuts_against_the_spacing(tmp_path, cut, count, passes):
    gds, spice = built(tmp_path, "sample_pfet_ratio")
    edit = Edit(gds, "sample_pfet_ratio")
    row = edit.side("bottom", cut)
    middle = len(row) // 2
    pitch = row[1].bounding_box()[0][0] - row[0].bounding_box()[0][0]
    edit.remove(row[middle:middle + count]).save()
    assert ((count + 1) * pitch <= CUT_GAP_NM) == passes
    found = results(gds, spice, "sample_pfet_ratio")["ring"]
    assert found.passed == passes, found.faults + found.lines


class Nested(views.Drawable):
    """Two ptap rings on one net around a mirror, joined by a metal 1 strap."""

    def layout(self):
        mirror = prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=0.5), ratio=(1, 1),
                              pattern="ABBA", drains=("in", "out"), gate="in",
                              source="vss", name="nest")
        inner = prims.GuardRing(around=mirror, kind="ptap", net="sub")
        inner_x0 = min(r.x0 for r in inner.layout().on("tap"))
        lay = prims.GuardRing(around=inner, kind="ptap", net="sub", clearance=1000).layout()
        x0, y0, _, y1 = lay.bbox(("tap",))
        middle = (y0 + y1) // 2
        lay.rect("met1", x0, middle - 150, inner_x0 + prims.RING, middle + 150, net="sub")
        return lay


def nested(tmp_path):
    return written(Nested(), tmp_path, "nest")


def test_ring_around_a_ring_passes(tmp_path):
    gds, spice = nested(tmp_path)
    net = geometry.read_netlist(spice, "nest")
    assert [(g.name, g.around) for g in net.groups if g.kind == "ring"] == [
        ("nest_ring", ("nest",)), ("nest_ring2", ("nest", "nest_ring"))]
    found, _ = geometry.check(gds, spice, "nest")
    assert all(r.passed for r in found), [r.faults for r in found]
    inner, outer = found[1].boxes[0], found[2].boxes[0]
    assert outer[0] < inner[0] and outer[2] > inner[2]


@pytest.mark.parametrize("which", [0, 1])
def test_gap_in_one_of_two_rings(tmp_path, which):
    gds, spice = nested(tmp_path)
    lib = gdstk.read_gds(str(gds), unit=1e-9)
    cell = lib.top_level()[0]
    layer, datatype = LAYERS["tap"]
    taps = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
    rings = sorted(gdstk.boolean(taps, [], "or"), key=lambda p: p.area())
    (x0, y0), (x1, y1) = rings[which].bounding_box()
    xm = (x0 + x1) / 2
    cut = gdstk.rectangle((xm - 500, y1 - 400), (xm + 500, y1 + 10))
    cell.remove(*taps)
    cell.add(*gdstk.boolean(taps, cut, "not", layer=layer, datatype=datatype))
    lib.write_gds(str(gds))
    found = {r.name: r for r in geometry.check(gds, spice, "nest")[0]}
    open_ring = ["nest_ring", "nest_ring2"][which]
    assert [n for n, r in found.items() if not r.passed] == [open_ring]
    assert any("is open" in f for f in found[open_ring].faults)


# ----------------------------------------------------------------------
# Worst, widest and least picks
# ----------------------------------------------------------------------

def frame(x0, y0, x1, y1, width=300):
    return gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)),
                         gdstk.rectangle((x0 + width, y0 + width), (x1 - width, y1 - width)),
                         "not")[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_enclosing_tap(order):
    taps = [frame(0, 0, 10000, 10000), frame(2000, 2000, 8000, 8000)]
    picked = geometry.enclosing_tap([taps[i] for i in order], ["vss", "vss"], "vss",
                                    [(4000, 4000, 6000, 6000)])
    assert order[picked] == 1
    outside = geometry.enclosing_tap([taps[i] for i in order], ["vss", "vss"], "vss",
                                     [(1000, 1000, 6000, 6000)])
    assert order[outside] == 0
    assert geometry.enclosing_tap(taps, ["vdd", "vdd"], "vss", []) is None


@pytest.mark.parametrize("centroids, worst, pair", [
    ({"A": (0, 0), "B": (10, 0), "C": (3, 0)}, 10, ("A", "B")),
    ({"A": (10, 0), "B": (0, 0), "C": (3, 0)}, 10, ("A", "B")),
    ({"A": (3, 0), "B": (0, 0), "C": (10, 0)}, 10, ("B", "C")),
    ({"A": (0, 0), "B": (0, -4), "C": (0, 3)}, 7, ("B", "C")),
    ({"A": (0, 0), "B": (3, 4)}, 5, ("A", "B")),
])
def test_worst_pair(centroids, worst, pair):
    assert geometry.worst_pair(centroids) == (pytest.approx(worst), pair)


@pytest.mark.parametrize("places, gap", [
    ([0, 1, 6, 7], (5, 1)),
    ([0, 4, 5, 7], (4, 0)),
    ([2, 3, 4, 5], (7, 5)),
    ([5, 4, 3, 2], (7, 5)),
])
def test_widest_gap(places, gap):
    assert geometry.widest_gap(places, 10) == gap


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path):
    _, spice = built(tmp_path, "sample_nvt_mirror")
    done = run(tmp_path / "none.gds", spice, "--cell", "sample_nvt_mirror")
    assert done.returncode == 2 and "no such GDS file" in done.stderr


def test_garbled_gds(tmp_path, cases):
    _, spice = built(tmp_path, "sample_nvt_mirror")
    done = run(cases / "garbled_gds.bin", spice, "--cell", "sample_nvt_mirror")
    assert done.returncode == 2 and "not a readable GDS" in done.stderr


def test_truncated_gds(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    gds.write_bytes(gds.read_bytes()[:gds.stat().st_size // 2])
    done = run(gds, spice)
    assert done.returncode == 2 and "not a readable GDS" in done.stderr


def test_wrong_top_cell(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    other, _ = built(tmp_path, "sample_nfet_mirror")
    done = run(other, spice, "--cell", "sample_nvt_mirror")
    assert done.returncode == 2 and "expected 'sample_nvt_mirror'" in done.stderr


def test_missing_netlist(tmp_path):
    gds, _ = built(tmp_path, "sample_nvt_mirror")
    done = run(gds, tmp_path / "none.spice")
    assert done.returncode == 2 and "no such netlist" in done.stderr


def test_netlist_without_declaration(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    text = spice.read_text()
    spice.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("*.")))
    done = run(gds, spice)
    assert done.returncode == 2 and "has no group declaration" in done.stderr


def test_netlist_without_the_subcircuit(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    text = spice.read_text().replace("sample_nvt_mirror", "other")
    spice.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("*.")))
    done = run(gds, spice, "--cell", "sample_nvt_mirror")
    assert done.returncode == 2 and "no subcircuit sample_nvt_mirror" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("*.groups 2", "*.groups two", "garbled"),
    ("*.groups 2", "*.groups 3", "'*.groups 3' but 2"),
    ("units=dummy,A,B,B,A,dummy", "units=dummy,A,,B,A,dummy", "garbled"),
    ("units=dummy,A,B,B,A,dummy", "units=dummy,a,B,B,A,dummy", "garbled"),
    ("units=dummy,A,B,B,A,dummy", "units=dummy,A,B,B,A", "unit lines are"),
    ("*.unit sample_nvt_mirror 1 A Xa0", "*.unit sample_nvt_mirror 1 A", "garbled"),
    ("*.unit sample_nvt_mirror 1 A Xa0", "*.unit sample_nvt_mirror 1 B Xa0", "sequence says"),
    ("*.unit sample_nvt_mirror 1 A Xa0", "*.unit sample_nvt_mirror 1 A Xa9", "no transistor"),
    ("*.unit sample_nvt_mirror 1 A Xa0", "*.unit sample_nvt_mirror 1 A Xb0", "is in"),
    ("net=vss around=sample_nvt_mirror", "net=vss", "garbled"),
    ("around=sample_nvt_mirror", "around=elsewhere", "no group declared before"),
    ("*.group ring", "*.grop ring", "unknown declaration"),
    ("*.group ring", "*.group  ring", "garbled"),
])
def test_garbled_declaration_line(tmp_path, old, new, message):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    text = spice.read_text()
    assert old in text
    spice.write_text(text.replace(old, new, 1))
    with pytest.raises(GeometryError, match=message):
        geometry.check(gds, spice, "sample_nvt_mirror")
    assert run(gds, spice).returncode == 2


@pytest.mark.parametrize("line", ["R1 in out 1k", "Xa5 out in vss sky130_fd_pr__nfet_03v3_nvt",
                                  "+ w=2"])
def test_unparsed_netlist_line(tmp_path, line):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    text = spice.read_text().replace(".ends", f"{line}\n.ends", 1)
    spice.write_text(text)
    with pytest.raises(GeometryError):
        geometry.check(gds, spice, "sample_nvt_mirror")


def test_crash_is_a_failure(tmp_path):
    gds, spice = built(tmp_path, "sample_nvt_mirror")
    script = (f"import sys, runpy\n"
              f"import assayfront.geometry as g\n"
              f"def crash(*args): raise ZeroDivisionError('planted')\n"
              f"g.trace = crash\n"
              f"sys.argv = ['geometry.py', {str(gds)!r}, {str(spice)!r}]\n"
              f"runpy.run_path({str(TOOL)!r}, run_name='__main__')\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert done.returncode == 2 and "the check crashed" in done.stderr


def test_make_target_runs_every_cell():
    makefile = (Path(__file__).parents[1] / "Makefile").read_text()
    target = makefile[makefile.index("\ngeometry:"):]
    assert "tools/geometry.py" in target and "build/views/$$cell.spice" in target
