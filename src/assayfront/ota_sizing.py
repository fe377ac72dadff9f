# ----------------------------------------------------------------------
# ota_sizing.py  Hand sizing of OTA1 and OTA2 against their budgets
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import gmid
from .blocks import CELLS
from .capacitor import Capacitor
from .dev import Mosfet
from .gmid import GmidError
from .ota import MIM_DENSITY, Circuit, Fet, OtaRe, OtaWe, Potentiostat
from .sizing import (Corner, Element, SizingError, flatten, length_um, read_sections,
                     run_ngspice, section_lines)
from .tech import DEFAULT_KIT


class OtaSizingError(RuntimeError):
    """An object, netlist, simulator output or figure that the OTA sizing cannot use."""


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

NETLIST      = Path("schematics/bias_rc.spice")
BIAS_CELL    = "bias_rc"
PREFIX       = "sky130_fd_pr__"

VDD          = 1.2              # V
IREF         = 750e-9           # A
VICTRL       = 0.5              # V
R_WE         = 1.25e6           # ohm, WE to the solution
R_ELECTRODE  = 10e3             # ohm, CE and RE to the solution
C_CE         = 10e-12           # F
C_OUTPUT     = 15e-12           # F, CE plus RE input through 20 kohm
R_RE_PATH    = 20e3             # ohm
C_RE_INPUT   = 5e-12            # F
VCELL        = (-0.7, 0.0, 0.8) # V, window ends and rest point
VCM_REST     = 0.35             # V
MARGIN       = 0.2              # V, electrodes inside the rails
STEER_ABOVE  = 0.6              # V, input common mode above which the NMOS pair takes over
BAND         = (1.0, 1e3)       # Hz

BOLTZMANN    = 1.380649e-23     # J/K
CHARGE       = 1.602176634e-19  # C

# V um; the lvt values from earlier runs of the project, the others from
# measure_avt at the copy sizes (tt_27, 400 instances, seed 1)
A_VT = {
    "pfet_01v8_lvt": 10.9e-3,
    "nfet_01v8_lvt": 5.5e-3,
    "pfet_01v8":     6.25e-3,
    "nfet_01v8":     3.53e-3,
}
AVT_INSTANCES = 400
AVT_SEED      = 1

# drain current noise at 1 uA and 10 Hz of a W 10 um, L 10 um device, tt_27,
# from studies/ota/flicker.sh with the combined library
NOISE_REFERENCE = {"pfet_01v8_lvt": 2.013e-12, "nfet_01v8_lvt": 8.309e-12}   # A/rtHz
NOISE_SIZE      = (10.0, 10.0)   # um
NOISE_CURRENT   = 1e-6           # A
NOISE_FREQUENCY = 10.0           # Hz
NOISE_CORNER    = "tt_27"

# stand-in tables of the devices without one
PROXY = {"pfet_01v8": "pfet_01v8_lvt", "nfet_01v8": "nfet_01v8_lvt"}

# area allowances
GATE_ALLOWANCE    = 2.0          # drawn over gate area, dummies, diffusion and rings
ROUTING_ALLOWANCE = 0.10         # of the blocks, for the assembled cell

# simulation
FACTOR       = 1.5              # hand against simulation, either way
SAMPLES      = 20
SEED         = 100
AC_POINTS    = 20               # per decade
AC_START     = 0.01             # Hz
AC_STOP      = 1e7              # Hz
L_BREAK      = 1e9              # H
C_BREAK      = 1.0              # F
JOBS         = min(2, os.cpu_count() or 1)


# ----------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------

def setpoints(vcell: float) -> tuple[float, float]:
    """vin and vref about a common mode that follows vcell."""
    vcm = max(VCM_REST, MARGIN + abs(vcell) / 2)
    return vcm - vcell / 2, vcm + vcell / 2


def cell_current(vcell: float) -> float:
    """Current out of the WE pin."""
    return vcell / R_WE


def thermal_voltage(corner: Corner) -> float:
    return BOLTZMANN * (corner.temp + 273.15) / CHARGE


# ----------------------------------------------------------------------
# Devices at their currents
# ----------------------------------------------------------------------

def ratio(device: Mosfet) -> float:
    """W/L of a device, its series gates counted in L."""
    return device.w / (device.l * device.ns)


def area(device: Mosfet) -> float:
    return device.w * device.l * device.ns


@dataclass(frozen=True)
class Bias:
    """One device at its current, from a gm/ID table."""
    device:  Mosfet
    current: float              # A
    length:  float              # um, tabled length looked up
    scale:   float              # drawn length over tabled length
    point:   gmid.Point
    slope:   float              # n, from the largest gm/id of that length

    @property
    def gm(self) -> float:
        return self.point.gm_id * self.current

    @property
    def gds(self) -> float:
        return self.point.gds_id * self.current

    @property
    def vgs(self) -> float:
        if math.isnan(self.point.vgs):
            raise OtaSizingError(f"{self.device.model}: {self.current:g} A lies below its "
                                 "table, which gives no V_GS there")
        return self.point.vgs


# A device longer than the longest table is looked up at that table's length
# with its id/W raised by the ratio of the lengths, which keeps the inversion
# level. Its gds/id is kept as tabled, because the kit's models do not lower
# gds in proportion beyond a few micrometres. Series gates count as one long
# gate. Below the tabled id/W the device is deeper in weak inversion, so the
# largest tabled gm/id is taken, which is up to 5 % low at 85 C where the
# sweep stops short of the flat part, and V_GS is left unknown.
def table_path(tables: Path | None, model: str, corner: Corner) -> Path | None:
    """A table file in a folder laid out as the package's, or None for the package."""
    return None if tables is None else Path(tables) / gmid.file_name(model, corner.name)


def look_up(device: Mosfet, current: float, corner: Corner,
            tables: Path | None = None) -> Bias:
    if isinstance(current, bool) or not isinstance(current, (int, float)) \
            or not math.isfinite(current) or current <= 0:
        raise OtaSizingError(f"{device.model}: current {current!r} A must be above 0")
    path = table_path(tables, device.model, corner)
    table = gmid.load(device.model, corner.name, device.kit, path)
    length = device.l * device.ns
    shorter = [tabled for tabled in table.lengths if tabled <= length + gmid.MATCH]
    if not shorter:
        raise OtaSizingError(f"{device.model}: L {length:g} um is below the shortest "
                             f"tabled length {min(table.lengths):g} um")
    base = max(shorter)
    scale = length / base
    density = current / device.w * scale
    curve = table.curve(base)
    if density < curve.current_density_range[0]:
        start = curve.branch[0]
        point = gmid.Point(math.nan, density, start.gm_id, start.gds_id, start.cgg_area)
    else:
        point = gmid.at_current_density(device.model, corner.name, base, density,
                                        device.kit, path)
    largest = curve.gm_id_range[1]
    return Bias(device, current, base, scale, point,
                1 / (largest * thermal_voltage(corner)))


# The inversion level follows id/W and L rather than the threshold, so a
# device without a table is looked up in the table of the lvt device of its
# polarity at its own size and current.
def stand_in(device: Mosfet, current: float, corner: Corner,
             tables: Path | None = None) -> Bias:
    proxy = PROXY.get(device.model)
    if proxy is None:
        raise OtaSizingError(f"{device.model}: no table and no stand-in")
    found = look_up(Mosfet(proxy, device.w, device.l, device.nf, device.kit, device.ns),
                    current, corner, tables)
    return Bias(device, found.current, found.length, found.scale, found.point,
                found.slope)


def sigma_between(first: Mosfet, second: Mosfet) -> float:
    """sigma of the VT difference of two devices, V."""
    for device in (first, second):
        if device.model not in A_VT:
            raise OtaSizingError(f"{device.model}: no A_VT")
    return math.hypot(A_VT[first.model] / math.sqrt(area(first)),
                      A_VT[second.model] / math.sqrt(area(second)))


def sigma_pair(device: Mosfet) -> float:
    return sigma_between(device, device)


# ----------------------------------------------------------------------
# Bias line of bias_rc
# ----------------------------------------------------------------------

LINE_MODEL = "pfet_01v8_lvt"
DIODE_GATE = "g"
LINE       = "pbias"
IBN_PINS   = ("ibn_re", "ibn_we")


@dataclass(frozen=True)
class Chain:
    """Equal gates in series from the supply, the last drain on end."""
    end:   str
    w:     float                # um
    l:     float                # um, of one gate
    count: int


@dataclass(frozen=True)
class Group:
    """Parallel chains that end on one net."""
    end:    str
    chains: tuple[Chain, ...]

    @property
    def ratio(self) -> float:
        return sum(c.w / (c.l * c.count) for c in self.chains)

    @property
    def area(self) -> float:
        return sum(c.w * c.l * c.count for c in self.chains)

    def device(self, kit: str = DEFAULT_KIT) -> Mosfet:
        sizes = {(c.w, c.l, c.count) for c in self.chains}
        if len(sizes) != 1:
            raise OtaSizingError(f"chains on {self.end} are not of one size")
        w, l, count = sizes.pop()
        return Mosfet(LINE_MODEL, w * len(self.chains), l, len(self.chains), kit, count)


@dataclass(frozen=True)
class BiasLine:
    """The E_Iref mirror and the OTA bias outputs of bias_rc."""
    iref:   float               # A
    diode:  Group
    output: Group
    ibn:    dict[str, float]    # A, into each OTA

    @property
    def unit(self) -> float:
        """Current of a pfet_01v8_lvt on the line per W/L."""
        return self.iref / self.diode.ratio

    @property
    def eiref(self) -> float:
        return self.unit * self.output.ratio


