# ----------------------------------------------------------------------
# blocks.py  Cells of the potentiostat front end
# ----------------------------------------------------------------------

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass, field

from . import dev
from .dev import Mosfet, contact_column
from .layout import Layout
from .logic import Inverter, Nor2
from .prims import CLEARANCE, RING, Capacitor, GuardRing, Mirror, Resistor, Switch
from .tech import RULES
from .views import Drawable

# space from a main row to its cascode wells that leaves room for an ntap ring
RING_SPACE = CLEARANCE + RING + RULES.nwell_enc_diff + RULES.nwell_space


# ----------------------------------------------------------------------
# E_Iref mirror of bias_rc
# ----------------------------------------------------------------------

def eiref_unit() -> Mosfet:
    """Unit device of the E_Iref mirror; the sizing is in doc/eiref_mirror.rst."""
    return dev.pfet_01v8_lvt(w=20, l=20, nf=1, ns=4)


@dataclass
class EirefMirror(Drawable):
    """iref diode and E_Iref output, pfet_01v8_lvt in common centroid, ntap ring."""
    unit:    Mosfet = field(default_factory=eiref_unit)
    pattern: str = "ABBA"
    dummies: int = 2
    name:    str = "eiref_mirror"

    def mirror(self) -> Mirror:
        m = Mirror(ref=self.unit, ratio=(1, 1), pattern=self.pattern,
                   dummies=self.dummies, drains=("iref", "ictrl"), gate="iref",
                   source="vdd", name=self.name)
        if not m.common_centroid:
            raise ValueError(f"{self.name}: pattern '{self.pattern}' is not "
                             "common centroid")
        return m

    def layout(self) -> Layout:
        ring = GuardRing(around=self.mirror(), kind="ntap", net="vdd")
        lay = ring.layout()

        # source rail joined to both sides of the ring
        rail = lay.anchors["rail"]
        left = min(r.x0 for r in lay.on("tap"))
        right = max(r.x1 for r in lay.on("tap"))
        lay.rect("met1", left, rail.y0, right, rail.y1, net="vdd")
        lay.ports = ["vdd", "iref", "ictrl"]
        return lay


def eiref_mirror() -> EirefMirror:
    return EirefMirror()


# ----------------------------------------------------------------------
# E_Iref mirror of bias_rc with cascodes
# ----------------------------------------------------------------------

def eiref_cascode_unit() -> Mosfet:
    return dev.pfet_01v8_lvt(w=8, l=4)


def ring_main_row(mirror: Mirror, ports: list[str], name: str) -> Layout:
    """A tap ring on the mirror source around the main row, cascodes above it."""
    main, cascodes = mirror.parts()
    if cascodes is None:
        raise ValueError(f"{name}: mirror '{mirror.name}' has no cascodes")
    kind = "ntap" if mirror.ref.flavour.polarity == "p" else "ptap"
    lay = GuardRing(around=main, kind=kind, net=mirror.source, name=name).layout()

    # source rail joined to both sides of the ring
    rail = lay.anchors["rail"]
    left = min(r.x0 for r in lay.on("tap"))
    right = max(r.x1 for r in lay.on("tap"))
    lay.rect("met1", left, rail.y0, right, rail.y1, net=mirror.source)

    # source pin on metal 2 over the bottom side of the ring
    side = lay.anchors["ring"]
    strip = lay.rect("met2", side.x0, side.y0, side.x1, side.y1, net=mirror.source)
    vy = side.y0 + (side.height - RULES.via) // 2 // RULES.grid * RULES.grid
    for x in contact_column(side.x0 + RULES.m1_enc_via_1, side.x1 - RULES.m1_enc_via_1,
                            RULES.via, RULES.via_space):
        lay.rect("via", x, vy, x + RULES.via, vy + RULES.via)
    del lay.pins[mirror.source]
    lay.pin(mirror.source, strip)

    lay.place(cascodes)
    for net, rect in cascodes.pins.items():
        lay.pin(net, rect)
        lay.anchors[net] = rect
    if sorted(ports) != sorted(lay.ports):
        raise ValueError(f"{name}: ports {ports} differ from the pins {lay.ports}")
    lay.ports = list(ports)
    return lay


@dataclass
class EirefCascode(Drawable):
    """E_Iref mirror with a cascode on each drain, each cascode in its own well."""
    unit:    Mosfet = field(default_factory=eiref_unit)
    cascode: Mosfet = field(default_factory=eiref_cascode_unit)
    pattern: str = "ABBA"
    dummies: int = 2
    name:    str = "eiref_cascode"

    def mirror(self) -> Mirror:
        m = Mirror(ref=self.unit, ratio=(1, 1), pattern=self.pattern,
                   dummies=self.dummies, drains=("x1", "x2"), gate="g",
                   source="vdd", cascode=self.cascode, cascode_gate="iref",
                   outputs=("a", "ictrl"), cascode_body="source",
                   cascode_space=RING_SPACE, name=self.name)
        if not m.common_centroid:
            raise ValueError(f"{self.name}: pattern '{self.pattern}' is not "
                             "common centroid")
        return m

    def layout(self) -> Layout:
        return ring_main_row(self.mirror(),
                             ["vdd", "g", "iref", "x1", "x2", "a", "ictrl"], self.name)


def eiref_cascoded() -> EirefCascode:
    return EirefCascode()


CELLS: dict[str, Callable[[], Drawable]] = {"eiref_mirror": eiref_mirror,
                                            "eiref_cascode": eiref_cascoded}


