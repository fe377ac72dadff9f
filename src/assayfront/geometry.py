# ----------------------------------------------------------------------
# geometry.py  Common-centroid and guard-ring check of GDS cells
# ----------------------------------------------------------------------

from __future__ import annotations

import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .tech import LAYERS, METALS

# The units of a row are copies at whole pitches on the 5 nm grid and the
# GDS is read in nm, so the centroids of a common-centroid row agree
# exactly. One grid step is admitted. A unit swapped with its neighbour
# moves a centroid by half a pitch or more, 1.4 um in the densest row built.
CENTROID_TOLERANCE_NM = 5.0

# Widest run along a ring's centre line with no licon, or no mcon. The
# drawn rings leave about 1.2 um free at each corner, because the cuts of
# a side stop short of its ends; 2 um admits that and fails on any side
# that has lost five cuts in a row or more. Substrate current collected
# midway then crosses at most 1 um of tap, under 4 squares of its width.
CUT_GAP_NM = 2000.0

# probe distance beyond a gate edge, and the precision of the Booleans, in nm
PROBE     = 0.5
PRECISION = 0.01

# net mappings tried before a row with unlabelled nets is called undecided
MAPPING_LIMIT = 100000

UNLABELLED = "<unlabelled net "

CUT_LAYERS = {"licon": (("sd", "tap", "poly"), "li"), "mcon": (("li",), "met1"),
              "via": (("met1",), "met2"), "via2": (("met2",), "met3"),
              "via3": (("capm", "met3"), "met4")}

# a via3 over a MIM lands on its top plate only, not on the metal 3 below
FIRST_ONLY = {"via3"}

GROUPS = re.compile(r"^\*\.groups (\d+)$")
MIRROR = re.compile(r"^\*\.group mirror (\S+) units=((?:dummy|[A-Z])(?:,(?:dummy|[A-Z]))*)$")
RING   = re.compile(r"^\*\.group ring (\S+) net=(\S+) around=([^\s,]+(?:,[^\s,]+)*)?$")
UNIT   = re.compile(r"^\*\.unit (\S+) (\d+) (dummy|[A-Z])((?: X\S+)+)$")
SUBCKT = re.compile(r"^\.subckt (\S+)((?: \S+)*)$", re.I)
ENDS   = re.compile(r"^\.ends(?: (\S+))?$", re.I)
PARAM  = re.compile(r"^(\w+)=(\S+)$")


class GeometryError(RuntimeError):
    """A check that cannot run or cannot decide."""


# ----------------------------------------------------------------------
# Netlist and its declaration
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class NetDevice:
    name:  str
    d:     str
    g:     str
    s:     str
    b:     str
    model: str
    w:     float
    l:     float
    nf:    int


@dataclass(frozen=True)
class Declared:
    kind:   str
    name:   str
    units:  tuple[tuple[str, tuple[str, ...]], ...] = ()
    net:    str | None = None
    around: tuple[str, ...] = ()

    @property
    def sequence(self) -> tuple[str, ...]:
        return tuple(letter for letter, _ in self.units)


@dataclass
class Netlist:
    name:    str
    ports:   list[str]
    devices: dict[str, NetDevice] = field(default_factory=dict)
    uses:    dict[str, list[tuple[str, str]]] = field(default_factory=dict)
    groups:  list[Declared] = field(default_factory=list)


def _device(tokens: list[str], where: str) -> tuple[str, list[str], str, dict[str, str]]:
    params = {}
    while tokens and (m := PARAM.match(tokens[-1])):
        params[m[1]] = m[2]
        tokens = tokens[:-1]
    if len(tokens) < 3:
        raise GeometryError(f"{where}: unparsed instance line")
    return tokens[0], tokens[1:-1], tokens[-1], params


