# ----------------------------------------------------------------------
# test_prims.py  Mirror patterns and guard rings
# ----------------------------------------------------------------------

import gdstk
import pytest

from assayfront import dev, prims, views
from assayfront.prims import PatternError


def unit():
    return dev.nfet_01v8_lvt(w=2, l=4)


# ----------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------

def test_mirror_as_typed():
    m = prims.Mirror(ref=dev.nfet_01v8_lvt(w=2, l=4), ratio=(1, 1), pattern="ABBA",
                     dummies=2)
    assert m.units == ["dummy", "A", "B", "B", "A", "dummy"]
    assert m.common_centroid
    lay = m.layout()
    assert len(lay.devices) == 6


@pytest.mark.parametrize("ratio, pattern", [
    ((1, 1), "ABBA"), ((1, 2), "BAB"), ((1, 2), "BBAABB"),
    ((1, 1, 2), "CABCCBAC"), ((2, 1), "ABA"),
])
def test_common_centroid_patterns(ratio, pattern):
    m = prims.Mirror(ref=unit(), ratio=ratio, pattern=pattern)
    assert m.common_centroid, m.centroids()


@pytest.mark.parametrize("pattern, a, b", [("ABAB", -0.5, 0.5), ("BABA", 0.5, -0.5)])
def test_interdigitated_is_not_common_centroid(pattern, a, b):
    m = prims.Mirror(ref=unit(), ratio=(1, 1), pattern=pattern)
    assert m.centroids() == {"A": a, "B": b}
    assert not m.common_centroid


@pytest.mark.parametrize("ratio, pattern", [
    ((1, 1), "ABBB"), ((1, 2), "ABBA"), ((1, 1), "ABCA"), ((1, 1), ""),
    ((1, 1), "abba"), ((1, 1, 2), "ABCA"), ((1,), "A"), ((1, 0), "A"),
])
def test_pattern_against_ratio(ratio, pattern):
    with pytest.raises(PatternError):
        prims.Mirror(ref=unit(), ratio=ratio, pattern=pattern)


@pytest.mark.parametrize("dummies", [-2, 1, 3, 2.0, True])
def test_bad_dummies(dummies):
    with pytest.raises(PatternError, match="dummies"):
        prims.Mirror(ref=unit(), ratio=(1, 1), pattern="ABBA", dummies=dummies)


def test_dummies_at_both_ends():
    m = prims.Mirror(ref=unit(), ratio=(1, 2), pattern="BAB", dummies=4)
    assert m.units[:2] == ["dummy", "dummy"] and m.units[-2:] == ["dummy", "dummy"]
    lay = m.layout()
    dummies = [d for d in lay.devices if d.name.startswith("dum")]
    assert len(dummies) == 4
    assert all(d.d == d.g == d.s == "s" for d in dummies)


def test_same_orientation_of_every_unit():
    lay = prims.Mirror(ref=dev.pfet_01v8_lvt(w=4, l=1, nf=2), ratio=(1, 1),
                       pattern="ABBA").layout()
    gates = [r for r in lay.on("poly") if r.width == 1000]
    assert len(gates) == 12
    assert len({r.height for r in gates}) == 1
    pads = sorted(r.x0 for r in lay.on("met1") if r.width == 290 and r.height == 300)
    diffs = sorted(r.x0 for r in lay.on("diff"))
    assert len(pads) == len(diffs) == 6
    assert all(p < d for p, d in zip(pads, diffs))


def test_whole_device_of_a_letter():
    m = prims.Mirror(ref=dev.pfet_01v8_lvt(w=4, l=1, nf=2), ratio=(1, 2),
                     pattern="BBAABB")
    assert m.device("A").w == 8 and m.device("B").w == 16
    assert m.device("B").nf == 8


def test_ref_must_be_a_device():
    with pytest.raises(PatternError, match="typed device"):
        prims.Mirror(ref="nfet", ratio=(1, 1), pattern="ABBA")


# ----------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------

def ring_union(lay, layer):
    rects = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in lay.on(layer)]
    return gdstk.boolean(rects, [], "or")


@pytest.mark.parametrize("kind, implant, net", [("ptap", "psdm", "vss"),
                                                ("ntap", "nsdm", "vdd")])
def test_ring_is_closed_and_contacted(kind, implant, net):
    mirror = prims.Mirror(ref=unit(), ratio=(1, 1), pattern="ABBA")
    lay = prims.GuardRing(around=mirror, kind=kind).layout()
    taps = ring_union(lay, "tap")
    assert len(taps) == 1
    (x0, y0), (x1, y1) = taps[0].bounding_box()
    width = prims.RING
    hole = (x1 - x0 - 2 * width) * (y1 - y0 - 2 * width)
    assert taps[0].area() == pytest.approx((x1 - x0) * (y1 - y0) - hole)
    assert len(ring_union(lay, "met1")) >= 1
    assert lay.pins[net].layer == "met1" and lay.pins[net].net == net
    contacts = [r for r in lay.on("licon") if not (x0 + width <= r.x0 and r.x1 <= x1 - width
                                                  and y0 + width <= r.y0 and r.y1 <= y1 - width)]
    sides = {("b" if r.y1 <= y0 + width else "t" if r.y0 >= y1 - width else
              "l" if r.x1 <= x0 + width else "r") for r in contacts}
    assert sides == {"b", "t", "l", "r"}
    assert lay.on(implant)
    assert bool(lay.on("nwell")) == (kind == "ntap")


def test_ring_net_and_pin():
    lay = prims.GuardRing(around=prims.Mirror(ref=unit()), kind="ptap",
                          net="sub").layout()
    assert "sub" in lay.ports and lay.pins["sub"].layer == "met1"


@pytest.mark.parametrize("kind", ["nwell", "PTAP", "", None])
def test_unknown_ring_kind(kind):
    with pytest.raises(ValueError, match="kind"):
        prims.GuardRing(around=prims.Mirror(ref=unit()), kind=kind)


def test_ring_around_nothing():
    with pytest.raises(ValueError, match="around"):
        prims.GuardRing(around="mirror", kind="ptap")


def test_ring_writes_three_views(tmp_path):
    ring = prims.GuardRing(around=prims.Mirror(ref=unit()), kind="ptap")
    ring.write(spice=tmp_path / "r.spice", gds=tmp_path / "r.gds", lef=tmp_path / "r.lef")
    assert all((tmp_path / f"r.{ext}").stat().st_size > 0 for ext in ("spice", "gds", "lef"))
    assert isinstance(ring, views.Drawable)
