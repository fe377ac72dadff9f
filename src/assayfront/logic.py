# ----------------------------------------------------------------------
# logic.py  Static CMOS gates and small device groups
# ----------------------------------------------------------------------

from __future__ import annotations

import re
from collections.abc import Sequence
from dataclasses import dataclass

from .dev import Mosfet, contact_column, stack_devices
from .layout import Layout, Rect
from .prims import RING
from .tech import RULES
from .views import Drawable

R = RULES

# risers, tracks and gaps, in nm
STUB      = 320
TRACK     = 300
TRACK_GAP = R.m2_space
EDGE_GAP  = R.m1_space
ROW_GAP   = 300
TAP_GAP   = R.m1_space
TRACK_MIN = 600
DRAWN     = ("diff", "poly", "li", "met1")

# A track is also a pin that the level above lands on with a via2 from met3,
# so TRACK and TRACK_MIN leave 0.05 um of met2 across a 0.2 um via2 and
# 0.2 um along it.
NAME      = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


class LogicError(ValueError):
    """A gate or group whose devices, nets or ports do not fit together."""


def check_name(what: str, value: object) -> str:
    if not isinstance(value, str) or not NAME.match(value):
        raise LogicError(f"{what} {value!r} must be a name of letters, digits and "
                         "underscores that starts with a letter")
    return value


# ----------------------------------------------------------------------
# Group
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Member:
    """One device of a group with its drain, gate, source and body nets."""
    device: Mosfet
    name:   str
    d:      str
    g:      str
    s:      str
    b:      str


@dataclass(frozen=True)
class Column:
    """A met1 riser from one terminal to its track, in row coordinates."""
    net: str
    x0:  int
    x1:  int
    y:   int


@dataclass
class Row:
    layout:  Layout
    columns: list[Column]
    rails:   list[Rect]
    x0:      int
    x1:      int
    top:     int
    bottom:  int


