from dataclasses import dataclass, field

# elements that draw a source or drain diffusion, and the body ties, which no input net may reach either
DIFFUSIONS = ("NDIF", "PDIF", "CONT_DIF_N", "CONT_DIF_P")
TIES = ("NTIE", "PTIE", "CONT_BODY_N", "CONT_BODY_P")


class StickError(Exception):
    pass


@dataclass
class Line:
    """A grid column or row; pin True aligns it to its tracks, a pin group name aligns one line of the group."""
    name: str
    pin: bool | str = False
    fixed: float | None = None


@dataclass
class Element:
    kind: str
    net: str | None
    points: tuple
    width: float | None = None
    length: float | None = None
    metal: float | None = None
    pin: str | None = None
    pad: bool = False
    frame: bool = False
    trunk: bool = False

    @property
    def columns(self):
        return [point[0] for point in self.points]

    @property
    def rows(self):
        return [point[1] for point in self.points]


@dataclass(frozen=True)
class Stage:
    """The fingers that one stage of a cell settled on, and the count that its family started from."""
    name: str
    count: int
    nmos: float
    pmos: float
    start: int

    def __str__(self):
        text = f"{self.name}: {self.count} finger{'s' if self.count > 1 else ''} of {self.nmos:g}/{self.pmos:g} um"
        return text if self.count == self.start else f"{text}, stepped from {self.start}"


@dataclass
class Stick:
    """A cell on the virtual grid: named columns and rows in order, and elements on their crossings."""
    name: str
    ports: tuple
    columns: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    stages: list = field(default_factory=list)

    def __post_init__(self):
        self.ports = self._read_ports(self.ports)
        self.check()

    def _read_ports(self, ports):
        # ports come as (name, kind) pairs because a dict literal keeps only the last of two equal keys,
        # so a port written twice in a family's source would vanish unseen
        if not isinstance(ports, (list, tuple)):
            raise StickError(f"{self.name}: ports are {ports!r}, not a sequence of (name, kind) pairs")
        read = {}
        for pair in ports:
            if not isinstance(pair, (list, tuple)) or len(pair) != 2:
                raise StickError(f"{self.name}: port entry {pair!r} is not a (name, kind) pair")
            port, kind = pair
            if not isinstance(port, str) or not port:
                raise StickError(f"{self.name}: port name {port!r} is not a name")
            if port in read:
                raise StickError(f"{self.name}: port {port} is given twice")
            read[port] = kind
        return read

    def check(self):
        """Refuse ports that differ only in case and an input net on a source, drain or tie, then return the stick."""
        if not isinstance(self.ports, dict):
            raise StickError(f"{self.name}: ports are {self.ports!r}, not names with their directions")
        seen = {}
        for port in self.ports:
            if not isinstance(port, str) or not port:
                raise StickError(f"{self.name}: port name {port!r} is not a name")
            other = seen.setdefault(port.casefold(), port)
            if other != port:
                raise StickError(f"{self.name}: ports {other} and {port} differ only in case")
        for element in self.elements:
            self._refuse_input_on_diffusion(element)
        return self

    def _refuse_input_on_diffusion(self, element):
        # compare with case not counting, because SPICE names in the CDL and the LVS netlist do not count it
        if element.kind not in DIFFUSIONS + TIES or element.net is None:
            return
        for port, direction in self.ports.items():
            if direction == "input" and port.casefold() == element.net.casefold():
                where = " ".join(f"{column},{row}" for column, row in element.points)
                place = "a source or drain" if element.kind in DIFFUSIONS else "a body tie"
                raise StickError(f"{self.name}: input {port} is on {place} ({element.kind} at {where})")

    def column(self, name, pin=False, fixed=None, before=None):
        return self._add(self.columns, Line(name, pin, fixed), before)

    def row(self, name, pin=False, fixed=None, before=None):
        return self._add(self.rows, Line(name, pin, fixed), before)

    def _add(self, lines, line, before):
        if any(other.name == line.name for other in lines):
            raise StickError(f"{self.name}: grid line {line.name!r} exists already")
        if before is None:
            lines.append(line)
        else:
            lines.insert(self.index(lines, before), line)
        return line.name

    def index(self, lines, name):
        for position, line in enumerate(lines):
            if line.name == name:
                return position
        raise StickError(f"{self.name}: no grid line {name!r}")

    def column_index(self, name):
        return self.index(self.columns, name)

    def row_index(self, name):
        return self.index(self.rows, name)

    def add(self, kind, net, *points, **options):
        for column, row in points:
            self.column_index(column)
            self.row_index(row)
        element = Element(kind, net, tuple(points), **options)
        self._refuse_input_on_diffusion(element)
        self.elements.append(element)
        return element

    def wire(self, kind, net, *points, **options):
        if len(points) < 2:
            raise StickError(f"{self.name}: a {kind} wire of {net} needs two points or more")
        for (c0, r0), (c1, r1) in zip(points, points[1:]):
            if c0 != c1 and r0 != r1:
                raise StickError(f"{self.name}: {kind} wire of {net} bends between grid points {c0},{r0} and {c1},{r1}")
        return self.add(kind, net, *points, **options)

    def terminals(self, kind):
        return [element for element in self.elements if element.kind == kind]