def read_netlist(path: str | Path, cell: str) -> Netlist:
    """Devices and group declarations of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no such netlist: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise GeometryError(f"{path}: not a readable netlist ({err})") from None

    # the subcircuit of the cell
    lines = text.splitlines()
    body: list[tuple[int, str]] = []
    found = None
    inside = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path.name}:{number}"
        if (m := SUBCKT.match(line)) and inside is None:
            inside = m[1]
            if m[1] == cell:
                if found is not None:
                    raise GeometryError(f"{where}: subcircuit {cell} is defined twice")
                found = Netlist(cell, m[2].split())
            continue
        if (m := ENDS.match(line)) and inside is not None:
            if m[1] is not None and m[1] != inside:
                raise GeometryError(f"{where}: .ends {m[1]} closes {inside}")
            inside = None
            continue
        if line.startswith(("*.group", "*.unit")) and inside != cell:
            raise GeometryError(f"{where}: declaration outside subcircuit {cell}")
        if inside == cell:
            body.append((number, line))
        elif line and not line.startswith("*") and inside is None:
            raise GeometryError(f"{where}: unparsed line '{line}'")
    if inside is not None:
        raise GeometryError(f"{path.name}: subcircuit {inside} has no .ends")
    if found is None:
        raise GeometryError(f"{path.name}: no subcircuit {cell}")
    net = found

    # devices and declaration lines
    count = None
    units: dict[str, list[tuple[int, str, tuple[str, ...]]]] = defaultdict(list)
    uses: dict[str, list[tuple[str, str]]] = defaultdict(list)
    for number, line in body:
        where = f"{path.name}:{number}"
        if line.startswith("*.groups"):
            if not (m := GROUPS.match(line)):
                raise GeometryError(f"{where}: garbled declaration '{line}'")
            if count is not None:
                raise GeometryError(f"{where}: second '*.groups' line")
            count = int(m[1])
        elif line.startswith("*.group"):
            if m := MIRROR.match(line):
                net.groups.append(Declared("mirror", m[1],
                                           units=tuple((u, ()) for u in m[2].split(","))))
            elif m := RING.match(line):
                around = tuple(m[3].split(",")) if m[3] else ()
                net.groups.append(Declared("ring", m[1], net=m[2], around=around))
            else:
                raise GeometryError(f"{where}: garbled declaration '{line}'")
        elif line.startswith("*.unit"):
            if not (m := UNIT.match(line)):
                raise GeometryError(f"{where}: garbled declaration '{line}'")
            units[m[1]].append((int(m[2]), m[3], tuple(m[4].split())))
        elif line.startswith("*.") and line[2:3].isalpha():
            raise GeometryError(f"{where}: unknown declaration '{line}'")
        elif not line or line.startswith("*"):
            continue
        elif line[0] in "Xx":
            name, nodes, model, params = _device(line.split(), where)
            if "fet" in model:
                if len(nodes) != 4:
                    raise GeometryError(f"{where}: transistor {name} has "
                                        f"{len(nodes)} nodes, not 4")
                try:
                    dev = NetDevice(name, *nodes, model, float(params["w"]),
                                    float(params["l"]), int(params.get("nf", "1")))
                except (KeyError, ValueError):
                    raise GeometryError(f"{where}: unparsed sizes of {name}") from None
                if dev.nf < 1 or dev.w <= 0 or dev.l <= 0:
                    raise GeometryError(f"{where}: sizes of {name} out of range")
                if name in net.devices:
                    raise GeometryError(f"{where}: device {name} is listed twice")
                net.devices[name] = dev
                for terminal, node in zip("dgsb", nodes):
                    uses[node].append((name, terminal))
            else:
                for node in nodes:
                    uses[node].append((name, "element"))
        else:
            raise GeometryError(f"{where}: unparsed line '{line}'")
    net.uses = dict(uses)

    # the declaration holds together
    if count is None:
        raise GeometryError(f"{path.name}: subcircuit {cell} has no group "
                            "declaration ('*.groups N')")
    if count != len(net.groups):
        raise GeometryError(f"{path.name}: '*.groups {count}' but "
                            f"{len(net.groups)} groups are declared")
    names = [g.name for g in net.groups]
    if len(set(names)) != len(names):
        raise GeometryError(f"{path.name}: a group name is declared twice")
    owner: dict[str, str] = {}
    for index, group in enumerate(net.groups):
        if group.kind == "ring":
            for inner in group.around:
                if inner not in names[:index]:
                    raise GeometryError(f"{path.name}: ring {group.name} surrounds "
                                        f"'{inner}', which is no group declared "
                                        "before it")
            continue
        listed = sorted(units.pop(group.name, []))
        sequence = group.sequence
        if [i for i, _, _ in listed] != list(range(len(sequence))):
            raise GeometryError(f"{path.name}: group {group.name} declares "
                                f"{len(sequence)} units but its unit lines are "
                                f"{[i for i, _, _ in listed]}")
        filled = []
        for (i, letter, devices), expected in zip(listed, sequence):
            if letter != expected:
                raise GeometryError(f"{path.name}: unit {i} of {group.name} is "
                                    f"{letter}, the sequence says {expected}")
            for dev in devices:
                if dev not in net.devices:
                    raise GeometryError(f"{path.name}: unit {i} of {group.name} names "
                                        f"{dev}, which is no transistor of {cell}")
                if dev in owner:
                    raise GeometryError(f"{path.name}: {dev} is in {owner[dev]} and "
                                        f"{group.name}")
                owner[dev] = group.name
            filled.append((letter, devices))
        net.groups[index] = Declared("mirror", group.name, units=tuple(filled))
    if units:
        raise GeometryError(f"{path.name}: unit lines of undeclared groups "
                            f"{sorted(units)}")
    return net


# ----------------------------------------------------------------------
# Chains of gates between terminals
# ----------------------------------------------------------------------

def chains(edges: list[tuple[object, object]], terminals: set) -> list[tuple[object, object, list[tuple[int, bool]]]]:
    """Series chains of edges from terminal to terminal through two-edge nodes.

    Each step is an edge index and whether it was walked from its first
    node to its second.
    """
    incident: dict[object, list[int]] = defaultdict(list)
    for index, (a, b) in enumerate(edges):
        incident[a].append(index)
        incident[b].append(index)
    for node, around in incident.items():
        if node not in terminals and len(around) != 2:
            raise GeometryError(f"an uncontacted node joins {len(around)} gates, "
                                "not 2 in series")
    used: set[int] = set()
    out = []
    for start in sorted((n for n in incident if n in terminals), key=str):
        for first in incident[start]:
            if first in used:
                continue
            node, edge, steps = start, first, []
            while True:
                used.add(edge)
                a, b = edges[edge]
                forward = a == node
                steps.append((edge, forward))
                node = b if forward else a
                if node in terminals:
                    break
                rest = [e for e in incident[node] if e != edge]
                if len(rest) != 1 or rest[0] in used:
                    raise GeometryError("gates in series form a loop")
                edge = rest[0]
            out.append((start, node, steps))
    if len(used) != len(edges):
        raise GeometryError("gates in series with no contact at either end")
    return out


def signature(gates: frozenset[str], links: list[tuple[str, str, tuple[tuple[int, int], ...]]]) -> tuple:
    """Gate nets and chains of one unit, independent of names of inner nodes."""
    return (gates, tuple(sorted((tuple(sorted((a, b))), tuple(sorted(sizes)))
                                for a, b, sizes in links)))


def declared_signature(net: Netlist, devices: tuple[str, ...]) -> tuple:
    inside = set(devices)
    edges, sizes = [], []
    for name in devices:
        dev = net.devices[name]
        for _ in range(dev.nf):
            edges.append((dev.s, dev.d))
            sizes.append((round(dev.w / dev.nf * 1000), round(dev.l * 1000)))
    nodes = {n for edge in edges for n in edge}
    terminals = {n for n in nodes if n in net.ports
                 or any(user not in inside or terminal not in "ds"
                        for user, terminal in net.uses.get(n, []))}
    found = chains(edges, terminals)
    links = [(a, b, tuple(sizes[e] for e, _ in steps)) for a, b, steps in found]
    return signature(frozenset(net.devices[d].g for d in devices), links)


@dataclass(frozen=True)
class Chain:
    a:     str
    b:     str
    gates: frozenset[str]
    sizes: tuple[tuple[int, int], ...]

    def touches(self, name: str) -> bool:
        return name in (self.a, self.b) or name in self.gates


def declared_chains(net: Netlist) -> list[Chain]:
    """Chains of every transistor of the netlist, each with its own gate nets."""
    edges, sizes, gates = [], [], []
    for dev in net.devices.values():
        for _ in range(dev.nf):
            edges.append((dev.s, dev.d))
            sizes.append((round(dev.w / dev.nf * 1000), round(dev.l * 1000)))
            gates.append(dev.g)
    incident = Counter(n for edge in edges for n in edge)
    terminals = {n for n, count in incident.items() if count != 2 or n in net.ports
                 or any(terminal not in "ds" for _, terminal in net.uses.get(n, []))}
    return [Chain(a, b, frozenset(gates[e] for e, _ in steps),
                  tuple(sorted(sizes[e] for e, _ in steps)))
            for a, b, steps in chains(edges, terminals)]


# ----------------------------------------------------------------------
# GDS and its connectivity
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    x0:     float
    y0:     float
    x1:     float
    y1:     float
    axis:   str
    low:    int
    high:   int
    net:    int
    island: int

    @property
    def centre(self) -> tuple[float, float]:
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    @property
    def area(self) -> float:
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    @property
    def size(self) -> tuple[int, int]:
        """W and L in nm."""
        across, along = ((self.y1 - self.y0, self.x1 - self.x0) if self.axis == "x"
                         else (self.x1 - self.x0, self.y1 - self.y0))
        return round(across), round(along)


@dataclass
class DrawnUnit:
    gates:       list[Gate]
    signature:   tuple
    links:       list[tuple[str, str, list[tuple[Gate, bool]]]]
    chains:      list[Chain] = field(default_factory=list)

    @property
    def centre(self) -> tuple[float, float]:
        area = sum(g.area for g in self.gates)
        return (sum(g.area * g.centre[0] for g in self.gates) / area,
                sum(g.area * g.centre[1] for g in self.gates) / area)


@dataclass
class Trace:
    cell:     str
    units:    list[DrawnUnit]
    taps:     list                # merged tap polygons
    tap_net:  list[str]
    cuts:     dict[str, list[tuple[float, float]]]
    problems: list[str]
    labels:   set[str] = field(default_factory=set)


def _locate(points, polygons) -> list[int]:
    """Index of the polygon that holds each point, or -1."""
    import gdstk
    import numpy as np

    found = np.full(len(points), -1)
    if not len(points):
        return found.tolist()
    array = np.asarray(points, dtype=float)
    for index, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = np.nonzero((array[:, 0] >= x0) & (array[:, 0] <= x1) &
                          (array[:, 1] >= y0) & (array[:, 1] <= y1))[0]
        if len(near):
            inside = np.array(gdstk.inside(array[near], [polygon]), dtype=bool)
            found[near[inside]] = index
    return found.tolist()


def read_cell(path: str | Path, cell: str):
    """The flattened top cell of a GDS file, in nm."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no such GDS file: {path}")
    # read in nm, where every coordinate of the file is a whole number and
    # shapes that abut merge; read in um, rounding leaves slits between them
    try:
        lib = gdstk.read_gds(str(path), unit=1e-9)
    except Exception as err:                       # gdstk raises plain errors
        raise GeometryError(f"{path}: not a readable GDS ({err})") from None
    tops = lib.top_level()
    if [c.name for c in tops] != [cell]:
        raise GeometryError(f"{path}: top cells {[c.name for c in tops]}, "
                            f"expected '{cell}'")
    return tops[0].copy(cell + "_flat").flatten()


