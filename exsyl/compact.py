import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass, field

from exsyl import families, primitives, tech
from exsyl.stick import StickError
from exsyl.tech import nm


class CompactionError(Exception):
    pass


class FrameOverflow(CompactionError):
    """Y compaction that needs more than the frame's fixed rows, with the binding steps, last first."""

    def __init__(self, text, steps):
        super().__init__(text)
        self.steps = steps

    def columns(self):
        """The grid columns of the elements that the binding steps name, in the order of the steps."""
        found = []
        for step in self.steps:
            for source in step.where:
                _, _, points = source.partition(" at ")
                found += [point.split(",")[0] for point in points.split() if "," in point]
        return list(dict.fromkeys(found))


@dataclass(frozen=True)
class Constraint:
    source: int
    target: int
    distance: int
    kind: str
    rule: str | None = None
    classes: tuple = ()
    where: tuple = ()


@dataclass
class Axis:
    name: str
    lines: list
    position: list
    binding: list = field(default_factory=list)

    def at(self, line):
        return self.position[[entry.name for entry in self.lines].index(line)]


@dataclass
class Placement:
    cell: str
    x: Axis
    y: Axis
    shapes: list

    @property
    def width(self):
        return self.x.position[-1]


def _matches(key, cls):
    return cls == key or cls.startswith(key + ":")


class Rules:
    def __init__(self, table):
        self.table = table
        self._spacing = {}
        self._enclosure = {}

    def _lookup(self, part, first, second, ordered):
        best = None
        for key, rule in part.items():
            outer, inner = key.split()
            hit = _matches(outer, first) and _matches(inner, second)
            if not ordered:
                hit = hit or (_matches(outer, second) and _matches(inner, first))
            if hit:
                value = nm(self.table.rule(rule))
                if best is None or value > best[0]:
                    best = (value, rule)
        return best

    def spacing(self, a, b):
        key = (a.cls, b.cls)
        if key not in self._spacing:
            self._spacing[key] = self._lookup(self.table.spacing, a.cls, b.cls, False)
        found = self._spacing[key]
        if found and a.layer == b.layer and a.net is not None and a.net == b.net:
            return None
        return found

    def notch(self, a, b):
        """The spacing of two shapes of one net on one layer, which must touch or keep it to avoid a notch."""
        if a.layer != b.layer or a.net is None or a.net != b.net:
            return None
        key = (a.cls, b.cls)
        if key not in self._spacing:
            self._spacing[key] = self._lookup(self.table.spacing, a.cls, b.cls, False)
        return self._spacing[key]

    def enclosure(self, outer, inner):
        key = (outer.cls, inner.cls)
        if key not in self._enclosure:
            self._enclosure[key] = self._lookup(self.table.enclosure, outer.cls, inner.cls, True)
        return self._enclosure[key]

    def half_space(self, shape):
        found = self.spacing(shape, primitives.Shape(shape.cls, None, 0, 0, 0, 0, 0, 0, 0, 0, ""))
        if not found:
            return None
        return self.table.snap_up(found[0] / 2), found[1]


def _overlap(a0, a1, b0, b1):
    return a0 <= b1 and b0 <= a1


def _short(a, b, axis):
    if a.drawn and b.drawn and a.layer == b.layer and a.net and b.net and a.net != b.net:
        raise CompactionError(f"{a.source} and {b.source} share grid lines on {a.layer} "
                              f"with different nets ({a.net}, {b.net})")


def _one_diffusion(a, b, diffusions):
    """True for two Activ shapes on one diffusion strip, or gate poly and Activ on a strip that it crosses."""
    if a.layer == "Activ" and b.layer == "Activ":
        return any(a.r0 == a.r1 == b.r0 == b.r1 == row and c0 <= min(a.c0, b.c0) and max(a.c1, b.c1) <= c1
                   for row, c0, c1 in diffusions)
    gate, other = (a, b) if a.layer == "GatPoly" else (b, a)
    if gate.layer != "GatPoly" or other.layer != "Activ" or gate.c0 != gate.c1 or other.r0 != other.r1:
        return False
    return any(gate.r0 <= row <= gate.r1 and row == other.r0 and c0 <= gate.c0 <= c1
               and c0 <= other.c0 and other.c1 <= c1 for row, c0, c1 in diffusions)