def chains(path: Path, elements: list[Element], gate: str,
           supply: str = "vdd") -> list[Chain]:
    model = PREFIX + LINE_MODEL
    mos = [e for e in elements if e.kind == "mos" and e.model == model
           and e.nodes[1] == gate]
    by_source: dict[str, list[Element]] = {}
    for e in mos:
        by_source.setdefault(e.nodes[2], []).append(e)

    found = []
    for first in by_source.get(supply, []):
        links = [first]
        node = first.nodes[0]
        while node in by_source:
            following = by_source[node]
            if len(following) != 1 or len(links) > len(mos):
                raise SizingError(f"{path}: the {LINE_MODEL} chain on {gate} branches "
                                  f"or loops at {node}")
            links.append(following[0])
            node = following[0].nodes[0]
        sizes = set()
        for e in links:
            if "w" not in e.params or "l" not in e.params:
                raise SizingError(f"{path}: {'.'.join(e.path)} has no w or l")
            sizes.add((length_um(e.params["w"]), length_um(e.params["l"])))
        if len(sizes) != 1:
            raise SizingError(f"{path}: the chain on {gate} ending on {node} mixes sizes")
        w, l = sizes.pop()
        found.append(Chain(node, w, l, len(links)))
    return found


def bias_line(netlist: Path = NETLIST, iref: float = IREF) -> BiasLine:
    """The diode and output of E_Iref, whose output cascode drains on ictrl, and
    the line's outputs that reach an ibn pin through one switch."""
    netlist = Path(netlist)
    _, elements = flatten(netlist, BIAS_CELL)
    mos = [e for e in elements if e.kind == "mos"]

    # E_Iref diode and output
    groups: dict[str, list[Chain]] = {}
    for chain in chains(netlist, elements, DIODE_GATE):
        groups.setdefault(chain.end, []).append(chain)
    if len(groups) != 2:
        raise SizingError(f"{netlist}: {len(groups)} groups of {LINE_MODEL} chains on "
                          f"{DIODE_GATE}, a diode and an output expected")
    outputs = [end for end in groups
               if any(e.nodes[2] == end and e.nodes[0] == "ictrl" for e in mos)]
    if len(outputs) != 1:
        raise SizingError(f"{netlist}: no single E_Iref output cascoded onto ictrl")
    diode = next(end for end in groups if end != outputs[0])

    # OTA bias outputs
    unit = iref / Group(diode, tuple(groups[diode])).ratio
    ibn: dict[str, float] = {}
    for chain in chains(netlist, elements, LINE):
        reached = {e.nodes[0] for e in mos if e.nodes[2] == chain.end} & set(IBN_PINS)
        for pin in reached:
            if pin in ibn:
                raise SizingError(f"{netlist}: two outputs of {LINE} reach {pin}")
            ibn[pin] = unit * chain.w / (chain.l * chain.count)
    missing = [pin for pin in IBN_PINS if pin not in ibn]
    if missing:
        raise SizingError(f"{netlist}: no output of {LINE} reaches {', '.join(missing)}")
    return BiasLine(iref, Group(diode, tuple(groups[diode])),
                    Group(outputs[0], tuple(groups[outputs[0]])), ibn)


# ----------------------------------------------------------------------
# Input stage
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    """One matched pair's share of the input offset."""
    name:   str
    device: Mosfet
    sigma:  float               # V, sigma of the VT difference
    gain:   float               # gm of the device over gm of an input device

    @property
    def offset(self) -> float:
        return self.sigma * self.gain


@dataclass(frozen=True)
class Side:
    """The stage with one input pair conducting."""
    name:   str
    input:  Bias
    terms:  tuple[Term, ...]

    @property
    def offset(self) -> float:
        return math.sqrt(sum(t.offset ** 2 for t in self.terms))

    @property
    def pair(self) -> float:
        return self.terms[0].offset

    @property
    def loads(self) -> float:
        return math.sqrt(sum(t.offset ** 2 for t in self.terms[1:]))


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The name and value of the largest entry."""
    if not values:
        raise OtaSizingError("no values to pick the largest from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OtaSizingError(f"{name}: {value!r} is not a finite number")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


@dataclass(frozen=True)
class Stage:
    """Currents, gm and offset of one OTA's input stage."""
    ota:         str
    tail:        float          # A
    fixed_top:   float          # A, each
    steered:     float          # A, NMOS tail at full steering
    steered_top: float          # A, each, at full steering
    ibn:         float          # A
    bias:        dict[str, float]
    rest:        Side           # PMOS pair
    top:         Side           # NMOS pair, tail steered
    gain:        float          # first-stage voltage gain at rest
    systematic:  float          # V
    bound:       bool           # systematic offset is a bound
    cc:          float          # F
    up:          float          # ohm, summing node up through the PMOS cascode
    down:        float          # ohm, summing node down through the NMOS cascode

    @property
    def worst_side(self) -> Side:
        name, _ = worst({"rest": self.rest.offset, "top": self.top.offset})
        return self.rest if name == "rest" else self.top

    def gbw(self, side: Side) -> float:
        return side.input.gm / (2 * math.pi * self.cc)

    def summing(self, common_mode: float) -> float:
        """Current of the summing branch at an input common mode."""
        if common_mode > STEER_ABOVE:
            return self.fixed_top + self.steered_top - self.steered / 2
        return self.fixed_top

    def supply(self, common_mode: float) -> float:
        """Stage and bias branches from vdda at an input common mode."""
        total = self.tail + 2 * self.fixed_top + sum(self.bias.values())
        if common_mode > STEER_ABOVE:
            total += self.steered + 2 * self.steered_top
        return total


def units_to_out(top: Circuit, node: str) -> float:
    """Capacitance of the MIM units between node and out, F."""
    return sum(m.side ** 2 for m in top.mims if {m.top, m.bottom} == {node, "out"}) \
        * MIM_DENSITY * 1e-15


def miller_capacitance(top: Circuit) -> float:
    """MIM units from the output to the nulling resistor, at the area density."""
    cc = units_to_out(top, "z")
    if cc == 0:
        raise OtaSizingError(f"{top.name}: no compensation capacitor from out to z")
    return cc


INDIRECT = ("a2", "b2")          # cascode sources of the summing branch
DAMPING  = ("gp", "gn")          # output gates


# The capacitor current into a2 or b2 passes its cascode whole, because the
# cascode source is the lowest impedance at that node. Every unit therefore
# returns its current to one of the two output gates, and the floating pair
# only passes current between them, so the a2, b2 and gate units add as one
# Miller capacitor as long as the gates swing far less than the output.
def indirect_capacitance(top: Circuit) -> dict[str, float]:
    """Capacitance from out to each cascode source and each gate, F."""
    found = {node: units_to_out(top, node) for node in INDIRECT + DAMPING}
    missing = [node for node in INDIRECT if found[node] == 0]
    if missing:
        raise OtaSizingError(f"{top.name}: no compensation capacitor from out to "
                             f"{' or '.join(missing)}")
    return found


def stage_estimate(ota: OtaRe | OtaWe, line: BiasLine, ibn_pin: str, output_gate: float,
                   cc: float, corner: Corner, tables: Path | None = None) -> Stage:
    """output_gate is V(o2) at rest, or below 0 when it is unknown; cc is the
    compensation capacitance of the OTA."""
    s, b = ota.stage, ota.bias
    unit, ibn = line.unit, line.ibn[ibn_pin]
    for device in (s.tail, s.fixed_top, b.vcn_source):
        if device.model != LINE_MODEL:
            raise OtaSizingError(f"{ota.name}: {device.model} on {LINE} does not follow "
                                 f"the {LINE_MODEL} diode")

    # currents
    tail = unit * ratio(s.tail)
    fixed_top = unit * ratio(s.fixed_top)

    # steer diode, NMOS tail and top-diode sink share one size
    steered = tail
    steered_top = steered * ratio(s.steered_top) / ratio(s.steered_diode)
    bias = {"vcn source": unit * ratio(b.vcn_source),
            "vcp sink":   ibn * ratio(b.vcp_sink) / ratio(b.diode),
            "vsw sink":   ibn * ratio(b.vsw_sink) / ratio(b.diode)}

    # PMOS pair conducting
    pair_p = look_up(s.pair_p, tail / 2, corner, tables)
    bottom = look_up(s.bottom, tail / 2 + fixed_top, corner, tables)
    top_fixed = look_up(s.fixed_top, fixed_top, corner, tables)
    rest = Side("PMOS pair", pair_p, (
        Term("input pair", s.pair_p, sigma_pair(s.pair_p), 1.0),
        Term("bottom mirror", s.bottom, sigma_pair(s.bottom), bottom.gm / pair_p.gm),
        Term("fixed top sources", s.fixed_top, sigma_pair(s.fixed_top),
             top_fixed.gm / pair_p.gm)))

    # NMOS pair conducting, tail steered whole
    pair_n = look_up(s.pair_n, steered / 2, corner, tables)
    top_steered = look_up(s.steered_top, steered_top, corner, tables)
    folded = fixed_top + steered_top - steered / 2
    if folded <= 0:
        raise OtaSizingError(f"{ota.name}: the steered NMOS pair takes more than the "
                             "top sources give")
    bottom_top = look_up(s.bottom, folded, corner, tables)
    top = Side("NMOS pair", pair_n, (
        Term("input pair", s.pair_n, sigma_pair(s.pair_n), 1.0),
        Term("steered top sources", s.steered_top, sigma_pair(s.steered_top),
             top_steered.gm / pair_n.gm),
        Term("fixed top sources", s.fixed_top, sigma_pair(s.fixed_top),
             top_fixed.gm / pair_n.gm),
        Term("bottom mirror", s.bottom, sigma_pair(s.bottom), bottom_top.gm / pair_n.gm)))

    # first-stage gain at o2, cascoded up and down
    cascode_n = look_up(s.cascode_n, fixed_top, corner, tables)
    cascode_p = look_up(s.cascode_p, fixed_top, corner, tables)
    below = 1 / (bottom.gds + pair_p.gds)
    down = (1 + cascode_n.gm * below) / cascode_n.gds + below
    above = 1 / top_fixed.gds
    up = (1 + cascode_p.gm * above) / cascode_p.gds + above
    gain = pair_p.gm / (1 / down + 1 / up)

    # systematic offset from V(o2) - V(o1) over the gain
    o1 = bottom.vgs
    bound = output_gate < 0
    swing = max(o1, VDD - o1) if bound else abs(output_gate - o1)
    return Stage(ota.name, tail, fixed_top, steered, steered_top, ibn, bias, rest, top,
                 gain, swing / gain, bound, cc, up, down)