def trace(path: str | Path, cell: str) -> Trace:
    """Gates, units, nets and ring taps of one cell, from its drawn shapes."""
    import gdstk

    flat = read_cell(path, cell)

    def shapes(name: str):
        layer, datatype = LAYERS[name]
        return [p for p in flat.polygons if p.layer == layer and p.datatype == datatype]

    # a plain union can leave shapes that only abut apart; growing by half a
    # nm and shrinking back joins them and closes only slits under 1 nm,
    # which the 5 nm grid cannot draw
    def merged(polygons):
        grown = gdstk.offset(polygons, PROBE, join="miter", use_union=True,
                             precision=PRECISION)
        return gdstk.offset(grown, -PROBE, join="miter", use_union=True,
                            precision=PRECISION)

    def centre(polygon) -> tuple[float, float]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return (x0 + x1) / 2, (y0 + y1) / 2

    islands, poly = merged(shapes("diff")), merged(shapes("poly"))

    # a resistor body under its marker joins nothing; its heads stay poly
    wires = gdstk.boolean(poly, merged(shapes("poly.res")), "not", precision=PRECISION)
    planes = {"sd": gdstk.boolean(islands, poly, "not", precision=PRECISION),
              "tap": merged(shapes("tap")), "poly": wires,
              "capm": merged(shapes("capm"))}
    for metal in METALS:
        planes[metal] = merged(shapes(metal))
    gates = gdstk.boolean(poly, islands, "and", precision=PRECISION)

    # nodes and their union
    base, offset = {}, 0
    for name, polygons in planes.items():
        base[name] = offset
        offset += len(polygons)
    parent = list(range(offset))

    def root(node: int) -> int:
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a: int, b: int) -> None:
        parent[root(a)] = root(b)

    # cuts join the planes below and above
    cuts: dict[str, list[tuple[float, float]]] = {}
    for cut, (lower, upper) in CUT_LAYERS.items():
        points = [centre(p) for p in shapes(cut)]
        top = _locate(points, planes[upper])
        below = [_locate(points, planes[name]) for name in lower]
        cuts[cut] = []
        for k, point in enumerate(points):
            hits = [base[name] + found[k] for name, found in zip(lower, below)
                    if found[k] >= 0]
            if cut in FIRST_ONLY:
                hits = hits[:1]
            if top[k] >= 0 and hits:
                for hit in hits:
                    join(hit, base[upper] + top[k])
                cuts[cut].append(point)

    # labels name the nets
    problems: list[str] = []
    label_layers = {}
    for metal in METALS:
        for kind in (".label", ".pin"):
            label_layers[LAYERS[metal + kind]] = metal
    names: dict[int, set[str]] = defaultdict(set)
    for label in flat.labels:
        metal = label_layers.get((label.layer, label.texttype))
        if metal is None:
            continue
        where = _locate([label.origin], planes[metal])[0]
        if where < 0:
            problems.append(f"label '{label.text}' at ({_um(label.origin[0])}, "
                            f"{_um(label.origin[1])}) um lies on no {metal} shape")
            continue
        names[root(base[metal] + where)].add(label.text)
    for node, texts in names.items():
        if len(texts) > 1:
            problems.append(f"one net carries the labels {', '.join(sorted(texts))}")
    size: dict[int, int] = defaultdict(int)
    for node in range(offset):
        size[root(node)] += 1

    def net_name(node: int) -> str:
        texts = names.get(root(node))
        return "+".join(sorted(texts)) if texts else f"{UNLABELLED}{root(node)}>"

    # gates, with the diffusion on either side
    found_gates: list[Gate] = []
    places = [centre(g) for g in gates]
    net_of = _locate(places, planes["poly"])
    island_of = _locate(places, islands)
    probes = []
    for g in gates:
        (x0, y0), (x1, y1) = g.bounding_box()
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        probes += [(x0 - PROBE, cy), (x1 + PROBE, cy), (cx, y0 - PROBE), (cx, y1 + PROBE)]
    side = _locate(probes, planes["sd"])
    for k, g in enumerate(gates):
        (x0, y0), (x1, y1) = g.bounding_box()
        where = f"gate at ({_um((x0 + x1) / 2)}, {_um((y0 + y1) / 2)}) um"
        if abs(g.area() - (x1 - x0) * (y1 - y0)) > 1.0:
            problems.append(f"{where} is not a rectangle")
            continue
        left, right, bottom, top = side[4 * k:4 * k + 4]
        if left >= 0 and right >= 0 and bottom < 0 and top < 0:
            axis, low, high = "x", left, right
        elif bottom >= 0 and top >= 0 and left < 0 and right < 0:
            axis, low, high = "y", bottom, top
        else:
            problems.append(f"{where} has no source and drain on two opposite sides")
            continue
        found_gates.append(Gate(x0, y0, x1, y1, axis, base["sd"] + low, base["sd"] + high,
                                base["poly"] + net_of[k], island_of[k]))

    # units: the gates of one diffusion island
    by_island: dict[int, list[Gate]] = defaultdict(list)
    for g in found_gates:
        by_island[g.island].append(g)
    units = []
    for island, members in sorted(by_island.items()):
        members.sort(key=lambda g: (g.x0, g.y0))
        spot = (members[0].x0, members[0].y0)
        terminals = {root(n) for g in members for n in (g.low, g.high)
                     if size[root(n)] > 1 or root(n) in names}
        edges = [(root(g.low), root(g.high)) for g in members]
        try:
            found = chains(edges, terminals)
        except GeometryError as err:
            problems.append(f"unit at ({_um(spot[0])}, {_um(spot[1])}) um: {err}")
            continue
        links = [(net_name(a), net_name(b),
                  [(members[e], forward) for e, forward in steps])
                 for a, b, steps in found]
        gate_nets = frozenset(net_name(g.net) for g in members)
        sig = signature(gate_nets, [(a, b, tuple(g.size for g, _ in steps))
                                    for a, b, steps in links])
        runs = [Chain(a, b, frozenset(net_name(g.net) for g, _ in steps),
                      tuple(sorted(g.size for g, _ in steps)))
                for a, b, steps in links]
        units.append(DrawnUnit(members, sig, links, runs))

    tap_net = [net_name(base["tap"] + k) for k in range(len(planes["tap"]))]
    labels = {text for texts in names.values() for text in texts}
    return Trace(cell, units, planes["tap"], tap_net, cuts, problems, labels)


