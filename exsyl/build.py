import argparse
import sys
from pathlib import Path

from exsyl import families, layout, lef, tech
from exsyl.families import report

ROOT = tech.ROOT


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


def views(names, table, gds_folder, lef_folder, done):
    """Build each cell into CELL.gds and CELL.lef and add it to done; returns the count that failed."""
    failed = 0
    for name in names:
        try:
            built = layout.build(name, table, gds_folder)
        except layout.FAILURES as error:
            report(name, error)
            failed += 1
            continue

        # pins and abstract
        try:
            text, pads = lef.abstract(built, table)
        except (ValueError, *layout.FAILURES) as error:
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
        for stage in built.stages:
            print(f"{name} {stage}")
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
            names = list(dict.fromkeys(argv)) or sorted(families.cells())
        except layout.FAILURES as error:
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
