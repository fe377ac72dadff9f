# ----------------------------------------------------------------------
# prims.py  Mirror and guard ring primitives
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction
from string import ascii_uppercase

from .dev import Mosfet
from .layout import Group, Layout, Unit
from .tech import RULES
from .views import Drawable

R = RULES

TRACK      = 320
TRACK_GAP  = 320
TRACK_LIFT = 500
UNIT_GAP   = 400
DUMMY_STUB = 300
STUB       = 320
VIA_ENC    = (TRACK - R.via) // 2


class PatternError(ValueError):
    """A mirror pattern, ratio or dummy count that does not fit together."""


# ----------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------

@dataclass
class Mirror(Drawable):
    """Ratioed devices of one unit size in one row, dummies at both ends."""
    ref:     Mosfet
    ratio:   tuple[int, ...] = (1, 1)
    pattern: str = "ABBA"
    dummies: int = 2
    drains:  tuple[str, ...] | None = None
    gate:    str = "g"
    source:  str = "s"
    body:    str | None = None
    name:    str = "mirror"
    units:   list[str] = field(init=False)

    def __post_init__(self) -> None:
        if not isinstance(self.ref, Mosfet):
            raise PatternError(f"ref must be a typed device, not {self.ref!r}")
        ratio = tuple(self.ratio)
        if len(ratio) < 2 or len(ratio) > len(ascii_uppercase):
            raise PatternError(f"a mirror needs 2 to 26 devices, not {len(ratio)}")
        if any(not isinstance(r, int) or isinstance(r, bool) or r < 1 for r in ratio):
            raise PatternError(f"ratio {ratio} must hold whole numbers of 1 or more")
        self.ratio = ratio
        letters = ascii_uppercase[:len(ratio)]
        if not self.pattern or any(ch not in letters for ch in self.pattern):
            raise PatternError(f"pattern '{self.pattern}' may hold only the letters "
                               f"{letters} of a {len(ratio)}-device ratio")
        counts = [self.pattern.count(ch) for ch in letters]
        scale = {Fraction(c, r) for c, r in zip(counts, ratio)}
        if len(scale) != 1 or 0 in scale or next(iter(scale)).denominator != 1:
            found = ", ".join(f"{ch}={c}" for ch, c in zip(letters, counts))
            raise PatternError(f"pattern '{self.pattern}' has units {found}, which "
                               f"is no whole multiple of ratio {ratio}")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) \
                or self.dummies < 0 or self.dummies % 2:
            raise PatternError(f"dummies={self.dummies!r} must be an even count of "
                               "0 or more, half at each end")
        if self.drains is None:
            self.drains = tuple("d" + ch.lower() for ch in letters)
        if len(self.drains) != len(ratio):
            raise PatternError(f"{len(self.drains)} drain nets for {len(ratio)} devices")
        if self.body is None:
            self.body = self.source
        side = ["dummy"] * (self.dummies // 2)
        self.units = side + list(self.pattern) + side

    # pattern geometry
    @property
    def letters(self) -> str:
        return ascii_uppercase[:len(self.ratio)]

    def centroids(self) -> dict[str, float]:
        """Centroid of each device in unit pitches, measured from the row centre."""
        middle = (len(self.units) - 1) / 2
        out = {}
        for ch in self.letters:
            places = [i for i, u in enumerate(self.units) if u == ch]
            out[ch] = sum(places) / len(places) - middle
        return out

    @property
    def common_centroid(self) -> bool:
        return all(abs(c) < 1e-9 for c in self.centroids().values())

    def device(self, letter: str) -> Mosfet:
        """The whole device that one letter stands for."""
        count = self.pattern.count(letter)
        return Mosfet(self.ref.model, self.ref.w * count, self.ref.l,
                      self.ref.nf * count, self.ref.kit, self.ref.ns)

    # drawing
    def layout(self) -> Layout:
        lay = Layout(self.name)
        probe = self.ref.layout()
        diff = probe.anchors["diff"]
        px0, _, px1, _ = probe.bbox(("diff", "poly", "li", "met1"))
        px1 = max(px1, diff.x1 + DUMMY_STUB + STUB)
        pitch = px1 - px0 + UNIT_GAP
        rail = probe.anchors["s"]
        dbus = probe.anchors["d"]
        gpad = probe.anchors["g"]
        net_order = list(dict.fromkeys([self.gate, *self.drains]))
        track_y = {net: dbus.y1 + TRACK_LIFT + i * (TRACK + TRACK_GAP)
                   for i, net in enumerate(net_order)}
        row_x0 = -px0
        count = {ch: 0 for ch in self.letters}
        dummy_count = 0
        used_tracks: set[str] = set()
        drawn: list[Unit] = []

        for i, unit in enumerate(self.units):
            x = row_x0 + i * pitch
            if unit == "dummy":
                name, d, g = f"dum{dummy_count}", self.source, self.source
                dummy_count += 1
            else:
                k = self.letters.index(unit)
                name = f"{unit.lower()}{count[unit]}"
                count[unit] += 1
                d, g = self.drains[k], self.gate
            first = len(lay.devices)
            lay.place(self.ref.layout(name, d=d, g=g, s=self.source, b=self.body),
                      dx=x)
            drawn.append(Unit(unit, tuple(dev.name for dev in lay.devices[first:])))
            if unit == "dummy":
                # drain and gate of a dummy go down to the source rail
                sx = x + diff.x1 + DUMMY_STUB
                lay.rect("met1", x + dbus.x1 - 10, dbus.y0, sx + STUB, dbus.y1,
                         net=self.source)
                lay.rect("met1", sx, rail.y1 - 10, sx + STUB, dbus.y1,
                         net=self.source)
                lay.rect("met1", x + gpad.x0, rail.y1 - 10, x + gpad.x1, gpad.y1,
                         net=self.source)
                continue
            dx0 = x + (dbus.x0 + dbus.x1 - STUB) // 2
            self._stub(lay, dx0, dbus.y0, track_y[d], d)
            self._stub(lay, x + gpad.x0, gpad.y0, track_y[g], g)
            used_tracks.update((d, g))

        x0 = row_x0 + px0 - 200
        x1 = row_x0 + (len(self.units) - 1) * pitch + px1 + 200
        lay.anchors["rail"] = lay.rect("met1", x0, rail.y0, x1, rail.y1,
                                       net=self.source)
        for net in net_order:
            if net in used_tracks:
                lay.anchors[net] = lay.rect("met2", x0, track_y[net], x1,
                                            track_y[net] + TRACK, net=net)

        # one well and one marker over the whole row
        for layer in ("nwell", "lvtn", "hvi", "lvid", "psdm", "nsdm"):
            rects = lay.on(layer)
            if rects:
                lay.rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                         max(r.x1 for r in rects), max(r.y1 for r in rects),
                         net=rects[0].net)

        lay.pin(self.source, lay.anchors["rail"])
        for net in net_order:
            if net in lay.anchors:
                lay.pin(net, lay.anchors[net])
        lay.groups.append(Group("mirror", self.name, units=tuple(drawn)))
        return lay

    @staticmethod
    def _stub(lay: Layout, x0: int, y0: int, track: int, net: str) -> None:
        lay.rect("met1", x0, y0, x0 + STUB, track + TRACK, net=net)
        vx = x0 + (STUB - R.via) // 2
        vy = track + VIA_ENC
        lay.rect("via", vx, vy, vx + R.via, vy + R.via)


