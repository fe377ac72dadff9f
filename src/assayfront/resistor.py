# ----------------------------------------------------------------------
# resistor.py  Serpentine res_xhigh_po_0p35 poly resistor
# ----------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from .dev import contact_column
from .layout import Element, Layout, Rect
from .tech import RULES
from .views import Drawable

R = RULES

MODEL = "res_xhigh_po_0p35"


# ----------------------------------------------------------------------
# Model values at tt, zero bias
# ----------------------------------------------------------------------

# Subcircuit sky130_fd_pr__res_xhigh_po of
# libs.tech/combined/continuous/models_resistors.spice, with rs from
# sw_sky130_fd_pr__res_xhigh_po_rs of continuous/parameters_res_nom.spice
# and sw_polycd = 0 of continuous/parameters_fet_tt.spice. The body is
# rs * (l - 0.0592) / (weff - 0.0672 * (0.69 - w)) with
# weff = w - 0.056, and each of the two heads is 188.2 / (that width + 1.41).
WIDTH_UM     = 0.35
SHEET_OHMS   = 2000.0
LENGTH_LOSS  = 0.0592
WIDTH_LOSS   = 0.056
CROWDING     = 0.0672
HEAD_OHM_UM  = 188.2
HEAD_WIDTH   = 1.41
BODY_WIDTH   = WIDTH_UM - WIDTH_LOSS - CROWDING * max(0.69 - WIDTH_UM, 0.0)
HEAD_OHMS    = HEAD_OHM_UM / (BODY_WIDTH + HEAD_WIDTH)

# lmin of the kit's sky130_fd_pr__res_xhigh_po_0p35 device (libs.tech/magic/sky130A.tcl)
LEG_MIN_UM   = 0.5


# ----------------------------------------------------------------------
# Drawing, in nm
# ----------------------------------------------------------------------

WIDTH       = 350
SLOT        = 190
SLOT_LENGTH = 2000
SLOT_ENC    = 80
HEAD        = SLOT_LENGTH + SLOT_ENC
LEG_SPACE   = 480
PITCH       = WIDTH + LEG_SPACE
NPC_ENC     = 95
PSDM_ENC    = 110
URPM_ENC    = 400
URPM_WIDTH  = 1270
VIA_ENC     = 85


# ----------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------

def _number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


