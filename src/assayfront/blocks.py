# ----------------------------------------------------------------------
# blocks.py  Cells of the potentiostat front end
# ----------------------------------------------------------------------

from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass, field

from . import dev
from .dev import Mosfet
from .layout import Layout
from .prims import Capacitor, GuardRing, Mirror
from .views import Drawable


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


CELLS: dict[str, Callable[[], Drawable]] = {"eiref_mirror": eiref_mirror}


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


def sample_capacitor() -> Capacitor:
    return Capacitor(w=12, l=10, rows=2, cols=2, name="sample_capacitor")


CELLS.update({"sample_nfet_mirror": sample_nfet_mirror,
              "sample_nvt_mirror": sample_nvt_mirror,
              "sample_pfet_ratio": sample_pfet_ratio,
              "sample_capacitor": sample_capacitor})
