# ----------------------------------------------------------------------
# dev.py  Typed transistors of the kit
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from .layout import Device, Layout
from .tech import DEFAULT_KIT, RULES, model_bins, snap

R = RULES


class DeviceError(ValueError):
    """A device size that the kit does not offer."""


@dataclass(frozen=True)
class Flavour:
    model:    str
    polarity: str
    implant:  str
    markers:  tuple[str, ...]
    thick:    bool


FLAVOURS = {
    "nfet_01v8":     Flavour("nfet_01v8", "n", "nsdm", (), False),
    "pfet_01v8":     Flavour("pfet_01v8", "p", "psdm", (), False),
    "nfet_01v8_lvt": Flavour("nfet_01v8_lvt", "n", "nsdm", ("lvtn",), False),
    "pfet_01v8_lvt": Flavour("pfet_01v8_lvt", "p", "psdm", ("lvtn",), False),
    "nfet_03v3_nvt": Flavour("nfet_03v3_nvt", "n", "nsdm", ("lvtn", "hvi", "lvid"), True),
}


# ----------------------------------------------------------------------
# Device
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mosfet:
    """A transistor of w (total, um), l (um), nf fingers and ns gates in series."""
    model: str
    w:     float
    l:     float
    nf:    int = 1
    kit:   str = DEFAULT_KIT
    ns:    int = 1

    def __post_init__(self) -> None:
        if self.model not in FLAVOURS:
            raise DeviceError(f"unknown device '{self.model}'")
        bins = model_bins(self.kit).get(self.model)
        if not bins:
            raise DeviceError(f"{self.model}: kit {self.kit} has no models for it")
        for name in ("nf", "ns"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DeviceError(f"{self.model}: {name}={value!r} must be a whole "
                                  "number of 1 or more")
        for name in ("w", "l"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or value != value or value <= 0:
                raise DeviceError(f"{self.model}: {name}={value!r} must be a "
                                  "positive number of um")

        lmin = min(b[0] for b in bins)
        lmax = max(b[1] for b in bins)
        wmin = min(b[2] for b in bins)
        wmax = max(b[3] for b in bins)
        finger = self.w / self.nf
        if self.l < lmin - 1e-9:
            raise DeviceError(f"{self.model}: l={self.l} um is below the kit's "
                              f"minimum of {lmin} um")
        if self.l > lmax + 1e-9:
            raise DeviceError(f"{self.model}: l={self.l} um is above the kit's "
                              f"largest binned length of {lmax} um")
        if finger < wmin - 1e-9:
            raise DeviceError(f"{self.model}: w/nf={finger:g} um is below the "
                              f"kit's minimum finger width of {wmin} um")
        if finger > wmax + 1e-9:
            raise DeviceError(f"{self.model}: w/nf={finger:g} um is above the "
                              f"kit's largest finger width of {wmax} um")
        if not any(b[0] - 1e-9 <= self.l <= b[1] + 1e-9 and
                   b[2] - 1e-9 <= finger <= b[3] + 1e-9 for b in bins):
            raise DeviceError(f"{self.model}: no model bin holds l={self.l} um "
                              f"with w/nf={finger:g} um")
        try:
            snap(self.l)
            snap(finger)
        except ValueError as err:
            raise DeviceError(f"{self.model}: {err}") from None

    # derived values
    @property
    def flavour(self) -> Flavour:
        return FLAVOURS[self.model]

    @property
    def finger_w(self) -> float:
        return self.w / self.nf

    @property
    def area(self) -> float:
        return self.w * self.l * self.ns

    @property
    def spice_model(self) -> str:
        return "sky130_fd_pr__" + self.model

    # layout
    def layout(self, name: str = "m1", d: str = "d", g: str = "g",
               s: str = "s", b: str = "b") -> Layout:
        return draw_mosfet(self, name, d, g, s, b)


def nfet_01v8(w: float, l: float, nf: int = 1, ns: int = 1,
              kit: str = DEFAULT_KIT) -> Mosfet:
    return Mosfet("nfet_01v8", w, l, nf, kit, ns)


def pfet_01v8(w: float, l: float, nf: int = 1, ns: int = 1,
              kit: str = DEFAULT_KIT) -> Mosfet:
    return Mosfet("pfet_01v8", w, l, nf, kit, ns)


def nfet_01v8_lvt(w: float, l: float, nf: int = 1, ns: int = 1,
                  kit: str = DEFAULT_KIT) -> Mosfet:
    return Mosfet("nfet_01v8_lvt", w, l, nf, kit, ns)


def pfet_01v8_lvt(w: float, l: float, nf: int = 1, ns: int = 1,
                  kit: str = DEFAULT_KIT) -> Mosfet:
    return Mosfet("pfet_01v8_lvt", w, l, nf, kit, ns)


def nfet_03v3_nvt(w: float, l: float, nf: int = 1, ns: int = 1,
                  kit: str = DEFAULT_KIT) -> Mosfet:
    return Mosfet("nfet_03v3_nvt", w, l, nf, kit, ns)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

SD_WIDTH   = R.licon + 2 * R.licon_gate_space + 10
SD_END     = R.licon_gate_space + R.licon + R.licon_diff_enc_1 + 5
BUS        = 300
SOURCE_GAP = 200
STRAP_GAP  = 160
STRAP      = R.licon + 2 * R.licon_poly_enc_1
DRAIN_GAP  = 300
STACK_GAP  = 270
GATE_PAD   = 600


def contact_column(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in [lo, hi], centred."""
    count = (hi - lo - size) // (size + space) + 1
    if count < 1:
        raise DeviceError(f"no room for a {size} nm cut in {hi - lo} nm")
    used = count * size + (count - 1) * space
    start = lo + ((hi - lo - used) // 2) // R.grid * R.grid
    return [start + i * (size + space) for i in range(count)]


def draw_mosfet(m: Mosfet, name: str, d: str, g: str, s: str, b: str) -> Layout:
    """Vertical gates, sources to a bus below, drains to a bus above, gate pad left.

    Each finger holds ns gates in series on one diffusion, with no contact
    between them.
    """
    lay = Layout(name)
    fl = m.flavour
    wf = snap(m.finger_w)
    gl = snap(m.l)

    # diffusion and gates
    gates_x = []
    sd_x = [0]
    x = SD_END
    for _ in range(m.nf):
        for k in range(m.ns):
            gates_x.append(x)
            x += gl + (STACK_GAP if k < m.ns - 1 else 0)
        sd_x.append(x)
        x += SD_WIDTH
    diff_x1 = gates_x[-1] + gl + SD_END
    lay.rect("diff", 0, 0, diff_x1, wf)
    strap_y0 = wf + STRAP_GAP
    strap_y1 = strap_y0 + STRAP
    for gx in gates_x:
        lay.rect("poly", gx, -R.poly_endcap, gx + gl, strap_y0, net=g)
    pad_x0 = -GATE_PAD - R.m1_space - 100
    lay.rect("poly", pad_x0, strap_y0, diff_x1, strap_y1, net=g)

    # source and drain columns
    sd_w = [SD_END] + [SD_WIDTH] * (m.nf - 1) + [SD_END]
    cut_y = contact_column(R.licon_diff_enc_1, wf - R.licon_diff_enc_1,
                           R.licon, R.licon_space)
    li_y0 = cut_y[0] - R.li_enc_1
    li_y1 = cut_y[-1] + R.licon + R.li_enc_1
    via_y = contact_column(li_y0, li_y1, R.mcon, R.mcon_space)
    m1_y0 = via_y[0] - R.m1_enc_mcon_1
    m1_y1 = via_y[-1] + R.mcon + R.m1_enc_mcon_1
    bus_s = (-SOURCE_GAP - BUS, -SOURCE_GAP)
    bus_d = (strap_y1 + DRAIN_GAP, strap_y1 + DRAIN_GAP + BUS)
    strips: dict[str, list[tuple[int, int]]] = {"s": [], "d": []}
    for i, (x0, width) in enumerate(zip(sd_x, sd_w)):
        if i == 0:
            cx0 = x0 + width - R.licon_gate_space - R.licon - 5
        elif i == m.nf:
            cx0 = x0 + R.licon_gate_space + 5
        else:
            cx0 = x0 + (width - R.licon) // 2
        cx0 = cx0 // R.grid * R.grid
        is_source = i % 2 == 0
        net = s if is_source else d
        for cy in cut_y:
            lay.rect("licon", cx0, cy, cx0 + R.licon, cy + R.licon)
        lay.rect("li", cx0, li_y0, cx0 + R.licon, li_y1, net=net)
        for vy in via_y:
            lay.rect("mcon", cx0, vy, cx0 + R.mcon, vy + R.mcon)
        mx0, mx1 = cx0 - R.m1_enc_mcon, cx0 + R.mcon + R.m1_enc_mcon
        if is_source:
            lay.rect("met1", mx0, bus_s[1] - 10, mx1, m1_y1, net=s)
            strips["s"].append((mx0, mx1))
        else:
            lay.rect("met1", mx0, m1_y0, mx1, bus_d[0] + 10, net=d)
            strips["d"].append((mx0, mx1))
    lay.anchors["s"] = lay.rect("met1", strips["s"][0][0], bus_s[0],
                                strips["s"][-1][1], bus_s[1], net=s)
    lay.anchors["d"] = lay.rect("met1", strips["d"][0][0], bus_d[0],
                                strips["d"][-1][1], bus_d[1], net=d)

    # gate contacts along the strap, and the pad at the left
    pc_y = strap_y0 + R.licon_poly_enc_1
    pc_x = contact_column(pad_x0 + R.licon_poly_enc_1,
                          diff_x1 - R.licon_poly_enc_1, R.licon, R.licon_space)
    for px in pc_x:
        lay.rect("licon", px, pc_y, px + R.licon, pc_y + R.licon)
    lay.rect("npc", pc_x[0] - R.npc_enc, pc_y - R.npc_enc,
             pc_x[-1] + R.licon + R.npc_enc, pc_y + R.licon + R.npc_enc)
    gx0 = pad_x0 + 100
    lay.rect("li", min(pc_x[0] - R.li_enc_1, gx0), pc_y,
             pc_x[-1] + R.licon + R.li_enc_1, pc_y + R.licon, net=g)
    lay.rect("mcon", gx0, pc_y, gx0 + R.mcon, pc_y + R.mcon)

    # met1 pad of 0.087 um2, above the 0.083 um2 minimum area
    lay.anchors["g"] = lay.rect("met1", gx0 - R.m1_enc_mcon_1, pc_y - 65,
                                gx0 + R.mcon + R.m1_enc_mcon_1,
                                pc_y + R.mcon + 65, net=g)

    # implants, wells and markers
    enc = R.implant_enc
    lay.rect(fl.implant, -enc, -enc, diff_x1 + enc, wf + enc)
    for marker in fl.markers:
        grow = {"lvtn": R.lvtn_enc_gate, "hvi": R.hvi_enc_diff,
                "lvid": R.lvid_enc_diff}[marker]
        lay.rect(marker, -grow, -grow, diff_x1 + grow, wf + grow)
    if fl.polarity == "p":
        lay.rect("nwell", -R.nwell_enc_diff, -R.nwell_enc_diff,
                 diff_x1 + R.nwell_enc_diff, wf + R.nwell_enc_diff, net=b)
    lay.anchors["diff"] = lay.on("diff")[0]

    lay.devices.extend(stack_devices(m, name, d, g, s, b))
    return lay


def stack_devices(m: Mosfet, name: str, d: str, g: str, s: str, b: str) -> list[Device]:
    """Netlist devices: one multi-finger device, or one chain of ns per finger."""
    if m.ns == 1:
        return [Device(name, m.model, d, g, s, b, m.w, m.l, m.nf)]
    out = []
    wf = m.finger_w
    for j in range(m.nf):
        source_side, drain_side = (s, d) if j % 2 == 0 else (d, s)
        nodes = [source_side] + [f"{name}_n{j}_{k}" for k in range(m.ns - 1)] + [drain_side]
        for k in range(m.ns):
            out.append(Device(f"{name}_{j}_{k}", m.model, nodes[k + 1], g, nodes[k], b,
                              wf, m.l, 1))
    return out
