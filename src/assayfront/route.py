# ----------------------------------------------------------------------
# route.py  Via stacks, moves and channel routing of blocks
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from .layout import Layout, Rect
from .tech import RULES

R = RULES

RISER      = 340
TRUNK      = 300
TRUNK_GAP  = 200
EDGE_GAP   = 600
TRUNK_MIN  = 2000
WIDE_SPACE = 400
OVERLAP    = 500


class RouteError(ValueError):
    """A connection that the channel cannot make."""


# ----------------------------------------------------------------------
# Transforms
# ----------------------------------------------------------------------

def moved(lay: Layout, dx: int, dy: int) -> Layout:
    out = Layout(lay.name, ports=list(lay.ports))
    out.rects = [r.moved(dx, dy) for r in lay.rects]
    out.devices = list(lay.devices)
    out.elements = list(lay.elements)
    out.groups = list(lay.groups)
    out.pins = {n: r.moved(dx, dy) for n, r in lay.pins.items()}
    out.anchors = {n: r.moved(dx, dy) for n, r in lay.anchors.items()}
    return out


# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------

def via2(lay: Layout, cx: int, cy: int, net: str, upright: bool = False) -> None:
    """A via2 centred on (cx, cy) with its metal 2 and metal 3 landings.

    The metal 2 landing reaches further along x, or along y when upright.
    """
    h = R.via2 // 2
    lay.rect("via2", cx - h, cy - h, cx + h, cy + h)
    ex, ey = R.m2_enc_via2_1, R.m2_enc_via2
    if upright:
        ex, ey = ey, ex
    lay.rect("met2", cx - h - ex, cy - h - ey, cx + h + ex, cy + h + ey, net=net)
    e3 = R.m3_enc_via2
    lay.rect("met3", cx - h - e3, cy - h - e3, cx + h + e3, cy + h + e3, net=net)


def via1(lay: Layout, cx: int, cy: int, net: str) -> None:
    """A via between metal 1 and metal 2 centred on (cx, cy)."""
    h = R.via // 2
    lay.rect("via", cx - h, cy - h, cx + h, cy + h)
    e, el = R.m1_enc_via, R.m1_enc_via_1
    lay.rect("met1", cx - h - el, cy - h - e, cx + h + el, cy + h + e, net=net)
    lay.rect("met2", cx - h - el, cy - h - e, cx + h + el, cy + h + e, net=net)


# ----------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Terminal:
    """A pin of a placed part, reached from the channel by a metal 3 riser."""
    net:  str
    rect: Rect