def split_node(stage: Stage, float_p: Bias, float_n: Bias) -> Stage:
    """The stage with its summing branch split into gp and gn, joined by the
    floating PMOS from gp and the floating NMOS from gn; the gain is taken at
    gn, where the signal of the PMOS pair enters."""

    # mfp's well is tied to its source, mfn's body is vss, so mfn conducts
    # n g_m from its source
    gds = float_p.gds + float_n.gds
    from_gn = float_n.slope * float_n.gm + gds
    load = 1 / stage.down + from_gn / (1 + stage.up * (float_p.gm + gds))
    gain = stage.rest.input.gm / load
    return replace(stage, gain=gain, systematic=stage.systematic * stage.gain / gain)


# ----------------------------------------------------------------------
# OTA1, class-A output
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ClassA:
    stage:   Stage
    current: float              # A, class-A sink
    rest:    Bias               # output device at rest
    end:     Bias               # output device sinking the largest cell current

    @property
    def pole(self) -> float:
        return self.end.gm / (2 * math.pi * C_OUTPUT)

    @property
    def pole_rest(self) -> float:
        return self.rest.gm / (2 * math.pi * C_OUTPUT)

    @property
    def gbw(self) -> float:
        return worst({"rest": self.stage.gbw(self.stage.rest),
                      "top": self.stage.gbw(self.stage.top)})[1]

    @property
    def phase_margin(self) -> float:
        """Degrees, from the output pole at the window end and the RE input pole."""
        re_pole = 1 / (2 * math.pi * R_RE_PATH * C_RE_INPUT)
        return 90 - math.degrees(math.atan(self.gbw / self.pole)
                                 + math.atan(self.gbw / re_pole))

    def output(self, vcell: float) -> float:
        """Output device current; the OTA sinks the cell current at CE."""
        return max(self.current - cell_current(vcell), 0.0)

    def supply(self, vcell: float) -> float:
        vin, _ = setpoints(vcell)
        return self.stage.supply(vin) + self.output(vcell)


def class_a(ota: OtaRe, line: BiasLine, corner: Corner,
            tables: Path | None = None) -> ClassA:
    ibn = line.ibn["ibn_re"]
    current = ibn * ratio(ota.sink) / ratio(ota.bias.diode)
    rest = look_up(ota.output, current, corner, tables)
    largest = max(cell_current(v) for v in VCELL)
    end = look_up(ota.output, current - largest, corner, tables)
    cc = miller_capacitance(ota.circuits()[-1])
    stage = stage_estimate(ota, line, "ibn_re", VDD - rest.vgs, cc, corner, tables)
    return ClassA(stage, current, rest, end)


# ----------------------------------------------------------------------
# OTA2, class-AB output and copy
# ----------------------------------------------------------------------

def finite(value: object, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise OtaSizingError(f"{what} {value!r} is not a finite number")
    return float(value)


def above_zero(value: object, what: str) -> float:
    if finite(value, what) <= 0:
        raise OtaSizingError(f"{what} {value!r} must be above 0")
    return float(value)


# In weak inversion V_GS = V_T + n U_T ln(I / (I_0 W/L)). The bias current
# sets the gate-source voltages of an outer and an inner diode in series,
# and the output device and the floating device stand across the same sum,
# so the products of I/(W/L) on both sides of the loop are equal. That needs every
# device of the loop in weak inversion with one slope n, each outer diode at
# the V_T of its output device and each inner diode at that of its floating
# device. The PMOS inner devices sit in wells tied to their sources; the
# NMOS inner devices do not, and their source-body voltages V(m1) and V(gn)
# are taken as equal.
@dataclass(frozen=True)
class Translinear:
    """One translinear loop of the class-AB control."""
    bias:     float             # A, through both diodes
    outer:    float             # W/L of the outer diode
    inner:    float             # W/L of the inner diode
    output:   float             # W/L of the output device
    floating: float             # W/L of the floating device

    def __post_init__(self) -> None:
        for name in ("bias", "outer", "inner", "output", "floating"):
            above_zero(getattr(self, name), f"translinear loop: {name}")

    @property
    def product(self) -> float:
        """I_output I_floating, A2."""
        return self.bias ** 2 * self.output * self.floating / (self.outer * self.inner)


def share(own: float, other: float, current: float, summing: float) -> float:
    """The floating current on the side of product own: the root in
    (0, summing) of own / x - other / (summing - x) = current."""
    b = current * summing + own + other
    root = math.sqrt((current * summing - own + other) ** 2 + 4 * own * other)
    if b >= 0:
        return 2 * own * summing / (b + root)
    return (b - root) / (2 * current)


@dataclass(frozen=True)
class ClassAB:
    stage:   Stage
    loop_p:  Translinear
    loop_n:  Translinear
    copy_p:  float              # copy over output, PMOS
    copy_n:  float              # copy over output, NMOS
    extra:   dict[str, float]   # A, output cascode and translinear bias branches

    def split(self, current: float, summing: float) -> tuple[float, float]:
        """Floating PMOS and NMOS currents, which share the summing current,
        for a current out of the output."""
        current = finite(current, f"{self.stage.ota}: output current")
        summing = above_zero(summing, f"{self.stage.ota}: summing current")
        k_p, k_n = self.loop_p.product, self.loop_n.product
        return share(k_p, k_n, current, summing), share(k_n, k_p, -current, summing)

    def outputs(self, current: float, summing: float) -> tuple[float, float]:
        """PMOS and NMOS output currents for a current out of the output."""
        float_p, float_n = self.split(current, summing)
        return self.loop_p.product / float_p, self.loop_n.product / float_n

    def floors(self, summing: float) -> tuple[float, float]:
        """PMOS and NMOS output currents that the device turned off keeps,
        with the whole summing current in the floating device of its side."""
        summing = above_zero(summing, f"{self.stage.ota}: summing current")
        return self.loop_p.product / summing, self.loop_n.product / summing

    def point(self, vcell: float) -> tuple[float, float]:
        """PMOS and NMOS output currents at a window point."""
        _, vref = setpoints(vcell)
        return self.outputs(cell_current(vcell), self.stage.summing(vref))

    def quiescent(self) -> float:
        """Either output current at vcell 0."""
        _, vref = setpoints(0.0)
        return (self.loop_p.product + self.loop_n.product) / self.stage.summing(vref)

    def supply(self, vcell: float) -> float:
        _, vref = setpoints(vcell)
        return self.stage.supply(vref) + self.point(vcell)[0] + sum(self.extra.values())

    def copy_supply(self, vcell: float) -> float:
        return self.point(vcell)[0] * self.copy_p


def record(top: Circuit, name: str) -> Fet:
    found = [f for f in top.fets if f.name == name]
    if len(found) != 1:
        raise OtaSizingError(f"{top.name}: no single device {name}")
    return found[0]


def named(top: Circuit, name: str) -> Mosfet:
    return record(top, name).device


def mirrored(ota: OtaWe, line: BiasLine, fet: Fet) -> float:
    """Current of a bias device from its gate net, pbias or ibn."""
    if fet.gate == LINE:
        diode = LINE_MODEL
        current = line.unit * ratio(fet.device)
    elif fet.gate == "ibn":
        diode = ota.bias.diode.model
        current = line.ibn["ibn_we"] * ratio(fet.device) / ratio(ota.bias.diode)
    else:
        raise OtaSizingError(f"{ota.name}: {fet.name} has its gate on {fet.gate}, "
                             f"neither {LINE} nor ibn")
    if fet.device.model != diode:
        raise OtaSizingError(f"{ota.name}: {fet.name} is a {fet.device.model} on "
                             f"{fet.gate} and does not follow the {diode} diode")
    return current


def biased(device: Mosfet, current: float, corner: Corner,
           tables: Path | None = None) -> Bias:
    """A device at its current, from its own table or its stand-in."""
    if device.model in PROXY:
        return stand_in(device, current, corner, tables)
    return look_up(device, current, corner, tables)


# outer diode, inner diode, bias device, output device, floating device
LOOPS = {"PMOS": ("mbp1", "mbp2", "mbps", "mop", "mfp"),
         "NMOS": ("mbn1", "mbn2", "mbns", "mon", "mfn")}


def class_ab(ota: OtaWe, line: BiasLine, corner: Corner,
             tables: Path | None = None) -> ClassAB:
    top = ota.circuits()[-1]
    extra = {"vcp2 sink":   mirrored(ota, line, record(top, "mqs")),
             "vcn2 source": mirrored(ota, line, record(top, "mks"))}

    # translinear loops
    loops = {}
    for side, (outer, inner, bias, output, floating) in LOOPS.items():
        for diode, device in ((outer, output), (inner, floating)):
            if named(top, diode).model != named(top, device).model:
                raise OtaSizingError(f"{ota.name}: {diode} and {device} are of other "
                                     "models, so the loop has two thresholds")
        extra[f"{side} loop bias"] = mirrored(ota, line, record(top, bias))
        loops[side] = Translinear(extra[f"{side} loop bias"], ratio(named(top, outer)),
                                  ratio(named(top, inner)), ratio(named(top, output)),
                                  ratio(named(top, floating)))

    # stage with the floating pair at rest between its two gates
    cc = sum(indirect_capacitance(top).values())
    stage = stage_estimate(ota, line, "ibn_we", -1.0, cc, corner, tables)
    ab = ClassAB(stage, loops["PMOS"], loops["NMOS"],
                 ratio(named(top, "mcp")) / ratio(named(top, "mop")),
                 ratio(named(top, "mcn")) / ratio(named(top, "mon")), extra)
    _, vref = setpoints(0.0)
    float_p, float_n = ab.split(0.0, stage.summing(vref))
    stage = split_node(stage, biased(named(top, "mfp"), float_p, corner, tables),
                       biased(named(top, "mfn"), float_n, corner, tables))
    return replace(ab, stage=stage)


# ----------------------------------------------------------------------
# Transfer error
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Transfer:
    gain_error:  float          # A, systematic, copy ratio
    eiref:       float          # A, sigma at eiref_corner
    eiref_rest:  float          # A, sigma at the run's corner
    copy:        dict[str, float]   # A, sigma of each copy at its window end
    quiescent:   float          # A, sigma at the rest point
    eiref_corner: str


def copy_sigma(output: Mosfet, copy: Mosfet, current: float, corner: Corner,
               tables: Path | None) -> float:
    return current * stand_in(output, current, corner, tables).point.gm_id \
        * sigma_between(output, copy)


def eiref_sigma(line: BiasLine, corner: Corner,
                tables: Path | None = None) -> float:
    diode = line.diode.device()
    bias = look_up(diode, line.iref, corner, tables)
    sigma = math.sqrt(A_VT[LINE_MODEL] ** 2 / line.diode.area
                      + A_VT[LINE_MODEL] ** 2 / line.output.area)
    return line.eiref * bias.point.gm_id * sigma


def transfer(ota: OtaWe, ab: ClassAB, line: BiasLine, corner: Corner,
             tables: Path | None = None,
             eiref_corner: Corner = Corner("ss", -40)) -> Transfer:
    top = ota.circuits()[-1]
    high = max(VCELL, key=cell_current)
    low = min(VCELL, key=cell_current)
    p_end, n_end = ab.point(high)[0], ab.point(low)[1]
    gain_error = worst({"PMOS": abs(ab.copy_p - 1) * p_end,
                        "NMOS": abs(ab.copy_n - 1) * n_end})[1]

    # copies at the window ends
    pmos = (named(top, "mop"), named(top, "mcp"))
    nmos = (named(top, "mon"), named(top, "mcn"))
    copy = {"PMOS": copy_sigma(*pmos, p_end, corner, tables),
            "NMOS": copy_sigma(*nmos, n_end, corner, tables)}

    # both copies at the quiescent current
    q = ab.quiescent()
    quiescent = math.hypot(copy_sigma(*pmos, q, corner, tables),
                           copy_sigma(*nmos, q, corner, tables))
    return Transfer(gain_error, eiref_sigma(line, eiref_corner, tables),
                    eiref_sigma(line, corner, tables), copy, quiescent,
                    eiref_corner.name)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def flicker_coefficient(model: str, tables: Path | None = None,
                        kit: str = DEFAULT_KIT) -> float:
    """K of S_vg = K / (W L f) in V2 um2, from the reference current noise less
    its thermal part."""
    if model not in NOISE_REFERENCE:
        raise OtaSizingError(f"{model}: no reference noise")
    corner = Corner.parse(NOISE_CORNER)
    w, l = NOISE_SIZE
    bias = look_up(Mosfet(model, w, l, kit=kit), NOISE_CURRENT, corner, tables)
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15) * 2 * bias.slope / 3 * bias.gm
    flicker = NOISE_REFERENCE[model] ** 2 - thermal
    if flicker <= 0:
        raise OtaSizingError(f"{model}: the reference noise is below its thermal part")
    return flicker / bias.gm ** 2 * w * l * NOISE_FREQUENCY


