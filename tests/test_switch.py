# ----------------------------------------------------------------------
# test_switch.py  Transmission gate and one-device switches
# ----------------------------------------------------------------------

import re
from dataclasses import replace

import gdstk
import pytest

from assayfront import blocks, dev, prims, readback, views
from assayfront.dev import DeviceError
from assayfront.switch import TAP_MIN, SwitchError

LEF_PIN = re.compile(r"PIN (\S+)\s+DIRECTION \w+ ;\s+USE \w+ ;\s+PORT\s+"
                     r"LAYER (\S+) ;\s+RECT ([-\d. ]+) ;", re.S)

# met2 under a via2 of 0.2 um with 0.04 um on both sides
VIA2_LANDING = 280


def nmos(w=0.42, l=0.15, nf=1):
    return dev.nfet_01v8(w=w, l=l, nf=nf)


def pmos(w=0.42, l=0.15, nf=1):
    return dev.pfet_01v8(w=w, l=l, nf=nf)


def written(obj, tmp_path, name="cell"):
    lay = obj.write(spice=tmp_path / f"{name}.spice", gds=tmp_path / f"{name}.gds",
                    lef=tmp_path / f"{name}.lef")
    return lay, tmp_path


def union(lay, layer, net=None):
    rects = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in lay.on(layer)
             if net is None or r.net == net]
    return gdstk.boolean(rects, [], "or")


# ----------------------------------------------------------------------
# Kinds, devices and nets
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, devices, ports", [
    ("tg", dict(n=nmos(), p=pmos()), ["a", "b", "en", "enb", "vdd", "vss"]),
    ("n", dict(n=nmos()), ["a", "b", "en", "vss"]),
    ("p", dict(p=pmos()), ["a", "b", "enb", "vdd", "vss"]),
])
def test_kinds_and_their_ports(kind, devices, ports):
    sw = prims.Switch(kind=kind, **devices)
    assert list(sw.ports().values()) == ports
    lay = sw.layout()
    assert lay.ports == ports
    assert isinstance(sw, views.Drawable)


@pytest.mark.parametrize("kind", ["TG", "x", "", None, 1, "tg "])
def test_unknown_kind(kind):
    with pytest.raises(ValueError, match="unknown switch kind"):
        prims.Switch(kind=kind, n=nmos(), p=pmos())


@pytest.mark.parametrize("kind, devices, words", [
    ("tg", dict(n=pmos(), p=pmos()), "n=pfet_01v8 has the wrong polarity"),
    ("tg", dict(n=nmos(), p=nmos()), "p=nfet_01v8 has the wrong polarity"),
    ("tg", dict(n=pmos(), p=nmos()), "wrong polarity"),
    ("n", dict(n=dev.pfet_01v8_lvt(w=1, l=0.35)), "n=pfet_01v8_lvt has the wrong"),
    ("p", dict(p=dev.nfet_03v3_nvt(w=1, l=0.5)), "p=nfet_03v3_nvt has the wrong"),
])
def test_wrong_polarity(kind, devices, words):
    with pytest.raises(ValueError, match=words):
        prims.Switch(kind=kind, **devices)


@pytest.mark.parametrize("kind, devices, missing", [
    ("tg", dict(n=nmos()), "p is missing"),
    ("tg", dict(p=pmos()), "n is missing"),
    ("tg", dict(), "n is missing"),
    ("n", dict(), "n is missing"),
    ("p", dict(), "p is missing"),
])
def test_missing_device(kind, devices, missing):
    with pytest.raises(ValueError, match=missing):
        prims.Switch(kind=kind, **devices)


@pytest.mark.parametrize("kind, devices", [
    ("n", dict(n=nmos(), p=pmos())),
    ("p", dict(n=nmos(), p=pmos())),
])
def test_device_that_the_kind_does_not_take(kind, devices):
    with pytest.raises(ValueError, match="takes no"):
        prims.Switch(kind=kind, **devices)


@pytest.mark.parametrize("devices", [
    dict(n="nfet_01v8", p=pmos()),
    dict(n=nmos(), p=("pfet_01v8", 0.42, 0.15)),
    dict(n=nmos().layout(), p=pmos()),
])
def test_garbled_device(devices):
    with pytest.raises(ValueError, match="typed device"):
        prims.Switch(kind="tg", **devices)


@pytest.mark.parametrize("nets, words", [
    (dict(a="x", b="x"), "must all differ"),
    (dict(en="vdd"), "must all differ"),
    (dict(enb="a"), "must all differ"),
    (dict(a=""), "one word"),
    (dict(b="p bias"), "one word"),
    (dict(en=None), "one word"),
    (dict(vss=0), "one word"),
    (dict(name=""), "one word"),
    (dict(name="sw 1"), "one word"),
])
def test_garbled_nets(nets, words):
    with pytest.raises(ValueError, match=words):
        prims.Switch(kind="tg", n=nmos(), p=pmos(), **nets)


