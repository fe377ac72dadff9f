# ----------------------------------------------------------------------
# capacitor.py  MIM capacitor arrays of equal units
# ----------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .dev import contact_column
from .layout import Element, Layout
from .tech import DEFAULT_KIT, RULES, kit_path, snap
from .views import Drawable

R = RULES

MODEL = "cap_mim_m3_1"

# C = CAP_AREA * (w + CAP_GROW) * (l + CAP_GROW), the sky130_fd_pr__cap_mim_m3_1
# of libs.tech/combined/continuous/models_capacitors.spice with sw_cap_mim_ca
# and sw_cap_mim_dw of continuous/parameters_cap_nom.spice, which the tt
# section of combined/sky130.lib.spice includes. Multiplied out this is
# 2 fF/um2 of area, 0.15 fF/um of perimeter and 0.045 fF for each unit.
CAP_AREA   = 2.0e-15
CAP_GROW   = 0.15

# smallest and largest side of one unit, from the kit's Magic device
# generator (libs.tech/magic/sky130A.tcl, cap_mim_m3_1 defaults); the
# model itself has no bins and the DRC decks set no largest capm, and
# inside these sides capm.6 (aspect ratio of 20 at most) always holds
SIDE_MIN   = 2.0
SIDE_MAX   = 30.0

# most rows or columns of one array
ARRAY_MAX  = 16


class CapacitorError(ValueError):
    """A capacitor size or array that the kit or the library does not offer."""


# ----------------------------------------------------------------------
# Drawn values, in nm
# ----------------------------------------------------------------------

VIA2       = 200
VIA2_SPACE = 200
VIA3       = 200
VIA3_SPACE = 200
UNIT_GAP   = 1000    # capm.2a, 840
PLATE_ENC  = 200     # capm.3, 140
CUT_INSET  = 200     # capm.4, 140
CUT_ENC    = 100     # via2.4, via2.5, m3.4, via3.4, via3.5 and m4.3, 40 to 90
PIN_WIDTH  = 1000
PIN_GAP    = 500     # capm.8, 140 from via2
STRAP_GAP  = 1500    # capm.11 of Magic, 1340

def _number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def _count(value: object) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) \
        and 1 <= value <= ARRAY_MAX


def _net(value: object) -> bool:
    return isinstance(value, str) and value != "" and value.split() == [value]


# ----------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------