# The channel noise factor 2n/3 of strong inversion is used, which exceeds
# the n/2 of weak inversion, so the thermal part is an upper estimate.
def pair_noise(bias: Bias, corner: Corner,
               tables: Path | None = None) -> tuple[float, float]:
    """Thermal and flicker input noise of one pair over the band, V2."""
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    thermal = 2 * kt4 * (2 * bias.slope / 3) / bias.gm * (BAND[1] - BAND[0])
    flicker = 2 * flicker_coefficient(bias.device.model, tables, bias.device.kit) \
        / area(bias.device) * math.log(BAND[1] / BAND[0])
    return thermal, flicker


# ----------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------

def bbox_area(layout: object) -> float:
    x0, y0, x1, y1 = layout.bbox()
    return (x1 - x0) * (y1 - y0) * 1e-6


def ota_area(ota: OtaRe | OtaWe) -> tuple[float, float, float]:
    """Gate area, MIM area and the drawn estimate in um2."""
    circuits = ota.circuits()
    gates = sum(c.gate_area for c in circuits)
    mim = sum(c.mim_area for c in circuits)
    sides: dict[float, int] = {}
    for c in circuits:
        for m in c.mims:
            sides[m.side] = sides.get(m.side, 0) + 1
    arrays = sum(bbox_area(Capacitor(side, side, 1, count).layout())
                 for side, count in sides.items())
    return gates, mim, GATE_ALLOWANCE * gates + arrays


# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate:
    corner:    Corner
    line:      BiasLine
    re:        ClassA
    we:        ClassAB
    transfer:  Transfer
    noise:     dict[str, tuple[float, float]]   # V2, thermal and flicker of each OTA
    area:      dict[str, tuple[float, float, float]]
    bias_area: float

    def supply(self, vcell: float) -> dict[str, float]:
        return {"iref diode branch": self.line.iref,
                "E_Iref":            self.line.eiref,
                "bias distribution": sum(self.line.ibn.values()),
                "OTA1":              self.re.supply(vcell),
                "OTA2":              self.we.supply(vcell),
                "PMOS copy":         self.we.copy_supply(vcell)}

    def supply_total(self) -> tuple[float, float]:
        """The window point with the largest supply current, and that current."""
        points = {f"{v:+.2f}": v for v in VCELL}
        name, value = worst({label: sum(self.supply(v).values())
                             for label, v in points.items()})
        return points[name], value

    @property
    def noise_current(self) -> float:
        """Input-pair noise of both OTAs through the cell, A rms."""
        return math.sqrt(sum(t + f for t, f in self.noise.values())) / R_WE


def estimate(corner: Corner = Corner("tt", 27), ota_re: OtaRe | None = None,
             ota_we: OtaWe | None = None, netlist: Path = NETLIST,
             tables: Path | None = None) -> Estimate:
    ota_re = ota_re or OtaRe()
    ota_we = ota_we or OtaWe()
    line = bias_line(netlist)
    re_estimate = class_a(ota_re, line, corner, tables)
    we_estimate = class_ab(ota_we, line, corner, tables)
    noise = {ota.name: pair_noise(est.stage.rest.input, corner, tables)
             for ota, est in ((ota_re, re_estimate), (ota_we, we_estimate))}
    return Estimate(corner, line, re_estimate, we_estimate,
                    transfer(ota_we, we_estimate, line, corner, tables), noise,
                    {ota_re.name: ota_area(ota_re), ota_we.name: ota_area(ota_we)},
                    bbox_area(CELLS[BIAS_CELL]().layout()))


# ----------------------------------------------------------------------
# Budget tables
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    name:     str
    budget:   float | None
    value:    float | None
    limit:    str = "max"       # max or min
    kind:     str = ""

    @property
    def mark(self) -> str:
        if self.value is None:
            return "none"
        if self.budget is None:
            return ""
        if self.limit == "max":
            return "over" if self.value > self.budget else ""
        if self.limit == "min":
            return "below" if self.value < self.budget else ""
        raise OtaSizingError(f"{self.name}: limit '{self.limit}' is not max or min")


@dataclass(frozen=True)
class Table:
    title:  str
    unit:   str
    digits: int
    lines:  list[Line]
    notes:  list[str] = field(default_factory=list)
    kinds:  bool = False


def rss(values: list[float]) -> float:
    return math.sqrt(sum(v * v for v in values))


SUPPLY_LINES = (("iref diode branch", "iref diode branch", 0.75),
                ("E_Iref", "E_Iref", 0.75),
                ("bias distribution", "bias distribution", 0.5),
                ("OTA1", "OTA1, input, folding and class-A output, worst sourcing", 3.3),
                ("OTA2", "OTA2, input, folding, class-AB control and output", 1.5),
                ("PMOS copy", "PMOS copy at the positive window end", 0.65))
SUPPLY_TOTAL = 7.45             # uA
SUPPLY_LIMIT = 10.0             # uA

TRANSFER_SYSTEMATIC = (("E_Iref drain-voltage error after cascoding", 1.0),
                       ("Copy gain error at the window ends", 1.9),
                       ("Residual drain-voltage error of the copy", 0.5),
                       ("Leakage at 85 C, at ictrl and on the filtered line", 0.9))