def _strips(shapes):
    """Diffusion strips of each row, with strips that meet at a column joined into one."""
    spans = sorted((s.r0, s.c0, s.c1) for s in shapes if s.source.startswith(("NDIF", "PDIF")) and s.r0 == s.r1)
    strips = []
    for row, c0, c1 in spans:
        if strips and strips[-1][0] == row and c0 <= strips[-1][2]:
            strips[-1] = (row, strips[-1][1], max(c1, strips[-1][2]))
        else:
            strips.append((row, c0, c1))
    return strips


def x_constraints(shapes, rules, left, right):
    found = []
    diffusions = _strips(shapes)
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a.frame and b.frame:
                continue
            if not _overlap(a.r0, a.r1, b.r0, b.r1):
                continue
            if a.c1 < b.c0:
                low, high = a, b
            elif b.c1 < a.c0:
                low, high = b, a
            else:
                _short(a, b, "x")
                continue
            rule = rules.spacing(low, high)
            if rule and not _one_diffusion(low, high, diffusions):
                found.append(Constraint(low.c1, high.c0, low.right + high.left + rule[0], "spacing",
                                        rule[1], (low.cls, high.cls), (low.source, high.source)))
    found += _enclosures(shapes, rules, "x")
    for shape in shapes:
        if shape.frame or not shape.drawn:
            continue
        half = rules.half_space(shape)
        if half:
            found.append(Constraint(left, shape.c0, shape.left + half[0], "boundary", half[1],
                                    ("edge", shape.cls), ("cell edge", shape.source)))
            found.append(Constraint(shape.c1, right, shape.right + half[0], "boundary", half[1],
                                    (shape.cls, "edge"), (shape.source, "cell edge")))
    return found


def _enclosures(shapes, rules, axis):
    found = []
    for outer in shapes:
        if not outer.frame:
            continue
        for inner in shapes:
            if inner.frame:
                continue
            rule = rules.enclosure(outer, inner)
            if not rule:
                continue
            if axis == "x":
                low = (outer.c0, inner.c0, inner.left - outer.left + rule[0])
                high = (inner.c1, outer.c1, inner.right - outer.right + rule[0])
            else:
                low = (outer.r0, inner.r0, inner.bottom - outer.bottom + rule[0])
                high = (inner.r1, outer.r1, inner.top - outer.top + rule[0])
            for source, target, distance in (low, high):
                found.append(Constraint(source, target, distance, "enclosure", rule[1],
                                        (outer.cls, inner.cls), (outer.source, inner.source)))
    return found


def y_constraints(shapes, rules, x, grid):
    found = []
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            if a.frame and b.frame:
                continue
            if _overlap(a.r0, a.r1, b.r0, b.r1):
                if _overlap(a.c0, a.c1, b.c0, b.c1):
                    _short(a, b, "y")
                continue
            low, high = (a, b) if a.r1 < b.r0 else (b, a)
            rule = rules.spacing(low, high)
            if not rule:
                continue
            space = rule[0]
            low_x = (x[low.c0] - low.left, x[low.c1] + low.right)
            high_x = (x[high.c0] - high.left, x[high.c1] + high.right)
            gap = max(high_x[0] - low_x[1], low_x[0] - high_x[1])
            if gap >= space:
                continue
            kind = "spacing"
            if gap > 0:
                space = _oblique(space, gap, grid)
                kind = "oblique"
            found.append(Constraint(low.r1, high.r0, low.top + high.bottom + space, kind, rule[1],
                                    (low.cls, high.cls), (low.source, high.source)))
    return found + _enclosures(shapes, rules, "y")