# ----------------------------------------------------------------------
# Nets without a label
# ----------------------------------------------------------------------

def unlabelled(name: str) -> bool:
    return name.startswith(UNLABELLED)


def renamed(sig: tuple, mapping: dict[str, str]) -> tuple:
    """A drawn signature with its unlabelled nets given declared names."""
    gates, links = sig
    return signature(frozenset(mapping.get(g, g) for g in gates),
                     [(mapping.get(a, a), mapping.get(b, b), sizes)
                      for (a, b), sizes in links])


def _same_chain(drawn: Chain, declared: Chain, fit) -> bool:
    if drawn.sizes != declared.sizes or len(drawn.gates) != len(declared.gates):
        return False
    if not all(any(fit(g, h) for h in declared.gates) for g in drawn.gates):
        return False
    return ((fit(drawn.a, declared.a) and fit(drawn.b, declared.b))
            or (fit(drawn.a, declared.b) and fit(drawn.b, declared.a)))


# A labelled drawn net stands only for the declared net of its name, and a
# mapped one only for the net it is mapped to. Any other unlabelled net may
# stand for any declared net that is neither labelled nor mapped, so chains
# out to the rest of the cell are compared without naming their far ends.
def net_mappings(declared: dict[str, set[tuple]], counts: Counter, net: Netlist,
                 drawn: Trace) -> tuple[list[str], list[dict[str, str]]]:
    """Declared nets of a row that carry no label, and every fitting mapping onto them.

    A mapping takes unlabelled drawn nets one to one onto those declared
    nets. It fits when it gives every lettered unit its declared count, and
    when every chain that touches a mapped net, drawn or declared, has its
    counterpart on the other side.
    """
    def names(sig: tuple) -> set[str]:
        return set(sig[0]) | {n for ends, _ in sig[1] for n in ends}

    def profile(sig: tuple) -> tuple:
        return len(sig[0]), tuple(sorted(sizes for _, sizes in sig[1]))

    free = sorted({n for sigs in declared.values() for sig in sigs for n in names(sig)}
                  - drawn.labels)
    if not free:
        return free, [{}]

    # candidates in the same place of a drawn unit of the same sizes
    candidates: dict[str, set[str]] = {n: set() for n in free}
    for sigs in declared.values():
        for sig in sigs:
            for unit in drawn.units:
                if profile(unit.signature) != profile(sig):
                    continue
                gates = {g for g in unit.signature[0] if unlabelled(g)}
                ends = {e for pair, _ in unit.signature[1] for e in pair if unlabelled(e)}
                for n in free:
                    if n in sig[0]:
                        candidates[n] |= gates
                    if any(n in pair for pair, _ in sig[1]):
                        candidates[n] |= ends

    known = declared_chains(net)
    runs = [c for u in drawn.units for c in u.chains]
    letter_of = {sig: letter for letter, sigs in declared.items() for sig in sigs}

    def fits(mapping: dict[str, str]) -> bool:
        tally = Counter(letter_of.get(renamed(u.signature, mapping)) for u in drawn.units)
        if any(tally[letter] != count for letter, count in counts.items()
               if letter != "dummy"):
            return False
        taken = set(mapping.values())

        def fit(drawn_name: str, name: str) -> bool:
            if not unlabelled(drawn_name):
                return drawn_name == name
            if drawn_name in mapping:
                return mapping[drawn_name] == name
            return name not in drawn.labels and name not in taken

        for drawn_name, name in mapping.items():
            here = [c for c in runs if c.touches(drawn_name)]
            there = [c for c in known if c.touches(name)]
            if not all(any(_same_chain(c, k, fit) for k in there) for c in here) \
                    or not all(any(_same_chain(c, k, fit) for c in here) for k in there):
                return False
        return True

    found: list[dict[str, str]] = []
    tried = 0

    def extend(index: int, mapping: dict[str, str]) -> None:
        nonlocal tried
        if index == len(free):
            tried += 1
            if tried > MAPPING_LIMIT:
                raise GeometryError(f"more than {MAPPING_LIMIT} mappings of unlabelled "
                                    f"drawn nets onto {', '.join(free)} to try")
            if fits(mapping):
                found.append(dict(mapping))
            return
        for candidate in sorted(candidates[free[index]]):
            if candidate not in mapping:
                mapping[candidate] = free[index]
                extend(index + 1, mapping)
                del mapping[candidate]

    extend(0, {})
    return free, found


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

