from dataclasses import dataclass, field

from exsyl.stick import StickError

LAYERS = {"poly": "POLY", "metal": "ALU1"}


class RouteError(StickError):
    pass


@dataclass(frozen=True)
class Terminal:
    net: str
    column: str
    row: str
    layer: str


@dataclass
class Trunk:
    net: str
    spans: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    track: int | None = None
    pad: str | None = None
    contact: str | None = None

    def covers(self, layer, position):
        span = self.spans.get(layer)
        return span is not None and span[0] <= position <= span[1]

    def left(self):
        return min(span[0] for span in self.spans.values())


def _by_net(terminals):
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    return nets


def _sides(group, lower, upper):
    """For each (layer, column) of a net, the channel edges its terminals reach."""
    sides = {}
    for terminal in group:
        if terminal.row not in (lower, upper):
            raise RouteError(f"net {terminal.net} has a terminal in row {terminal.row}, outside the channel edges")
        sides.setdefault((terminal.layer, terminal.column), set()).add("upper" if terminal.row == upper else "lower")
    return sides


def _contact_column(stick, net, metal, poly, blocked):
    """The column of the contact where a net's Metal1 trunk from its drains turns to poly for its gates. It
    lies past the last poly column of another net between the two, so that such a crossing is Metal1 over
    poly, and as near the gates as a free column allows, which keeps the poly trunk short."""
    index = stick.column_index
    low, high = max(metal, key=index), min(poly, key=index)
    if index(low) > index(high):
        low, high = min(metal, key=index), max(poly, key=index)
    step = 1 if index(high) > index(low) else -1
    between = [stick.columns[position].name for position in range(index(low) + step, index(high), step)]
    crossed = [position for position, column in enumerate(between)
               if blocked.get(("poly", column), net) != net]
    start = low
    if crossed:
        start = between[crossed[-1]]
        between = between[crossed[-1] + 1:]
    for column in reversed(between):
        if not any((layer, column) in blocked for layer in LAYERS):
            return column
    raise RouteError(f"{stick.name}: no free column between {start} and {high} for the contact of net {net}")


def assign_tracks(trunks, above, name="channel", max_tracks=None):
    """Left-edge track assignment from the upper edge down, under the vertical constraints in above."""
    for net, below in above.items():
        for other in below:
            if net in _reachable(above, other):
                raise RouteError(f"{name}: nets {net} and {other} must each lie above the other (a constraint cycle)")
    waiting = sorted(trunks, key=lambda trunk: (trunk.left(), trunk.net))
    placed = {}
    track = 0
    while waiting:
        if max_tracks is not None and track >= max_tracks:
            raise RouteError(f"{name}: {max_tracks} tracks hold no room for nets "
                             f"{', '.join(trunk.net for trunk in waiting)}")
        on_track = []
        for trunk in list(waiting):
            ready = all(placed.get(net, track) < track for net, below in above.items() if trunk.net in below)
            if ready and not any(_clash(trunk, other) for other in on_track):
                on_track.append(trunk)
                waiting.remove(trunk)
        if not on_track:
            raise RouteError(f"{name}: nets {', '.join(trunk.net for trunk in waiting)} cannot be placed")
        for trunk in on_track:
            trunk.track = track
            placed[trunk.net] = track
        track += 1
    return track


