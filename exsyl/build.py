import argparse
import importlib
import re
import sys
from pathlib import Path

from exsyl import compact, cuts, lef, primitives, tech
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


def hint(name, step):
    """What a user does about a missing view of a cell: run the step, unless no family draws the cell yet."""
    if name.startswith("exsyl_"):
        drawn = cells()
        if name not in drawn:
            return f"{name} is not drawn yet, the families draw {', '.join(sorted(drawn))}"
    return f"run {step} first"


def stick(name, table=None):
    table = table or tech.load()
    families = cells()
    if name not in families:
        raise BuildError(f"{name} is drawn by no family; the families build {', '.join(sorted(families))}")
    return families[name](table).check()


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
    if built.name != name:
        raise BuildError(f"{name}: its family drew a cell named {built.name}")
    if out is not None:
        path = Path(out) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        primitives.draw(built, table).write_gds(str(path))

        # the cut check reads the GDS back, so a cell that fails it must not leave the file behind
        problems = cuts.check(cell, placement, table, path)
        if problems:
            path.unlink()
            raise cuts.CutError("; ".join(problems))
    return built


def prune(folder, suffix, kept, among=None):
    """Remove each CELL.suffix in folder whose cell is not in kept, of the cells among when it is given."""
    folder = Path(folder)
    if not folder.is_dir():
        return
    for path in folder.glob(f"*{suffix}"):
        if path.stem not in kept and (among is None or path.stem in among):
            path.unlink()


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def cause(name, error):
    """One line that names the cell once, with every problem of the error."""
    causes = [line.removeprefix(f"{name}: ") for line in str(error).splitlines()] or [type(error).__name__]
    text = "; ".join(causes)
    return text if re.match(rf"{re.escape(name)}\b", text) else f"{name}: {text}"


def report(name, error):
    print(f"error: {cause(name, error)}", file=sys.stderr)


def views(names, table, gds_folder, lef_folder, done):
    """Build each cell into CELL.gds and CELL.lef and add it to done; returns the count that failed."""
    failed = 0
    for name in names:
        try:
            built = build(name, table, gds_folder)
        except FAILURES as error:
            report(name, error)
            failed += 1
            continue

        # pins and abstract
        try:
            text, pads = lef.abstract(built, table)
        except (ValueError, *FAILURES) as error:
            report(name, error)
            failed += 1
            continue
        lef_folder.mkdir(parents=True, exist_ok=True)
        lef_path = lef_folder / f"{name}.lef"
        lef_path.write_text(text)
        done.add(name)

        gds_path = gds_folder / f"{name}.gds"
        print(f"{name}: {built.width / 1000:.3f} by {built.height / 1000:.3f} um, {shown(gds_path)} and "
              f"{shown(lef_path)}, every pad holds its cuts")
        for line in pads:
            print(line)
    return failed


def main(argv, out=ROOT / "build" / "gds", table_path=tech.TABLE, lef_out=None):
    """Build the named cells, or every cell of the families, into CELL.gds in out and CELL.lef in lef_out,
    by default the folder lef beside out."""
    gds_folder = Path(out)
    lef_folder = Path(lef_out) if lef_out is not None else gds_folder.parent / "lef"
    done = set()

    # A whole build leaves each folder with the views of the cells built in this run only, whatever stops
    # the run. A build of named cells replaces or removes the views of those cells and keeps the others.
    among = set(argv) if argv else None
    try:
        try:
            table = tech.load(table_path)
            names = argv or sorted(cells())
        except FAILURES as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        failed = views(names, table, gds_folder, lef_folder, done)
    finally:
        prune(gds_folder, ".gds", done, among)
        prune(lef_folder, ".lef", done, among)

    if failed:
        print(f"error: {failed} of {len(names)} cells failed", file=sys.stderr)
        return 1
    return 0


def command(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.build",
                                     description="Builds cells into build/gds and build/lef, checking cuts and pins.")
    parser.add_argument("cells", nargs="*", help="cells to build, default every cell that the families draw")
    return main(parser.parse_args(argv).cells)


if __name__ == "__main__":
    sys.exit(command())