@dataclass
class Result:
    kind:      str
    name:      str
    lines:     list[str] = field(default_factory=list)
    faults:    list[str] = field(default_factory=list)
    gates:     list[Gate] = field(default_factory=list)
    boxes:     list[tuple[float, float, float, float]] = field(default_factory=list)
    centroids: dict[str, tuple[float, float]] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return not self.faults


def _um(value_nm: float) -> str:
    return f"{value_nm / 1000 + 0.0:.3f}".replace("-0.000", "0.000")


def worst_pair(centroids: dict[str, tuple[float, float]]) -> tuple[float, tuple[str, str] | None]:
    """Greatest distance between two centroids, and the two letters."""
    worst, pair = 0.0, None
    names = sorted(centroids)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            distance = math.dist(centroids[a], centroids[b])
            if pair is None or distance > worst:
                worst, pair = distance, (a, b)
    return worst, pair


def widest_gap(places: list[float], perimeter: float) -> tuple[float, float]:
    """Widest gap between cuts around a closed loop, and where it starts."""
    places = sorted(places)
    gaps = [(b - a, a) for a, b in zip(places, places[1:])]
    gaps.append((places[0] + perimeter - places[-1], places[-1]))
    return max(gaps)


# Every unit of a row must show the same source-to-drain direction at each
# gate, in order along the row. Tilted implants under the gate edges make a
# transistor's current depend on that direction, and a unit turned the
# other way carries an offset that no centroid arrangement cancels. Dummies
# have no direction, so only the axis of their channels is compared.
def orientation(unit: DrawnUnit, source: str | None) -> tuple:
    """Channel axis of each gate and, given the source, its direction."""
    heading: dict[int, int] = {}
    for a, b, steps in unit.links:
        if source is None or (a == source) == (b == source):
            continue
        walk = steps if a == source else [(g, not f) for g, f in reversed(steps)]
        for g, forward in walk:
            heading[id(g)] = 1 if forward else -1
    return tuple((g.axis, heading.get(id(g), 0)) for g in unit.gates)