TRANSFER_RANDOM = 1.2           # margin on 3 sigma
TRANSFER_TOTAL  = 11.9          # nA
TRANSFER_LIMIT  = 12.0          # nA

NOISE_LINES = (("E_Iref mirror, two cascoded PMOS devices", 30.0),
               ("OTA2 class-AB output and copy, four devices", 40.0),
               ("OTA1 and OTA2 input pairs through the 1.25 Mohm cell", 40.0),
               ("res_xhigh_po bodies", 20.0))
NOISE_TOTAL = 69.0              # pA
NOISE_LIMIT = 100.0             # pA

OFFSET_SIGMA      = 0.5         # mV
OFFSET_PAIR       = 0.4         # mV
OFFSET_LOADS      = 0.3         # mV
OFFSET_SYSTEMATIC = 0.15        # mV
OFFSET_LIMIT      = 2.0         # mV, mean and 3 sigma

GBW_MAX        = 80e3           # Hz
POLE_MIN       = 250e3          # Hz
PHASE_MARGIN   = 55.0           # deg
AREA_LIMIT     = 40000.0        # um2


def supply_table(e: Estimate) -> Table:
    worst_point, total = e.supply_total()
    lines = []
    for key, name, budget in SUPPLY_LINES:
        value = worst({f"{v:+.2f}": e.supply(v)[key] for v in VCELL})[1]
        lines.append(Line(name, budget, value * 1e6))
    lines.append(Line(f"Total at the worst point of the window (vcell {worst_point:+.2f} V)",
                      SUPPLY_TOTAL, total * 1e6))
    lines.append(Line("Limit of supply_current", SUPPLY_LIMIT, total * 1e6))
    return Table("Supply current", "uA", 2, lines, [
        "Each branch is taken at its own worst window point, the total at one point."])


def transfer_table(e: Estimate) -> Table:
    t = e.transfer
    own = {"Copy gain error at the window ends": t.gain_error * 1e9}
    lines = [Line(name, budget, own.get(name), kind="systematic")
             for name, budget in TRANSFER_SYSTEMATIC]
    copy_name, copy_value = worst(t.copy)
    random = [Line(f"E_Iref mirror mismatch, {t.eiref_corner}", 1.8, t.eiref * 1e9,
                   kind="sigma"),
              Line(f"Copy mismatch at the window ends ({copy_name})", 1.0,
                   copy_value * 1e9, kind="sigma"),
              Line("Quiescent mismatch of the class-AB copy", 0.5, t.quiescent * 1e9,
                   kind="sigma")]
    lines += random

    # lines without an estimate enter at their budget
    systematic = sum(line.value if line.value is not None else line.budget
                     for line in lines if line.kind == "systematic")
    total = systematic + TRANSFER_RANDOM * 3 * rss([line.value for line in random])
    lines.append(Line("Systematic sum plus 1.2 x 3 sigma of the random terms",
                      TRANSFER_TOTAL, total))
    lines.append(Line("Limit of transfer_error", TRANSFER_LIMIT, total))
    return Table("Transfer error", "nA", 2, lines, [
        "Lines without an estimate enter the sum at their budget.",
        "The copies are taken at the cell currents of the window ends."], kinds=True)


def noise_table(e: Estimate) -> Table:
    own = {NOISE_LINES[2][0]: e.noise_current * 1e12}
    lines = [Line(name, budget, own.get(name)) for name, budget in NOISE_LINES]
    total = rss([line.value if line.value is not None else line.budget for line in lines])
    lines.append(Line("Total, root sum of squares", NOISE_TOTAL, total))
    lines.append(Line("Limit of noise", NOISE_LIMIT, total))
    return Table("Noise, 1 Hz to 1 kHz at vcell 0", "pA rms", 1, lines, [
        "Lines without an estimate enter the total at their budget."])


def offset_table(e: Estimate) -> Table:
    lines = []
    for label, stage in (("OTA1", e.re.stage), ("OTA2", e.we.stage)):
        side = stage.worst_side
        lines += [Line(f"{label} sigma, {side.name}", OFFSET_SIGMA, side.offset * 1e3),
                  Line(f"{label} sigma of the input pair", OFFSET_PAIR, side.pair * 1e3),
                  Line(f"{label} sigma of loads and folding", OFFSET_LOADS,
                       side.loads * 1e3),
                  Line(f"{label} systematic{', bound' if stage.bound else ''}",
                       OFFSET_SYSTEMATIC, stage.systematic * 1e3),
                  Line(f"{label} systematic plus 3 sigma", OFFSET_LIMIT,
                       (stage.systematic + 3 * side.offset) * 1e3)]
    return Table("Offset", "mV", 3, lines, [
        "Each OTA is taken at the input pair with the larger sigma.",
        "OTA2's output gates have no table, so its systematic line assumes the worse rail."])


def loop_table(e: Estimate) -> Table:
    re_pole = 1 / (2 * math.pi * R_RE_PATH * C_RE_INPUT)
    lines = [Line("OTA1 GBW, larger of the two pairs, kHz", GBW_MAX / 1e3, e.re.gbw / 1e3),
             Line("OTA2 GBW, larger of the two pairs, kHz", None,
                  worst({"rest": e.we.stage.gbw(e.we.stage.rest),
                         "top": e.we.stage.gbw(e.we.stage.top)})[1] / 1e3),
             Line("OTA1 output pole at rest, kHz", None, e.re.pole_rest / 1e3),
             Line("OTA1 output pole at the window end, kHz", POLE_MIN / 1e3,
                  e.re.pole / 1e3, "min"),
             Line("OTA1 output pole over GBW", POLE_MIN / GBW_MAX, e.re.pole / e.re.gbw,
                  "min"),
             Line("RE input pole, kHz", None, re_pole / 1e3),
             Line("OTA1 phase margin of two poles, deg", PHASE_MARGIN, e.re.phase_margin,
                  "min"),
             Line("OTA2 phase margin, deg", PHASE_MARGIN, None, "min")]
    return Table("Phase margin, GBW and output pole", "as named", 1, lines, [
        "The output pole and its ratio to GBW are taken at the window end where "
        "OTA1 sinks the largest cell current."])


def area_table(e: Estimate) -> Table:
    lines = [Line(f"{BIAS_CELL} as drawn", None, e.bias_area)]
    blocks = e.bias_area
    for name, (gates, mim, drawn) in e.area.items():
        lines.append(Line(f"{name}, {gates:.0f} um2 of gates x {GATE_ALLOWANCE:g} and "
                          f"{mim:.0f} um2 of MIM drawn", None, drawn))
        blocks += drawn
    routing = ROUTING_ALLOWANCE * blocks
    lines.append(Line(f"routing, {ROUTING_ALLOWANCE:.0%} of the blocks", None, routing))
    lines.append(Line("Total", AREA_LIMIT, blocks + routing))
    return Table("Area", "um2", 0, lines)


def budget_tables(e: Estimate) -> list[Table]:
    return [supply_table(e), transfer_table(e), noise_table(e), offset_table(e),
            loop_table(e), area_table(e)]


# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

def figure_rows(e: Estimate) -> list[list[str]]:
    rows = []
    for label, stage in (("OTA1", e.re.stage), ("OTA2", e.we.stage)):
        for side in (stage.rest, stage.top):
            b = side.input
            rows.append([label, side.name, b.device.model,
                         f"W{b.device.w:g} L{b.device.l * b.device.ns:g}",
                         f"{b.current * 1e9:.1f}", f"{b.point.gm_id:.1f}",
                         f"{b.gm * 1e6:.3f}", f"{stage.gbw(side) / 1e3:.1f}",
                         f"{side.offset * 1e3:.3f}"])
    for label, b in (("rest", e.re.rest), ("window end", e.re.end)):
        rows.append(["OTA1", f"output, {label}", b.device.model,
                     f"W{b.device.w:g} L{b.device.l:g}", f"{b.current * 1e9:.1f}",
                     f"{b.point.gm_id:.1f}", f"{b.gm * 1e6:.3f}", "", ""])
    return rows


def figure_table(e: Estimate) -> str:
    header = ["OTA", "device", "model", "size um", "id nA", "gm/id", "gm uS",
              "GBW kHz", "sigma mV"]
    return grid(header, figure_rows(e))


def branch_table(e: Estimate) -> str:
    header = ["branch"] + [f"vcell {v:+.2f} V" for v in VCELL]
    rows = []
    for key in e.supply(0.0):
        rows.append([key] + [f"{e.supply(v)[key] * 1e6:.3f}" for v in VCELL])
    for label, stage in (("OTA1", e.re.stage), ("OTA2", e.we.stage)):
        cells = []
        for v in VCELL:
            vin, vref = setpoints(v)
            cells.append(f"{stage.supply(vin if label == 'OTA1' else vref) * 1e6:.3f}")
        rows.append([f"{label} stage and bias"] + cells)
    rows.append(["OTA1 output device"] + [f"{e.re.output(v) * 1e6:.3f}" for v in VCELL])
    rows.append(["OTA2 PMOS output"] + [f"{e.we.point(v)[0] * 1e6:.3f}" for v in VCELL])
    rows.append(["OTA2 NMOS output"] + [f"{e.we.point(v)[1] * 1e6:.3f}" for v in VCELL])
    rows.append(["total"] + [f"{sum(e.supply(v).values()) * 1e6:.3f}" for v in VCELL])
    return grid(header, rows)