def test_unused_gate_net_may_repeat():
    sw = prims.Switch(kind="n", n=nmos(), enb="a")
    assert "enb" not in sw.ports()


# ----------------------------------------------------------------------
# Device limits of the sample sizes, just inside and just past
# ----------------------------------------------------------------------

@pytest.mark.parametrize("make, size", [
    (dev.nfet_01v8, dict(w=0.42, l=0.15)),
    (dev.pfet_01v8, dict(w=0.42, l=0.15)),
    (dev.pfet_01v8, dict(w=40, l=0.5, nf=80)),
])
def test_switch_sizes_inside(make, size):
    assert make(**size).finger_w >= 0.42


@pytest.mark.parametrize("make, size, words", [
    (dev.nfet_01v8, dict(w=0.42, l=0.145), "l=0.145 um is below"),
    (dev.pfet_01v8, dict(w=0.42, l=0.145), "l=0.145 um is below"),
    (dev.nfet_01v8, dict(w=0.415, l=0.15), "w/nf=0.415 um is below"),
    (dev.pfet_01v8, dict(w=0.415, l=0.15), "w/nf=0.415 um is below"),
    (dev.pfet_01v8, dict(w=40, l=0.5, nf=96), "below the kit's minimum finger"),
])
def test_switch_sizes_past(make, size, words):
    with pytest.raises(DeviceError, match=words):
        make(**size)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist(obj, tmp_path):
    lay, folder = written(obj, tmp_path, obj.name)
    return (folder / f"{obj.name}.spice").read_text()


def test_netlist_of_the_bypass(tmp_path):
    text = netlist(blocks.sample_switch_tg(), tmp_path)
    assert ".subckt sample_switch_tg a b en enb vdd vss" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert lines == [
        "Xnmos a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1",
        "Xpmos a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1",
    ]


def test_netlist_of_the_power_down_switch(tmp_path):
    text = netlist(blocks.sample_switch_p(), tmp_path)
    assert ".subckt sample_switch_p a b enb vdd vss" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert lines == ["Xpmos a enb b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8"]


def test_netlist_with_the_nets_of_bias_rc(tmp_path):
    sw = prims.Switch(kind="tg", n=nmos(), p=pmos(), a="g", b="pbias", en="byp",
                      enb="bypb", name="bypass")
    text = netlist(sw, tmp_path)
    assert ".subckt bypass g pbias byp bypb vdd vss" in text
    assert "Xnmos g byp pbias vss sky130_fd_pr__nfet_01v8" in text
    assert "Xpmos g bypb pbias vdd sky130_fd_pr__pfet_01v8" in text


def test_netlist_of_one_nmos(tmp_path):
    sw = prims.Switch(kind="n", n=dev.nfet_01v8_lvt(w=0.42, l=1), name="sample")
    text = netlist(sw, tmp_path)
    assert ".subckt sample a b en vss" in text
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert lines == ["Xnmos a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1"]


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

SWITCHES = [
    blocks.sample_switch_tg(),
    blocks.sample_switch_p(),
    prims.Switch(kind="n", n=nmos(w=2, l=0.5, nf=2)),
    prims.Switch(kind="tg", n=nmos(w=3), p=pmos()),
    prims.Switch(kind="tg", n=nmos(), p=pmos(w=6, l=0.5, nf=3)),
]


@pytest.mark.parametrize("sw", SWITCHES, ids=lambda sw: sw.name + "_" + sw.kind)
def test_pins_on_metal2(sw, tmp_path):
    lay, folder = written(sw, tmp_path)
    assert set(lay.pins) == set(sw.ports().values())
    for net, shape in lay.pins.items():
        assert shape.layer == "met2" and shape.net == net
        assert min(shape.width, shape.height) >= VIA2_LANDING
    lef = (folder / "cell.lef").read_text()
    pins = {name: (layer, [float(v) for v in rect.split()])
            for name, layer, rect in LEF_PIN.findall(lef)}
    assert set(pins) == set(lay.pins)
    for name, (layer, rect) in pins.items():
        shape = lay.pins[name]
        assert layer == "met2"
        assert rect == [shape.x0 / 1000, shape.y0 / 1000, shape.x1 / 1000,
                        shape.y1 / 1000]


@pytest.mark.parametrize("sw", SWITCHES, ids=lambda sw: sw.name + "_" + sw.kind)
def test_metal3_is_free(sw):
    lay = sw.layout()
    assert not lay.on("met3") and not lay.on("via2") and not lay.on("met4")