@dataclass
class Group(Drawable):
    """Devices in an nfet row over a ptap and a pfet row under an ntap, nets on met2."""
    members: Sequence[Member]
    ports:   tuple[str, ...] | None = None
    vdd:     str = "vdd"
    vss:     str = "vss"
    name:    str = "group"

    def __post_init__(self) -> None:
        check_name("group name", self.name)
        check_name(f"{self.name}: vdd net", self.vdd)
        check_name(f"{self.name}: vss net", self.vss)
        if self.vdd == self.vss:
            raise LogicError(f"{self.name}: vdd and vss are both '{self.vdd}'")
        if not isinstance(self.members, (list, tuple)) or not self.members:
            raise LogicError(f"{self.name}: a group needs a list of one member or more")
        self.members = tuple(self.members)
        names = set()
        for m in self.members:
            self._check_member(m)
            if m.name in names:
                raise LogicError(f"{self.name}: device name '{m.name}' is used twice")
            names.add(m.name)

        # signal nets, in order of first use
        rails = (self.vdd, self.vss)
        uses: dict[str, int] = {}
        for m in self.members:
            for net in (m.d, m.g, m.s):
                if net not in rails:
                    uses[net] = uses.get(net, 0) + 1
        if self.ports is None:
            self.ports = tuple(uses)
        if not isinstance(self.ports, (list, tuple)):
            raise LogicError(f"{self.name}: ports {self.ports!r} must be a list of nets")
        self.ports = tuple(self.ports)
        for net in self.ports:
            check_name(f"{self.name}: port", net)
            if net in rails:
                raise LogicError(f"{self.name}: rail '{net}' is a port of its own "
                                 "and is not listed in ports")
            if net not in uses:
                raise LogicError(f"{self.name}: port '{net}' reaches no device")
        if len(set(self.ports)) != len(self.ports):
            raise LogicError(f"{self.name}: ports {self.ports} name a net twice")
        for net, count in uses.items():
            if net not in self.ports and count < 2:
                raise LogicError(f"{self.name}: net '{net}' reaches one terminal "
                                 "only and is no port")

    def _check_member(self, m: object) -> None:
        if not isinstance(m, Member):
            raise LogicError(f"{self.name}: {m!r} is not a Member")
        if not isinstance(m.device, Mosfet):
            raise LogicError(f"{self.name}: device of '{m.name}' must be a typed "
                             f"transistor, not {m.device!r}")
        check_name(f"{self.name}: device name", m.name)
        fl = m.device.flavour
        if fl.thick:
            raise LogicError(f"{self.name}: {m.name} is a thick-oxide "
                             f"{m.device.model}; a group draws thin-oxide devices only")
        for role in ("d", "g", "s", "b"):
            check_name(f"{self.name}: {role} net of {m.name}", getattr(m, role))
        rail, other, tap = ((self.vss, self.vdd, "ptap") if fl.polarity == "n"
                            else (self.vdd, self.vss, "ntap"))
        if m.b != rail:
            raise LogicError(f"{self.name}: body of {m.device.model} {m.name} is on "
                             f"'{m.b}', not on the {tap} net '{rail}'")
        if m.g in (self.vdd, self.vss):
            raise LogicError(f"{self.name}: gate of {m.name} is on the rail '{m.g}'; "
                             "a group draws no tie to a rail")
        if other in (m.d, m.s):
            raise LogicError(f"{self.name}: {m.device.model} {m.name} has a drain or "
                             f"source on '{other}', the rail of the other row")
        if m.d == m.s:
            raise LogicError(f"{self.name}: drain and source of {m.name} are both "
                             f"on '{m.d}'")

    # rails and ports
    def rail_ports(self) -> list[str]:
        polarities = {m.device.flavour.polarity for m in self.members}
        return ([self.vdd] if "p" in polarities else []) + \
               ([self.vss] if "n" in polarities else [])

    # drawing
    def layout(self) -> Layout:
        lay = Layout(self.name)
        rows: dict[str, Row] = {}
        for polarity, rail in (("n", self.vss), ("p", self.vdd)):
            members = [m for m in self.members if m.device.flavour.polarity == polarity]
            if members:
                rows[polarity] = self._row(members, rail)
        x0 = min(row.x0 for row in rows.values())
        x1 = max(row.x1 for row in rows.values())
        pins: dict[str, Rect] = {}
        for polarity, row in rows.items():
            kind, rail = ("ptap", self.vss) if polarity == "n" else ("ntap", self.vdd)
            pins[rail] = self._tap(row, x0, x1, kind, rail)

        # channel of met2 tracks between the rows
        nets = list(self.ports) + [n for n in dict.fromkeys(
            c.net for row in rows.values() for c in row.columns) if n not in self.ports]
        order = track_order(nets, rows["n"].columns if "n" in rows else [],
                            rows["p"].columns if "p" in rows else [], self.name)
        base = rows["n"].top + EDGE_GAP if "n" in rows else 0
        pitch = TRACK + TRACK_GAP
        track_y = {net: base + k * pitch for k, net in enumerate(order)}
        channel_top = base + len(order) * pitch - TRACK_GAP + EDGE_GAP

        rising: list[Column] = []
        falling: list[Column] = []
        if "n" in rows:
            lay.place(rows["n"].layout)
            rising = rows["n"].columns
        if "p" in rows:
            flip = channel_top + rows["p"].top
            lay.place(mirrored(rows["p"].layout, flip))
            pins[self.vdd] = flipped(pins[self.vdd], flip)
            falling = [Column(c.net, c.x0, c.x1, flip - c.y) for c in rows["p"].columns]

        # risers, vias and tracks
        spans: dict[str, list[int]] = {net: [] for net in order}
        for c, up in [(c, True) for c in rising] + [(c, False) for c in falling]:
            ty = track_y[c.net]
            if up:
                lay.rect("met1", c.x0, c.y, c.x1, ty + TRACK, net=c.net)
            else:
                lay.rect("met1", c.x0, ty, c.x1, c.y, net=c.net)
            vx = (c.x0 + c.x1 - R.via) // 2
            vy = ty + (TRACK - R.via) // 2
            lay.rect("via", vx, vy, vx + R.via, vy + R.via)
            spans[c.net] += [c.x0, c.x1]
        for net in order:
            tx0, tx1 = min(spans[net]), max(spans[net])
            if tx1 - tx0 < TRACK_MIN:
                grow = (TRACK_MIN - (tx1 - tx0)) // 2 // R.grid * R.grid
                tx0, tx1 = tx0 - grow, tx0 - grow + TRACK_MIN
            track = lay.rect("met2", tx0, track_y[net], tx1, track_y[net] + TRACK,
                             net=net)
            if net in self.ports:
                pins[net] = track

        lay.devices = [device for m in self.members for device in
                       stack_devices(m.device, m.name, m.d, m.g, m.s, m.b)]
        for net in self.rail_ports() + list(self.ports):
            lay.pin(net, pins[net])
            lay.anchors[net] = pins[net]
        return lay

    def _row(self, members: list[Member], rail: str) -> Row:
        """One row with its source rail side down and its risers going up."""
        row = Layout(f"{self.name}_row")
        columns: list[Column] = []
        rails: list[Rect] = []
        cursor: int | None = None
        row_x0 = row_x1 = 0
        for m in members:
            # a drain on the rail is drawn as the source, next to the tap; the
            # netlist keeps the order given
            d, s = (m.s, m.d) if m.d == rail else (m.d, m.s)
            part = m.device.layout(m.name, d=d, g=m.g, s=s, b=m.b)
            pad, sbus, dbus = part.anchors["g"], part.anchors["s"], part.anchors["d"]
            cols = [centred(m.g, pad, pad.y0), centred(d, dbus, dbus.y0)]
            if s != rail:
                # source riser right of the device, fed along the source bus
                cx0 = max(max(r.x1 for r in part.on("met1")), cols[1].x1) + R.m1_space
                cols.append(Column(s, cx0, cx0 + STUB, sbus.y0))
                part.rect("met1", sbus.x1 - 10, sbus.y0, cx0 + STUB, sbus.y1, net=s)
            left = min(min(r.x0 for r in part.rects if r.layer in DRAWN),
                       min(c.x0 for c in cols))
            right = max(max(r.x1 for r in part.rects if r.layer in DRAWN),
                        max(c.x1 for c in cols))
            dx = 0 if cursor is None else cursor + ROW_GAP - left
            row.place(part, dx=dx)
            columns += [Column(c.net, c.x0 + dx, c.x1 + dx, c.y) for c in cols]
            if s == rail:
                rails.append(sbus.moved(dx, 0))
            if cursor is None:
                row_x0 = left
            cursor = right + dx
            row_x1 = cursor

        # one implant over the devices of the row
        for layer in ("nsdm", "psdm"):
            rects = row.on(layer)
            if rects:
                row.rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                         max(r.x1 for r in rects), max(r.y1 for r in rects))
        top = max(r.y1 for r in row.on("met1"))
        bottom = min(r.y0 for r in row.on("met1"))
        return Row(row, columns, rails, row_x0, row_x1, top, bottom)

    @staticmethod
    def _tap(row: Row, x0: int, x1: int, kind: str, net: str) -> Rect:
        """Contacted tap strip under the row, source buses on the rail tied to it."""
        lay = row.layout
        y1 = row.bottom - TAP_GAP
        y0 = y1 - RING
        implant = "nsdm" if kind == "ntap" else "psdm"
        lay.rect("tap", x0, y0, x1, y1)
        lay.rect(implant, x0 - R.implant_enc, y0 - R.implant_enc,
                 x1 + R.implant_enc, y1 + R.implant_enc)
        lay.rect("li", x0, y0, x1, y1, net=net)
        lay.rect("met1", x0, y0, x1, y1, net=net)
        inset = R.licon_tap_enc_1
        for size, space, layer in ((R.licon, R.licon_space, "licon"),
                                   (R.mcon, R.mcon_space, "mcon")):
            cy = y0 + (RING - size) // 2
            for cx in contact_column(x0 + inset, x1 - inset, size, space):
                lay.rect(layer, cx, cy, cx + size, cy + size)
        vy = y0 + (RING - R.via) // 2
        for vx in contact_column(x0 + inset, x1 - inset, R.via, R.via_space):
            lay.rect("via", vx, vy, vx + R.via, vy + R.via)
        for bus in row.rails:
            lay.rect("met1", bus.x0, y0, bus.x1, bus.y1, net=net)
        if kind == "ntap":
            diffs = lay.on("diff")
            lay.rect("nwell", x0 - R.nwell_enc_diff, y0 - R.nwell_enc_diff,
                     x1 + R.nwell_enc_diff,
                     max(r.y1 for r in diffs) + R.nwell_enc_diff, net=net)
        return lay.rect("met2", x0, y0, x1, y1, net=net)


