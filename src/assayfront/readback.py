# ----------------------------------------------------------------------
# readback.py  Transistors read back from a written GDS
# ----------------------------------------------------------------------

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .layout import Layout
from .tech import LAYERS


class ReadbackError(RuntimeError):
    """A GDS that cannot be read back into transistors."""


@dataclass(frozen=True)
class Gate:
    model: str
    w:     float
    l:     float
    x:     float
    y:     float


def _polygons(cell, name: str):
    layer, datatype = LAYERS[name]
    return [p for p in cell.polygons if p.layer == layer and p.datatype == datatype]


def _inside(polys, x: float, y: float) -> bool:
    return any(p.contain(x, y) for p in polys)


def read_gates(path: str | Path) -> list[Gate]:
    """Every gate of the top cell, classified by implant and markers."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such GDS file")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as err:                       # gdstk raises plain errors
        raise ReadbackError(f"{path}: not a readable GDS ({err})") from None
    tops = lib.top_level()
    if len(tops) != 1:
        raise ReadbackError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0].copy(tops[0].name + "_flat").flatten()

    poly = _polygons(cell, "poly")
    diff = _polygons(cell, "diff")
    layers = {n: _polygons(cell, n) for n in ("psdm", "nsdm", "lvtn", "hvi", "lvid")}
    gates = []
    for g in gdstk.boolean(poly, diff, "and", precision=1e-4):
        (x0, y0), (x1, y1) = g.bounding_box()
        if abs(g.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise ReadbackError(f"{path}: gate at ({x0:.3f}, {y0:.3f}) is not a rectangle")
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        sd_along_x = _inside(diff, x0 - 0.001, cy) and not _inside(poly, x0 - 0.001, cy)
        w, l = ((y1 - y0), (x1 - x0)) if sd_along_x else ((x1 - x0), (y1 - y0))
        if _inside(layers["psdm"], cx, cy):
            kind = "pfet"
        elif _inside(layers["nsdm"], cx, cy):
            kind = "nfet"
        else:
            raise ReadbackError(f"{path}: gate at ({cx:.3f}, {cy:.3f}) has no implant")
        thick = _inside(layers["hvi"], cx, cy)
        native = _inside(layers["lvtn"], cx, cy)
        if thick and native:
            model = f"{kind}_03v3_nvt" if _inside(layers["lvid"], cx, cy) \
                else f"{kind}_05v0_nvt"
        elif thick:
            model = f"{kind}_g5v0d10v5"
        elif _inside(layers["lvtn"], cx, cy):
            model = f"{kind}_01v8_lvt"
        else:
            model = f"{kind}_01v8"
        gates.append(Gate(model, round(w, 3), round(l, 3), round(cx, 3), round(cy, 3)))
    return gates


def gate_census(gates: list[Gate]) -> Counter:
    return Counter((g.model, g.w, g.l) for g in gates)


def netlist_census(lay: Layout) -> Counter:
    """Gates that the netlist promises: nf fingers of w/nf each."""
    count: Counter = Counter()
    for dev in lay.devices:
        count[(dev.model, round(dev.w / dev.nf, 3), round(dev.l, 3))] += dev.nf
    return count
