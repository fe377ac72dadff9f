# ----------------------------------------------------------------------
# switch.py  Transmission gate and single-device analog switches
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from .dev import Mosfet, contact_column
from .layout import Layout, Rect
from .tech import RULES
from .views import Drawable

R = RULES

KINDS       = ("tg", "n", "p")
DEVICE_GAP  = 1400
TAP         = R.licon + 2 * R.licon_diff_enc_1
TAP_GAP     = 200
TAP_MIN     = 700
PTAP_WELL   = 400
PAD_GROW    = 110
PAD_LIFT    = 50
RAIL_INSET  = R.m1_enc_via_1


class SwitchError(ValueError):
    """A switch kind, device or net that does not fit together."""


# ----------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------

@dataclass
class Switch(Drawable):
    """Transmission gate or one-device switch between a and b, with its own taps."""
    kind: str = "tg"
    n:    Mosfet | None = None
    p:    Mosfet | None = None
    a:    str = "a"
    b:    str = "b"
    en:   str = "en"
    enb:  str = "enb"
    vdd:  str = "vdd"
    vss:  str = "vss"
    name: str = "sw"

    def __post_init__(self) -> None:
        if not isinstance(self.kind, str) or self.kind not in KINDS:
            raise SwitchError(f"unknown switch kind {self.kind!r}; kinds are "
                              f"{', '.join(KINDS)}")
        wanted = {"tg": ("n", "p"), "n": ("n",), "p": ("p",)}[self.kind]
        for polarity in ("n", "p"):
            device = getattr(self, polarity)
            if polarity not in wanted:
                if device is not None:
                    raise SwitchError(f"{self.name}: kind '{self.kind}' takes no "
                                      f"{polarity} device, got {device!r}")
                continue
            if device is None:
                raise SwitchError(f"{self.name}: kind '{self.kind}' needs an "
                                  f"{polarity} device, and {polarity} is missing")
            if not isinstance(device, Mosfet):
                raise SwitchError(f"{self.name}: {polarity} must be a typed "
                                  f"device, not {device!r}")
            if device.flavour.polarity != polarity:
                raise SwitchError(f"{self.name}: {polarity}={device.model} has the "
                                  f"wrong polarity for the {polarity} device")
        if not isinstance(self.name, str) or not self.name.strip() \
                or any(ch.isspace() for ch in self.name):
            raise SwitchError(f"switch name {self.name!r} must be one word")
        nets = self.ports()
        for role, net in nets.items():
            if not isinstance(net, str) or not net or any(ch.isspace() for ch in net):
                raise SwitchError(f"{self.name}: net {role}={net!r} must be one word")
        if len(set(nets.values())) != len(nets):
            raise SwitchError(f"{self.name}: nets {nets} must all differ")

    # ports in pin order
    def ports(self) -> dict[str, str]:
        roles = ["a", "b"]
        if self.n is not None:
            roles.append("en")
        if self.p is not None:
            roles += ["enb", "vdd"]
        roles.append("vss")
        return {role: getattr(self, role) for role in roles}

    def devices(self) -> list[tuple[str, Mosfet, str, str]]:
        """Name, device, gate net and body net, left to right."""
        out = []
        if self.n is not None:
            out.append(("nmos", self.n, self.en, self.vss))
        if self.p is not None:
            out.append(("pmos", self.p, self.enb, self.vdd))
        return out

    # drawing
    def layout(self) -> Layout:
        lay = Layout(self.name)
        placed: list[tuple[str, Layout, int, str, str]] = []
        x = 0
        for name, device, gate, body in self.devices():
            part = device.layout(name, d=self.a, g=gate, s=self.b, b=body)
            lay.place(part, dx=x)
            placed.append((name, part, x, gate, body))
            x += part.anchors["diff"].x1 + DEVICE_GAP

        # a rail on the drain buses, b rail on the source buses
        parts = [(part, dx) for _, part, dx, _, _ in placed]
        left = min(part.anchors["s"].x0 + dx for part, dx in parts)
        right = max(max(part.anchors["s"].x1, part.anchors["d"].x1) + dx
                    for part, dx in parts)
        top = max(part.anchors["d"].y1 for part, _ in parts)
        for part, dx in parts:
            bus = part.anchors["d"]
            lay.rect("met1", bus.x0 + dx, bus.y0, bus.x1 + dx, top, net=self.a)
        height = parts[0][0].anchors["d"].height
        source = parts[0][0].anchors["s"]
        rail_a = self._rail(lay, left, top - height, right, top, self.a)
        rail_b = self._rail(lay, left, source.y0, right, source.y1, self.b)

        # gate pads grown to take a via
        gate_pins = {}
        for _, part, dx, gate, _ in placed:
            g = part.anchors["g"]
            gate_pins[gate] = self._rail(lay, g.x0 + dx, g.y0 - PAD_LIFT,
                                         g.x1 + dx + PAD_GROW, g.y1 + PAD_LIFT, gate)

        # taps below the source rail
        tap_y1 = source.y0 - TAP_GAP
        tap_y0 = tap_y1 - TAP
        tap_pins = {}
        ptap_right = None
        for name, part, dx, _, body in placed:
            diff = part.anchors["diff"].moved(dx, 0)
            if name == "pmos":
                tap_pins[body] = self._tap(lay, "ntap", diff.x0, tap_y0, diff.x1,
                                           tap_y1, body)
                lay.rect("nwell", diff.x0 - R.nwell_enc_diff, tap_y0 - R.nwell_enc_diff,
                         diff.x1 + R.nwell_enc_diff, diff.y1 + R.nwell_enc_diff,
                         net=body)
                if ptap_right is None:
                    ptap_right = diff.x0 - R.nwell_enc_diff - PTAP_WELL
            else:
                ptap_right = diff.x1

        # a lone PMOS gets a ptap too, so every switch ties the substrate to vss
        cell_left = lay.bbox()[0]
        ptap_left = min(cell_left, ptap_right - TAP_MIN)
        tap_pins[self.vss] = self._tap(lay, "ptap", ptap_left, tap_y0, ptap_right,
                                       tap_y1, self.vss)

        # pins
        shapes = {self.a: rail_a, self.b: rail_b, **gate_pins, **tap_pins}
        for net in self.ports().values():
            lay.pin(net, shapes[net])
        return lay

    @staticmethod
    def _rail(lay: Layout, x0: int, y0: int, x1: int, y1: int, net: str) -> Rect:
        """Metal 1 and metal 2 of one net, joined by a row of vias."""
        lay.rect("met1", x0, y0, x1, y1, net=net)
        vy = (y0 + y1 - R.via) // 2 // R.grid * R.grid
        for vx in contact_column(x0 + RAIL_INSET, x1 - RAIL_INSET, R.via, R.via_space):
            lay.rect("via", vx, vy, vx + R.via, vy + R.via)
        return lay.rect("met2", x0, y0, x1, y1, net=net)

    def _tap(self, lay: Layout, kind: str, x0: int, y0: int, x1: int, y1: int,
             net: str) -> Rect:
        """Contacted tap strip up to metal 2."""
        implant = "nsdm" if kind == "ntap" else "psdm"
        lay.rect("tap", x0, y0, x1, y1)
        lay.rect(implant, x0 - R.implant_enc, y0 - R.implant_enc,
                 x1 + R.implant_enc, y1 + R.implant_enc)
        lay.rect("li", x0, y0, x1, y1, net=net)
        cy = y0 + R.licon_diff_enc_1
        inset = R.licon_tap_enc_1
        for layer, size, space in (("licon", R.licon, R.licon_space),
                                   ("mcon", R.mcon, R.mcon_space)):
            for cx in contact_column(x0 + inset, x1 - inset, size, space):
                lay.rect(layer, cx, cy, cx + size, cy + size)
        return self._rail(lay, x0, y0, x1, y1, net)
