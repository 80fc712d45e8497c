import tempfile
from pathlib import Path

from exsyl import compact, cuts, families, primitives, tech
from exsyl.families import BuildError
from exsyl.geometry import Built, Rect
from exsyl.stick import StickError

# what a family, the rule table or a built cell can get wrong, as opposed to a fault in this code
FAILURES = (BuildError, StickError, compact.CompactionError, primitives.PrimitiveError, tech.TableError,
            cuts.CutError)


def realize(placement, stick, table):
    x, y = placement.x.position, placement.y.position
    rects = []
    for shape in placement.shapes:
        if not shape.drawn or shape.layer not in table.layers:
            continue

        # a pad that lands on its own gate column sits on the gate, and its trunk of no length is dropped
        if shape.meets(x, y):
            continue
        rects.append(Rect(shape.layer, shape.net, *shape.checked_rect(x, y)))
    rects += primitives.tie_cuts(table, placement.width)
    built = Built(stick.name, placement.width, tech.nm(table.frame["height"]), rects, dict(stick.ports),
                  stages=tuple(stick.stages))
    for port in stick.ports:
        pins = [rect for rect in rects if rect.layer == "Metal1.pin" and rect.net == port]
        if pins:
            largest = max(pins, key=lambda r: ((r.x1 - r.x0) * (r.y1 - r.y0), -r.x0, -r.y0))
            built.labels[port] = ((largest.x0 + largest.x1) // 2, (largest.y0 + largest.y1) // 2)
    return built


def _draw_and_count(built, cell, placement, table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    primitives.draw(built, table).write_gds(str(path))

    # the cut check reads the GDS back, so a cell that fails it must not leave the file behind
    problems = cuts.check(cell, placement, table, path)
    if problems:
        path.unlink()
        raise cuts.CutError("; ".join(problems))


def build(name, table=None, out=None):
    """The realised cell, drawn to out/CELL.gds when out is given, and held to its cut count either way."""
    table = table or tech.load()
    return realized(families.stick(name, table), table, out)


def realized(cell, table, out=None):
    """The realised cell of a checked stick, held to its cut count as build holds a named cell."""
    name = cell.name
    placement = compact.compact(cell, table)
    built = realize(placement, cell, table)
    if out is not None:
        _draw_and_count(built, cell, placement, table, Path(out) / f"{name}.gds")
    else:
        with tempfile.TemporaryDirectory(prefix="exsyl-cuts-") as folder:
            _draw_and_count(built, cell, placement, table, Path(folder) / f"{name}.gds")
    return built