@pytest.mark.parametrize("sw", SWITCHES, ids=lambda sw: sw.name + "_" + sw.kind)
def test_pins_do_not_touch(sw):
    shapes = list(sw.layout().pins.values())
    for i, one in enumerate(shapes):
        for other in shapes[i + 1:]:
            apart = (one.x1 < other.x0 or other.x1 < one.x0 or
                     one.y1 < other.y0 or other.y1 < one.y0)
            assert apart, (one, other)


# ----------------------------------------------------------------------
# Rails, wells and taps
# ----------------------------------------------------------------------

@pytest.mark.parametrize("n, p", [
    (nmos(w=3), pmos()), (nmos(), pmos(w=3)),
    (nmos(w=4, nf=2), pmos()), (nmos(), pmos(w=4, nf=2)),
])
def test_rails_join_unequal_devices(n, p):
    lay = prims.Switch(kind="tg", n=n, p=p).layout()
    for net in ("a", "b"):
        assert len(union(lay, "met1", net)) == 1
        strips = [r for r in lay.on("li") if r.net == net]
        rail = lay.pins[net]
        assert rail.x0 <= min(r.x0 for r in strips)
        assert rail.x1 >= max(r.x1 for r in strips)
    top = max(r.y1 for r in lay.on("met1"))
    assert lay.pins["a"].y1 == top


@pytest.mark.parametrize("kind, devices, wells", [
    ("tg", dict(n=nmos(), p=pmos()), 1),
    ("n", dict(n=nmos()), 0),
    ("p", dict(p=pmos(w=40, l=0.5, nf=8)), 1),
])
def test_wells_and_taps(kind, devices, wells):
    lay = prims.Switch(kind=kind, **devices).layout()
    well = union(lay, "nwell")
    assert len(well) == wells
    taps = lay.on("tap")
    inside = [t for t in taps if well and well[0].contain_all((t.x0, t.y0), (t.x1, t.y1))]
    assert len(inside) == wells
    assert len(taps) == wells + 1
    for t in taps:
        net = "vdd" if t in inside else "vss"
        implant = "nsdm" if t in inside else "psdm"
        assert any(r.net == net and (r.x0, r.y0, r.x1, r.y1) == (t.x0, t.y0, t.x1, t.y1)
                   for r in lay.on("li"))
        assert any(r.x0 < t.x0 and r.x1 > t.x1 and r.y0 < t.y0 and r.y1 > t.y1
                   for r in lay.on(implant))
        assert lay.pins[net].x0 == t.x0 and lay.pins[net].x1 == t.x1


def ptap_of(lay):
    well = union(lay, "nwell")
    strips = [t for t in lay.on("tap") if not (well and well[0].contain(t.x0, t.y0))]
    assert len(strips) == 1
    return strips[0]


def test_ptap_reaches_the_left_gate_pad():
    lay = prims.Switch(kind="tg", n=nmos(), p=pmos()).layout()
    ptap = ptap_of(lay)
    assert ptap.width > TAP_MIN
    assert ptap.x0 == min(r.x0 for r in lay.on("poly"))


def test_ptap_beside_a_lone_pmos_keeps_its_length():
    lay = prims.Switch(kind="p", p=pmos()).layout()
    ptap = ptap_of(lay)
    assert ptap.width == TAP_MIN
    assert ptap.x0 < min(r.x0 for r in lay.on("poly"))


# ----------------------------------------------------------------------
# Gates read back from the GDS
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sw", SWITCHES + [
    prims.Switch(kind="p", p=dev.pfet_01v8_lvt(w=2, l=0.35, nf=2, ns=2)),
    prims.Switch(kind="tg", n=dev.nfet_03v3_nvt(w=1, l=0.5), p=pmos(w=1)),
], ids=lambda sw: sw.name + "_" + sw.kind)
def test_gates_in_gds_match_netlist(sw, tmp_path):
    lay, folder = written(sw, tmp_path)
    gates = readback.read_gates(folder / "cell.gds")
    assert readback.gate_census(gates) == readback.netlist_census(lay)


def test_power_down_switch_gates(tmp_path):
    lay, folder = written(blocks.sample_switch_p(), tmp_path)
    census = readback.gate_census(readback.read_gates(folder / "cell.gds"))
    assert census == {("pfet_01v8", 5.0, 0.5): 8}


def test_census_sees_a_wrong_flavour(tmp_path):
    lay, folder = written(blocks.sample_switch_tg(), tmp_path)
    lay.devices[1] = replace(lay.devices[1], model="pfet_01v8_lvt")
    gates = readback.read_gates(folder / "cell.gds")
    assert readback.gate_census(gates) != readback.netlist_census(lay)


# ----------------------------------------------------------------------
# Sample cells
# ----------------------------------------------------------------------

def test_samples_are_registered():
    assert blocks.CELLS["sample_switch_tg"]().name == "sample_switch_tg"
    assert blocks.CELLS["sample_switch_p"]().name == "sample_switch_p"
    assert blocks.sample_switch_p().p.nf > 1