# ----------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------

RING      = R.licon + 2 * R.licon_diff_enc_1
CLEARANCE = 300


@dataclass
class GuardRing(Drawable):
    """Closed, contacted tap ring on metal 1 around another drawn object."""
    around:    Drawable | Layout
    kind:      str = "ptap"
    net:       str | None = None
    clearance: int = CLEARANCE
    name:      str | None = None

    def __post_init__(self) -> None:
        if self.kind not in ("ptap", "ntap"):
            raise ValueError(f"guard ring kind '{self.kind}' is neither 'ptap' nor 'ntap'")
        if not isinstance(self.around, (Drawable, Layout)):
            raise ValueError(f"a guard ring goes around a drawn object, not {self.around!r}")
        if self.net is None:
            self.net = "vdd" if self.kind == "ntap" else "vss"
        if not isinstance(self.clearance, int) or self.clearance < 0 \
                or self.clearance % R.grid:
            raise ValueError(f"clearance={self.clearance!r} must be a whole number of "
                             f"nm on the {R.grid} nm grid")

    def inner(self) -> Layout:
        return self.around if isinstance(self.around, Layout) else self.around.layout()

    def layout(self) -> Layout:
        inner = self.inner()
        lay = Layout(self.name or inner.name)
        lay.place(inner)
        lay.pins = dict(inner.pins)
        lay.ports = list(inner.ports)
        lay.anchors = dict(inner.anchors)
        x0, y0, x1, y1 = inner.bbox()
        box = (x0 - self.clearance - RING, y0 - self.clearance - RING,
               x1 + self.clearance + RING, y1 + self.clearance + RING)
        sides = ring_sides(box, RING)
        net = self.net
        implant = "nsdm" if self.kind == "ntap" else "psdm"
        for s in sides:
            lay.rect("tap", *s)
            lay.rect(implant, s[0] - R.implant_enc, s[1] - R.implant_enc,
                     s[2] + R.implant_enc, s[3] + R.implant_enc)
            lay.rect("li", *s, net=net)
            lay.rect("met1", *s, net=net)
        for s in sides[:2]:
            self._cuts(lay, s, horizontal=True)
        for s in sides[2:]:
            self._cuts(lay, s, horizontal=False)
        if self.kind == "ntap":
            grow = R.nwell_enc_diff
            lay.rect("nwell", box[0] - grow, box[1] - grow, box[2] + grow,
                     box[3] + grow, net=net)
        lay.anchors["ring"] = next(r for r in lay.on("met1") if r.net == net
                                   and (r.x0, r.y0) == sides[0][:2])
        if net not in lay.pins:
            lay.pin(net, lay.anchors["ring"])
        rings = sum(g.kind == "ring" for g in inner.groups)
        lay.groups.append(Group("ring", f"{lay.name}_ring{rings + 1 if rings else ''}",
                                net=net, around=tuple(g.name for g in inner.groups)))
        return lay

    @staticmethod
    def _cuts(lay: Layout, side: tuple[int, int, int, int], horizontal: bool) -> None:
        from .dev import contact_column
        x0, y0, x1, y1 = side
        lo, hi = (x0, x1) if horizontal else (y0, y1)
        across = (y0 if horizontal else x0) + R.licon_diff_enc_1
        inset = RING + R.licon_tap_enc_1
        for size, space, layer in ((R.licon, R.licon_space, "licon"),
                                   (R.mcon, R.mcon_space, "mcon")):
            for p in contact_column(lo + inset, hi - inset, size, space):
                if horizontal:
                    lay.rect(layer, p, across, p + size, across + size)
                else:
                    lay.rect(layer, across, p, across + size, p + size)


def ring_sides(box: tuple[int, int, int, int], width: int) -> list[tuple[int, int, int, int]]:
    """Bottom, top, left and right strips of a closed ring, outer edge on box."""
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width),
            (x1 - width, y0 + width, x1, y1 - width)]