def solve(cell, name, lines, constraints, pitches):
    count = len(lines)
    order = [Constraint(i, i + 1, 0, "order") for i in range(count - 1)]
    constraints = constraints + order
    fixed = {i: nm(line.fixed) for i, line in enumerate(lines) if line.fixed is not None}
    position = [fixed.get(i, -10**9) for i in range(count)]
    for _ in range(count * 4 + 8):
        changed = False
        for constraint in constraints:
            need = position[constraint.source] + constraint.distance
            if need > position[constraint.target] and constraint.target not in fixed:
                position[constraint.target] = need
                changed = True
        for i, pitch in pitches.items():
            snapped = -(-position[i] // pitch) * pitch
            if snapped != position[i]:
                position[i] = snapped
                changed = True
        if not changed:
            break
    else:
        raise CompactionError(f"{cell}: the {name} constraints form a cycle")

    axis = Axis(name, lines, position)
    for i in range(count):
        incoming = [c for c in constraints if c.target == i]
        best = max(incoming, key=lambda c: position[c.source] + c.distance, default=None)
        if i in fixed:
            axis.binding.append(("fixed", None))
        elif best is None:
            axis.binding.append(("free", None))
        elif position[best.source] + best.distance < position[i]:
            axis.binding.append(("aligned", best))
        else:
            axis.binding.append(("rule", best))

    for constraint in constraints:
        if constraint.target in fixed and position[constraint.source] + constraint.distance > position[constraint.target]:
            raise FrameOverflow(*_overflow(cell, axis, constraint))
    return axis


def _overflow(cell, axis, constraint):
    need = axis.position[constraint.source] + constraint.distance
    target = axis.lines[constraint.target]
    steps = []
    line, step = constraint.source, constraint
    seen = set()
    while line not in seen:
        seen.add(line)
        steps.append(step)
        kind, step = axis.binding[line]
        if step is None or axis.lines[step.source].fixed is not None:
            if step is not None:
                steps.append(step)
            break
        line = step.source
    chain = [f"{axis.lines[step.source].name} to {axis.lines[step.target].name} by {describe(step)}" for step in steps]
    text = (f"{cell} does not fit its frame: {axis.name} line {target.name} is fixed at "
            f"{axis.position[constraint.target] / 1000:.3f} um but the stick needs {need / 1000:.3f} um "
            f"({need - axis.position[constraint.target]} nm over). Binding steps, last first: " + "; ".join(chain))
    return text, steps


def describe(constraint):
    if constraint is None:
        return "nothing"
    if constraint.kind == "order":
        return "grid order"
    text = f"{constraint.rule} ({constraint.kind}, {' to '.join(constraint.classes)})"
    if constraint.where:
        text += f" between {' and '.join(constraint.where)}"
    return text


def _pin_choices(lines):
    """Lines to align: every line with pin True, and one line of each named group of pin lines."""
    always = [i for i, line in enumerate(lines) if line.pin is True]
    groups = {}
    for i, line in enumerate(lines):
        if isinstance(line.pin, str):
            groups.setdefault(line.pin, []).append(i)
    return [always + list(choice) for choice in itertools.product(*groups.values())]


def _oblique(space, gap, grid):
    return -(-math.ceil(math.sqrt(space * space - gap * gap) - 1e-6) // grid) * grid


def _covered(region, rects):
    x0, y0, x1, y1 = region
    return any(r[0] <= x0 and r[1] <= y0 and r[2] >= x1 and r[3] >= y1 for r in rects)


def _facing(a, b):
    """The corner of rectangle a that faces rectangle b across a diagonal gap."""
    return (a[2] if b[0] >= a[2] else a[0], a[3] if b[1] >= a[3] else a[1])


def _hidden(corner, rects, pair):
    """Whether a corner lies inside or on the edge of a third rectangle, and so is no corner of the net's
    merged shape."""
    x, y = corner
    return any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for k, r in enumerate(rects) if k not in pair)


def find_notches(shapes, rules, x, y, grid):
    """Constraints that open the gaps between shapes of one net and layer that face each other too closely."""
    groups = {}
    for shape in shapes:
        if shape.drawn and not shape.frame and shape.net:
            groups.setdefault((shape.layer, shape.net), []).append(shape)
    found = []
    for members in groups.values():
        rects = [shape.rect(x, y) for shape in members]
        for i, a in enumerate(members):
            for j in range(i + 1, len(members)):
                b = members[j]
                rule = rules.notch(a, b)
                if not rule:
                    continue
                space, name = rule
                ra, rb = rects[i], rects[j]
                gap_x = max(rb[0] - ra[2], ra[0] - rb[2])
                gap_y = max(rb[1] - ra[3], ra[1] - rb[3])
                if gap_x <= 0 and gap_y <= 0:
                    continue
                if gap_x > 0 and gap_y > 0:
                    if gap_x * gap_x + gap_y * gap_y >= space * space:
                        continue
                    region = (min(ra[2], rb[2]), min(ra[3], rb[3]), max(ra[0], rb[0]), max(ra[1], rb[1]))
                    if _hidden(_facing(ra, rb), rects, (i, j)) or _hidden(_facing(rb, ra), rects, (i, j)):
                        continue
                elif max(gap_x, gap_y) >= space:
                    continue
                elif gap_y > 0:
                    region = (max(ra[0], rb[0]), min(ra[3], rb[3]), min(ra[2], rb[2]), max(ra[1], rb[1]))
                else:
                    region = (min(ra[2], rb[2]), max(ra[1], rb[1]), max(ra[0], rb[0]), min(ra[3], rb[3]))
                if _covered(region, rects):
                    continue
                found.append(_opening(a, b, ra, rb, gap_x, space, name, grid))
    return [constraint for constraint in found if constraint]


def _opening(a, b, ra, rb, gap_x, space, rule, grid):
    rows = _overlap(a.r0, a.r1, b.r0, b.r1)
    columns = _overlap(a.c0, a.c1, b.c0, b.c1)
    if gap_x > 0 and rows and not columns:
        low, high = (a, b) if ra[0] < rb[0] else (b, a)
        return ("column", Constraint(low.c1, high.c0, low.right + high.left + space, "notch", rule,
                                     (low.cls, high.cls), (low.source, high.source)))
    if not rows:
        low, high = (a, b) if a.r1 < b.r0 else (b, a)
        need = _oblique(space, gap_x, grid) if gap_x > 0 else space
        return ("row", Constraint(low.r1, high.r0, low.top + high.bottom + need, "notch", rule,
                                  (low.cls, high.cls), (low.source, high.source)))
    raise CompactionError(f"{a.source} and {b.source} leave a notch of {a.layer} that no grid line can open")


def compact(stick, table):
    element_shapes = [shape for element in stick.elements for shape in primitives.shapes(element, stick, table)]
    rules = Rules(table)
    frame = table.frame
    left, right = 0, len(stick.columns) - 1

    x_constraints_found = x_constraints(element_shapes, rules, left, right)
    added = {"column": [], "row": []}
    row_pitches = {i: nm(frame["track_y"]) for i, line in enumerate(stick.rows) if line.pin}
    for _ in range(len(element_shapes)):
        x = None
        for aligned in _pin_choices(stick.columns):
            pitches = {i: nm(frame["track_x"]) for i in aligned}
            pitches[right] = nm(frame["site"])
            trial = solve(stick.name, "column", stick.columns, x_constraints_found + added["column"], pitches)
            if x is None or trial.position[-1] < x.position[-1]:
                x = trial
        found = y_constraints(element_shapes, rules, x.position, table.grid)
        y = solve(stick.name, "row", stick.rows, found + added["row"], row_pitches)

        notches = [(axis, c) for axis, c in find_notches(element_shapes, rules, x.position, y.position, table.grid)
                   if c not in added[axis]]
        if not notches:
            break
        for axis, constraint in notches:
            added[axis].append(constraint)
    else:
        raise CompactionError(f"{stick.name}: notches of one net remain after every pass")
    return Placement(stick.name, x, y, element_shapes)


def report(placement):
    lines = [f"{placement.cell}: width {placement.width / 1000:.3f} um"]
    for axis in (placement.x, placement.y):
        for line, position, (kind, constraint) in zip(axis.lines, axis.position, axis.binding):
            if kind == "aligned":
                text = f"aligned to the grid of its pins after {describe(constraint)} from {axis.lines[constraint.source].name}"
            elif kind == "rule":
                text = f"{describe(constraint)} from {axis.lines[constraint.source].name}"
            else:
                text = kind
            lines.append(f"{axis.name} {line.name:8s} {position / 1000:7.3f}  {text}")
    return "\n".join(lines)


def main(argv):
    failures = (families.BuildError, StickError, CompactionError, primitives.PrimitiveError, tech.TableError)
    if len(argv) != 1:
        print("usage: python -m exsyl.compact CELL", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        table = tech.load()
    except failures as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        text = report(compact(families.stick(name, table), table))
    except failures as error:
        families.report(name, error)
        return 1

    # a reader such as head may close the pipe early, which is no failure of the compaction
    try:
        print(text, flush=True)
    except BrokenPipeError:
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
    return 0


def command(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.compact",
                                     description="Prints the constraint that sets each column and row of a cell.")
    parser.add_argument("cell", help="a cell that the families draw")
    return main([parser.parse_args(argv).cell])


if __name__ == "__main__":
    sys.exit(command())
