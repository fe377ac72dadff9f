# ----------------------------------------------------------------------
# sizing.py  Hand sizing of the filtered bias line of bias_rc
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .tech import DEFAULT_KIT, KitError, kit_path


class SizingError(RuntimeError):
    """A netlist, kit file or simulator output that the sizing cannot use."""


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

CELL     = "bias_rc"
NETLIST  = Path("schematics/bias_rc.spice")
BENCH    = Path("benches/bias_ac.sp")
LINE     = "pbias"          # filtered bias line
DIODE    = "g"              # diode gate line ahead of R0

VDD      = 1.2              # V
IREF     = 750e-9           # A
VICTRL   = 0.5              # V
VOUT     = 0.5              # V, bias outputs ibn_re and ibn_we
GM_STEP  = 0.02             # relative step of iref for the diode gm
TOLERANCE = 0.25            # hand value against .ac, relative
TIMEOUT  = 600              # s, one ngspice run

PINS = ("vdd", "vss", "iref", "ictrl", "pd", "fast", "pbias", "ibn_re", "ibn_we")

# the run settings of signoff's own ngspice runs
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             "set numdgt=10", "set ngbehavior=hsa")

# BSIM4 capacitances, C[x][y] = dQx/dVy, rows and columns g d s b
TERMINALS  = ("g", "d", "s", "b")
NODE_ORDER = ("d", "g", "s", "b")     # of a MOS instance line
MATRIX    = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
             "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb")
BRANCHES  = {"cgso": ("g", "s"), "cgdo": ("g", "d"), "cgbo": ("g", "b"),
             "capbs": ("b", "s"), "capbd": ("b", "d")}
MOS_VECTORS = MATRIX + tuple(BRANCHES) + ("gds",)


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    process: str
    temp:    float

    @property
    def name(self) -> str:
        temp = int(self.temp) if float(self.temp).is_integer() else self.temp
        return f"{self.process}_{'m' if temp < 0 else ''}{abs(temp)}"

    @classmethod
    def parse(cls, text: str) -> "Corner":
        match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(m?)(\d+(?:\.\d+)?)", text.strip())
        if not match:
            raise SizingError(f"corner '{text}' is not PROCESS_TEMP such as tt_27 or ss_m40")
        temp = float(match.group(3)) * (-1 if match.group(2) else 1)
        return cls(match.group(1), temp)


TABLE_CORNERS = tuple(Corner(process, temp) for temp in (27, -40, 85)
                      for process in ("tt", "ss", "ff"))


# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

# statistical parameters of the kit that the hand formulas read
KIT_PARAMETERS = ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res",
                  "sw_polycd", "sw_fox_poly_cap", "sw_cap_mim_ca", "sw_cap_mim_dw")


def library(kit: str = DEFAULT_KIT) -> Path:
    try:
        path = kit_path(kit) / "libs.tech/combined/sky130.lib.spice"
    except KitError as err:
        raise SizingError(str(err)) from None
    if not path.is_file():
        raise SizingError(f"{path}: the kit's combined library is missing")
    return path


def section(process: str, kit: str = DEFAULT_KIT,
            path: Path | None = None) -> tuple[dict[str, float], list[Path]]:
    """Switches and included files of a section of the combined library."""
    path = path or library(kit)
    if not path.is_file():
        raise SizingError(f"{path}: no library")
    lines = path.read_text(errors="replace").splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".lib", process]), None)
    if start is None:
        raise SizingError(f"{path}: no section '{process}'")
    switches: dict[str, float] = {}
    includes: list[Path] = []
    for line in lines[start + 1:]:
        words = line.split()
        if words[:1] == [".endl"]:
            break
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            switches[match.group(1).lower()] = float(match.group(2))
        elif words[:1] == [".include"] and len(words) == 2:
            includes.append(path.parent / words[1])
        elif words and not line.startswith("*"):
            raise SizingError(f"{path}: cannot read '{line.strip()}' in section '{process}'")
    else:
        raise SizingError(f"{path}: section '{process}' has no .endl")
    return switches, includes


def section_lines(process: str, kit: str = DEFAULT_KIT) -> list[str]:
    """The section spelt out, as signoff writes it, which ngspice reads far faster
    than .lib of the whole library."""
    switches, includes = section(process, kit)
    return ([f".param {name}={value:g}" for name, value in switches.items()]
            + [f".include {include}" for include in includes])


