# ----------------------------------------------------------------------
# ota.py  OTA1, OTA2 and the potentiostat schematic
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .dev import Mosfet, nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, stack_devices

MIM_SIDE_MAX = 30.0      # um, largest cap_mim_m3_1 unit
MIM_DENSITY  = 2.0       # fF/um2, cap_mim_m3_1 area capacitance
NULLING_MIN  = 1.0       # um, res_high_po_0p35 nulling resistor
NULLING_MAX  = 1000.0


class SchematicError(ValueError):
    """A schematic that the library cannot write."""


# ----------------------------------------------------------------------
# Netlist records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Fet:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    device: Mosfet


@dataclass(frozen=True)
class Mim:
    name:   str
    top:    str
    bottom: str
    side:   float

    def __post_init__(self) -> None:
        if not 2.0 <= self.side <= MIM_SIDE_MAX:
            raise SchematicError(f"{self.name}: MIM side {self.side} um is outside "
                                 f"2 to {MIM_SIDE_MAX} um")


@dataclass(frozen=True)
class Resistor:
    """res_high_po at 0.35 um. Its model is linear, unlike res_xhigh_po, whose
    body current saturates near 1 mA at any voltage, so a node that reaches
    DC only through res_xhigh_po has a second operating point near 1e12 V
    under the 1e15 Ohm shunt of the project's options."""
    name:   str
    plus:   str
    minus:  str
    body:   str
    length: float


@dataclass(frozen=True)
class Call:
    name:  str
    nodes: tuple[str, ...]
    cell:  str


@dataclass
class Circuit:
    name:  str
    ports: tuple[str, ...]
    fets:  list[Fet] = field(default_factory=list)
    mims:  list[Mim] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    calls: list[Call] = field(default_factory=list)

    def fet(self, name: str, drain: str, gate: str, source: str, body: str,
            device: Mosfet) -> None:
        self.fets.append(Fet(name, drain, gate, source, body, device))

    def lines(self) -> list[str]:
        names = [f.name for f in self.fets] + [m.name for m in self.mims] + \
                [r.name for r in self.resistors] + [c.name for c in self.calls]
        if len(set(names)) != len(names):
            raise SchematicError(f"{self.name}: an instance name is used twice")
        out = [f".subckt {self.name} {' '.join(self.ports)}"]
        for f in self.fets:
            for d in stack_devices(f.device, f.name, f.drain, f.gate, f.source, f.body):
                out.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} sky130_fd_pr__{d.model} "
                           f"w={_um(d.w)} l={_um(d.l)} nf={d.nf}")
        for r in self.resistors:
            out.append(f"X{r.name} {r.plus} {r.minus} {r.body} "
                       f"sky130_fd_pr__res_high_po_0p35 l={_um(r.length)}")
        for m in self.mims:
            out.append(f"X{m.name} {m.top} {m.bottom} sky130_fd_pr__cap_mim_m3_1 "
                       f"w={_um(m.side)} l={_um(m.side)}")
        for c in self.calls:
            out.append(f"X{c.name} {' '.join(c.nodes)} {c.cell}")
        out.append(f".ends {self.name}")
        return out

    @property
    def gate_area(self) -> float:
        return sum(f.device.area for f in self.fets)

    @property
    def mim_area(self) -> float:
        return sum(m.side ** 2 for m in self.mims)


