# ----------------------------------------------------------------------
# bias.py  bias_rc, E_Iref and the filtered bias line
# ----------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from . import dev
from .dev import Mosfet, contact_column
from .layout import Layout
from .logic import Group, Member
from .prims import Capacitor, GuardRing, Resistor
from .route import Channel, Terminal, moved
from .tech import RULES
from .views import Drawable

R = RULES

IREF       = 750e-9
ROW_GAP    = 2500
PART_GAP   = 2500

PORTS = ["vdd", "vss", "iref", "ictrl", "pd", "fast", "pbias", "ibn_re", "ibn_we"]


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

@dataclass
class Part:
    """One placed piece of the block, with the block nets of its pins."""
    layout: Layout
    routed: tuple[str, ...]


def ringed(drawable: Drawable | Layout, net: str, name: str) -> Layout:
    """A ptap ring around a part, its bottom side doubled on metal 2 as a pin."""
    lay = GuardRing(around=drawable, kind="ptap", net=net, name=name).layout()
    side = lay.anchors["ring"]
    strip = lay.rect("met2", side.x0, side.y0, side.x1, side.y1, net=net)
    vy = side.y0 + (side.height - R.via) // 2 // R.grid * R.grid
    for x in contact_column(side.x0 + R.m1_enc_via_1, side.x1 - R.m1_enc_via_1,
                            R.via, R.via_space):
        lay.rect("via", x, vy, x + R.via, vy + R.via)
    lay.pins.pop(net, None)
    lay.pins[net] = strip

    # the geometry check finds a ring by the matched group inside it, and a
    # resistor is none, so in a block with several such rings the ring is not
    # declared; sample_resistor and sample_resistor_r0 check it alone
    lay.groups = [g for g in lay.groups if g.kind != "ring"]
    return lay


def logic(model: str, w: float, l: float, nf: int = 1) -> Mosfet:
    return dev.Mosfet(model, w, l, nf)


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