def check_mirror(group: Declared, net: Netlist, drawn: Trace) -> Result:
    result = Result("mirror", group.name)
    sequence = group.sequence

    # declared pattern
    letters = sorted({u for u in sequence if u != "dummy"})
    if sequence[0] != "dummy" or sequence[-1] != "dummy":
        ends = [e for e, u in (("left", sequence[0]), ("right", sequence[-1]))
                if u != "dummy"]
        result.faults.append(f"the declared row {','.join(sequence)} has no dummy at "
                             f"its {' and '.join(ends)} end{'s' if len(ends) > 1 else ''}")
    if len(letters) < 2:
        result.faults.append(f"the declared row {','.join(sequence)} holds fewer "
                             "than two devices")
        return result
    declared: dict[str, set[tuple]] = {}
    for index, (letter, devices) in enumerate(group.units):
        try:
            sig = declared_signature(net, devices)
        except GeometryError as err:
            raise GeometryError(f"group {group.name}, unit {index}: {err}") from None
        declared.setdefault(letter, set()).add(sig)
    owners: dict[tuple, set[str]] = defaultdict(set)
    for letter, signatures in declared.items():
        for sig in signatures:
            owners[sig].add(letter)
    for sig, held in owners.items():
        if len(held) > 1:
            raise GeometryError(f"group {group.name}: units {' and '.join(sorted(held))} "
                                "have the same nets and sizes, so the drawn units "
                                "cannot be told apart")
    letter_of = {sig: next(iter(held)) for sig, held in owners.items()}
    ends = [{a for chain in sig[1] for a in chain[0]} for sig in letter_of]
    common = set.intersection(*ends)
    if len(common) != 1:
        raise GeometryError(f"group {group.name}: no single source net is common to "
                            f"every unit (found {sorted(common)})")
    source = common.pop()

    # unlabelled nets of the row
    counts = Counter(sequence)
    free, mappings = net_mappings(declared, counts, net, drawn)
    if not mappings:
        wanted = ", ".join(f"{counts[k]} {k}" for k in letters)
        result.faults.append(f"no one-to-one mapping of unlabelled drawn nets onto "
                             f"{', '.join(free)} gives the declared units ({wanted}) "
                             "with their connections")
        return result
    if len(mappings) > 1:
        raise GeometryError(f"group {group.name}: {len(mappings)} mappings of unlabelled "
                            f"drawn nets onto {', '.join(free)} fit, so the drawn units "
                            "cannot be told apart")
    mapping = mappings[0]
    if free:
        result.lines.append(f"{len(free)} declared nets without a label mapped one to "
                            f"one: {', '.join(free)}")
    sig_of = {id(u): renamed(u.signature, mapping) for u in drawn.units}
    drawn_source = next((d for d, n in mapping.items() if n == source), source)

    # the drawn row
    matched = [u for u in drawn.units if letter_of.get(sig_of[id(u)], "dummy") != "dummy"]
    if not matched:
        result.faults.append("none of its units is found in the GDS")
        return result
    xs = [u.centre[0] for u in matched]
    ys = [u.centre[1] for u in matched]
    along = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    lo = min(min(g.y0 if along == 0 else g.x0 for g in u.gates) for u in matched)
    hi = max(max(g.y1 if along == 0 else g.x1 for g in u.gates) for u in matched)
    row = sorted((u for u in drawn.units if lo <= u.centre[1 - along] <= hi),
                 key=lambda u: u.centre[along])
    chosen = {id(u) for u in matched}
    inside = [i for i, u in enumerate(row) if id(u) in chosen]
    first, last = inside[0], inside[-1]
    for u in row[first:last + 1]:
        if sig_of[id(u)] not in letter_of:
            result.faults.append(f"a unit that is not part of the group lies in the row "
                                 f"at {_um(u.centre[0])}, {_um(u.centre[1])} um")
    lead = next((i for i, u in enumerate(sequence) if u != "dummy"), len(sequence))
    tail = next((i for i, u in enumerate(sequence[::-1]) if u != "dummy"), len(sequence))
    left = 0
    while left < lead and first - left - 1 >= 0 \
            and letter_of.get(sig_of[id(row[first - left - 1])]) == "dummy":
        left += 1
    right = 0
    while right < tail and last + right + 1 < len(row) \
            and letter_of.get(sig_of[id(row[last + right + 1])]) == "dummy":
        right += 1
    if left != lead:
        result.faults.append(f"{left} dummies drawn at the left end of the row, "
                             f"{lead} declared")
    if right != tail:
        result.faults.append(f"{right} dummies drawn at the right end of the row, "
                             f"{tail} declared")
    units = row[first - left:last + right + 1]
    seen = tuple(letter_of.get(sig_of[id(u)], "?") for u in units)
    result.gates = [g for u in units for g in u.gates]
    result.boxes = [(g.x0, g.y0, g.x1, g.y1) for g in result.gates]
    if seen != sequence:
        result.faults.append(f"drawn row {','.join(seen)} differs from the declared "
                             f"{','.join(sequence)}")

    # centroids from the drawn gates
    x0 = min(g.x0 for g in result.gates)
    x1 = max(g.x1 for g in result.gates)
    y0 = min(g.y0 for g in result.gates)
    y1 = max(g.y1 for g in result.gates)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    centroids = result.centroids
    for letter in letters:
        gates = [g for u, s in zip(units, seen) if s == letter for g in u.gates]
        if not gates:
            result.faults.append(f"no drawn unit of {letter} is found in the row")
            continue
        area = sum(g.area for g in gates)
        centroids[letter] = (sum(g.area * g.centre[0] for g in gates) / area - middle[0],
                             sum(g.area * g.centre[1] for g in gates) / area - middle[1])
    text = ", ".join(f"{k} ({_um(c[0])}, {_um(c[1])})" for k, c in centroids.items())
    result.lines.append(f"{len(units)} units {','.join(seen)}; centroids from the "
                        f"row centre {text} um")
    worst, pair = worst_pair(centroids)
    if pair is not None:
        verdict = "within" if worst <= CENTROID_TOLERANCE_NM else "past"
        line = (f"centroids of {pair[0]} and {pair[1]} {worst:.1f} nm apart, {verdict} "
                f"the {CENTROID_TOLERANCE_NM:g} nm tolerance")
        (result.lines if verdict == "within" else result.faults).append(line)

    # every unit the same way round as most of them
    turns = {}
    for index, (u, s) in enumerate(zip(units, seen)):
        if s in ("dummy", "?"):
            continue
        turn = orientation(u, drawn_source)
        if any(h == 0 for _, h in turn):
            result.faults.append(f"unit {index} ({s}) has a gate whose source side "
                                 "cannot be found")
        else:
            turns[index] = turn
    if turns:
        ranked = list(turns.values())
        usual = max(ranked, key=ranked.count)
        for index, turn in turns.items():
            if turn != usual:
                result.faults.append(f"unit {index} ({seen[index]}) at "
                                     f"{_um(units[index].centre[0])} um is turned the "
                                     f"other way: {describe(turn)} against "
                                     f"{describe(usual)} in the other units")
        if len(set(ranked)) == 1:
            result.lines.append(f"every unit {describe(usual)}")
    axes = {tuple(a for a, _ in orientation(u, None)) for u in units}
    if len(axes) > 1:
        result.faults.append("the channels of the units do not all run along one axis")
    return result