def class_ab_table(e: Estimate) -> str:
    ab = e.we
    _, vref = setpoints(0.0)
    summing = ab.stage.summing(vref)
    float_p, float_n = ab.split(0.0, summing)
    floor_p, floor_n = ab.floors(summing)
    rows = [["PMOS loop bias, nA", f"{ab.loop_p.bias * 1e9:.2f}"],
            ["NMOS loop bias, nA", f"{ab.loop_n.bias * 1e9:.2f}"],
            ["PMOS loop product, nA2", f"{ab.loop_p.product * 1e18:.1f}"],
            ["NMOS loop product, nA2", f"{ab.loop_n.product * 1e18:.1f}"],
            ["summing current at rest, nA", f"{summing * 1e9:.2f}"],
            ["floating PMOS at rest, nA", f"{float_p * 1e9:.2f}"],
            ["floating NMOS at rest, nA", f"{float_n * 1e9:.2f}"],
            ["quiescent current, nA", f"{ab.quiescent() * 1e9:.2f}"],
            ["PMOS floor, nA", f"{floor_p * 1e9:.2f}"],
            ["NMOS floor, nA", f"{floor_n * 1e9:.2f}"],
            ["OTA1 class-A current, nA", f"{e.re.current * 1e9:.1f}"],
            ["OTA1 Cc, pF", f"{e.re.stage.cc * 1e12:.3f}"],
            ["OTA2 Cc, indirect and gate units, pF", f"{ab.stage.cc * 1e12:.3f}"],
            ["PMOS copy sigma at the positive window end, nA",
             f"{e.transfer.copy['PMOS'] * 1e9:.2f}"],
            ["NMOS copy sigma at the negative window end, nA",
             f"{e.transfer.copy['NMOS'] * 1e9:.2f}"],
            ["E_Iref sigma at this corner, nA", f"{e.transfer.eiref_rest * 1e9:.2f}"],
            ["OTA1 first-stage gain", f"{e.re.stage.gain:.3g}"],
            ["OTA2 first-stage gain at gn", f"{ab.stage.gain:.3g}"],
            ["bias line, nA per W/L", f"{e.line.unit * 1e9:.1f}"]]
    return grid(["figure", "value"], rows)