@dataclass(frozen=True)
class Resistor(Drawable):
    """res_xhigh_po_0p35 of length um in total, drawn as legs equal bars."""
    length: float
    legs:   int = 1
    p:      str = "p"
    n:      str = "n"
    body:   str = "vss"
    name:   str = "res"

    def __post_init__(self) -> None:
        if not _number(self.length) or self.length <= 0:
            raise ValueError(f"resistor length={self.length!r} must be a positive "
                             "number of um")
        if not isinstance(self.legs, int) or isinstance(self.legs, bool) \
                or self.legs < 1:
            raise ValueError(f"resistor legs={self.legs!r} must be a whole number "
                             "of 1 or more")
        for key in ("p", "n", "body", "name"):
            value = getattr(self, key)
            if not isinstance(value, str) or not value or value != value.strip() \
                    or any(ch.isspace() for ch in value):
                raise ValueError(f"resistor {key}={value!r} must be a name without "
                                 "spaces")
        if len({self.p, self.n, self.body}) != 3:
            raise ValueError(f"resistor nets p={self.p}, n={self.n} and "
                             f"body={self.body} must differ")

        total = round(self.length * 1000)
        if abs(total - self.length * 1000) > 1e-6 or total % R.grid:
            raise ValueError(f"resistor length {self.length} um is not on the "
                             f"{R.grid} nm grid")
        if total % (self.legs * R.grid):
            raise ValueError(f"resistor length {self.length} um in {self.legs} legs "
                             f"gives legs of {self.length / self.legs:g} um, off the "
                             f"{R.grid} nm grid")
        if total // self.legs < LEG_MIN_UM * 1000:
            raise ValueError(f"resistor legs of {self.length / self.legs:g} um are "
                             f"below the kit's minimum of {LEG_MIN_UM} um")

    @classmethod
    def from_ohms(cls, ohms: float, legs: int = 1, **nets: str) -> Resistor:
        """The resistor of the nearest length on the grid to ohms at tt."""
        if not _number(ohms) or ohms <= 0:
            raise ValueError(f"resistor ohms={ohms!r} must be a positive number")
        if not isinstance(legs, int) or isinstance(legs, bool) or legs < 1:
            raise ValueError(f"resistor legs={legs!r} must be a whole number of 1 "
                             "or more")
        leg_um = (ohms / legs - 2 * HEAD_OHMS) * BODY_WIDTH / SHEET_OHMS + LENGTH_LOSS
        if leg_um < LEG_MIN_UM:
            raise ValueError(f"{ohms:g} ohm in {legs} legs needs legs of "
                             f"{leg_um:.3f} um, below the kit's minimum of "
                             f"{LEG_MIN_UM} um")
        leg_nm = round(leg_um * 1000 / R.grid) * R.grid
        return cls(leg_nm * legs / 1000, legs, **nets)

    # values
    @property
    def leg_length(self) -> float:
        return round(self.length * 1000) // self.legs / 1000

    @property
    def ohms(self) -> float:
        """Hand value from squares at tt and zero bias, heads included."""
        body = SHEET_OHMS * (self.leg_length - LENGTH_LOSS) / BODY_WIDTH
        return self.legs * (body + 2 * HEAD_OHMS)

    def nodes(self) -> list[str]:
        return [self.p] + [f"{self.name}_n{i}" for i in range(1, self.legs)] + [self.n]

    # drawing
    def layout(self) -> Layout:
        lay = Layout(self.name)
        body = round(self.length * 1000) // self.legs
        nodes = self.nodes()
        heads = {"bottom": (-HEAD, 0), "top": (body, body + HEAD)}

        # bars, with the body marked and a slot in each head
        for i in range(self.legs):
            x0 = i * PITCH
            lay.rect("poly", x0, -HEAD, x0 + WIDTH, body + HEAD)
            lay.rect("poly.res", x0, 0, x0 + WIDTH, body)
            sx = x0 + (WIDTH - SLOT) // 2
            lay.rect("licon", sx, -SLOT_LENGTH, sx + SLOT, 0)
            lay.rect("licon", sx, body, sx + SLOT, body + SLOT_LENGTH)

        # joins at alternate ends, current in at the bottom of the first bar
        for i in range(self.legs - 1):
            y0, y1 = heads["top" if i % 2 == 0 else "bottom"]
            lay.rect("li", i * PITCH, y0, (i + 1) * PITCH + WIDTH, y1, net=nodes[i + 1])

        # terminals up to metal 2
        last = self.legs - 1
        ends = {self.p: (0, "bottom"),
                self.n: (last, "top" if last % 2 == 0 else "bottom")}
        for net, (leg, end) in ends.items():
            lay.anchors[net] = self._terminal(lay, leg * PITCH, *heads[end], net)
            lay.pin(net, lay.anchors[net])

        # implant, nitride cut and resistor marker over every bar; the
        # marker is grown 0.4 um, twice the rule, so that the tap implant of a
        # guard ring at its default clearance stays 0.38 um from this implant
        x0, y0, x1, y1 = lay.bbox(("poly",))
        lay.rect("npc", x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC)
        lay.rect("psdm", x0 - PSDM_ENC, y0 - PSDM_ENC, x1 + PSDM_ENC, y1 + PSDM_ENC)
        grow_x = max(URPM_ENC, -(-(URPM_WIDTH - (x1 - x0)) // (2 * R.grid)) * R.grid)
        grow_y = max(URPM_ENC, -(-(URPM_WIDTH - (y1 - y0)) // (2 * R.grid)) * R.grid)
        lay.rect("urpm", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)

        lay.elements.extend(self.elements())
        return lay

    def elements(self) -> list[Element]:
        # One instance for each bar, in series through the joins. The bars are
        # straight and joined on li rather than by poly bends, and Magic reads
        # every head as an xpc contact, so each bar extracts as a device of its
        # own with l equal to its poly.res length and two heads of its own.
        # The heads of every bar are counted in ohms for that reason.
        nodes = self.nodes()
        names = [self.name] if self.legs == 1 else \
            [f"{self.name}_{i}" for i in range(self.legs)]
        return [Element(names[i], MODEL, (nodes[i], nodes[i + 1], self.body),
                        (("l", self.leg_length),))
                for i in range(self.legs)]

    @staticmethod
    def _terminal(lay: Layout, x0: int, y0: int, y1: int, net: str) -> Rect:
        lay.rect("li", x0, y0, x0 + WIDTH, y1, net=net)
        mx = x0 + (WIDTH - R.mcon) // 2
        for my in contact_column(y0 + R.m1_enc_mcon_1, y1 - R.m1_enc_mcon_1,
                                 R.mcon, R.mcon_space):
            lay.rect("mcon", mx, my, mx + R.mcon, my + R.mcon)
        lay.rect("met1", x0, y0, x0 + WIDTH, y1, net=net)
        vx = x0 + (WIDTH - R.via) // 2
        for vy in contact_column(y0 + VIA_ENC, y1 - VIA_ENC, R.via, R.via_space):
            lay.rect("via", vx, vy, vx + R.via, vy + R.via)
        return lay.rect("met2", x0, y0, x0 + WIDTH, y1, net=net)