@dataclass
class Capacitor(Drawable):
    """rows x cols units of w x l um in parallel, met3 bottom plate, capm top plate."""
    w:      float
    l:      float
    rows:   int = 1
    cols:   int = 1
    top:    str = "top"
    bottom: str = "bot"
    name:   str = "cap"
    kit:    str = DEFAULT_KIT

    def __post_init__(self) -> None:
        if not _net(self.name):
            raise CapacitorError(f"name={self.name!r} must be a name without spaces")
        kit_path(self.kit)
        for key in ("w", "l"):
            value = getattr(self, key)
            if not _number(value) or value <= 0:
                raise CapacitorError(f"{self.name}: {key}={value!r} must be a positive "
                                     "number of um")
            if value < SIDE_MIN - 1e-9:
                raise CapacitorError(f"{self.name}: {key}={value} um is below the kit's "
                                     f"smallest MIM side of {SIDE_MIN} um")
            if value > SIDE_MAX + 1e-9:
                raise CapacitorError(f"{self.name}: {key}={value} um is above the kit's "
                                     f"largest MIM side of {SIDE_MAX} um; use more units")
            try:
                snap(value)
            except ValueError as err:
                raise CapacitorError(f"{self.name}: {key}: {err}") from None
        for key in ("rows", "cols"):
            if not _count(getattr(self, key)):
                raise CapacitorError(f"{self.name}: {key}={getattr(self, key)!r} must "
                                     f"be a whole number from 1 to {ARRAY_MAX}")
        for key in ("top", "bottom"):
            if not _net(getattr(self, key)):
                raise CapacitorError(f"{self.name}: {key}={getattr(self, key)!r} must "
                                     "be a net name without spaces")
        if self.top == self.bottom:
            raise CapacitorError(f"{self.name}: top and bottom are both "
                                 f"'{self.top}'")

    @classmethod
    def from_farads(cls, c: float, rows: int | None = None, cols: int | None = None,
                    top: str = "top", bottom: str = "bot", name: str = "cap",
                    kit: str = DEFAULT_KIT) -> Capacitor:
        """Square units for c farads; without rows and cols, the smallest square array."""
        if not _number(c) or c <= 0:
            raise CapacitorError(f"{name}: c={c!r} must be a positive number of farads")
        if (rows is None) != (cols is None):
            raise CapacitorError(f"{name}: give both rows and cols, or neither")
        if rows is not None:
            for key, value in (("rows", rows), ("cols", cols)):
                if not _count(value):
                    raise CapacitorError(f"{name}: {key}={value!r} must be a whole "
                                         f"number from 1 to {ARRAY_MAX}")
            shapes = [(rows, cols)]
        else:
            shapes = [(n, n) for n in range(1, ARRAY_MAX + 1)]
        smallest = shapes[0][0] * shapes[0][1] * unit_farads(SIDE_MIN, SIDE_MIN)
        if c < smallest * (1 - 1e-9):
            raise CapacitorError(f"{name}: c={c:g} F is below the {smallest:g} F of "
                                 f"{shapes[0][0]} x {shapes[0][1]} units of {SIDE_MIN} um")
        for n, m in shapes:
            side = max(unit_side(c, n * m), SIDE_MIN)
            if side <= SIDE_MAX:
                return cls(side, side, n, m, top, bottom, name, kit)
        n, m = shapes[-1]
        largest = n * m * unit_farads(SIDE_MAX, SIDE_MAX)
        raise CapacitorError(f"{name}: c={c:g} F is above the {largest:g} F of "
                             f"{n} x {m} units of {SIDE_MAX} um")

    # derived values
    @property
    def units(self) -> int:
        return self.rows * self.cols

    @property
    def farads(self) -> float:
        return self.units * unit_farads(self.w, self.l)

    @property
    def capm_area(self) -> float:
        return self.units * self.w * self.l

    @property
    def spice_model(self) -> str:
        return "sky130_fd_pr__" + MODEL

    # drawing
    def layout(self) -> Layout:
        lay = Layout(self.name)
        w, l = snap(self.w), snap(self.l)
        top, bot = self.top, self.bottom

        # capm units and top-plate cuts
        x0 = PIN_WIDTH + PIN_GAP
        y0 = 0
        for r in range(self.rows):
            for c in range(self.cols):
                ux = x0 + c * (w + UNIT_GAP)
                uy = y0 + r * (l + UNIT_GAP)
                lay.rect("capm", ux, uy, ux + w, uy + l, net=top)
                self._cuts(lay, "via3", ux + CUT_INSET, uy + CUT_INSET,
                           ux + w - CUT_INSET, uy + l - CUT_INSET)
                lay.elements.append(Element(f"{self.name}_{r}_{c}", MODEL, (top, bot),
                                            (("w", self.w), ("l", self.l))))
        x1 = x0 + self.cols * w + (self.cols - 1) * UNIT_GAP
        y1 = y0 + self.rows * l + (self.rows - 1) * UNIT_GAP
        py0, py1 = y0 - PLATE_ENC, y1 + PLATE_ENC

        # bottom plate and its pin at the left edge
        lay.anchors["plate"] = lay.rect("met3", 0, py0, x1 + PLATE_ENC, py1, net=bot)
        self._cuts(lay, "via2", CUT_ENC, py0 + CUT_ENC, PIN_WIDTH - CUT_ENC,
                   py1 - CUT_ENC)
        lay.anchors["bottom"] = lay.rect("met2", 0, py0, PIN_WIDTH, py1, net=bot)

        # top plate out on met4, down to a met3 strap, pin at the right edge
        sx0 = x1 + STRAP_GAP
        sx1 = sx0 + 2 * PIN_WIDTH
        lay.rect("met4", x0, y0, sx0 + PIN_WIDTH, y1, net=top)
        lay.rect("met3", sx0, py0, sx1, py1, net=top)
        self._cuts(lay, "via3", sx0 + CUT_ENC, y0 + CUT_ENC,
                   sx0 + PIN_WIDTH - CUT_ENC, y1 - CUT_ENC)
        self._cuts(lay, "via2", sx0 + PIN_WIDTH + CUT_ENC, py0 + CUT_ENC,
                   sx1 - CUT_ENC, py1 - CUT_ENC)
        lay.anchors["top"] = lay.rect("met2", sx0 + PIN_WIDTH, py0, sx1, py1, net=top)

        lay.pin(top, lay.anchors["top"])
        lay.pin(bot, lay.anchors["bottom"])
        return lay

    @staticmethod
    def _cuts(lay: Layout, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        size, space = (VIA2, VIA2_SPACE) if layer == "via2" else (VIA3, VIA3_SPACE)
        for cy in contact_column(y0, y1, size, space):
            for cx in contact_column(x0, x1, size, space):
                lay.rect(layer, cx, cy, cx + size, cy + size)


def unit_farads(w: float, l: float) -> float:
    """Capacitance of one unit of w x l um by the kit's typical model."""
    return CAP_AREA * (w + CAP_GROW) * (l + CAP_GROW)


def unit_side(c: float, units: int) -> float:
    """Side in um of square units that give c farads with that many in parallel."""
    side = math.sqrt(c / units / CAP_AREA) - CAP_GROW
    return round(side * 1000 / R.grid) * R.grid / 1000


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

# the capacitance from the first pin to the second, grounded, at 1 MHz
CAPACITANCE_DECK = """\
{cell} extracted, capacitance at 1 MHz
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
xdut top 0 {cell}
vtop top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = -imag(i(vtop)) / (2 * pi * 1meg)
print cap
.endc
.end
"""


def capacitance_deck(cell: str, kit: str | Path, netlist: str | Path) -> str:
    """An ngspice deck that prints the capacitance of a two-pin cell at tt."""
    return CAPACITANCE_DECK.format(cell=cell, kit=kit, netlist=netlist)