def grid(header: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    lines = ["  ".join(c.ljust(w) if i == 0 else c.rjust(w)
                       for i, (c, w) in enumerate(zip(r, widths)))
             for r in [header, ["-" * w for w in widths]] + rows]
    return "\n".join(line.rstrip() for line in lines)


def render(table: Table) -> str:
    header = ["line"] + (["kind"] if table.kinds else []) + ["budget", "estimate", "mark"]
    rows = []
    for line in table.lines:
        cells = [line.name] + ([line.kind] if table.kinds else [])
        cells.append("" if line.budget is None else
                     f"{'>= ' if line.limit == 'min' else ''}{line.budget:.{table.digits}f}")
        cells.append("" if line.value is None else f"{line.value:.{table.digits}f}")
        cells.append(line.mark)
        rows.append(cells)
    text = [f"{table.title} ({table.unit})", grid(header, rows)]
    return "\n".join(text + table.notes)


def report(e: Estimate) -> str:
    parts = [f"Hand sizing of OTA1 and OTA2 at {e.corner.name}",
             "", "Input pairs and output device", figure_table(e),
             "", "Output stages and bias", class_ab_table(e),
             "", "Supply current by branch (uA)", branch_table(e)]
    for table in budget_tables(e):
        parts += ["", render(table)]
    return "\n".join(parts)


# ----------------------------------------------------------------------
# Simulation decks
# ----------------------------------------------------------------------

def mismatch_lines(process: str, kit: str = DEFAULT_KIT) -> list[str]:
    lines = section_lines(process, kit)
    switch = [i for i, text in enumerate(lines) if text == ".param mc_mm_switch=0"]
    if len(switch) != 1:
        raise OtaSizingError(f"section '{process}' sets mc_mm_switch other than once to 0")
    lines[switch[0]] = ".param mc_mm_switch=1"
    return lines


def bench_lines(corner: Corner, ota_re: OtaRe, ota_we: OtaWe, netlist: Path,
                seed: int | None = None, loop: str | None = None,
                kit: str = DEFAULT_KIT) -> list[str]:
    """The potentiostat with the lumped cell at vcell 0, its models and sources;
    loop names the OTA whose input is fed through a break."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist}: no netlist of {BIAS_CELL}")
    vin, vref = setpoints(0.0)
    models = section_lines(corner.process, kit) if seed is None \
        else mismatch_lines(corner.process, kit)
    lines = [f"potentiostat bench for the OTA hand sizing at {corner.name}", *models,
             f".temp {corner.temp:g}", ".option rshunt=1e15"]

    # The loop sweep is solved with KLU. With Sparse 1.3 the sweep of OTA2 at
    # ss_m40 gave |T| up to 1e8 above 1 kHz, where KLU and runs at a single
    # frequency give |T| below 1.
    if loop is not None:
        lines.append(".option klu")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {netlist.resolve()}")
    lines += ota_re.netlist().splitlines() + ota_we.netlist().splitlines()

    # sources and the lumped cell
    lines += [f"vdd vdd 0 {VDD}", "vss vss 0 0", "vpd pd 0 0", "vfast fast 0 0",
              f"iref iref vss {IREF:.6g}", f"vctrl ictrl 0 {VICTRL}",
              f"vvin vin 0 {vin:.6g}", f"vvref vref 0 {vref:.6g}",
              f"rwe we sol {R_WE:.6g}", f"rce ce sol {R_ELECTRODE:.6g}",
              f"rre re sol {R_ELECTRODE:.6g}", f"cce ce 0 {C_CE:.6g}"]

    # the cell's instances, one OTA input through the break
    objects = {ota_re.name: ota_re, ota_we.name: ota_we}
    broken = False
    for call in Potentiostat(ota_re, ota_we).circuits()[0].calls:
        nodes = list(call.nodes)
        if loop is not None and call.cell == loop:
            index = objects[loop].PORTS.index("vn")
            node = nodes[index]
            nodes[index] = f"{node}_in"
            lines += [f"lbreak {node} {node}_in {L_BREAK:g}",
                      f"cbreak {node}_in drive {C_BREAK:g}",
                      "vdrive drive 0 dc 0 ac 1"]
            broken = True
        lines.append(f"X{call.name} {' '.join(nodes)} {call.cell}")
    if loop is not None and not broken:
        raise OtaSizingError(f"no OTA '{loop}' in the potentiostat")
    return lines


def vector(path: tuple[str, ...], model: str, quantity: str) -> str:
    return f"@m.{'.'.join('x' + p for p in path)}.m{PREFIX}{model}[{quantity}]"


def op_vectors(ota_re: OtaRe, ota_we: OtaWe) -> dict[str, str]:
    """Figures of the .op check and their ngspice vectors."""
    found = {}
    for key, path, device, more in (
            ("re_pair",      ("re", "s", "mp1"),  ota_re.stage.pair_p,    ()),
            ("re_output",    ("re", "mo"),        ota_re.output,          ()),
            ("we_pair",      ("we", "s", "mp1"),  ota_we.stage.pair_p,    ()),
            ("we_cascode_n", ("we", "s", "mnc2"), ota_we.stage.cascode_n, ("vds",)),
            ("we_out_p",     ("we", "mop"),       ota_we.out_p,           ()),
            ("we_out_n",     ("we", "mon"),       ota_we.out_n,           ()),
            ("we_float_p",   ("we", "mfp"),       ota_we.float_p,         ()),
            ("we_float_n",   ("we", "mfn"),       ota_we.float_n,         ("vbs",)),
            ("we_loop_p",    ("we", "mbp1"),      ota_we.loop_p_outer,    ()),
            ("we_loop_n",    ("we", "mbn1"),      ota_we.loop_n_outer,    ()),
            ("we_inner_n",   ("we", "mbn2"),      ota_we.loop_n_inner,    ("vbs",))):
        for quantity in ("gm", "id") + more:
            found[f"{key}_{quantity}"] = vector(path, device.model, quantity)
    return found


WINDOW_FIGURES = ("vos_re", "vos_we", "err", "idd", "ip_we", "in_we")


def window_control(sections: list[str], ota_we: OtaWe) -> list[str]:
    """An op at each window point with the window figures."""
    p = vector(("we", "mop"), ota_we.out_p.model, "id")
    n = vector(("we", "mon"), ota_we.out_n.model, "id")
    lines = []
    for k, vcell in enumerate(VCELL):
        vin, vref = setpoints(vcell)
        lines += [f"alter vvin dc = {vin:.6g}", f"alter vvref dc = {vref:.6g}", "op",
                  "let vos_re = v(re) - v(vin)", "let vos_we = v(we) - v(vref)",
                  f"let err = i(vctrl) - {IREF:.6g} - (v(we) - v(sol)) / {R_WE:.6g}",
                  "let idd = -i(vdd)", f"let ip_we = abs({p})", f"let in_we = abs({n})",
                  f"echo section {sections[k]}", "print " + " ".join(WINDOW_FIGURES)]
    return lines


def point_names() -> list[str]:
    return [f"p{k}" for k in range(len(VCELL))]


# ----------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingPoint:
    devices: dict[str, float]               # figure of op_vectors
    window:  dict[float, dict[str, float]]  # vcell, WINDOW_FIGURES


def operating_point(corner: Corner, ota_re: OtaRe, ota_we: OtaWe,
                    netlist: Path = NETLIST, folder: Path | None = None,
                    kit: str = DEFAULT_KIT) -> OperatingPoint:
    vectors = op_vectors(ota_re, ota_we)
    lines = bench_lines(corner, ota_re, ota_we, netlist, kit=kit)
    control = [".control", "set num_threads=1", "op", "echo section devices"]
    names = list(vectors.values())
    control += ["print " + " ".join(names[k:k + 4]) for k in range(0, len(names), 4)]
    control += window_control(point_names(), ota_we) + ["quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="ota_sizing_") as scratch:
        output = run_ngspice("\n".join(lines + control) + "\n",
                             Path(folder or scratch) / f"op_{corner.name}")
    wanted = {"devices": names} | {name: list(WINDOW_FIGURES) for name in point_names()}
    sections = read_sections(output, wanted)
    devices = {key: sections["devices"][name.lower()] for key, name in vectors.items()}
    window = {v: {f: sections[name][f] for f in WINDOW_FIGURES}
              for v, name in zip(VCELL, point_names())}
    return OperatingPoint(devices, window)


@dataclass(frozen=True)
class Loop:
    ugf:          float         # Hz
    phase_margin: float         # deg
    dc_gain:      float         # |T| at the first frequency
    peak:         float         # largest |T| above the UGF
    peak_at:      float = 0.0   # Hz
    stage_gain:   float = 0.0   # first-stage gain at the first frequency


def read_loop(text: str, source: str = "loop", columns: int = 3) -> Loop:
    """First fall of |T| through 1, from frequency and the real and imaginary
    parts of T, then of the first-stage gain when columns is 6."""
    rows, stage = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(cell) for cell in line.split()]
        except ValueError:
            raise OtaSizingError(f"{source}:{number}: a cell that is not a number") \
                from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise OtaSizingError(f"{source}:{number}: not {columns} finite numbers")
        if columns == 6:
            if values[3] != values[0]:
                raise OtaSizingError(f"{source}:{number}: two frequencies differ")
            stage.append(math.hypot(values[4], values[5]))
        elif columns != 3:
            raise OtaSizingError(f"{source}: {columns} columns, 3 or 6 expected")
        rows.append(values[:3])
    if len(rows) < 2:
        raise OtaSizingError(f"{source}: fewer than two frequencies")
    for first, second in zip(rows, rows[1:]):
        if not second[0] > first[0] > 0:
            raise OtaSizingError(f"{source}: frequency does not rise at {second[0]:g} Hz")

    # Magnitude and unwrapped phase. The phase at the first frequency is put
    # in 0 to 360 degrees, because the loop break leads T a little past
    # 180 degrees there, which atan2 reports near -180 degrees.
    points, last = [], None
    for f, real, imag in rows:
        magnitude = math.hypot(real, imag)
        phase = math.degrees(math.atan2(imag, real))
        if last is None:
            phase %= 360
        else:
            phase += 360 * round((last - phase) / 360)
        last = phase
        points.append((f, magnitude, phase))
    if points[0][1] < 1:
        raise OtaSizingError(f"{source}: |T| is below 1 at the first frequency")
    for k, ((f0, m0, p0), (f1, m1, p1)) in enumerate(zip(points, points[1:])):
        if m0 >= 1 > m1:
            t = math.log(m0) / math.log(m0 / m1)
            ugf = math.exp(math.log(f0) + t * math.log(f1 / f0))
            peak_at, peak, _ = max(points[k + 1:], key=lambda point: point[1])
            return Loop(ugf, p0 + t * (p1 - p0), points[0][1], peak, peak_at,
                        stage[0] if stage else 0.0)
    raise OtaSizingError(f"{source}: |T| does not fall through 1")


SUMMING_PORTS = ("o2", "gn")   # one summing node, or the NMOS gate of a split one


def stage_output(ota: OtaRe | OtaWe) -> str:
    """The net of the OTA at which the first-stage gain is taken."""
    circuits = ota.circuits()
    stage = next((c for c in circuits if c.name == f"{ota.name}_stage"), None)
    calls = [c for c in circuits[-1].calls if stage is not None and c.cell == stage.name]
    if stage is None or len(calls) != 1:
        raise OtaSizingError(f"{ota.name}: no single input stage")
    ports = [port for port in SUMMING_PORTS if port in stage.ports]
    if len(ports) != 1:
        raise OtaSizingError(f"{ota.name}: the input stage has not one of the ports "
                             f"{', '.join(SUMMING_PORTS)}")
    return calls[0].nodes[stage.ports.index(ports[0])]


def loop_gain(corner: Corner, ota_re: OtaRe, ota_we: OtaWe, loop: str,
              netlist: Path = NETLIST, folder: Path | None = None,
              kit: str = DEFAULT_KIT) -> Loop:
    objects = {ota_re.name: ota_re, ota_we.name: ota_we}
    if loop not in objects:
        raise OtaSizingError(f"no OTA '{loop}'")
    lines = bench_lines(corner, ota_re, ota_we, netlist, loop=loop, kit=kit)
    call = next(c for c in Potentiostat(ota_re, ota_we).circuits()[0].calls
                if c.cell == loop)
    node = call.nodes[objects[loop].PORTS.index("vn")]
    control = [".control", "set num_threads=1", "op",
               f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
               f"let loop = v({node}) / v({node}_in)",
               f"let stage = v(x{call.name}.{stage_output(objects[loop])}) / v({node}_in)",
               "wrdata loop.txt loop stage", "quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="ota_sizing_") as scratch:
        where = Path(folder or scratch) / f"loop_{loop}_{corner.name}"
        run_ngspice("\n".join(lines + control) + "\n", where)
        data = where / "loop.txt"
        if not data.is_file():
            raise OtaSizingError(f"{where}: ngspice wrote no loop.txt")
        return read_loop(data.read_text(), str(data), columns=6)


def mismatch_sample(corner: Corner, ota_re: OtaRe, ota_we: OtaWe, seed: int,
                    netlist: Path = NETLIST, folder: Path | None = None,
                    kit: str = DEFAULT_KIT) -> dict[float, dict[str, float]]:
    """Window figures of one mismatch draw, seeded by .option seed."""
    lines = bench_lines(corner, ota_re, ota_we, netlist, seed=seed, kit=kit)
    control = [".control", "set num_threads=1"] + window_control(point_names(), ota_we) \
        + ["quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="ota_sizing_") as scratch:
        output = run_ngspice("\n".join(lines + control) + "\n",
                             Path(folder or scratch) / f"mc_{corner.name}_{seed}")
    sections = read_sections(output, {name: list(WINDOW_FIGURES) for name in point_names()})
    return {v: sections[name] for v, name in zip(VCELL, point_names())}


def sample_sigma(values: list[float]) -> float:
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise OtaSizingError(f"{len(values)} samples, at least two finite ones needed")
    return statistics.stdev(values)


def measure_avt(device: Mosfet, corner: Corner = Corner("tt", 27),
                instances: int = AVT_INSTANCES, seed: int = AVT_SEED,
                folder: Path | None = None) -> float:
    """A_VT in V um from the spread of vth over instances in parallel, one
    mismatch draw each."""
    if not isinstance(instances, int) or instances < 2:
        raise OtaSizingError(f"{instances!r} instances, at least two needed")
    polarity = device.flavour.polarity
    source = "vdd" if polarity == "p" else "0"
    lines = [f"A_VT of {device.model} W{device.w:g} L{device.l:g}",
             *mismatch_lines(corner.process, device.kit), f".temp {corner.temp:g}",
             f".option seed={seed}", f"vdd vdd 0 {VDD}", f"vd d 0 {VDD / 2}",
             f"vg g 0 {VDD / 2}"]
    lines += [f"Xu{k} d g {source} {source} {device.spice_model} w={device.w:g} "
              f"l={device.l:g} nf={device.nf}" for k in range(instances)]
    names = [vector((f"u{k}",), device.model, "vth") for k in range(instances)]
    control = [".control", "set num_threads=1", "op", "echo section vth"]
    control += ["print " + " ".join(names[k:k + 8]) for k in range(0, instances, 8)]
    control += ["quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="ota_sizing_") as scratch:
        output = run_ngspice("\n".join(lines + control) + "\n",
                             Path(folder or scratch) / f"avt_{device.model}")
    values = read_sections(output, {"vth": names})["vth"]
    return sample_sigma([values[name.lower()] for name in names]) \
        * math.sqrt(device.w * device.l)


# ----------------------------------------------------------------------
# Checks against simulation
# ----------------------------------------------------------------------

def agrees(hand: float, simulated: float, factor: float = FACTOR) -> bool:
    """hand within factor of simulated, either way."""
    for value in (hand, simulated, factor):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise OtaSizingError(f"cannot compare {hand!r} with {simulated!r} "
                                 f"within {factor!r}")
    if factor < 1:
        raise OtaSizingError(f"factor {factor} is below 1")
    return max(hand / simulated, simulated / hand) <= factor


@dataclass(frozen=True)
class Comparison:
    name:      str
    hand:      float
    simulated: float
    unit:      str
    factor:    float = FACTOR

    @property
    def ratio(self) -> float:
        return self.hand / self.simulated

    @property
    def passes(self) -> bool:
        return agrees(self.hand, self.simulated, self.factor)


@dataclass(frozen=True)
class Simulation:
    corner:  Corner
    op:      OperatingPoint
    loops:   tuple[Loop, Loop]   # OTA1, OTA2
    samples: list[dict[float, dict[str, float]]]
    seeds:   tuple[int, ...]

    def sigma(self, vcell: float, figure: str) -> float:
        return sample_sigma([s[vcell][figure] for s in self.samples])


def simulate(corner: Corner = Corner("tt", 27), ota_re: OtaRe | None = None,
             ota_we: OtaWe | None = None, netlist: Path = NETLIST,
             samples: int = SAMPLES, seed: int = SEED, jobs: int = JOBS,
             folder: Path | None = None) -> Simulation:
    ota_re = ota_re or OtaRe()
    ota_we = ota_we or OtaWe()
    if not isinstance(samples, int) or samples < 2:
        raise OtaSizingError(f"{samples!r} mismatch samples, at least two needed")
    seeds = tuple(range(seed, seed + samples))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        op = pool.submit(operating_point, corner, ota_re, ota_we, netlist, folder)
        loops = [pool.submit(loop_gain, corner, ota_re, ota_we, name, netlist, folder)
                 for name in (ota_re.name, ota_we.name)]
        draws = [pool.submit(mismatch_sample, corner, ota_re, ota_we, s, netlist, folder)
                 for s in seeds]
        return Simulation(corner, op.result(),
                          (loops[0].result(), loops[1].result()),
                          [job.result() for job in draws], seeds)


def comparisons(e: Estimate, s: Simulation) -> list[Comparison]:
    d = s.op.devices
    re_stage, we_stage = e.re.stage, e.we.stage
    low, rest, high = min(VCELL), 0.0, max(VCELL)
    top = e.transfer
    floating = e.we.split(0.0, we_stage.summing(setpoints(rest)[1]))
    return [
        Comparison("OTA1 PMOS pair gm", re_stage.rest.input.gm * 1e6, d["re_pair_gm"] * 1e6,
                   "uS"),
        Comparison("OTA2 PMOS pair gm", we_stage.rest.input.gm * 1e6, d["we_pair_gm"] * 1e6,
                   "uS"),
        Comparison("OTA1 output gm at rest", e.re.rest.gm * 1e6, d["re_output_gm"] * 1e6,
                   "uS"),
        Comparison("OTA1 GBW against loop UGF", re_stage.gbw(re_stage.rest) / 1e3,
                   s.loops[0].ugf / 1e3, "kHz"),
        Comparison("OTA2 GBW against loop UGF", we_stage.gbw(we_stage.rest) / 1e3,
                   s.loops[1].ugf / 1e3, "kHz"),
        Comparison("OTA2 quiescent current, NMOS output", e.we.quiescent() * 1e9,
                   abs(d["we_out_n_id"]) * 1e9, "nA"),
        Comparison("OTA2 quiescent current, PMOS output", e.we.quiescent() * 1e9,
                   abs(d["we_out_p_id"]) * 1e9, "nA"),
        Comparison("OTA2 PMOS loop bias", e.we.loop_p.bias * 1e9,
                   abs(d["we_loop_p_id"]) * 1e9, "nA"),
        Comparison("OTA2 NMOS loop bias", e.we.loop_n.bias * 1e9,
                   abs(d["we_loop_n_id"]) * 1e9, "nA"),
        Comparison("OTA2 floating PMOS current at rest", floating[0] * 1e9,
                   abs(d["we_float_p_id"]) * 1e9, "nA"),
        Comparison("OTA2 floating NMOS current at rest", floating[1] * 1e9,
                   abs(d["we_float_n_id"]) * 1e9, "nA"),
        Comparison(f"OTA2 NMOS output at vcell {high:+g}, off side",
                   e.we.point(high)[1] * 1e9, s.op.window[high]["in_we"] * 1e9, "nA"),
        Comparison(f"OTA2 PMOS output at vcell {low:+g}, off side",
                   e.we.point(low)[0] * 1e9, s.op.window[low]["ip_we"] * 1e9, "nA"),
        Comparison("supply current at the worst window point",
                   e.supply_total()[1] * 1e6,
                   max(s.op.window[v]["idd"] for v in VCELL) * 1e6, "uA"),
        Comparison("OTA1 offset sigma, PMOS pair (vcell 0)", re_stage.rest.offset * 1e3,
                   s.sigma(rest, "vos_re") * 1e3, "mV"),
        Comparison("OTA2 offset sigma, PMOS pair (vcell 0)", we_stage.rest.offset * 1e3,
                   s.sigma(rest, "vos_we") * 1e3, "mV"),
        Comparison(f"OTA1 offset sigma, NMOS pair (vcell {low:+g})",
                   re_stage.top.offset * 1e3, s.sigma(low, "vos_re") * 1e3, "mV"),
        Comparison(f"OTA2 offset sigma, NMOS pair (vcell {high:+g})",
                   we_stage.top.offset * 1e3, s.sigma(high, "vos_we") * 1e3, "mV"),
        Comparison("transfer sigma at vcell 0, E_Iref and quiescent copy",
                   math.hypot(top.eiref_rest, top.quiescent) * 1e9,
                   s.sigma(rest, "err") * 1e9, "nA"),
        Comparison(f"transfer sigma at vcell {high:+g}, E_Iref and PMOS copy",
                   math.hypot(top.eiref_rest, top.copy["PMOS"]) * 1e9,
                   s.sigma(high, "err") * 1e9, "nA"),
        Comparison(f"transfer sigma at vcell {low:+g}, E_Iref and NMOS copy",
                   math.hypot(top.eiref_rest, top.copy["NMOS"]) * 1e9,
                   s.sigma(low, "err") * 1e9, "nA"),
    ]


def settled(loop: Loop) -> bool:
    """|T| stays below 1 from the UGF to the top of the sweep."""
    return loop.peak < 1


def comparison_table(items: list[Comparison]) -> str:
    rows = [[c.name, f"{c.hand:.4g}", f"{c.simulated:.4g}", c.unit, f"{c.ratio:.3f}",
             "agrees" if c.passes else "differs"] for c in items]
    return grid(["figure", "hand", "simulated", "unit", "ratio", f"within {FACTOR:g}x"],
                rows)


def loop_rows(s: Simulation) -> str:
    rows = [[name, f"{loop.ugf / 1e3:.2f}", f"{loop.phase_margin:.1f}",
             f"{loop.peak:.3f}", f"{loop.peak_at / 1e3:.1f}",
             "yes" if settled(loop) else "no", f"{loop.dc_gain:.4g}",
             f"{loop.stage_gain:.4g}"]
            for name, loop in zip(("OTA1", "OTA2"), s.loops)]
    return grid(["loop", "UGF kHz", "phase margin deg", "|T| peak above UGF",
                 "at kHz", "below 1", f"|T| at {AC_START:g} Hz", "first-stage gain"],
                rows)


def device_rows(s: Simulation) -> str:
    d = s.op.devices
    keys = sorted({key.rsplit("_", 1)[0] for key in d})
    rows = [[key, f"{abs(d[key + '_id']) * 1e9:.2f}", f"{d[key + '_gm'] * 1e6:.4g}"]
            + [f"{d[f'{key}_{v}']:.3f}" if f"{key}_{v}" in d else "" for v in ("vds", "vbs")]
            for key in keys]
    return grid(["device at vcell 0", "id nA", "gm uS", "vds V", "vbs V"], rows)


def window_rows(s: Simulation) -> str:
    rows = []
    for v in VCELL:
        w = s.op.window[v]
        rows.append([f"{v:+.2f}", f"{w['vos_re'] * 1e6:.1f}", f"{w['vos_we'] * 1e6:.1f}",
                     f"{w['err'] * 1e9:.3f}", f"{w['idd'] * 1e6:.3f}",
                     f"{w['ip_we'] * 1e9:.2f}", f"{w['in_we'] * 1e9:.2f}",
                     f"{s.sigma(v, 'vos_re') * 1e3:.3f}", f"{s.sigma(v, 'vos_we') * 1e3:.3f}",
                     f"{s.sigma(v, 'err') * 1e9:.2f}"])
    return grid(["vcell V", "vos_re uV", "vos_we uV", "err nA", "idd uA", "mop nA",
                 "mon nA",
                 "s(vos_re) mV", "s(vos_we) mV", "s(err) nA"], rows)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m assayfront.ota_sizing",
                                     description="Hand sizing of OTA1 and OTA2.")
    parser.add_argument("--corner", default="tt_27", help="such as tt_27 or ss_m40")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist holding bias_rc")
    parser.add_argument("--check", action="store_true",
                        help="also simulate the schematic and compare")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--measure-avt", action="store_true",
                        help="measure A_VT of the copy devices and stop")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    try:
        corner = Corner.parse(args.corner)
        if args.measure_avt:
            top = OtaWe().circuits()[-1]
            for name in ("mop", "mon"):
                device = named(top, name)
                value = measure_avt(device, corner)
                print(f"{device.model} W{device.w:g} L{device.l:g}: A_VT "
                      f"{value * 1e3:.3f} mV um ({AVT_INSTANCES} instances, seed "
                      f"{AVT_SEED}, {corner.name})")
            return 0
        e = estimate(corner, netlist=Path(args.netlist))
        print(report(e))
        if args.check:
            s = simulate(corner, netlist=Path(args.netlist), samples=args.samples,
                         seed=args.seed, jobs=args.jobs)
            items = comparisons(e, s)
            print()
            print(f"Schematic at {corner.name}, {args.samples} mismatch samples from "
                  f"seed {args.seed}")
            print(device_rows(s))
            print()
            print(window_rows(s))
            print()
            print(loop_rows(s))
            print()
            print(comparison_table(items))
            failed = [c.name for c in items if not c.passes]
            failed += [f"{name} loop gain above 1 beyond the UGF"
                       for name, loop in zip(("OTA1", "OTA2"), s.loops) if not settled(loop)]
            if failed:
                print(f"ota_sizing: check failed: {'; '.join(failed)}", file=sys.stderr)
                return 1
    except (OtaSizingError, SizingError, GmidError, ValueError) as err:
        print(f"ota_sizing: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
