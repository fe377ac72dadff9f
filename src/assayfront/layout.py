# ----------------------------------------------------------------------
# layout.py  Shapes, devices and nets of one drawn object
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field, replace

from .tech import LAYERS


@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    int
    y0:    int
    x1:    int
    y1:    int
    net:   str | None = None

    def __post_init__(self) -> None:
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer '{self.layer}'")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: "
                             f"({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def moved(self, dx: int, dy: int) -> Rect:
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy,
                       x1=self.x1 + dx, y1=self.y1 + dy)


@dataclass(frozen=True)
class Device:
    """One transistor instance of the netlist."""
    name:  str
    model: str
    d:     str
    g:     str
    s:     str
    b:     str
    w:     float
    l:     float
    nf:    int


@dataclass(frozen=True)
class Element:
    """One instance of the netlist other than a transistor, such as a resistor."""
    name:   str
    model:  str
    nodes:  tuple[str, ...]
    params: tuple[tuple[str, float], ...] = ()


@dataclass(frozen=True)
class Unit:
    """One drawn unit of a matched group, with the netlist devices it holds."""
    letter:  str
    devices: tuple[str, ...]


@dataclass(frozen=True)
class Group:
    """A mirror row or a guard ring that the geometry check finds in the GDS."""
    kind:   str
    name:   str
    units:  tuple[Unit, ...] = ()
    net:    str | None = None
    around: tuple[str, ...] = ()

    def __post_init__(self) -> None:
        if self.kind not in ("mirror", "ring"):
            raise ValueError(f"group kind '{self.kind}' is neither 'mirror' nor 'ring'")


@dataclass
class Layout:
    name:    str
    rects:   list[Rect] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    elements: list[Element] = field(default_factory=list)
    pins:    dict[str, Rect] = field(default_factory=dict)
    anchors: dict[str, Rect] = field(default_factory=dict)
    ports:   list[str] = field(default_factory=list)
    groups:  list[Group] = field(default_factory=list)

    # drawing
    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int,
             net: str | None = None) -> Rect:
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        self.rects.append(r)
        return r

    def place(self, other: Layout, dx: int = 0, dy: int = 0,
              nets: dict[str, str] | None = None, prefix: str = "") -> None:
        """Copy another layout in, moved, with its nets renamed."""
        nets = nets or {}

        def rename(net: str | None) -> str | None:
            if net is None:
                return None
            return nets.get(net, prefix + net if prefix else net)

        for r in other.rects:
            self.rects.append(replace(r.moved(dx, dy), net=rename(r.net)))
        for dev in other.devices:
            self.devices.append(replace(
                dev, name=prefix + dev.name, d=rename(dev.d), g=rename(dev.g),
                s=rename(dev.s), b=rename(dev.b)))
        for el in other.elements:
            self.elements.append(replace(
                el, name=prefix + el.name,
                nodes=tuple(rename(n) for n in el.nodes)))
        for group in other.groups:
            self.groups.append(replace(
                group, name=prefix + group.name,
                units=tuple(replace(u, devices=tuple(prefix + d for d in u.devices))
                            for u in group.units),
                net=rename(group.net), around=tuple(prefix + a for a in group.around)))

    def pin(self, net: str, rect: Rect) -> None:
        if net in self.pins:
            raise ValueError(f"{self.name}: pin '{net}' is placed twice")
        if rect.net != net:
            raise ValueError(f"{self.name}: pin '{net}' sits on net '{rect.net}'")
        self.pins[net] = rect
        if net not in self.ports:
            self.ports.append(net)

    # queries
    def bbox(self, layers: tuple[str, ...] | None = None) -> tuple[int, int, int, int]:
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise ValueError(f"{self.name}: no shapes on {layers}")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def nets(self) -> set[str]:
        return {r.net for r in self.rects if r.net is not None}

    def normalised(self) -> Layout:
        """The same layout moved so that its lower left corner is at the origin."""
        x0, y0, _, _ = self.bbox()
        out = Layout(self.name, ports=list(self.ports))
        out.place(self)
        out.rects = [r.moved(-x0, -y0) for r in self.rects]
        out.pins = {n: r.moved(-x0, -y0) for n, r in self.pins.items()}
        out.anchors = {n: r.moved(-x0, -y0) for n, r in self.anchors.items()}
        return out