def track_order(nets: Sequence[str], rising: Sequence[Column],
                falling: Sequence[Column], name: str = "group") -> list[str]:
    """Tracks from the nfet row up, each rising riser under the falling ones it meets.

    Risers of two nets closer than the met1 space in x must not pass each
    other, so the rising net takes the lower track. Ties go to the order of
    nets.
    """
    above: dict[str, set[str]] = {net: set() for net in nets}
    for low in rising:
        for high in falling:
            if low.net != high.net and low.x0 < high.x1 + R.m1_space \
                    and high.x0 < low.x1 + R.m1_space:
                above[low.net].add(high.net)
    order: list[str] = []
    left = list(nets)
    while left:
        free = [n for n in left if not any(n in above[m] for m in left if m != n)]
        if not free:
            raise LogicError(f"{name}: the risers of nets {', '.join(left)} cross "
                             "in the channel; reorder the members")
        order.append(free[0])
        left.remove(free[0])
    return order


# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

def centred(net: str, terminal: Rect, y: int) -> Column:
    x0 = (terminal.x0 + terminal.x1 - STUB) // 2 // R.grid * R.grid
    return Column(net, x0, x0 + STUB, y)


def flipped(r: Rect, flip: int) -> Rect:
    return Rect(r.layer, r.x0, flip - r.y1, r.x1, flip - r.y0, r.net)


