# ----------------------------------------------------------------------
# prims.py  Mirror and guard ring primitives
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction
from string import ascii_uppercase

from .dev import Mosfet, contact_column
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
    """Ratioed devices of one unit size in one row, dummies at both ends.

    With a cascode device, each letter also gets one cascode in a second row
    above the first, its source on the letter's drain net and its drain on the
    letter's output net.
    """
    ref:     Mosfet
    ratio:   tuple[int, ...] = (1, 1)
    pattern: str = "ABBA"
    dummies: int = 2
    drains:  tuple[str, ...] | None = None
    gate:    str = "g"
    source:  str = "s"
    body:    str | None = None
    name:    str = "mirror"
    cascode:       Mosfet | None = None
    cascode_gate:  str = "vc"
    outputs:       tuple[str, ...] | None = None
    cascode_body:  str = "source"
    cascode_space: int = TRACK_GAP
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
        self._check_cascode()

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

    # cascodes
    def _check_cascode(self) -> None:
        if self.cascode is None:
            if (self.outputs is not None or self.cascode_gate != "vc"
                    or self.cascode_body != "source" or self.cascode_space != TRACK_GAP):
                raise PatternError("outputs, cascode_gate, cascode_body and "
                                   "cascode_space need a cascode device")
            return
        if not isinstance(self.cascode, Mosfet):
            raise PatternError(f"cascode must be a typed device, not {self.cascode!r}")
        if self.cascode.kit != self.ref.kit:
            raise PatternError(f"cascode of kit {self.cascode.kit} under a mirror of "
                               f"kit {self.ref.kit}")
        polarity = self.ref.flavour.polarity
        if self.cascode.flavour.polarity != polarity:
            raise PatternError(f"cascode {self.cascode.model} and mirror device "
                               f"{self.ref.model} differ in polarity")

        # net names
        if self.outputs is None:
            self.outputs = tuple("o" + ch.lower() for ch in self.letters)
        if isinstance(self.outputs, str) or not isinstance(self.outputs, (tuple, list)):
            raise PatternError(f"outputs must be a tuple of net names, not "
                               f"{self.outputs!r}")
        self.outputs = tuple(self.outputs)
        self.drains = tuple(self.drains)
        for net in (self.cascode_gate, self.cascode_body, *self.outputs, *self.drains):
            if not isinstance(net, str) or not net or any(c.isspace() for c in net):
                raise PatternError(f"net name {net!r} must be a word without blanks")
        if len(self.outputs) != len(self.ratio):
            raise PatternError(f"{len(self.outputs)} output nets for "
                               f"{len(self.ratio)} devices")
        for kind, nets in (("drain", self.drains), ("output", self.outputs)):
            repeated = sorted({n for n in nets if nets.count(n) > 1})
            if repeated:
                raise PatternError(f"{kind} net {', '.join(repeated)} repeats; each "
                                   "cascode needs a net of its own")

        # the two rows share only the drain nets
        main = {self.body: "body", self.source: "source", self.gate: "gate"}
        for net in self.outputs:
            if net in self.drains:
                raise PatternError(f"output '{net}' is also a drain net, which "
                                   "shorts a cascode")
            if net in main:
                raise PatternError(f"output '{net}' is also the {main[net]} net of "
                                   "the main row; the rows share only the drain nets")
        if self.cascode_gate in self.drains:
            raise PatternError(f"cascode gate '{self.cascode_gate}' is also a drain "
                               "net, which ties a cascode gate to a source")
        if self.cascode_gate in main:
            raise PatternError(f"cascode gate '{self.cascode_gate}' is also the "
                               f"{main[self.cascode_gate]} net of the main row; the "
                               "rows share only the drain nets")

        # bodies
        if self.cascode_body == "source":
            if polarity == "n":
                raise PatternError(f"{self.cascode.model} cascodes cannot have their "
                                   "bodies at their sources without an isolated "
                                   "p-well; name the substrate net")
        elif polarity == "n":
            if self.cascode_body != self.body:
                raise PatternError(f"{self.cascode.model} cascodes sit in the "
                                   f"substrate '{self.body}', not in "
                                   f"'{self.cascode_body}'")
        elif self.cascode_body in (self.gate, self.cascode_gate, *self.drains,
                                   *self.outputs):
            raise PatternError(f"cascode_body '{self.cascode_body}' is a signal net; "
                               "a shared well takes a supply net, or 'source'")
        for letter in self.letters:
            self.cascode_device(letter)
        space = self.cascode_space
        if not isinstance(space, int) or isinstance(space, bool) or space < 0 \
                or space % R.grid:
            raise PatternError(f"cascode_space={space!r} must be a whole number of "
                               f"nm of 0 or more on the {R.grid} nm grid")

    def cascode_device(self, letter: str) -> Mosfet:
        """The cascode of one letter, one cascode finger set per part of the ratio."""
        if self.cascode is None:
            raise PatternError(f"{self.name} has no cascodes")
        if letter not in self.letters:
            raise PatternError(f"'{letter}' is none of the letters {self.letters}")
        count = self.ratio[self.letters.index(letter)]
        c = self.cascode
        return Mosfet(c.model, c.w * count, c.l, c.nf * count, c.kit, c.ns)

    # drawing
    def layout(self) -> Layout:
        main, upper = self.parts()
        if upper is None:
            return main
        lay = Layout(self.name)
        lay.place(main)
        lay.place(upper)
        lay.anchors = {**main.anchors, **upper.anchors}
        for part in (main, upper):
            for net, rect in part.pins.items():
                lay.pin(net, rect)
        return lay

    def parts(self) -> tuple[Layout, Layout | None]:
        """The main row with its tracks, and the cascode row above it, unjoined."""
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

        # cascode row, and the lane above the tracks where its sources land
        lane = max(track_y.values()) + TRACK + TRACK_GAP
        upper, landings = None, {}
        if self.cascode is not None:
            upper, landings = self._cascode_row(lay, track_y, lane, (x0 + x1) // 2)
        tx0 = min([x0, *landings.values()])
        tx1 = max([x1, *(x + STUB for x in landings.values())])
        for net in net_order:
            if net in used_tracks:
                lay.anchors[net] = lay.rect("met2", tx0, track_y[net], tx1,
                                            track_y[net] + TRACK, net=net)
        for k, x in landings.items():
            net = self.drains[k]
            self._stub(lay, x, track_y[net], lane, net)
            self._via(lay, x, track_y[net])
            lay.rect("met2", x, lane, x + STUB, lane + TRACK, net=net)

        # one well and one marker over the whole row
        self._merge_markers(lay)

        lay.pin(self.source, lay.anchors["rail"])
        for net in net_order:
            if net in lay.anchors:
                lay.pin(net, lay.anchors[net])
        lay.groups.append(Group("mirror", self.name, units=tuple(drawn)))
        return lay, upper

    def _cascode_cell(self, k: int) -> Layout:
        """One cascode, with a bridge pad under its source bus and its own well."""
        letter = self.letters[k]
        source = self.drains[k]
        body = source if self.cascode_body == "source" else self.cascode_body
        cell = self.cascode_device(letter).layout(
            f"c{letter.lower()}", d=self.outputs[k], g=self.cascode_gate, s=source,
            b=body)

        # bridge pad, metal 1 to metal 2
        bus = cell.anchors["s"]
        bx = (bus.x0 + bus.x1 - STUB) // 2 // R.grid * R.grid
        pad = cell.rect("met1", bx, bus.y1 - TRACK, bx + STUB, bus.y1, net=source)
        self._via(cell, bx, pad.y0)
        cell.rect("met2", pad.x0, pad.y0, pad.x1, pad.y1, net=source)
        cell.anchors["bridge"] = pad
        if self.cascode_body != "source":
            return cell

        # tap strip below the diffusion, tied to the source
        diff = cell.anchors["diff"]
        top = diff.y0 - R.diff_space
        tap = (diff.x0, top - RING, diff.x1, top)
        cell.rect("tap", *tap)
        enc = R.implant_enc
        cell.rect("nsdm", tap[0] - enc, tap[1] - enc, tap[2] + enc, tap[3] + enc)
        cell.rect("li", *tap, net=source)
        cell.rect("met1", *tap, net=source)
        across = tap[1] + R.licon_diff_enc_1
        for size, space, layer in ((R.licon, R.licon_space, "licon"),
                                   (R.mcon, R.mcon_space, "mcon")):
            for x in contact_column(tap[0] + R.licon_tap_enc_1,
                                    tap[2] - R.licon_tap_enc_1, size, space):
                cell.rect(layer, x, across, x + size, across + size)
        grow = R.nwell_enc_diff
        cell.rect("nwell", diff.x0 - grow, tap[1] - grow, diff.x1 + grow,
                  diff.y1 + grow, net=source)
        return cell

    def _cascode_row(self, main: Layout, track_y: dict[str, int], lane: int,
                     centre: int) -> tuple[Layout, dict[int, int]]:
        """Cascodes in letter order above the main row, centred on it.

        Returns the row and, for each device, the x of its drop to the main row.
        """
        cells = [self._cascode_cell(k) for k in range(len(self.letters))]
        own_wells = self.cascode_body == "source"

        # places along the row
        places: list[int] = []
        edge = well_edge = 0
        for cell in cells:
            ext = cell.bbox(("diff", "poly", "li", "met1"))
            x = 0
            if places:
                x = edge + UNIT_GAP - ext[0]
                if own_wells:
                    x = max(x, well_edge + R.nwell_space - cell.bbox(("nwell",))[0])
            places.append(x)
            edge = x + ext[2]
            if own_wells:
                well_edge = x + cell.bbox(("nwell",))[2]
        row_x0 = min(x + cell.bbox()[0] for x, cell in zip(places, cells))
        row_x1 = max(x + cell.bbox()[2] for x, cell in zip(places, cells))
        lift = lane + TRACK + self.cascode_space - min(c.bbox()[1] for c in cells)

        # sideways shift that keeps each drop clear of the main row's metal 1;
        # drops keep clear of their own net too, where two vias would overlap
        space = R.m1_space
        blocked = []
        for k, (x, cell) in enumerate(zip(places, cells)):
            pad = cell.anchors["bridge"]
            y0, y1 = track_y[self.drains[k]], lane + TRACK
            for r in main.on("met1"):
                if r.y0 < y1 + space and r.y1 > y0 - space:
                    blocked.append((r.x0 - space - (x + pad.x1),
                                    r.x1 + space - (x + pad.x0)))
        ideal = (centre - (row_x0 + row_x1) // 2) // R.grid * R.grid
        candidates = [ideal] + [bound for pair in blocked for bound in pair]
        free = [s for s in candidates if not any(lo < s < hi for lo, hi in blocked)]
        shift = min(free, key=lambda s: (abs(s - ideal), s))

        # cells, bridges down to the lane
        row = Layout(self.name)
        landings = {}
        nets = list(dict.fromkeys([self.cascode_gate, *self.outputs]))
        top = lift + max(c.anchors["d"].y1 for c in cells)
        track = {net: top + TRACK_LIFT + i * (TRACK + TRACK_GAP)
                 for i, net in enumerate(nets)}
        for k, (x, cell) in enumerate(zip(places, cells)):
            x += shift
            row.place(cell, dx=x, dy=lift)
            pad = cell.anchors["bridge"]
            row.rect("met2", x + pad.x0, lane, x + pad.x1, lift + pad.y1,
                     net=self.drains[k])
            landings[k] = x + pad.x0

            # drain and gate up to the tracks
            dbus, gpad = cell.anchors["d"], cell.anchors["g"]
            out = self.outputs[k]
            dx0 = x + (dbus.x0 + dbus.x1 - STUB) // 2 // R.grid * R.grid
            self._stub(row, dx0, lift + dbus.y0, track[out], out)
            self._stub(row, x + gpad.x0, lift + gpad.y0, track[self.cascode_gate],
                       self.cascode_gate)

        for net in nets:
            row.anchors[net] = row.rect("met2", shift + row_x0 - 200, track[net],
                                        shift + row_x1 + 200, track[net] + TRACK,
                                        net=net)
            row.pin(net, row.anchors[net])
        if not own_wells:
            self._merge_markers(row)
        return row, landings

    @staticmethod
    def _merge_markers(lay: Layout) -> None:
        for layer in ("nwell", "lvtn", "hvi", "lvid", "psdm", "nsdm"):
            rects = lay.on(layer)
            if rects:
                lay.rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                         max(r.x1 for r in rects), max(r.y1 for r in rects),
                         net=rects[0].net)

    @staticmethod
    def _via(lay: Layout, x0: int, y0: int) -> None:
        vx = x0 + (STUB - R.via) // 2
        vy = y0 + VIA_ENC
        lay.rect("via", vx, vy, vx + R.via, vy + R.via)

    @staticmethod
    def _stub(lay: Layout, x0: int, y0: int, track: int, net: str) -> None:
        lay.rect("met1", x0, y0, x0 + STUB, track + TRACK, net=net)
        Mirror._via(lay, x0, track)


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


# re-exports of the primitives kept in modules of their own
from .resistor import Resistor  # noqa: E402
from .switch import Switch      # noqa: E402
from .capacitor import Capacitor  # noqa: E402