@dataclass
class Channel:
    """Horizontal metal 2 trunks between two rows, metal 3 risers to the pins.

    The channel spans y0 to y0 + height. Parts above and below keep their
    own metal 3 out of the risers' way; `keepout` lists metal 3 that a riser
    must clear, such as capacitor plates.
    """
    y0:        int
    nets:      list[str]
    ports:     list[str] = field(default_factory=list)
    keepout:   list[Rect] = field(default_factory=list)

    def __post_init__(self) -> None:
        if len(set(self.nets)) != len(self.nets):
            raise RouteError(f"channel nets repeat: {self.nets}")
        missing = [p for p in self.ports if p not in self.nets]
        if missing:
            raise RouteError(f"ports {missing} have no trunk in the channel")

    @property
    def height(self) -> int:
        return 2 * EDGE_GAP + len(self.nets) * (TRUNK + TRUNK_GAP) - TRUNK_GAP

    def trunk_y(self, net: str) -> int:
        """Centre of the trunk of one net."""
        k = self.nets.index(net)
        return self.y0 + EDGE_GAP + k * (TRUNK + TRUNK_GAP) + TRUNK // 2

    def route(self, lay: Layout, terminals: list[Terminal]) -> dict[str, Rect]:
        """Draw risers and trunks into lay; returns the trunk of each net."""
        risers: list[tuple[int, int, int, str]] = []
        reach: dict[str, list[int]] = {}
        for t in sorted(terminals, key=lambda t: (t.rect.x1 - t.rect.x0, t.rect.x0)):
            if t.net not in self.nets:
                raise RouteError(f"terminal on net '{t.net}' has no trunk")
            if t.rect.layer not in ("met2", "met3"):
                raise RouteError(f"terminal of '{t.net}' is on {t.rect.layer}, "
                                 "not met2 or met3")
            ty = self.trunk_y(t.net)
            h = RISER // 2
            if t.rect.layer == "met3":
                # a riser that runs into the terminal's own metal 3
                upright = False
                cy = t.rect.y0 + OVERLAP if ty < t.rect.y0 else t.rect.y1 - OVERLAP
                x_lo, x_hi = t.rect.x0 + h, t.rect.x1 - h
            else:
                upright = t.rect.width < R.via2 + 2 * R.m2_enc_via2_1
                cy = self._landing_y(t.rect, ty, upright)
                enc = R.m2_enc_via2 if upright else R.m2_enc_via2_1
                x_lo = t.rect.x0 + R.via2 // 2 + enc
                x_hi = t.rect.x1 - R.via2 // 2 - enc
            lo, hi = sorted((cy, ty))
            x = self._free_x(t, x_lo, x_hi, lo, hi, risers)
            risers.append((x, lo, hi, t.net))
            reach.setdefault(t.net, []).append(x)
            lay.rect("met3", x - h, lo - R.via2 // 2 - R.m3_enc_via2,
                     x + h, hi + R.via2 // 2 + R.m3_enc_via2, net=t.net)
            if t.rect.layer == "met2":
                via2(lay, x, cy, t.net, upright)
            via2(lay, x, ty, t.net)

        trunks = {}
        for net in self.nets:
            xs = reach.get(net, [])
            if not xs:
                raise RouteError(f"net '{net}' has a trunk but no terminal")
            ty = self.trunk_y(net)
            x0 = min(xs) - R.via2 // 2 - R.m2_enc_via2_1
            x1 = max(max(xs) + R.via2 // 2 + R.m2_enc_via2_1, x0 + TRUNK_MIN)
            trunks[net] = lay.rect("met2", x0, ty - TRUNK // 2, x1, ty + TRUNK // 2,
                                   net=net)
        return trunks

    @staticmethod
    def _landing_y(pin: Rect, trunk_y: int, upright: bool) -> int:
        """Via centre inside the pin, on the side nearer the trunk."""
        h = R.via2 // 2
        enc = R.m2_enc_via2_1 if upright else R.m2_enc_via2
        if pin.height < 2 * (h + enc):
            raise RouteError(f"pin of '{pin.net}' is {pin.height} nm tall, a via2 "
                             f"needs {2 * (h + enc)} nm")
        if trunk_y < pin.y0:
            return pin.y0 + h + enc
        return pin.y1 - h - enc

    def _free_x(self, t: Terminal, x_lo: int, x_hi: int, lo: int, hi: int,
                risers: list[tuple[int, int, int, str]]) -> int:
        """A riser centre over the terminal that clears other risers and keepouts."""
        if x_hi < x_lo:
            raise RouteError(f"terminal of '{t.net}' is {t.rect.width} nm wide, too "
                             "narrow for a riser")
        centre = (x_lo + x_hi) // 2 // R.grid * R.grid
        step = R.grid * 4
        span = max(centre - x_lo, x_hi - centre)
        reach_y = R.via2 // 2 + R.m3_enc_via2
        for k in range(0, span // step + 2):
            for x in (centre - k * step, centre + k * step):
                if not x_lo <= x <= x_hi:
                    continue
                if self._clear(x, lo - reach_y, hi + reach_y, t.net, risers):
                    return x
        raise RouteError(f"no free riser position over the terminal of '{t.net}' "
                         f"at x {t.rect.x0} to {t.rect.x1}")

    def _clear(self, x: int, lo: int, hi: int, net: str,
               risers: list[tuple[int, int, int, str]]) -> bool:
        h = RISER // 2
        space = R.m3_space
        reach_y = R.via2 // 2 + R.m3_enc_via2
        for rx, rlo, rhi, _ in risers:
            if abs(rx - x) < RISER + space and \
                    lo - space < rhi + reach_y and rlo - reach_y < hi + space:
                return False

        # wide plates need the wider spacing of met3.3d
        wide = WIDE_SPACE
        for k in self.keepout:
            if k.net == net:
                continue
            if x - h - wide < k.x1 and k.x0 < x + h + wide and \
                    lo - wide < k.y1 and k.y0 < hi + wide:
                return False
        return True