@dataclass
class BiasRC(Drawable):
    """E_Iref with a held gate line, R0 and C0, the fast bypass and two bias outputs."""
    iref:        float = IREF
    r:           str = "res_xhigh_po"
    c:           str = "cap_mim_m3_1"
    fast_settle: bool = True
    r0_um:       float = 1750
    r0_legs:     int = 40
    c0_um:       float = 23.2
    c0_units:    int = 3
    name:        str = "bias_rc"

    def __post_init__(self) -> None:
        if not isinstance(self.iref, (int, float)) or isinstance(self.iref, bool) \
                or not math.isfinite(self.iref) or abs(self.iref - IREF) > 1e-12:
            raise ValueError(f"bias_rc: iref={self.iref!r}; the E_Iref mirror and "
                             f"R0 are sized for {IREF * 1e9:.0f} nA only")
        if self.r != "res_xhigh_po":
            raise ValueError(f"bias_rc: resistor '{self.r}' is not offered; R0 is "
                             "drawn in res_xhigh_po")
        if self.c != "cap_mim_m3_1":
            raise ValueError(f"bias_rc: capacitor '{self.c}' is not offered; C0 is "
                             "drawn in cap_mim_m3_1")
        if not isinstance(self.fast_settle, bool):
            raise ValueError(f"bias_rc: fast_settle={self.fast_settle!r} must be "
                             "True or False")

    # ports
    @property
    def ports(self) -> list[str]:
        return [p for p in PORTS if self.fast_settle or p != "fast"]

    # pieces
    def eiref(self) -> Layout:
        from .blocks import EirefCascode
        return EirefCascode(name="eiref").layout()

    def control(self) -> Group:
        """pd inverter, diode-side pull-up, sample delay and sample switch."""
        n, p, nl = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
        members = [
            # pd inverter and the diode-side pull-up
            Member(logic(p, 0.42, 0.5), "i1p", "pdb", "pd", "vdd", "vdd"),
            Member(logic(n, 0.42, 0.5), "i1n", "pdb", "pd", "vss", "vss"),
            Member(logic(p, 0.42, 1), "u", "iref", "pdb", "vdd", "vdd"),

            # sample delay
            Member(logic(p, 0.42, 0.5), "dp", "p", "pd", "vdd", "vdd"),
            Member(logic(n, 0.42, 0.5), "dn", "r", "pd", "vss", "vss"),
            Member(logic(p, 0.42, 1), "i2p", "rb", "r", "vdd", "vdd"),
            Member(logic(n, 0.42, 1), "i2n", "rb", "r", "vss", "vss"),

            # sample switch
            Member(logic(nl, 0.42, 1), "s1", "a", "r", "m", "vss"),
            Member(logic(nl, 0.42, 1), "s2", "m", "r", "g", "vss"),
            Member(logic(n, 0.42, 1), "s3", "m", "rb", "vss", "vss"),
        ]
        return Group(members, ports=("pd", "g", "a", "iref", "p", "r"), name="ctl")

    def bypass(self) -> Group:
        """Bypass enable, fast high while pd low, and the gate across R0.

        Kept apart from the sample switch: in one group the fast track ran
        beside the sample switch midpoint, and its 1.1 fF kicked the diode
        node at every fall of fast.
        """
        n, p = "nfet_01v8", "pfet_01v8"
        members = [
            Member(logic(p, 0.42, 0.5), "ifp", "fastb", "fast", "vdd", "vdd"),
            Member(logic(n, 0.42, 0.5), "ifn", "fastb", "fast", "vss", "vss"),
            Member(logic(p, 0.42, 0.5), "npa", "pm", "fastb", "vdd", "vdd"),
            Member(logic(p, 0.42, 0.5), "npb", "byp", "pd", "pm", "vdd"),
            Member(logic(n, 0.42, 0.5), "nna", "byp", "fastb", "vss", "vss"),
            Member(logic(n, 0.42, 0.5), "nnb", "byp", "pd", "vss", "vss"),
            Member(logic(p, 0.42, 0.5), "ibp", "bypb", "byp", "vdd", "vdd"),
            Member(logic(n, 0.42, 0.5), "ibn", "bypb", "byp", "vss", "vss"),
            Member(logic(n, 0.42, 0.15), "byn", "g", "byp", "pbias", "vss"),
            Member(logic(p, 0.42, 0.15), "byp", "g", "bypb", "pbias", "vdd"),
        ]
        return Group(members, ports=("fast", "pd", "g", "pbias"), name="byp")

    def outputs(self) -> Group:
        out = dev.pfet_01v8_lvt(w=2, l=12)
        switch = dev.pfet_01v8(w=40, l=0.5, nf=8)
        members = [
            Member(out, "ore", "ore", "pbias", "vdd", "vdd"),
            Member(switch, "sre", "ibn_re", "pd", "ore", "vdd"),
            Member(out, "owe", "owe", "pbias", "vdd", "vdd"),
            Member(switch, "swe", "ibn_we", "pd", "owe", "vdd"),
        ]
        return Group(members, ports=("pbias", "pd", "ibn_re", "ibn_we"), name="out")

    def pieces(self) -> tuple[list[Part], list[Part]]:
        """Top row and bottom row, each part in block nets."""
        top = [Part(self.eiref(), ("vdd", "g", "iref", "a", "ictrl"))]
        r0 = Resistor(self.r0_um, legs=self.r0_legs, p="g", n="pbias", name="r0")
        rs = Resistor(20, legs=2, p="a", n="iref", name="rs")
        rd = Resistor(220, legs=5, p="p", n="r", name="rd")
        c0 = Capacitor(self.c0_um, self.c0_um, rows=self.c0_units, cols=self.c0_units,
                       top="pbias", bottom="vdd", name="c0")
        cd = Capacitor(22.4, 22.4, top="r", bottom="vss", name="cd")
        bottom = [
            Part(c0.layout(), ("pbias", "vdd")),
            Part(ringed(r0, "vss", "r0"), ("g", "pbias", "vss")),
            Part(cd.layout(), ("r", "vss")),
            Part(ringed(rd, "vss", "rd"), ("p", "r", "vss")),
            Part(ringed(rs, "vss", "rs"), ("a", "iref", "vss")),
            Part(self.control().layout(), ()),
            Part(self.outputs().layout(), ()),
        ]
        if self.fast_settle:
            bottom.insert(-1, Part(self.bypass().layout(), ()))
        for part in bottom:
            if not part.routed:
                part.routed = tuple(part.layout.pins)
        return top, bottom

    # drawing
    def layout(self) -> Layout:
        top, bottom = self.pieces()
        # trunks from the bottom row up: the switching controls lowest, so
        # that their risers cross no trunk of the E_Iref side, and ictrl
        # highest, so that its riser crosses none of theirs
        nets = (["fast"] if self.fast_settle else []) + \
            ["pd", "ibn_re", "ibn_we", "p", "r", "vss", "pbias", "g", "a", "iref",
             "vdd", "ictrl"]
        channel = Channel(0, nets, ports=self.ports)
        lay = Layout(self.name)
        terminals: list[Terminal] = []

        def put(row: list[Part], above: bool) -> None:
            x = 0
            for part in row:
                x0, y0, x1, y1 = part.layout.bbox()
                dy = channel.height + ROW_GAP - y0 if above else -ROW_GAP - y1
                piece = moved(part.layout, x - x0, dy)
                lay.place(piece, nets={n: n for n in nets},
                          prefix=f"{part.layout.name}_")
                plates = [r for r in piece.rects if r.layer == "met3"]
                for net in part.routed:
                    if plates:
                        # capacitors are reached on their own metal 3
                        own = [r for r in plates if r.net == net]
                        terminals.append(Terminal(net, max(own, key=lambda r: r.width)))
                    else:
                        terminals.append(Terminal(net, piece.pins[net]))
                channel.keepout.extend(plates)
                x += x1 - x0 + PART_GAP

        put(top, above=True)
        put(bottom, above=False)
        trunks = channel.route(lay, terminals)
        for net in self.ports:
            lay.pin(net, trunks[net])
        return lay


def bias_rc() -> BiasRC:
    return BiasRC()