def mirrored(lay: Layout, flip: int) -> Layout:
    """The layout mirrored about y = flip / 2, so that y becomes flip - y."""
    out = Layout(lay.name, devices=list(lay.devices), elements=list(lay.elements))
    out.rects = [flipped(r, flip) for r in lay.rects]
    return out


# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

def check_pair(name: str, n: object, p: object) -> None:
    for role, device, kind in (("n", n, "an nfet"), ("p", p, "a pfet")):
        if not isinstance(device, Mosfet):
            raise LogicError(f"{name}: {role} must be {kind} of the typed devices, "
                             f"not {device!r}")
        if device.flavour.polarity != role:
            raise LogicError(f"{name}: {role} must be {kind}, not {device.model}")


def check_nets(name: str, nets: dict[str, object]) -> None:
    for role, net in nets.items():
        check_name(f"{name}: {role} net", net)
    seen: dict[object, str] = {}
    for role, net in nets.items():
        if net in seen:
            raise LogicError(f"{name}: {seen[net]} and {role} are both on '{net}'")
        seen[net] = role


@dataclass
class Inverter(Drawable):
    """Static inverter, pfet from vdd and nfet from vss with drains on y."""
    n:    Mosfet
    p:    Mosfet
    a:    str = "a"
    y:    str = "y"
    vdd:  str = "vdd"
    vss:  str = "vss"
    name: str = "inv"

    def __post_init__(self) -> None:
        check_name("gate name", self.name)
        check_pair(self.name, self.n, self.p)
        check_nets(self.name, {"a": self.a, "y": self.y, "vdd": self.vdd,
                               "vss": self.vss})

    def group(self) -> Group:
        return Group([Member(self.p, "p", self.y, self.a, self.vdd, self.vdd),
                      Member(self.n, "n", self.y, self.a, self.vss, self.vss)],
                     ports=(self.a, self.y), vdd=self.vdd, vss=self.vss,
                     name=self.name)

    def layout(self) -> Layout:
        return self.group().layout()


@dataclass
class Nor2(Drawable):
    """Two-input NOR, series pfets from vdd through pm and parallel nfets to vss."""
    n:    Mosfet
    p:    Mosfet
    a:    str = "a"
    b:    str = "b"
    y:    str = "y"
    vdd:  str = "vdd"
    vss:  str = "vss"
    name: str = "nor2"

    # node between the series pfets
    middle = "pm"

    def __post_init__(self) -> None:
        check_name("gate name", self.name)
        check_pair(self.name, self.n, self.p)
        check_nets(self.name, {"a": self.a, "b": self.b, "y": self.y,
                               "vdd": self.vdd, "vss": self.vss,
                               "the node between the pfets": self.middle})

    def group(self) -> Group:
        pm = self.middle
        return Group([Member(self.p, "pa", pm, self.a, self.vdd, self.vdd),
                      Member(self.p, "pb", self.y, self.b, pm, self.vdd),
                      Member(self.n, "na", self.y, self.a, self.vss, self.vss),
                      Member(self.n, "nb", self.y, self.b, self.vss, self.vss)],
                     ports=(self.a, self.b, self.y), vdd=self.vdd, vss=self.vss,
                     name=self.name)

    def layout(self) -> Layout:
        return self.group().layout()