def describe(turn: tuple) -> str:
    arrows = {("x", 1): "+x", ("x", -1): "-x", ("y", 1): "+y", ("y", -1): "-y"}
    return "source to drain " + " ".join(arrows[t] for t in turn)


def _ring_loop(outer, hole):
    """Corners of the centre line of a rectangular ring, in nm."""
    x0 = (outer[0] + hole[0]) / 2
    y0 = (outer[1] + hole[1]) / 2
    x1 = (outer[2] + hole[2]) / 2
    y1 = (outer[3] + hole[3]) / 2
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def _along(loop, point) -> float:
    """Distance along the loop to the point of it nearest to the given one."""
    best, where, start = None, 0.0, 0.0
    for k in range(4):
        (ax, ay), (bx, by) = loop[k], loop[(k + 1) % 4]
        length = math.hypot(bx - ax, by - ay)
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - ax) * (bx - ax) +
                                                       (point[1] - ay) * (by - ay)) / length ** 2))
        px, py = ax + t * (bx - ax), ay + t * (by - ay)
        distance = math.hypot(point[0] - px, point[1] - py)
        if best is None or distance < best:
            best, where = distance, start + t * length
        start += length
    return where


def _loop_point(loop, s: float) -> tuple[float, float]:
    for k in range(4):
        (ax, ay), (bx, by) = loop[k], loop[(k + 1) % 4]
        length = math.hypot(bx - ax, by - ay)
        if s <= length:
            t = s / length if length else 0.0
            return ax + t * (bx - ax), ay + t * (by - ay)
        s -= length
    return loop[0]