def _um(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


# ----------------------------------------------------------------------
# Shared stages
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class InputStage:
    """Complementary pairs folded into one cascoded summing stage. The PMOS
    tail is steered to the NMOS pair once the tail node nears vdda, and the
    steered current also feeds the top sources, so the NMOS half costs
    nothing while only the PMOS pair conducts."""
    tail:          Mosfet = pfet_01v8_lvt(0.8, 12)
    pair_p:        Mosfet = pfet_01v8_lvt(75, 20)
    pair_n:        Mosfet = nfet_01v8_lvt(40, 10)
    steer:         Mosfet = pfet_01v8_lvt(20, 1)
    steer_mirror:  Mosfet = nfet_01v8_lvt(2, 4)
    steered_diode: Mosfet = pfet_01v8_lvt(10, 20, ns=6)
    steered_top:   Mosfet = pfet_01v8_lvt(5, 20, ns=6)
    fixed_top:     Mosfet = pfet_01v8_lvt(2.1, 20, ns=6)
    cascode_p:     Mosfet = pfet_01v8_lvt(4, 2)
    cascode_n:     Mosfet = nfet_01v8_lvt(4, 2)
    bottom:        Mosfet = nfet_01v8_lvt(1.6, 20, ns=11)

    def circuit(self, name: str) -> Circuit:
        """The summing branch ends in one node, o2."""
        return self._circuit(Circuit(name, ("vdda", "vss", "vp", "vn", "o1", "o2",
                                            "pbias", "vcp", "vcn", "vsw")), "o2", "o2")

    def split_circuit(self, name: str) -> Circuit:
        """The summing branch ends in two nodes, gp below its PMOS cascode
        and gn above its NMOS cascode, for a floating class-AB pair between
        them; the cascode sources a2 and b2 are ports for compensation."""
        return self._circuit(Circuit(name, ("vdda", "vss", "vp", "vn", "o1", "gp", "gn",
                                            "a2", "b2", "pbias", "vcp", "vcn", "vsw")),
                             "gp", "gn")

    def _circuit(self, c: Circuit, gp: str, gn: str) -> Circuit:

        # tail and PMOS pair, bodies on vdda
        c.fet("mpt", "tp", "pbias", "vdda", "vdda", self.tail)
        c.fet("mp1", "b1", "vn", "tp", "vdda", self.pair_p)
        c.fet("mp2", "b2", "vp", "tp", "vdda", self.pair_p)

        # steering to the NMOS pair
        c.fet("mps", "ns", "vsw", "tp", "tp", self.steer)
        c.fet("mns", "ns", "ns", "vss", "vss", self.steer_mirror)
        c.fet("mnt", "tn", "ns", "vss", "vss", self.steer_mirror)
        c.fet("mns2", "ps", "ns", "vss", "vss", self.steer_mirror)
        c.fet("mn1", "a1", "vn", "tn", "vss", self.pair_n)
        c.fet("mn2", "a2", "vp", "tn", "vss", self.pair_n)

        # top sources, fixed and steered
        c.fet("mpd", "ps", "ps", "vdda", "vdda", self.steered_diode)
        c.fet("mpa1s", "a1", "ps", "vdda", "vdda", self.steered_top)
        c.fet("mpa2s", "a2", "ps", "vdda", "vdda", self.steered_top)
        c.fet("mpa1", "a1", "pbias", "vdda", "vdda", self.fixed_top)
        c.fet("mpa2", "a2", "pbias", "vdda", "vdda", self.fixed_top)

        # cascodes and bottom mirror
        c.fet("mpc1", "o1", "vcp", "a1", "vdda", self.cascode_p)
        c.fet("mpc2", gp, "vcp", "a2", "vdda", self.cascode_p)
        c.fet("mnc1", "o1", "vcn", "b1", "vss", self.cascode_n)
        c.fet("mnc2", gn, "vcn", "b2", "vss", self.cascode_n)
        c.fet("mna1", "b1", "o1", "vss", "vss", self.bottom)
        c.fet("mna2", "b2", "o1", "vss", "vss", self.bottom)
        return c


@dataclass(frozen=True)
class StageBias:
    """Cascode and steering voltages of one OTA, from its ibn input."""
    diode:        Mosfet = nfet_01v8_lvt(4, 8)
    vcn_source:   Mosfet = pfet_01v8_lvt(0.42, 12)
    vcn_top:      Mosfet = nfet_01v8_lvt(1, 2)
    vcn_bottom:   Mosfet = nfet_01v8_lvt(1.6, 20, ns=11)
    vcp_sink:     Mosfet = nfet_01v8_lvt(1.6, 8)
    vcp_top:      Mosfet = pfet_01v8_lvt(4, 2)
    vcp_bottom:   Mosfet = pfet_01v8_lvt(0.5, 12)
    vsw_sink:     Mosfet = nfet_01v8_lvt(0.8, 8)
    vsw_diode:    Mosfet = pfet_01v8_lvt(1, 2)

    def circuit(self, name: str) -> Circuit:
        c = Circuit(name, ("vdda", "vss", "ibn", "pbias", "vcp", "vcn", "vsw"))
        c.fet("mnb", "ibn", "ibn", "vss", "vss", self.diode)

        # vcn, self-biased stack
        c.fet("mcn", "vcn", "pbias", "vdda", "vdda", self.vcn_source)
        c.fet("mcn1", "vcn", "vcn", "m", "vss", self.vcn_top)
        c.fet("mcn2", "m", "vcn", "vss", "vss", self.vcn_bottom)

        # vcp, self-biased stack
        c.fet("mcp", "vcp", "ibn", "vss", "vss", self.vcp_sink)
        c.fet("mcp1", "vcp", "vcp", "mp", "vdda", self.vcp_top)
        c.fet("mcp2", "mp", "vcp", "vdda", "vdda", self.vcp_bottom)

        # steering voltage, one dense Vsg below vdda
        c.fet("msw", "vsw", "ibn", "vss", "vss", self.vsw_sink)
        c.fet("msd", "vsw", "vsw", "vdda", "vdda", self.vsw_diode)
        return c


@dataclass(frozen=True)
class Control:
    """Supply switch, pd inverter and the hold switch of the output."""
    supply:   Mosfet = pfet_01v8(80, 0.5)
    inverter_p: Mosfet = pfet_01v8(0.42, 0.5)
    inverter_n: Mosfet = nfet_01v8(0.42, 0.5)
    hold_p:   Mosfet = pfet_01v8(1, 0.15)
    hold_n:   Mosfet = nfet_01v8(1, 0.15)

    def add(self, c: Circuit) -> None:
        c.fet("msup", "vdda", "pd", "vdd", "vdd", self.supply)
        c.fet("mip", "pdb", "pd", "vdd", "vdd", self.inverter_p)
        c.fet("min", "pdb", "pd", "vss", "vss", self.inverter_n)
        c.fet("mhn", "out", "pd", "vp", "vss", self.hold_n)
        c.fet("mhp", "out", "pdb", "vp", "vdd", self.hold_p)


def miller(c: Circuit, gate: str, units: int, side: float, nulling: float) -> None:
    """Miller capacitor from the output to the gate of the output device,
    with a res_high_po nulling resistor of length nulling (um) at 0.35 um."""
    if units < 1:
        raise SchematicError(f"{c.name}: a Miller capacitor needs at least one unit")
    if not NULLING_MIN <= nulling <= NULLING_MAX:
        raise SchematicError(f"{c.name}: nulling resistor of {nulling} um is outside "
                             f"{NULLING_MIN} to {NULLING_MAX} um")
    c.resistors.append(Resistor("rz", gate, "z", "vss", nulling))
    for i in range(units):
        c.mims.append(Mim(f"cc{i}", "z", "out", side))


# ----------------------------------------------------------------------
# OTA1
# ----------------------------------------------------------------------

class Schematic:
    """netlist() and write() of a cell made of Circuits."""
    name: str

    def circuits(self) -> list[Circuit]:
        raise NotImplementedError

    def netlist(self) -> str:
        return netlist(self.name, self.circuits())

    def write(self, spice: str | Path, **views: object) -> Path:
        return write_netlist(spice, self.name, self.netlist())


def frame(ota: "OtaRe | OtaWe", gate: str) -> tuple[Circuit, Circuit, Circuit]:
    """Input stage, its bias and the top circuit with control and both calls;
    gate is the stage output that drives the PMOS output device."""
    stage = ota.stage.circuit(f"{ota.name}_stage")
    bias = ota.bias.circuit(f"{ota.name}_bias")
    top = Circuit(ota.name, ota.PORTS)
    ota.control.add(top)
    top.calls.append(Call("b", ("vdda", "vss", "ibn", "pbias", "vcp", "vcn", "vsw"),
                          bias.name))
    top.calls.append(Call("s", ("vdda", "vss", "vp", "vn", "o1", gate,
                                 "pbias", "vcp", "vcn", "vsw"), stage.name))
    return stage, bias, top


@dataclass(frozen=True)
class OtaRe(Schematic):
    """OTA1, class-A output of 2 uA, drives CE so that RE follows vin."""
    stage:        InputStage = InputStage()
    bias:         StageBias = StageBias()
    control:      Control = Control()
    output:       Mosfet = pfet_01v8_lvt(8, 1)
    sink:         Mosfet = nfet_01v8_lvt(32, 8)
    miller_units: int = 5
    miller_side:  float = 29.0
    nulling:      float = 60.0
    name:         str = "ota_re"

    PORTS = ("vdd", "vss", "vp", "vn", "out", "pd", "pbias", "ibn")

    def circuits(self) -> list[Circuit]:
        stage, bias, top = frame(self, "o2")
        top.fet("mo", "out", "o2", "vdda", "vdda", self.output)
        top.fet("msk", "out", "ibn", "vss", "vss", self.sink)
        miller(top, "o2", self.miller_units, self.miller_side, self.nulling)
        return [stage, bias, top]


# ----------------------------------------------------------------------
# OTA2
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OtaWe(Schematic):
    """OTA2, class-AB output with a cascoded 1:1 copy into ictrl (stage c of
    doc/ota2_stage.rst as its attempt t). The summing branch of the first stage is split
    into the two output gates gp and gn, joined by a floating PMOS and NMOS
    whose gates are set by two translinear bias stacks. The first stage
    drives both output gates at once. The quiescent current follows the
    device ratios of the two translinear loops where the supply leaves the
    floating pair its headroom; at -40 C it is set by vdda instead
    (doc/plan_changes.rst 10, review G2). Compensation goes into the
    cascode sources of the summing branch (indirect), with a small direct
    capacitor from each gate."""

    # the NMOS summing cascode's drain is gn, 0.30 V at ff 85 C, so the
    # bottom mirror and its vcn replica are short enough to saturate well
    # below it; OTA1's 1.6/220 mirror left the cascode 3 mV there
    stage:        InputStage = InputStage(tail=pfet_01v8_lvt(0.48, 12),
                                          fixed_top=pfet_01v8_lvt(1.26, 18, ns=7),
                                          bottom=nfet_01v8_lvt(5, 20, ns=5))
    bias:         StageBias = StageBias(vcn_bottom=nfet_01v8_lvt(5, 20, ns=5))
    control:      Control = Control()
    out_p:        Mosfet = pfet_01v8(400, 1)
    out_n:        Mosfet = nfet_01v8(20, 4)
    cascode_p:    Mosfet = pfet_01v8(200, 0.5)
    cascode_n:    Mosfet = nfet_01v8(20, 1)
    float_p:      Mosfet = pfet_01v8_lvt(40, 4)
    float_n:      Mosfet = nfet_01v8_lvt(4, 4)
    loop_p_outer: Mosfet = pfet_01v8(45, 1)
    loop_p_inner: Mosfet = pfet_01v8_lvt(80, 4)
    loop_p_sink:  Mosfet = nfet_01v8_lvt(0.42, 13, ns=2)
    loop_n_outer: Mosfet = nfet_01v8(1, 4)
    loop_n_inner: Mosfet = nfet_01v8_lvt(40, 4)
    loop_n_source: Mosfet = pfet_01v8_lvt(0.42, 12, ns=8)
    vcp2_bottom:  Mosfet = pfet_01v8(2, 0.5)
    vcp2_top:     Mosfet = pfet_01v8(10, 0.5)
    vcp2_sink:    Mosfet = nfet_01v8_lvt(1.6, 8)
    vcn2_bottom:  Mosfet = nfet_01v8(2, 4)
    vcn2_top:     Mosfet = nfet_01v8(2, 0.5)
    vcn2_source:  Mosfet = pfet_01v8_lvt(0.8, 12)
    comp_p_units: int = 3
    comp_n_units: int = 8
    comp_side:    float = 29.0
    damping_side: float = 5.0
    name:         str = "ota_we"

    PORTS = ("vdd", "vss", "vp", "vn", "out", "ictrl", "pd", "pbias", "ibn")

    def circuits(self) -> list[Circuit]:
        if self.comp_p_units < 1 or self.comp_n_units < 1:
            raise SchematicError(f"{self.name}: each cascode source needs at least one "
                                 "compensation unit")
        stage = self.stage.split_circuit(f"{self.name}_stage")
        bias = self.bias.circuit(f"{self.name}_bias")
        top = Circuit(self.name, self.PORTS)
        self.control.add(top)

        # output pair and its copy, cascoded alike
        top.fet("mop", "xp", "gp", "vdda", "vdda", self.out_p)
        top.fet("mopc", "out", "vcp2", "xp", "vdda", self.cascode_p)
        top.fet("mon", "xn", "gn", "vss", "vss", self.out_n)
        top.fet("monc", "out", "vcn2", "xn", "vss", self.cascode_n)
        top.fet("mcp", "yp", "gp", "vdda", "vdda", self.out_p)
        top.fet("mcpc", "ictrl", "vcp2", "yp", "vdda", self.cascode_p)
        top.fet("mcn", "yn", "gn", "vss", "vss", self.out_n)
        top.fet("mcnc", "ictrl", "vcn2", "yn", "vss", self.cascode_n)

        # output cascode voltages; the NMOS replica has mon's length
        top.fet("mq2", "r", "vcp2", "vdda", "vdda", self.vcp2_bottom)
        top.fet("mq1", "vcp2", "vcp2", "r", "vdda", self.vcp2_top)
        top.fet("mqs", "vcp2", "ibn", "vss", "vss", self.vcp2_sink)
        top.fet("mk2", "s", "vcn2", "vss", "vss", self.vcn2_bottom)
        top.fet("mk1", "vcn2", "vcn2", "s", "vss", self.vcn2_top)
        top.fet("mks", "vcn2", "pbias", "vdda", "vdda", self.vcn2_source)

        # translinear loops: vdda - vfp replicates the source-gate voltages
        # of mop and mfp, vfn the gate-source voltages of mon and mfn; mbp2
        # and mfp sit in wells of their own tied to their sources, as their
        # body effect would take more of the PMOS loop's headroom; at ss
        # -40 C the loop has none left even so (its sink 13 mV above vss)
        top.fet("mbp1", "n1", "n1", "vdda", "vdda", self.loop_p_outer)
        top.fet("mbp2", "vfp", "vfp", "n1", "n1", self.loop_p_inner)
        top.fet("mbps", "vfp", "ibn", "vss", "vss", self.loop_p_sink)
        top.fet("mbn1", "m1", "m1", "vss", "vss", self.loop_n_outer)
        top.fet("mbn2", "vfn", "vfn", "m1", "vss", self.loop_n_inner)
        top.fet("mbns", "vfn", "pbias", "vdda", "vdda", self.loop_n_source)

        # floating class-AB pair between the two output gates
        top.fet("mfp", "gn", "vfp", "gp", "gp", self.float_p)
        top.fet("mfn", "gp", "vfn", "gn", "vss", self.float_n)

        # compensation into the cascode sources of the summing branch, and
        # the small direct capacitors from the gates that damp the cascode loop
        for i in range(self.comp_p_units):
            top.mims.append(Mim(f"ccp{i}", "a2", "out", self.comp_side))
        for i in range(self.comp_n_units):
            top.mims.append(Mim(f"ccn{i}", "b2", "out", self.comp_side))
        top.mims.append(Mim("cdp", "gp", "out", self.damping_side))
        top.mims.append(Mim("cdn", "gn", "out", self.damping_side))

        top.calls.append(Call("b", ("vdda", "vss", "ibn", "pbias", "vcp", "vcn", "vsw"),
                              bias.name))
        top.calls.append(Call("s", ("vdda", "vss", "vp", "vn", "o1", "gp", "gn", "a2",
                                     "b2", "pbias", "vcp", "vcn", "vsw"), stage.name))
        return [stage, bias, top]


# ----------------------------------------------------------------------
# Potentiostat
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Potentiostat(Schematic):
    """bias_rc, OTA1 and OTA2 joined; I_ctrl = E_Iref + I_P,copy - I_N,copy."""
    ota_re: OtaRe = OtaRe()
    ota_we: OtaWe = OtaWe()
    name:   str = "potentiostat"

    PORTS = ("vdd", "vss", "vin", "vref", "re", "ce", "we", "iref", "ictrl", "pd", "fast")

    def circuits(self) -> list[Circuit]:
        top = Circuit(self.name, self.PORTS)
        top.calls.append(Call("bias", ("vdd", "vss", "iref", "ictrl", "pd", "fast",
                                        "pbias", "ibn_re", "ibn_we"), "bias_rc"))
        top.calls.append(Call("re", ("vdd", "vss", "vin", "re", "ce", "pd", "pbias",
                                      "ibn_re"), self.ota_re.name))
        top.calls.append(Call("we", ("vdd", "vss", "vref", "we", "we", "ictrl", "pd",
                                      "pbias", "ibn_we"), self.ota_we.name))
        return [top]


# ----------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------

def netlist(name: str, circuits: list[Circuit]) -> str:
    rule = "* " + "-" * 70
    lines = [rule, f"* {name}.spice  Schematic netlist of {name}", rule,
             "* Generated by assayfront.ota from the typed object; do not edit.", ""]
    for circuit in circuits:
        lines += circuit.lines() + [""]
    return "\n".join(lines)


def write_netlist(path: str | Path, name: str, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
