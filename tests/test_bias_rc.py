# ----------------------------------------------------------------------
# test_bias_rc.py  The typed bias_rc block and its views
# ----------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

from assayfront import blocks, readback
from assayfront.bias import BiasRC
from assayfront.route import Channel, RouteError, Terminal
from assayfront.layout import Layout, Rect

SCHEMATIC = Path(__file__).parent.parent / "schematics" / "bias_rc.spice"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    b = blocks.BiasRC(iref=750e-9, r="res_xhigh_po", c="cap_mim_m3_1", fast_settle=True)
    lay = b.write(spice=out / "bias.spice", gds=out / "bias.gds", lef=out / "bias.lef")
    return lay, out


# ----------------------------------------------------------------------
# The call of the issue, as typed
# ----------------------------------------------------------------------

def test_writes_three_views(written):
    lay, out = written
    for name in ("bias.spice", "bias.gds", "bias.lef"):
        assert (out / name).stat().st_size > 0
    assert lay.ports == ["vdd", "vss", "iref", "ictrl", "pd", "fast", "pbias",
                         "ibn_re", "ibn_we"]
    lef = (out / "bias.lef").read_text()
    for port in lay.ports:
        assert f"PIN {port}\n" in lef


@pytest.mark.parametrize("kwargs, words", [
    ({"iref": 751e-9}, "750 nA only"),
    ({"iref": 749e-9}, "750 nA only"),
    ({"iref": float("nan")}, "750 nA only"),
    ({"iref": "750n"}, "750 nA only"),
    ({"r": "res_high_po"}, "not offered"),
    ({"c": "cap_mim_m4_2"}, "not offered"),
    ({"fast_settle": 1}, "True or False"),
])
def test_refused(kwargs, words):
    with pytest.raises(ValueError, match=words):
        BiasRC(**kwargs)


def test_without_fast_settle():
    lay = BiasRC(fast_settle=False).layout()
    assert "fast" not in lay.ports
    names = {d.name for d in lay.devices}
    assert not {"byn", "byp", "ifp", "ifn"} & names


# ----------------------------------------------------------------------
# Netlist of the object against the hand schematic
# ----------------------------------------------------------------------

def schematic_census() -> Counter:
    """Devices of the hand schematic, with subcircuit instances expanded."""
    text = SCHEMATIC.read_text()
    bodies = dict(re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.S | re.M))
    count: Counter = Counter()

    def walk(name: str) -> None:
        for line in bodies[name].splitlines():
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            inner = [w for w in words if w in bodies]
            if inner:
                walk(inner[0])
                continue
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            params = dict(w.split("=") for w in words if "=" in w)
            size = tuple(float(params[k]) for k in ("w", "l") if k in params)
            count[(model.removeprefix("sky130_fd_pr__"), size)] += 1

    walk("bias_rc")
    return count


def test_same_devices_as_schematic(written):
    lay, _ = written
    drawn: Counter = Counter()
    for d in lay.devices:
        drawn[(d.model, (d.w, d.l))] += 1
    resistors = 0.0
    for e in lay.elements:
        params = dict(e.params)
        if e.model.startswith("res_"):
            resistors += params["l"]
            continue
        drawn[(e.model, (params["w"], params["l"]))] += 1
    wanted = schematic_census()
    wanted_res = sum(k[1][0] * n for k, n in wanted.items() if k[0].startswith("res_"))
    wanted = Counter({k: n for k, n in wanted.items() if not k[0].startswith("res_")})
    assert drawn == wanted
    assert resistors == pytest.approx(wanted_res)


def test_gates_in_gds_match_netlist(written):
    lay, out = written
    assert readback.gate_census(readback.read_gates(out / "bias.gds")) == \
        readback.netlist_census(lay)


# ----------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------

def pin(net, x0, y0, x1, y1, layer="met2"):
    return Terminal(net, Rect(layer, x0, y0, x1, y1, net))


def test_risers_keep_apart():
    lay = Layout("t")
    ch = Channel(0, ["a", "b"], ports=["a", "b"])
    top = ch.height + 2000
    trunks = ch.route(lay, [pin("a", 0, top, 2000, top + 400),
                            pin("b", 0, top + 1000, 2000, top + 1400)])
    risers = sorted((r for r in lay.on("met3") if r.height > 1000), key=lambda r: r.x0)
    assert len(risers) == 2
    assert risers[1].x0 - risers[0].x1 >= 300
    assert set(trunks) == {"a", "b"}


def test_no_room_for_two_risers():
    lay = Layout("t")
    ch = Channel(0, ["a", "b"])
    top = ch.height + 2000
    with pytest.raises(RouteError, match="no free riser"):
        ch.route(lay, [pin("a", 0, top, 600, top + 400),
                       pin("b", 0, top + 1000, 600, top + 1400)])


def test_keepout_of_another_net():
    lay = Layout("t")
    ch = Channel(0, ["a"], keepout=[Rect("met3", -5000, 3000, 5000, 9000, "b")])
    with pytest.raises(RouteError, match="no free riser"):
        ch.route(lay, [pin("a", 0, 10000, 600, 10400)])


@pytest.mark.parametrize("terminals, words", [
    ([pin("c", 0, 9000, 1000, 9400)], "has no trunk"),
    ([pin("a", 0, 9000, 1000, 9400, layer="met1")], "not met2 or met3"),
    ([pin("a", 0, 9000, 1000, 9270)], "tall"),
    ([], "no terminal"),
])
def test_channel_refuses(terminals, words):
    with pytest.raises(RouteError, match=words):
        Channel(0, ["a"]).route(Layout("t"), terminals)


@pytest.mark.parametrize("width, fits", [(1650, True), (1640, False)])
def test_two_risers_over_one_span(width, fits):
    # the first riser takes the centre, so the second needs 640 nm to one side
    ch = Channel(0, ["a", "b"])
    top = ch.height + 2000
    terminals = [pin("a", 0, top, width, top + 400),
                 pin("b", 0, top + 1000, width, top + 1400)]
    if fits:
        ch.route(Layout("t"), terminals)
    else:
        with pytest.raises(RouteError, match="no free riser"):
            ch.route(Layout("t"), terminals)


def test_terminal_order_does_not_matter():
    top = Channel(0, ["a", "b"]).height + 2000
    terminals = [pin("a", 0, top, 3000, top + 400),
                 pin("b", 5000, top, 6000, top + 400)]
    drawn = []
    for order in (terminals, terminals[::-1]):
        lay = Layout("t")
        Channel(0, ["a", "b"]).route(lay, order)
        drawn.append(sorted(lay.rects, key=lambda r: (r.layer, r.x0, r.y0)))
    assert drawn[0] == drawn[1]


def test_own_metal3_is_no_keepout():
    plate = Rect("met3", -5000, 3000, 5000, 9000, "a")
    lay = Layout("t")
    ch = Channel(0, ["a"], keepout=[plate])
    ch.route(lay, [Terminal("a", plate)])
    assert len(lay.on("via2")) == 1     # at the trunk only, none on the plate


@pytest.mark.parametrize("nets, ports, words", [
    (["a", "a"], [], "repeat"),
    (["a"], ["b"], "no trunk"),
])
def test_channel_refuses_its_nets(nets, ports, words):
    with pytest.raises(RouteError, match=words):
        Channel(0, nets, ports=ports)
