import importlib
import sys
from pathlib import Path

from exsyl import compact, primitives, tech
from exsyl.geometry import Built, Rect

ROOT = tech.ROOT
FAMILIES = ("cells.inv", "cells.buf", "cells.clkbuf")


class BuildError(Exception):
    pass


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
        Path(out).mkdir(parents=True, exist_ok=True)
        primitives.draw(built, table).write_gds(str(Path(out) / f"{name}.gds"))
    return built


def main(argv):
    names = argv or sorted(cells())
    for name in names:
        try:
            built = build(name, out=ROOT / "build" / "gds")
        except (BuildError, compact.CompactionError, tech.TableError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {built.width / 1000:.3f} by {built.height / 1000:.3f} um, build/gds/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