def section_parameters(process: str, kit: str = DEFAULT_KIT,
                       path: Path | None = None) -> dict[str, float]:
    """The values of KIT_PARAMETERS in a section of the combined library."""
    path = path or library(kit)
    switches, includes = section(process, kit, path)
    factor = switches.get("corner_factor")
    if factor is None or switches.get("mc_pr_switch") != 0 \
            or switches.get("mc_mm_switch") != 0:
        raise SizingError(f"{path}: section '{process}' sets no corner_factor or "
                          "switches on Monte Carlo, which the hand sizing does not follow")

    values: dict[str, float] = {}
    pattern = re.compile(r"\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*"
                         r"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.IGNORECASE)
    for include in includes:
        if not include.name.startswith("parameters_"):
            continue
        if not include.is_file():
            raise SizingError(f"{include}: included by section '{process}' but missing")
        for line in include.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) < 2 or words[0] != ".param" or words[1] not in KIT_PARAMETERS:
                continue
            match = pattern.match(line.strip())
            try:
                values[words[1]] = float(match.group(2)) + factor * float(match.group(3))
            except (AttributeError, ValueError):
                raise SizingError(f"{include}: cannot read '{line.strip()}'") from None
    missing = [name for name in KIT_PARAMETERS if name not in values]
    if missing:
        raise SizingError(f"{path}: section '{process}' gives no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------
# res_xhigh_po and cap_mim_m3_1, as written in the kit's models
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class XhighPo:
    """Constants of sky130_fd_pr__res_xhigh_po in continuous/models_resistors.spice."""
    dl:         float = 0.0592      # um, leff = l - dl
    dw:         float = 0.056       # um, weff = w - dw + 2 sw_polycd
    crowding:   float = 0.0672      # um per um of w below 0.69 um
    crowd_w:    float = 0.69        # um
    head:       float = 188.2       # ohm um, rhead0 = head / (weff' + head_w)
    head_w:     float = 1.41        # um
    tc1:        float = -1.47e-3    # 1/K, plus tc1_rs times the sheet resistance
    tc1_rs:     float = -5e-7       # 1/K per ohm
    tc2:        float = 2.7e-6      # 1/K2
    head_tc1:   float = -4.3e-4     # 1/K
    head_tc2:   float = -1.3e-5     # 1/K2
    tnom:       float = 25.0        # C
    sub1:       float = 1.2
    sub2:       float = 41.26e-3
    sub3:       float = 8.697e-3    # 1/V
    sub4:       float = 24.0        # V
    sub5:       float = 39.86       # V
    cap_area:   float = 1.06e-4     # F/m2, cap_p2ps to the substrate
    cap_l:      float = 2.08        # um added to l for the capacitance


XHIGH_PO = XhighPo()


@dataclass(frozen=True)
class Resistor:
    """One res_xhigh_po from its squares, with the end capacitances of the kit's model."""
    l:        float             # um, drawn
    w:        float             # um, drawn
    body:     float             # ohm, at temp
    heads:    float             # ohm, both heads at temp
    end_cap:  float             # F, at each end

    @property
    def value(self) -> float:
        return self.body + self.heads

    @property
    def squares(self) -> float:
        return self.l / self.w


def xhigh_po(l: float, w: float, temp: float, kit: dict[str, float],
             v_sub: float = 0.0, model: XhighPo = XHIGH_PO,
             coefficients: bool = True) -> Resistor:
    """R0 at temp with v_sub = V(sub) - V(r1), no DC voltage across the body.

    Without coefficients the resistor stays at its value at tnom, as ngspice
    evaluates the kit's model: its body is a resistor with an equation for r,
    to which ngspice applies no tc1 or tc2.
    """
    rs = kit["sw_sky130_fd_pr__res_xhigh_po_rs"]

    # effective size; sw_polycd is in metres but enters weff in micrometres
    # exactly as in the kit, so the process corner moves R0 by about 1e-7
    leff = l - model.dl
    weff = w - model.dw + 2 * kit["sw_polycd"]
    wbody = weff - model.crowding * max(model.crowd_w - w, 0.0)
    if leff <= 0 or wbody <= 0:
        raise SizingError(f"res_xhigh_po l={l} w={w}: no effective body")

    # body and heads at 25 C
    body = rs * leff / wbody
    head = model.head / (wbody + model.head_w) * kit["sw_poly_head_res"]

    # substrate voltage term; the body voltage term is 1 with no DC current
    def sub_term(volts: float) -> float:
        return model.sub1 + model.sub2 * math.tanh(model.sub3 * (min(volts, model.sub4)
                                                                 + model.sub5))
    body *= sub_term(2 * v_sub) / sub_term(0.0)

    # temperature
    dt = temp - model.tnom if coefficients else 0.0
    body *= 1 + (model.tc1 + model.tc1_rs * rs) * dt + model.tc2 * dt * dt
    head *= 1 + model.head_tc1 * dt + model.head_tc2 * dt * dt
    end_cap = 0.5 * weff * (l + model.cap_l) * model.cap_area * 1e-12 \
        * kit["sw_fox_poly_cap"]
    return Resistor(l, w, body, 2 * head, end_cap)


@dataclass(frozen=True)
class Chain:
    """R0 as res_xhigh_po segments in series, in order from the diode line."""
    segments: tuple[Resistor, ...]

    def __post_init__(self) -> None:
        if not self.segments or not all(s.value > 0 for s in self.segments):
            raise SizingError("R0 needs one or more segments of positive resistance")

    @property
    def value(self) -> float:
        return sum(s.value for s in self.segments)

    @property
    def squares(self) -> float:
        return sum(s.squares for s in self.segments)

    @property
    def positions(self) -> tuple[float, ...]:
        """Fraction of R0 between g and each node, from 0 at g to 1 at pbias."""
        total, run, fractions = self.value, 0.0, [0.0]
        for segment in self.segments[:-1]:
            run += segment.value
            fractions.append(run / total)
        return tuple(fractions + [1.0])

    # the model's end capacitances, shared out by position as on the inner nets
    @property
    def end_cap_line(self) -> float:
        x = self.positions
        return sum(s.end_cap * (x[k] + x[k + 1]) for k, s in enumerate(self.segments))

    @property
    def end_cap_diode(self) -> float:
        return 2 * sum(s.end_cap for s in self.segments) - self.end_cap_line


@dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 split into its area part and the part of its edge bias."""
    w:         float            # um
    l:         float            # um
    area:      float            # F
    perimeter: float            # F

    @property
    def value(self) -> float:
        return self.area + self.perimeter


def mim(w: float, l: float, kit: dict[str, float]) -> Mim:
    """ca (w + dw)(l + dw), whose dw terms act as a capacitance per edge length."""
    ca = kit["sw_cap_mim_ca"]
    dw = kit["sw_cap_mim_dw"] * 1e6
    total = ca * (w + dw) * (l + dw)
    return Mim(w, l, ca * w * l, total - ca * w * l)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SizingError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def length_um(text: str) -> float:
    """A drawn length in micrometres; a value below 1e-3 is read as metres."""
    value = spice_number(text)
    return value * 1e6 if value < 1e-3 else value


@dataclass(frozen=True)
class Element:
    kind:   str                 # mos, res, mim, cap
    path:   tuple[str, ...]     # instance names from the cell down
    model:  str
    nodes:  tuple[str, ...]     # nets named from the cell
    params: dict = field(default_factory=dict, compare=False)

    def on(self, net: str) -> tuple[int, ...]:
        return tuple(i for i, node in enumerate(self.nodes) if node == net)

    @property
    def vector(self) -> str:
        """ngspice name of the device inside the instance xdut."""
        if self.path[-1].startswith("x"):
            return "m.xdut." + ".".join(self.path) + ".m" + self.model
        return "m.xdut." + ".".join(self.path)


def read_subckts(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    if not path.is_file():
        raise SizingError(f"{path}: no netlist")
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SizingError(f"{path}: continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts: dict[str, tuple[list[str], list[list[str]]]] = {}
    current: list[list[str]] | None = None
    for line in lines:
        words = line.replace(" = ", "=").split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise SizingError(f"{path}: nested or unnamed .subckt '{line}'")
            pins = [word for word in words[2:] if "=" not in word]
            current = []
            subckts[words[1]] = (pins, current)
        elif words[0] == ".ends":
            if current is None:
                raise SizingError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            current.append(words)
    if current is not None:
        raise SizingError(f"{path}: last .subckt has no .ends")
    return subckts


def flatten(path: Path, cell: str = CELL) -> tuple[list[str], list[Element]]:
    """Pins of cell and its kit devices and capacitors, nets named from the cell."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise SizingError(f"{path}: no .subckt {cell}")
    elements: list[Element] = []

    def walk(name: str, prefix: tuple[str, ...], nets: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise SizingError(f"{path}: subcircuits nest deeper than 20")
        pins, body = subckts[name]

        def net(node: str) -> str:
            return nets.get(node, ".".join(prefix + (node,)) if node != "0" else "0")

        for words in body:
            instance = words[0]
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if instance.startswith("x"):
                if not positional:
                    raise SizingError(f"{path}: instance '{instance}' names no subcircuit")
                model, nodes = positional[-1], [net(n) for n in positional[:-1]]
                if model in subckts:
                    inner = subckts[model][0]
                    if len(inner) != len(nodes):
                        raise SizingError(f"{path}: {instance} has {len(nodes)} nodes, "
                                          f"{model} has {len(inner)} pins")
                    walk(model, prefix + (instance,), dict(zip(inner, nodes)), depth + 1)
                elif re.match(r"sky130_fd_pr__[np]fet", model):
                    if len(nodes) != 4:
                        raise SizingError(f"{path}: {instance} is not d g s b")
                    if spice_number(params.get("mult", params.get("m", "1"))) != 1:
                        raise SizingError(f"{path}: {instance} has a multiplier, "
                                          "which the sizing does not handle")
                    elements.append(Element("mos", prefix + (instance,), model,
                                            tuple(nodes), params))
                elif model.startswith("sky130_fd_pr__res_xhigh_po"):
                    elements.append(Element("res", prefix + (instance,), model,
                                            tuple(nodes[:3]), params))
                elif model.startswith("sky130_fd_pr__cap_mim_m3"):
                    elements.append(Element("mim", prefix + (instance,), model,
                                            tuple(nodes[:2]), params))
                elif model.startswith("sky130_fd_pr__"):
                    elements.append(Element("other", prefix + (instance,), model,
                                            tuple(nodes), params))
                else:
                    raise SizingError(f"{path}: {instance} calls '{model}', which the "
                                      "netlist does not define")
            elif instance.startswith("m"):
                if len(positional) < 5:
                    raise SizingError(f"{path}: transistor '{instance}' is not d g s b model")
                elements.append(Element("mos", prefix + (instance,), positional[4],
                                        tuple(net(n) for n in positional[:4]), params))
            elif instance.startswith("c"):
                if len(positional) < 3:
                    raise SizingError(f"{path}: capacitor '{instance}' has no value")
                elements.append(Element("cap", prefix + (instance,), "c",
                                        (net(positional[0]), net(positional[1])),
                                        {"c": positional[2]}))

    pins = subckts[cell][0]
    walk(cell, (), {pin: pin for pin in pins}, 0)
    return pins, elements


@dataclass(frozen=True)
class Line:
    """The parts of bias_rc that the hand sizing reads from a netlist."""
    pins:     list[str]
    r0:       tuple[Element, ...]       # segments in series, from the diode line
    inner:    tuple[str, ...]           # nets between the segments, from the diode line
    c0:       tuple[Element, ...]
    line_mos: tuple[Element, ...]       # a terminal on the line
    diode_mos: tuple[Element, ...]      # a terminal on the diode gate line
    bypass:   tuple[Element, ...]       # channel from the diode line to the line
    caps:     tuple[Element, ...]       # plain capacitors on g, pbias or inside R0

    @property
    def nodes(self) -> tuple[str, ...]:
        """The nets of R0 in order, g first and pbias last."""
        return (DIODE,) + self.inner + (LINE,)


def far_end(element: Element, node: str) -> str:
    """The head of a resistor that is not on node."""
    return element.nodes[1] if element.nodes[0] == node else element.nodes[0]


def find_chain(path: Path, elements: list[Element]) -> tuple[tuple[Element, ...],
                                                              tuple[str, ...]]:
    """The one series chain of res_xhigh_po from the diode line to the line.

    A net inside the chain carries the heads of exactly two segments and, of
    everything else, only plain capacitors, so that its charge can be shared
    out along R0.
    """
    resistors = [e for e in elements if e.kind == "res"]
    heads: dict[str, list[Element]] = {}
    for e in resistors:
        for node in e.nodes[:2]:
            heads.setdefault(node, []).append(e)
    touched = {node for e in elements if e.kind not in ("res", "cap") for node in e.nodes}
    touched |= {e.nodes[2] for e in resistors}

    def why_not_inner(node: str) -> str | None:
        if node in PINS or node == "0":
            return "is a pin" if node in PINS else "is ground"
        if node in touched:
            return "a device or a substrate terminal also touches"
        if len(heads[node]) != 2:
            count = len(heads[node])
            return f"has {count} resistor head{'' if count == 1 else 's'}"
        return None

    chains: list[tuple[tuple[Element, ...], tuple[str, ...]]] = []
    for first in heads.get(DIODE, []):
        if first.nodes[0] == first.nodes[1]:
            raise SizingError(f"{path}: {'.'.join(first.path)} has both heads on {DIODE}")
        segments, inner = [first], []
        node = far_end(first, DIODE)
        while node not in (DIODE, LINE):
            reason = why_not_inner(node)
            if reason:
                raise SizingError(f"{path}: the res_xhigh_po chain from {DIODE} does not "
                                  f"reach {LINE}; it stops at {node}, which {reason}")
            inner.append(node)
            segments.append(next(e for e in heads[node] if e is not segments[-1]))
            node = far_end(segments[-1], node)
        if node == DIODE:
            raise SizingError(f"{path}: a res_xhigh_po chain from {DIODE} returns to {DIODE}")
        chains.append((tuple(segments), tuple(inner)))

    chained = {id(e) for segments, _ in chains for e in segments}
    strays = [e for e in heads.get(LINE, []) if id(e) not in chained]
    if strays:
        raise SizingError(f"{path}: {'.'.join(strays[0].path)} on {LINE} is in no "
                          f"res_xhigh_po chain from {DIODE}")
    if len(chains) != 1:
        raise SizingError(f"{path}: {len(chains)} res_xhigh_po paths from {DIODE} to "
                          f"{LINE}, one expected")
    return chains[0]


def find_line(path: Path, cell: str = CELL) -> Line:
    pins, elements = flatten(path, cell)
    if sorted(pins) != sorted(PINS):
        raise SizingError(f"{path}: {cell} has pins {' '.join(pins)}, "
                          f"expected {' '.join(PINS)}")
    r0, inner = find_chain(path, elements)
    c0 = tuple(e for e in elements if e.kind == "mim" and LINE in e.nodes)
    if not c0:
        raise SizingError(f"{path}: no cap_mim on {LINE}")
    if any(set(e.nodes) != {LINE, "vdd"} for e in c0):
        raise SizingError(f"{path}: a cap_mim on {LINE} is not returned to vdd")
    strays = [e for e in elements
              if e.kind == "other" and (LINE in e.nodes or DIODE in e.nodes)]
    if strays:
        raise SizingError(f"{path}: {strays[0].model} on {LINE} or {DIODE} has no "
                          "capacitance model in the sizing")
    mos = [e for e in elements if e.kind == "mos"]
    bypass = tuple(e for e in mos if {e.nodes[0], e.nodes[2]} == {DIODE, LINE})
    if not bypass:
        raise SizingError(f"{path}: no bypass device from {DIODE} to {LINE}")
    nets = {DIODE, LINE, *inner}
    return Line(pins, r0, inner, c0,
                tuple(e for e in mos if e.on(LINE)),
                tuple(e for e in mos if e.on(DIODE)),
                bypass,
                tuple(e for e in elements if e.kind == "cap" and nets & set(e.nodes)))


def resistor_size(element: Element) -> tuple[float, float]:
    """Drawn l and w of a res_xhigh_po in micrometres."""
    if "l" not in element.params:
        raise SizingError(f"{'.'.join(element.path)}: res_xhigh_po without l")
    match = re.search(r"_(\d+)p(\d+)$", element.model)
    if match:
        w = float(f"{match.group(1)}.{match.group(2)}")
    elif "w" in element.params:
        w = length_um(element.params["w"])
    else:
        raise SizingError(f"{'.'.join(element.path)}: res_xhigh_po without w")
    return length_um(element.params["l"]), w


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def run_ngspice(deck: str, folder: Path) -> str:
    """Output of one batch run; any error of the run raises SizingError."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SizingError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, text=True,
                                capture_output=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice ran longer than {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SizingError(f"ngspice failed in {folder}: {first}")
    return output


def read_sections(output: str, names: dict[str, list[str]]) -> dict[str, dict[str, float]]:
    """Values printed after each 'section NAME' line; every listed name must be there."""
    sections: dict[str, dict[str, float]] = {}
    current: dict[str, float] | None = None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "section":
            current = sections.setdefault(words[1], {})
            continue
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if match and current is not None:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SizingError(f"unreadable value in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SizingError(f"value not finite in '{line.strip()}'")
            current[match.group(1).lower()] = value
    for section, wanted in names.items():
        if section not in sections:
            raise SizingError(f"ngspice printed no section '{section}'")
        missing = [name for name in wanted if name.lower() not in sections[section]]
        if missing:
            raise SizingError(f"section '{section}' lacks {missing[0]}"
                              + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return sections


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

def mos_names(element: Element) -> list[str]:
    return [f"@{element.vector}[{name}]" for name in MOS_VECTORS]


def voltage_name(net: str) -> str | None:
    """ngspice vector of a net named from the cell, None for ground."""
    if net == "0":
        return None
    return f"v({net})" if net in PINS else f"v(xdut.{net})"


def line_devices(line: Line) -> list[Element]:
    return sorted(set(line.line_mos + line.diode_mos), key=lambda e: e.path)


def line_voltages(line: Line) -> list[str]:
    nets = {net for e in line_devices(line) + list(line.caps) for net in e.nodes}
    nets |= set(line.nodes)
    return sorted(name for name in map(voltage_name, nets) if name)


def op_deck(netlist: Path, line: Line, corner: Corner, kit: str = DEFAULT_KIT) -> str:
    """bias_rc at the bench's operating point with fast low, fast high and iref stepped."""
    names = [name for e in line_devices(line) for name in mos_names(e)]
    voltages = line_voltages(line)
    step = IREF * GM_STEP

    def printed(section: str, items: list[str]) -> list[str]:
        rows = [f"echo section {section}"]
        for k in range(0, len(items), 8):
            rows.append("print " + " ".join(items[k:k + 8]))
        return rows

    lines = [f"bias_rc operating point for the hand sizing at {corner.name}",
             *section_lines(corner.process, kit),
             f".include {netlist.resolve()}",
             f".temp {corner.temp:g}",
             ".option rshunt=1e15",
             f"vdd vdd 0 {VDD}", "vss vss 0 0", "vpd pd 0 0", "vfast fast 0 0",
             f"iref iref vss {IREF:.6g}", f"vctrl ictrl 0 {VICTRL}",
             f"vre ibn_re 0 {VOUT}", f"vwe ibn_we 0 {VOUT}",
             "xdut " + " ".join(line.pins) + f" {CELL}",
             ".control", "set num_threads=1",
             "op"]
    lines += printed("open", voltages + names)
    lines += [f"alter vfast dc = {VDD}", "op"]
    lines += printed("closed", voltages + names)
    lines += [f"alter iref dc = {IREF + step:.9g}", "op"]
    lines += printed("up", voltages)
    lines += [f"alter iref dc = {IREF - step:.9g}", "op"]
    lines += printed("down", voltages)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def follow_ratios(up: dict[str, float], down: dict[str, float]) -> dict[str, float]:
    """dV(net)/dV(diode line) of every printed net between the two iref steps."""
    swing = down[f"v(xdut.{DIODE})"] - up[f"v(xdut.{DIODE})"]
    if not swing > 0:
        raise SizingError(f"the diode line does not rise as iref falls ({swing:g} V)")
    return {name: (down[name] - up[name]) / swing for name in up}


def node_capacitance(values: dict[str, float], element: Element, net: str,
                     ratios: dict[str, float] | None = None) -> float:
    """Charge of the terminals of element on net per volt of net.

    Every other terminal moves at its ratio of ratios (none: held), so the
    inner nodes of a stack that follow the gate take their share off cgg.
    """
    prefix = f"@{element.vector}"
    index = {t: i for i, t in enumerate(TERMINALS)}
    matrix = [[0.0] * 4 for _ in range(4)]
    for k, name in enumerate(MATRIX):
        matrix[k // 4][k % 4] = values[f"{prefix}[{name}]"]
    for name, (x, y) in BRANCHES.items():
        c = values[f"{prefix}[{name}]"]
        i, j = index[x], index[y]
        matrix[i][i] += c
        matrix[j][j] += c
        matrix[i][j] -= c
        matrix[j][i] -= c

    follow = [0.0] * 4
    for position, node in enumerate(element.nodes):
        name = voltage_name(node)
        if node == net:
            follow[index[NODE_ORDER[position]]] = 1.0
        elif ratios is not None and name is not None:
            if name not in ratios:
                raise SizingError(f"no follow ratio of {name}")
            follow[index[NODE_ORDER[position]]] = ratios[name]
    terminals = [index[NODE_ORDER[k]] for k in element.on(net)]
    return sum(matrix[i][j] * follow[j] for i in terminals for j in range(4))


# ----------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sizing:
    """Hand values of the bias line at one corner, in SI units."""
    corner:      Corner
    r0:          Chain
    r0_flat:     Chain          # without tc1 and tc2, as simulated
    c0_parts:    tuple[Mim, ...]
    c1_devices:  float          # gates and junctions on the line, bypass open
    c1_external: float          # OTA mirror gates outside bias_rc
    c_diode_devices: float      # gates and junctions on the diode line, closed
    c_line_closed_devices: float  # gates and junctions on the line, closed
    gm:          float          # diode side seen at the diode gate line
    r_bypass:    float          # transmission gate across R0, closed
    v_line:      float          # V
    c_line_parasitic:  float = 0.0  # extracted capacitors, line side
    c_diode_parasitic: float = 0.0  # extracted capacitors, diode side
    c_r0_coupling:     float = 0.0  # between nets of R0, left out

    @property
    def c0(self) -> float:
        return sum(part.value for part in self.c0_parts)

    @property
    def c1(self) -> float:
        return self.c1_devices + self.r0.end_cap_line + self.c_line_parasitic \
            + self.c1_external

    @property
    def c_line(self) -> float:
        return self.c0 + self.c1

    @property
    def fc(self) -> float:
        return 1 / (2 * math.pi * self.r0.value * self.c_line)

    @property
    def fc_flat(self) -> float:
        return 1 / (2 * math.pi * self.r0_flat.value * self.c_line)

    @property
    def tau_slow(self) -> float:
        return self.r0.value * self.c_line

    @property
    def tau_line(self) -> float:
        """(C0 + C1)/gm, the line alone on the diode."""
        return self.c_line / self.gm

    # bypass closed: gm and C_diode at the diode line, R_closed across R0, the
    # line capacitance C_L, and V_line / I = (1/gm) / (1 + b1 s + b2 s^2)
    @property
    def c_diode(self) -> float:
        return self.c_diode_devices + self.r0.end_cap_diode + self.c_diode_parasitic

    @property
    def c_line_closed(self) -> float:
        return self.c0 + self.c_line_closed_devices + self.r0.end_cap_line \
            + self.c_line_parasitic + self.c1_external

    @property
    def r_closed(self) -> float:
        return 1 / (1 / self.r_bypass + 1 / self.r0.value)

    @property
    def b1(self) -> float:
        return (self.c_diode + self.c_line_closed) / self.gm \
            + self.r_closed * self.c_line_closed

    @property
    def b2(self) -> float:
        return self.r_closed * self.c_diode * self.c_line_closed / self.gm

    @property
    def tau_fast(self) -> float:
        """Time constant of the slower pole, which sets the settling."""
        return (self.b1 + math.sqrt(max(self.b1 ** 2 - 4 * self.b2, 0.0))) / 2

    @property
    def tau_fast_3db(self) -> float:
        """1/(2 pi f) at the -3 dB point, the figure of the .ac bench."""
        a = self.b1 ** 2 - 2 * self.b2
        if self.b2 == 0:
            return self.b1
        x = (-a + math.sqrt(a * a + 4 * self.b2 ** 2)) / (2 * self.b2 ** 2)
        return 1 / math.sqrt(x)


def r0_chain(line: Line, temp: float, kit: dict[str, float], voltages: dict[str, float],
             coefficients: bool = True) -> Chain:
    """R0 at temp, each segment with its substrate term at the voltage of its r1 head."""
    segments = []
    for e in line.r0:
        l, w = resistor_size(e)
        substrate = {"vss": 0.0, "0": 0.0, "vdd": VDD}.get(e.nodes[2])
        if substrate is None:
            raise SizingError(f"R0 substrate of {'.'.join(e.path)} on '{e.nodes[2]}', "
                              "not vss or vdd")
        head = voltage_name(e.nodes[1])
        if head not in voltages:
            raise SizingError(f"no voltage of {head}, the r1 head of {'.'.join(e.path)}")
        segments.append(xhigh_po(l, w, temp, kit, v_sub=substrate - voltages[head],
                                 coefficients=coefficients))
    return Chain(tuple(segments))


# A net inside R0 at the fraction x of R0 from g has its charge counted x
# on pbias and 1 - x on g. On the line side this is the Elmore delay of the
# distributed RC from g to pbias, and with the bypass closed both ends move
# together, so only the sum counts. Capacitors between two nets of R0 are
# left out, because both ends follow g at DC; their sum is kept as
# c_r0_coupling and bounds the error of C1. A capacitor from g straight to
# pbias bridges R0 and is counted whole on the line, as at the -3 dB point.
def parasitic_capacitance(line: Line, positions: tuple[float, ...],
                          ratios: dict[str, float]) -> tuple[float, float, float]:
    """Plain capacitors on g, pbias and R0's inner nets, as line side, diode
    side and couplings inside R0.

    A capacitor to any other net counts by 1 minus that net's follow ratio,
    as the device terminals do.
    """
    if len(positions) != len(line.nodes):
        raise SizingError(f"{len(positions)} positions for the {len(line.nodes)} nets of R0")
    position = dict(zip(line.nodes, positions))
    line_side = diode_side = coupling = 0.0
    for e in line.caps:
        first, second = e.nodes
        c = spice_number(e.params["c"])
        if not c >= 0:
            raise SizingError(f"{'.'.join(e.path)}: capacitance {e.params['c']} below 0 F")

        # R0's nets among themselves
        if first in position and second in position:
            if {first, second} == {DIODE, LINE}:
                line_side += c
            elif first != second:
                coupling += c
            continue

        # the rest, shared out along R0
        node, other = (first, second) if first in position else (second, first)
        name = voltage_name(other)
        if name is not None and name not in ratios:
            raise SizingError(f"no follow ratio of {name}")
        held = c * (1 - (ratios[name] if name else 0.0))
        line_side += position[node] * held
        diode_side += (1 - position[node]) * held
    return line_side, diode_side, coupling


def size(netlist: Path = NETLIST, corner: Corner = Corner("tt", 27),
         c_external: float = 0.0, kit: str = DEFAULT_KIT,
         folder: Path | None = None) -> Sizing:
    """Hand sizing of the line, with C1, gm and the bypass from a fresh .op run."""
    if not c_external >= 0 or not math.isfinite(c_external):
        raise SizingError(f"external capacitance {c_external!r} must be 0 F or more")
    netlist = Path(netlist)
    line = find_line(netlist)
    parameters = section_parameters(corner.process, kit)

    deck = op_deck(netlist, line, corner, kit)
    with tempfile.TemporaryDirectory(prefix="sizing_") as scratch:
        output = run_ngspice(deck, Path(folder or scratch) / f"op_{corner.name}")
    voltages = line_voltages(line)
    names = voltages + [n for e in line_devices(line) for n in mos_names(e)]
    sections = read_sections(output, {"open": names, "closed": names,
                                      "up": voltages, "down": voltages})
    bypass_open, closed = sections["open"], sections["closed"]
    ratios = follow_ratios(sections["up"], sections["down"])

    # C1 with the bypass open, the diode line and the line with it closed
    c1_devices = sum(node_capacitance(bypass_open, e, LINE, ratios)
                     for e in line.line_mos)
    c_line_closed = sum(node_capacitance(closed, e, LINE, ratios)
                        for e in line.line_mos)
    c_diode = sum(node_capacitance(closed, e, DIODE, ratios)
                  for e in line.diode_mos)

    # diode gm from iref stepped both ways
    dv = sections["down"][f"v(xdut.{DIODE})"] - sections["up"][f"v(xdut.{DIODE})"]
    gm = 2 * IREF * GM_STEP / dv

    gds = sum(closed[f"@{e.vector}[gds]"] for e in line.bypass)
    if not gds > 0:
        raise SizingError(f"{corner.name}: the closed bypass conducts nothing")

    # R0 segment by segment, and the extracted capacitors shared out along it
    r0 = r0_chain(line, corner.temp, parameters, bypass_open)
    r0_flat = r0_chain(line, corner.temp, parameters, bypass_open, coefficients=False)
    parasitic = parasitic_capacitance(line, r0.positions, ratios)

    c0 = []
    for e in line.c0:
        if "w" not in e.params or "l" not in e.params:
            raise SizingError(f"{'.'.join(e.path)}: cap_mim without w and l")
        c0.append(mim(length_um(e.params["w"]), length_um(e.params["l"]), parameters))
    return Sizing(corner, r0, r0_flat, tuple(c0), c1_devices, c_external, c_diode,
                  c_line_closed, gm, 1 / gds, bypass_open[f"v({LINE})"], *parasitic)


# ----------------------------------------------------------------------
# .ac bench
# ----------------------------------------------------------------------

AC_FIGURES = ("fc_khz", "tau_fast_us")


def bench_deck(netlist: Path, corner: Corner, bench: Path = BENCH,
               c_external: float = 0.0, kit: str = DEFAULT_KIT) -> str:
    """The bench with the models, temperature and cell that signoff would supply."""
    bench, netlist = Path(bench), Path(netlist)
    if not bench.is_file():
        raise SizingError(f"{bench}: no bench")
    pins = find_line(netlist).pins
    body = [line for line in bench.read_text().splitlines()
            if line.strip().lower() != ".end"]
    instance = [line.lower().split() for line in body if line.lower().startswith("xdut ")]
    if len(instance) != 1 or instance[0][1:-1] != pins or instance[0][-1] != CELL:
        raise SizingError(f"{bench}: its xdut line does not follow the pins of {CELL} "
                          f"in {netlist} ({' '.join(pins)})")
    control = next((i for i, line in enumerate(body) if line.strip().lower() == ".control"),
                   None)
    if control is None:
        raise SizingError(f"{bench}: no .control section")
    extra = [f"csizing {LINE} vdd {c_external:.6g}"] if c_external else []
    lines = [body[0],
             *section_lines(corner.process, kit),
             ".option seed=1 rshunt=1e15",
             f".temp {corner.temp:g}",
             f".param vdd={VDD}",
             f".include {netlist.resolve()}"]
    lines += body[1:control] + extra + body[control:]
    lines += [f".param vdd={VDD}", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(output: str) -> dict[str, float]:
    """The figures of the bench from its 'name = value' lines; each must be there."""
    figures: dict[str, float] = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*)", line)
        if match and match.group(1) in AC_FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SizingError(f"unreadable figure '{line.strip()}'") from None
            if not math.isfinite(value) or value <= 0:
                raise SizingError(f"figure not a positive number: '{line.strip()}'")
            if match.group(1) in figures:
                raise SizingError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = value
    missing = [name for name in AC_FIGURES if name not in figures]
    if missing:
        raise SizingError(f"the bench printed no {', '.join(missing)}")
    return figures


def ac_figures(netlist: Path = NETLIST, corner: Corner = Corner("tt", 27),
               bench: Path = BENCH, c_external: float = 0.0, kit: str = DEFAULT_KIT,
               folder: Path | None = None) -> dict[str, float]:
    deck = bench_deck(Path(netlist), corner, bench, c_external, kit)
    with tempfile.TemporaryDirectory(prefix="sizing_") as scratch:
        output = run_ngspice(deck, Path(folder or scratch) / f"ac_{corner.name}")
    return read_figures(output)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    sizing:  Sizing
    ac:      dict[str, float]

    @property
    def fc_ratio(self) -> float:
        return self.sizing.fc_flat / (self.ac["fc_khz"] * 1e3)

    @property
    def tau_fast_ratio(self) -> float:
        return self.sizing.tau_fast_3db / (self.ac["tau_fast_us"] * 1e-6)


def agrees(hand: float, simulated: float, tolerance: float = TOLERANCE) -> bool:
    """hand within tolerance of simulated, relative to the simulated value."""
    for value in (hand, simulated, tolerance):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"cannot compare {hand!r} with {simulated!r}")
    if simulated <= 0 or hand <= 0 or tolerance <= 0:
        raise SizingError(f"cannot compare {hand!r} with {simulated!r}")
    return abs(hand / simulated - 1) <= tolerance


def compare(netlist: Path = NETLIST, corner: Corner = Corner("tt", 27),
            bench: Path = BENCH, c_external: float = 0.0, kit: str = DEFAULT_KIT,
            folder: Path | None = None) -> Comparison:
    sizing = size(netlist, corner, c_external, kit, folder)
    return Comparison(sizing, ac_figures(netlist, corner, bench, c_external, kit, folder))


# ----------------------------------------------------------------------
# Table and command line
# ----------------------------------------------------------------------

COLUMNS = [("corner", "{}"), ("R0 Mohm", "{:.3f}"), ("C0 pF", "{:.3f}"),
           ("C1 pF", "{:.3f}"), ("C1 extracted pF", "{:.3f}"), ("R0 coupling fF", "{:.1f}"),
           ("fc kHz", "{:.3f}"), ("tau_slow us", "{:.1f}"),
           ("gm uS", "{:.2f}"), ("Cg pF", "{:.2f}"), ("R_byp kohm", "{:.0f}"),
           ("(C0+C1)/gm us", "{:.2f}"), ("tau_fast us", "{:.2f}"),
           ("tau_3dB us", "{:.2f}")]
AC_COLUMNS = [("R0 flat Mohm", "{:.3f}"), ("fc flat kHz", "{:.3f}"),
              ("fc .ac kHz", "{:.3f}"), ("ratio", "{:.3f}"),
              ("tau_3dB .ac us", "{:.2f}"), ("ratio", "{:.3f}")]


def row(sizing: Sizing) -> list:
    return [sizing.corner.name, sizing.r0.value / 1e6, sizing.c0 * 1e12,
            sizing.c1 * 1e12, sizing.c_line_parasitic * 1e12, sizing.c_r0_coupling * 1e15,
            sizing.fc / 1e3, sizing.tau_slow * 1e6, sizing.gm * 1e6,
            sizing.c_diode * 1e12, sizing.r_bypass / 1e3, sizing.tau_line * 1e6,
            sizing.tau_fast * 1e6, sizing.tau_fast_3db * 1e6]


def table(results: list[Sizing | Comparison]) -> str:
    columns = list(COLUMNS)
    rows = []
    for result in results:
        if isinstance(result, Comparison):
            columns = COLUMNS + AC_COLUMNS
            rows.append(row(result.sizing) + [result.sizing.r0_flat.value / 1e6,
                                              result.sizing.fc_flat / 1e3,
                                              result.ac["fc_khz"], result.fc_ratio,
                                              result.ac["tau_fast_us"],
                                              result.tau_fast_ratio])
        else:
            rows.append(row(result))
    if any(len(r) != len(columns) for r in rows):
        raise SizingError("a table mixes rows with and without .ac figures")
    cells = [[fmt.format(value) for (_, fmt), value in zip(columns, r)] for r in rows]
    widths = [max(len(name), *(len(c[i]) for c in cells))
              for i, (name, _) in enumerate(columns)]
    lines = ["  ".join(name.rjust(width) for (name, _), width in zip(columns, widths))]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(c.rjust(width) for c, width in zip(cell, widths)) for cell in cells]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m assayfront.sizing",
                                     description="Hand sizing of the bias line of bias_rc.")
    parser.add_argument("block", choices=["bias"], help="the line to size")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist holding bias_rc")
    parser.add_argument("--corners", default=",".join(c.name for c in TABLE_CORNERS),
                        help="comma-separated corners such as tt_27,ss_m40")
    parser.add_argument("--external-pf", type=float, default=0.0,
                        help="OTA mirror gates on the line outside bias_rc, pF")
    parser.add_argument("--ac", action="store_true",
                        help="also run the .ac bench and compare")
    parser.add_argument("--bench", default=str(BENCH), help="the .ac bench")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    try:
        corners = [Corner.parse(text) for text in args.corners.split(",")]
        external = args.external_pf * 1e-12

        def one(corner: Corner) -> Sizing | Comparison:
            if args.ac:
                return compare(Path(args.netlist), corner, Path(args.bench), external)
            return size(Path(args.netlist), corner, external)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, corners))
    except SizingError as err:
        print(f"sizing: {err}", file=sys.stderr)
        return 1
    print(f"bias line of {CELL} in {args.netlist}, iref {IREF * 1e9:.0f} nA, "
          f"external {args.external_pf:g} pF")
    print(table(results))
    if args.ac:
        missed = [r.sizing.corner.name for r in results
                  if not (agrees(r.sizing.fc_flat, r.ac["fc_khz"] * 1e3)
                          and agrees(r.sizing.tau_fast_3db, r.ac["tau_fast_us"] * 1e-6))]
        if missed:
            print(f"sizing: hand and .ac differ by more than {TOLERANCE:.0%} at "
                  f"{', '.join(missed)}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
