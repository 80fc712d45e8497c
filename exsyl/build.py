import importlib
import sys
from pathlib import Path

from exsyl import compact, cuts, primitives, tech
from exsyl.geometry import Built, Rect
from exsyl.stick import StickError

ROOT = tech.ROOT
FAMILIES = ("cells.inv", "cells.buf", "cells.clkbuf")


class BuildError(Exception):
    pass


# what a family, the rule table or a built cell can get wrong, as opposed to a fault in this code
FAILURES = (BuildError, StickError, compact.CompactionError, primitives.PrimitiveError, tech.TableError,
            cuts.CutError)


def cells():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    found = {}
    for module in FAMILIES:
        found.update(importlib.import_module(module).CELLS)
    return found


def stick(name, table=None):
    table = table or tech.load()
    families = cells()
    if name not in families:
        raise BuildError(f"no cell {name}; the families build {', '.join(sorted(families))}")
    return families[name](table)


def realize(placement, stick, table):
    x, y = placement.x.position, placement.y.position
    rects = []
    for shape in placement.shapes:
        if not shape.drawn or shape.layer not in table.layers:
            continue
        rects.append(Rect(shape.layer, shape.net, *shape.rect(x, y)))
    rects += primitives.tie_cuts(table, placement.width)
    built = Built(stick.name, placement.width, tech.nm(table.frame["height"]), rects, dict(stick.ports))
    for port in stick.ports:
        pins = [rect for rect in rects if rect.layer == "Metal1.pin" and rect.net == port]
        if pins:
            largest = max(pins, key=lambda r: ((r.x1 - r.x0) * (r.y1 - r.y0), -r.x0, -r.y0))
            built.labels[port] = ((largest.x0 + largest.x1) // 2, (largest.y0 + largest.y1) // 2)
    return built


def build(name, table=None, out=None):
    table = table or tech.load()
    cell = stick(name, table)
    placement = compact.compact(cell, table)
    built = realize(placement, cell, table)
    if out is not None:
        path = Path(out) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        primitives.draw(built, table).write_gds(str(path))
        problems = cuts.check(cell, placement, table, path)
        if problems:
            raise cuts.CutError("; ".join(problems))
    return built


def main(argv, out=ROOT / "build" / "gds", table_path=tech.TABLE):
    try:
        table = tech.load(table_path)
        names = argv or sorted(cells())
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = 0
    for name in names:
        try:
            built = build(name, table, out)
        except FAILURES as error:
            cause = str(error)
            print(f"error: {cause if cause.startswith(name) else f'{name}: {cause}'}", file=sys.stderr)
            failed += 1
            continue
        path = Path(out) / f"{name}.gds"
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        print(f"{name}: {built.width / 1000:.3f} by {built.height / 1000:.3f} um, {shown}, every pad holds its cuts")
    if failed:
        print(f"error: {failed} of {len(names)} cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