# ----------------------------------------------------------------------
# Sample cells of the primitives
# ----------------------------------------------------------------------

@dataclass
class Sample(Drawable):
    """A primitive in its guard ring, signed off on its own."""
    name:    str
    mirror:  Mirror
    ring:    str
    ring_net: str

    def layout(self) -> Layout:
        lay = GuardRing(around=self.mirror, kind=self.ring, net=self.ring_net,
                        name=self.name).layout()
        rail = lay.anchors["rail"]
        if rail.net == self.ring_net:
            left = min(r.x0 for r in lay.on("tap"))
            right = max(r.x1 for r in lay.on("tap"))
            lay.rect("met1", left, rail.y0, right, rail.y1, net=self.ring_net)
        return lay


def sample_nfet_mirror() -> Sample:
    m = Mirror(ref=dev.nfet_01v8_lvt(w=3, l=0.5, nf=2), ratio=(1, 2), pattern="BBAABB",
               dummies=2, drains=("in", "out"), gate="in", source="vss",
               name="sample_nfet_mirror")
    return Sample("sample_nfet_mirror", m, "ptap", "vss")


def sample_nvt_mirror() -> Sample:
    m = Mirror(ref=dev.nfet_03v3_nvt(w=2, l=0.6), ratio=(1, 1), pattern="ABBA",
               dummies=2, drains=("in", "out"), gate="in", source="vss",
               name="sample_nvt_mirror")
    return Sample("sample_nvt_mirror", m, "ptap", "vss")


def sample_pfet_ratio() -> Sample:
    m = Mirror(ref=dev.pfet_01v8_lvt(w=1, l=0.35), ratio=(1, 1, 2),
               pattern="CABCCBAC", dummies=2, drains=("in", "out1", "out2"),
               gate="in", source="vdd", body="vdd", name="sample_pfet_ratio")
    return Sample("sample_pfet_ratio", m, "ntap", "vdd")


@dataclass
class CascodeSample(Drawable):
    """A cascoded mirror, tap ring around its main row, signed off on its own."""
    name:   str
    mirror: Mirror
    ports:  list[str]

    def layout(self) -> Layout:
        return ring_main_row(self.mirror, self.ports, self.name)


def sample_cascode_mirror() -> CascodeSample:
    m = Mirror(ref=dev.pfet_01v8_lvt(w=2, l=1), ratio=(1, 1), pattern="ABBA",
               dummies=2, drains=("x1", "x2"), gate="g", source="vdd",
               cascode=dev.pfet_01v8_lvt(w=2, l=0.5), cascode_gate="vc",
               outputs=("in", "out"), cascode_body="source", cascode_space=RING_SPACE,
               name="sample_cascode_mirror")
    return CascodeSample("sample_cascode_mirror", m,
                         ["vdd", "g", "vc", "x1", "x2", "in", "out"])


def sample_capacitor() -> Capacitor:
    return Capacitor(w=12, l=10, rows=2, cols=2, name="sample_capacitor")


CELLS.update({"sample_nfet_mirror": sample_nfet_mirror,
              "sample_nvt_mirror": sample_nvt_mirror,
              "sample_pfet_ratio": sample_pfet_ratio,
              "sample_cascode_mirror": sample_cascode_mirror,
              "sample_capacitor": sample_capacitor})


def sample_resistor() -> GuardRing:
    return GuardRing(around=Resistor(220, legs=5), kind="ptap", net="vss",
                     name="sample_resistor")


def sample_resistor_r0() -> GuardRing:
    return GuardRing(around=Resistor(1750, legs=40), kind="ptap", net="vss",
                     name="sample_resistor_r0")


CELLS.update({"sample_resistor": sample_resistor,
              "sample_resistor_r0": sample_resistor_r0})


def sample_switch_tg() -> Switch:
    return Switch(kind="tg", n=dev.nfet_01v8(w=0.42, l=0.15),
                  p=dev.pfet_01v8(w=0.42, l=0.15), name="sample_switch_tg")


def sample_switch_p() -> Switch:
    return Switch(kind="p", p=dev.pfet_01v8(w=40, l=0.5, nf=8), name="sample_switch_p")


CELLS.update({"sample_switch_tg": sample_switch_tg,
              "sample_switch_p": sample_switch_p})


# ----------------------------------------------------------------------
# Sample cells of the control logic
# ----------------------------------------------------------------------

def sample_inverter() -> Inverter:
    return Inverter(dev.nfet_01v8(w=0.42, l=0.5), dev.pfet_01v8(w=0.42, l=0.5),
                    name="sample_inverter")


def sample_nor2() -> Nor2:
    return Nor2(dev.nfet_01v8(w=0.42, l=0.5), dev.pfet_01v8(w=0.42, l=0.5),
                name="sample_nor2")


CELLS.update({"sample_inverter": sample_inverter, "sample_nor2": sample_nor2})


# ----------------------------------------------------------------------
# bias_rc
# ----------------------------------------------------------------------

from .bias import BiasRC, bias_rc  # noqa: E402,F401

CELLS["bias_rc"] = bias_rc


# ----------------------------------------------------------------------
# Schematic cells, no layout yet
# ----------------------------------------------------------------------

from .ota import OtaRe, OtaWe, Potentiostat  # noqa: E402,F401

SCHEMATICS: dict[str, Callable[[], OtaRe | OtaWe | Potentiostat]] = {
    "ota_re":       OtaRe,
    "ota_we":       OtaWe,
    "potentiostat": Potentiostat,
}