def _reachable(above, start):
    seen, stack = set(), [start]
    while stack:
        net = stack.pop()
        for other in above.get(net, ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def _clash(a, b):
    for layer, (low, high) in a.spans.items():
        other = b.spans.get(layer)
        if other and low <= other[1] and other[0] <= high:
            return True
    for trunk, other in ((a, b), (b, a)):
        for point in trunk.points:
            if any(other.covers(layer, point) for layer in LAYERS):
                return True
    return False


def route(stick, table, terminals, lower, upper, max_tracks=None):
    """Wire the channel between device rows lower and upper."""
    index = stick.column_index
    inputs = [port for port, use in stick.ports.items() if use == "input"]
    outputs = [port for port, use in stick.ports.items() if use == "output"]
    nets = _by_net(terminals)
    strap = table.frame["via1_pad_yx"][0]

    for port in inputs:
        if not any(terminal.layer == "poly" for terminal in nets.get(port, [])):
            raise RouteError(f"{stick.name}: input {port} drives no gate")
    for port in outputs:
        if not any(terminal.layer == "metal" for terminal in nets.get(port, [])):
            raise RouteError(f"{stick.name}: output {port} has no drain terminal")

    # branches
    sides = {net: _sides(group, lower, upper) for net, group in nets.items()}
    blocked = {key: net for net, found in sides.items() for key in found}
    full = {key: net for net, found in sides.items() for key, reach in found.items() if reach == {"lower", "upper"}}

    # trunks
    pads = {net: stick.column(f"pad_{net}", pin=True,
                              before=min((c for layer, c in sides[net] if layer == "poly"), key=index))
            for net in inputs}
    trunks = []
    for net, found in sides.items():
        poly = [column for layer, column in found if layer == "poly"]
        metal = [column for layer, column in found if layer == "metal"]
        trunk = Trunk(net, pad=pads.get(net))
        if trunk.pad:
            poly.append(trunk.pad)
        if poly and metal:
            trunk.contact = _contact_column(stick, net, metal, poly, blocked)
            poly.append(trunk.contact)
            metal.append(trunk.contact)
        trunk.points = [index(column) for column in (trunk.pad, trunk.contact) if column]
        for layer, columns in (("poly", poly), ("metal", metal)):
            if len(columns) > 1:
                trunk.spans[layer] = (min(index(c) for c in columns), max(index(c) for c in columns))
        if trunk.spans or trunk.points:
            trunks.append(trunk)

    # crossings and vertical constraints
    routed = {trunk.net for trunk in trunks}
    above = {}
    for trunk in trunks:
        for (layer, column), net in blocked.items():
            if net == trunk.net or not trunk.covers(layer, index(column)):
                continue
            if (layer, column) not in full and net not in routed:
                continue
            if (layer, column) in full:
                raise RouteError(f"{stick.name}: the {layer} trunk of {trunk.net} crosses the {layer} of {net} "
                                 f"at column {column}")
            if "upper" in sides[net][(layer, column)]:
                above.setdefault(net, set()).add(trunk.net)
            else:
                above.setdefault(trunk.net, set()).add(net)
    count = assign_tracks(trunks, above, f"{stick.name} channel", max_tracks)

    # tracks as rows, the first under the upper edge
    rows = []
    for track in range(count):
        pin = any(trunk.pad for trunk in trunks if trunk.track == track)
        rows.append(stick.row(f"track_{track}", pin=pin, before=upper if not rows else rows[-1]))
    track_row = {trunk.net: rows[trunk.track] for trunk in trunks}

    # wires
    for net, found in sides.items():
        for (layer, column), reach in sorted(found.items(), key=lambda item: (item[0][0], index(item[0][1]))):
            options = {}
            if layer == "metal":
                options = {"width": strap, "pin": net if net in outputs else None}
            if reach == {"lower", "upper"}:
                stick.wire(LAYERS[layer], net, (column, lower), (column, upper), **options)
            elif net in track_row:
                edge = upper if "upper" in reach else lower
                stick.wire(LAYERS[layer], net, (column, edge), (column, track_row[net]), **options)
    for trunk in trunks:
        row = track_row[trunk.net]
        for layer, (low, high) in trunk.spans.items():
            stick.wire(LAYERS[layer], trunk.net, (stick.columns[low].name, row), (stick.columns[high].name, row),
                       pin=trunk.net if layer == "metal" and trunk.net in outputs else None, trunk=True)
        if trunk.pad:
            stick.add("CONT_POLY", trunk.net, (trunk.pad, row), pad=True, pin=trunk.net)
        if trunk.contact:
            stick.add("CONT_POLY", trunk.net, (trunk.contact, row))
    return stick