def enclosing_tap(taps: list, nets: list[str], net: str,
                  inner: list[tuple[float, float, float, float]]) -> int | None:
    """The smallest tap on the net whose bounding box holds every inner box."""
    best = None
    for k, (tap, name) in enumerate(zip(taps, nets)):
        (x0, y0), (x1, y1) = tap.bounding_box()
        if name != net or not all(x0 < a and y0 < b and x1 > c and y1 > d
                                  for a, b, c, d in inner):
            continue
        area = (x1 - x0) * (y1 - y0)
        if best is None or area < best[0]:
            best = (area, k)
    return None if best is None else best[1]


def check_ring(group: Declared, drawn: Trace, done: dict[str, Result]) -> Result:
    import gdstk

    result = Result("ring", group.name)
    inner: list[tuple[float, float, float, float]] = []
    for name in group.around:
        found = done.get(name)
        if found is None or not found.boxes:
            result.faults.append(f"{name}, inside it, is not found in the GDS")
            return result
        inner += found.boxes
    inside = ", ".join(group.around) or "no declared group"

    # the tap around the groups inside, on the ring's net
    k = enclosing_tap(drawn.taps, drawn.tap_net, group.net, inner)
    if k is None:
        result.faults.append(f"no tap on net {group.net} encloses {inside}")
        return result
    if not inner:
        count = sum(name == group.net for name in drawn.tap_net)
        if count > 1:
            raise GeometryError(f"ring {group.name} declares nothing inside it, and "
                                f"{count} taps on {group.net} could be it")
        result.lines.append("note, it declares no group inside it, so only the ring "
                            "itself is checked")
    tap = drawn.taps[k]
    (x0, y0), (x1, y1) = tap.bounding_box()
    outer = (x0, y0, x1, y1)
    result.boxes = [outer]

    # one hole, around everything inside
    frame = gdstk.rectangle(outer[:2], outer[2:])
    pieces = gdstk.boolean(frame, tap, "not", precision=PRECISION)
    holes = []
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        if x0 > outer[0] + PROBE and y0 > outer[1] + PROBE \
                and x1 < outer[2] - PROBE and y1 < outer[3] - PROBE:
            holes.append((piece, (x0, y0, x1, y1)))
    if not holes:
        result.faults.append(f"the tap on {group.net} is open: it has no hole, so it "
                             f"does not close around {inside}")
        return result
    if len(holes) > 1:
        result.faults.append(f"the tap on {group.net} has {len(holes)} holes, not one")
        return result
    hole, box = holes[0]
    corners = [(x, y) for a, b, c, d in inner for x, y in ((a, b), (c, b), (a, d), (c, d))]
    if not all(gdstk.inside(corners, [hole])):
        result.faults.append(f"part of {inside} lies outside the ring's hole")
    hole_area = (box[2] - box[0]) * (box[3] - box[1])
    if abs(hole.area() - hole_area) >= 1.0 or abs(
            tap.area() - (outer[2] - outer[0]) * (outer[3] - outer[1]) + hole_area) >= 1.0:
        raise GeometryError(f"ring {group.name} is not a rectangular frame, so the "
                            "gaps between its cuts cannot be measured")
    result.lines.append(f"tap closed on {group.net} around {inside}, "
                        f"{_um(outer[2] - outer[0])} by {_um(outer[3] - outer[1])} um")

    # cuts along the centre line
    loop = _ring_loop(outer, box)
    perimeter = 2 * ((loop[1][0] - loop[0][0]) + (loop[2][1] - loop[1][1]))
    for cut in ("licon", "mcon"):
        points = drawn.cuts[cut]
        hits = _locate(points, [tap])
        places = [_along(loop, p) for p, hit in zip(points, hits) if hit == 0]
        if not places:
            result.faults.append(f"no {cut} on the ring")
            continue
        gap, start = widest_gap(places, perimeter)
        middle = _loop_point(loop, (start + gap / 2) % perimeter)
        line = (f"{len(places)} {cut} cuts, widest gap {_um(gap)} um at "
                f"({_um(middle[0])}, {_um(middle[1])}) um, limit {_um(CUT_GAP_NM)} um")
        (result.lines if gap <= CUT_GAP_NM else result.faults).append(line)
    return result


def check(gds: str | Path, spice: str | Path, cell: str) -> tuple[list[Result], Netlist]:
    """Results of every declared group of one cell; raises GeometryError if undecided."""
    net = read_netlist(spice, cell)
    if not net.groups:
        read_cell(gds, cell)
        return [], net
    drawn = trace(gds, cell)
    if drawn.problems:
        raise GeometryError("; ".join(drawn.problems))
    done: dict[str, Result] = {}
    for group in net.groups:
        if group.kind == "mirror":
            done[group.name] = check_mirror(group, net, drawn)
    for group in net.groups:
        if group.kind == "ring":
            done[group.name] = check_ring(group, drawn, done)
    return [done[g.name] for g in net.groups], net
