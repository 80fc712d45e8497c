import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from exsyl import families, pending, release
from exsyl.configuration import (TYPICAL_PROCESS, CharacterizationError, Corner, check_library, configuration,
                                 corner_of, corners, liberty_file, merge_corners, read_toml, waveform)
from exsyl.decks import Point, Thresholds
from exsyl.kit_tables import (KIT, KIT_LEF, added_loads, added_slews, drive_loads, kit, kit_index, kit_liberty,
                              kit_root, kit_thresholds)
from exsyl.liberty_writer import liberty
from exsyl.runs import Runner, simulate_leakage, simulate_point, workers_available, workers_count

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib"
PENDING = pending.PENDING
SUPPLIES = ("VDD", "VSS")


# the make targets that extract a configuration into NETLISTS
EXTRACT_STEPS = {"signoff/central.toml": "make lib", "signoff/exsyl.toml": "make lib",
                 "signoff/kitref.toml": "make kitref"}

# the pending row that lets a cell not drawn yet out of a configuration's Liberty
LIBERTY_ROW = "{name}:liberty:{cell}/*"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    netlist: Path
    function: str
    drive: int
    area: float
    clock: bool

    @property
    def input(self):
        return record_of(self.name)[0].input

    @property
    def output(self):
        return record_of(self.name)[0].output

    @property
    def inverting(self):
        return self.function.startswith("!")


def extraction(config_path, netlists, steps=EXTRACT_STEPS, cells_named=()):
    """The step that writes a configuration's netlists into the folder that is read.

    A make target extracts its own configuration into NETLISTS and serves no other run.
    """
    named = "".join(f" {name}" for name in cells_named)
    if Path(netlists).resolve() != NETLISTS.resolve():
        return f"signoff extract {config_path}{named} --to {netlists}"
    for known, step in steps.items():
        if Path(config_path).resolve() == (ROOT / known).resolve():
            return step
    return f"signoff extract {config_path}{named}"


# cells

def record_of(name):
    """The family record and drive of one of our cells or of a kit cell that a family is compared with."""
    try:
        return families.family_of(name)
    except families.BuildError as error:
        raise CharacterizationError(str(error)) from None


def from_kit(name):
    """Whether a cell is a kit cell that a family is compared with, rather than one of ours."""
    if families.ours(name):
        return False
    try:
        families.kit_member(name)
    except families.BuildError:
        return False
    return True


def netlist_text(path, name, step=None):
    """The text of a cell's extracted netlist; step is what writes it, for the error of a missing file."""
    try:
        return Path(path).read_text()
    except UnicodeDecodeError as error:
        raise CharacterizationError(f"{name}: the extracted netlist {path} is not text: "
                                    f"byte {error.start} is not UTF-8") from None
    except OSError:
        missing = f"{name}: the extracted netlist {path} is missing"
        raise CharacterizationError(f"{missing}; {families.hint(name, step)}" if step else missing) from None


def subcircuit_ports(path, name, step=None):
    text = netlist_text(path, name, step)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]+)", text, re.M | re.I)
    if not match:
        raise CharacterizationError(f"{path} has no .subckt {name}")
    ports = tuple(match.group(1).split())
    record, _ = record_of(name)
    expected = (record.input, record.output, *SUPPLIES)
    if sorted(ports) != sorted(expected):
        raise CharacterizationError(f"{path}: {name} has ports {' '.join(ports)}, not {', '.join(expected[:-1])} "
                                    f"and {expected[-1]}")
    return ports


def lef_area(paths, name):
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError:
            continue
        except UnicodeDecodeError as error:
            raise CharacterizationError(f"{name}: the LEF {path} is not text: "
                                        f"byte {error.start} is not UTF-8") from None
        macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        if macro:
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1))
            if size:
                return round(float(size.group(1)) * float(size.group(2)), 6)
    raise CharacterizationError(f"{name}: no LEF of {', '.join(map(str, paths)) or 'none'} gives its SIZE")


def lef_paths(config, name, root=ROOT):
    patterns = config["library"].get("lef", [])
    kit_cell = from_kit(name)
    if not patterns and not kit_cell:
        raise CharacterizationError(f"{name}: the configuration has no [library] lef, so no LEF gives its SIZE")
    paths = [root / pattern.format(cell=name) for pattern in ([patterns] if isinstance(patterns, str) else patterns)]
    if kit_cell:
        paths.append(kit_root() / KIT / KIT_LEF)
    return paths


def cells(config, netlists, names=None, root=ROOT, *, step):
    """The named cells of the configuration, or all of them; step is what writes their netlists."""
    check_library(config["library"], "the configuration")
    listed = config["library"].get("cells", [])
    if not listed:
        raise CharacterizationError("the configuration lists no [library] cells")
    names = list(names or ())
    check_named(listed, names)
    found = []
    for name in names or listed:
        record, drive = record_of(name)
        path = Path(netlists) / f"{name}.spice"

        # a kit cell is compared with a clock buffer family too, but it is no clock cell of ours
        clock = record.clock and not from_kit(name)
        found.append(Cell(name, subcircuit_ports(path, name, step), path, record.function, drive,
                          lef_area(lef_paths(config, name, root), name), clock))
    return found


def check_named(listed, names):
    for number, name in enumerate(names):
        if name not in listed:
            raise CharacterizationError(f"{name} is not a cell of the configuration")
        if name in names[:number]:
            raise CharacterizationError(f"{name} is named twice")


# cells not drawn yet

def drawn(config, names=None, pending_path=PENDING):
    """The cells of a configuration to run, the named ones or else all, and (cell, key) for each left out.

    A cell of ours that no family draws yet is left out only while a row of the pending list covers its key
    under the configuration's own name. A kit cell is always run, and a named cell that is not drawn stops.
    """
    chosen = config["library"].get("cells", []) if names is None else names
    key = LIBERTY_ROW.format(name=config["name"], cell="{cell}")
    try:
        if names is not None:
            drawn_now = families.cells()
            for name in names:
                if families.ours(name) and name not in drawn_now:
                    raise CharacterizationError(families.hint(name, "make cells"))
        kept, left = pending.drawn(chosen, key, pending_path)
    except (pending.PendingError, families.BuildError) as error:
        raise CharacterizationError(str(error)) from None
    return kept, [(name, key.format(cell=name)) for name in left]


# tables

@dataclass
class Characterised:
    cell: Cell
    corner: Corner
    slews: tuple
    loads: tuple
    grid: dict
    leakage: dict
    thresholds: Thresholds

    def table(self, name):
        return [[getattr(self.grid[(slew, load)], name) for load in self.loads] for slew in self.slews]

    def capacitance(self, edge):
        return statistics.median(getattr(entry, f"{edge}_capacitance") for entry in self.grid.values())

    def capacitance_range(self, edge):
        values = [getattr(entry, f"{edge}_capacitance") for entry in self.grid.values()]
        return min(values), max(values)

    def energy_table(self, edge):
        """Internal energy less leakage over the edge's window, in pJ."""
        leakage = statistics.mean(self.leakage.values()) * 1e-12
        return [[getattr(self.grid[(slew, load)], f"{edge}_energy")
                 - leakage * getattr(self.grid[(slew, load)], f"{edge}_window") * 1e12
                 for load in self.loads] for slew in self.slews]


def indexes(cell, corner_name, kit_text):
    """The slew and load index of a cell: the kit's own for a kit cell, the kit's rule for ours."""
    if from_kit(cell.name):
        slews, loads = kit_index(kit_text, cell.name)
    else:
        slews, base = kit_index(kit_text, kit().INDEX)
        loads = drive_loads(cell.drive, base)
    return added_slews(slews), added_loads(loads)


def characterise(cells_found, corner_list, shape, folder, workers, log=sys.stderr, points=None):
    """Every table point of every cell at every corner, in one pool; points(cell, corner, slews, loads) may pick others."""
    runner = Runner(folder, workers, log)
    plans = []
    jobs = []
    for corner in corner_list:
        kit_text = kit_liberty(corner.name)
        thresholds = kit_thresholds(kit_text)
        for cell in cells_found:
            slews, loads = indexes(cell, corner.name, kit_text)
            grid = [(slew, load) for slew in slews for load in loads] if points is None else points(cell, corner, slews, loads)
            plans.append((cell, corner, slews, loads, grid, thresholds, len(jobs)))
            jobs += [(simulate_point, (runner, cell, corner, Point(cell.name, corner.name, slew, load), shape, thresholds))
                     for slew, load in grid]
            jobs.append((simulate_leakage, (runner, cell, corner)))
    results = runner.run(jobs)
    found = []
    for cell, corner, slews, loads, grid, thresholds, start in plans:
        entries = dict(zip(grid, results[start:start + len(grid)]))
        found.append(Characterised(cell, corner, slews, loads, entries, results[start + len(grid)], thresholds))
    return found


# command

def output_paths(corner_list, out=None):
    """The Liberty file of each corner, by the name of its row's lib, in the folder out or else in LIBERTY."""
    folder = Path(out) if out else LIBERTY
    paths = {}
    for corner in corner_list:
        path = folder / liberty_file(corner)
        taken = next((name for name, known in paths.items() if known == path), None)
        if taken:
            raise CharacterizationError(f"corners {taken} and {corner.name} both write {path}")
        paths[corner.name] = path
    return paths


def also_configuration(path, first_path, first, first_corners):
    """An --also configuration and its corners, which must be the first one's cells and corners, so that
    the first one's runs serve it."""
    config = configuration(path)
    listed = config["library"].get("cells", [])
    if not listed:
        raise CharacterizationError(f"{path} lists no [library] cells")
    outside = [name for name in listed if name not in first["library"].get("cells", [])]
    if outside:
        raise CharacterizationError(f"{path} lists {', '.join(outside)}, which {first_path} does not")
    corner_list = corners(config, path)
    known = {corner.name: corner for corner in first_corners}
    for corner in corner_list:
        if corner.name not in known:
            raise CharacterizationError(f"{path} has corner {corner.name}, which {first_path} does not")
        theirs = known[corner.name]
        if (corner.section, corner.vdd, corner.temp) != (theirs.section, theirs.vdd, theirs.temp):
            raise CharacterizationError(f"{path}: corner {corner.name} differs from {first_path}'s "
                                        f"in process, vdd or temp")
    if waveform(config, path) != waveform(first, first_path):
        raise CharacterizationError(f"{path}: [models] waveform differs from {first_path}'s, "
                                    f"and both take the same runs")
    return config, corner_list


def also_paths(corner_list, path, root=ROOT):
    """The Liberty file of each corner of an --also configuration, where its row's lib says.

    A lib under lib/ is refused, so that --also never writes the committed views.
    """
    paths = {}
    for corner in corner_list:
        try:
            liberty_file(corner)
        except CharacterizationError as error:
            raise CharacterizationError(f"{path}: {error}") from None
        file = Path(root) / corner.libs[0]
        if file.resolve().is_relative_to((Path(root) / "lib").resolve()):
            raise CharacterizationError(f"{path}: corner {corner.name} names {corner.libs[0]}, in lib/, "
                                        f"which holds the committed views and which --also never writes")
        paths[corner.name] = file
    return paths


def separate(targets):
    """Refuses two corners of the configurations, as (path, {corner: file}), that would write one file."""
    writers = {}
    for number, (config_path, paths) in enumerate(targets):
        for corner, file in paths.items():
            writer = (number, corner, f"corner {corner} of {config_path}")
            taken = writers.setdefault(file.resolve(), writer)
            if taken != writer:
                raise CharacterizationError(f"{taken[2]} and {writer[2]} both write {file}")


def main(argv=None, log=sys.stderr):
    parser = argparse.ArgumentParser(prog="python -m exsyl.characterize",
                                     description="Characterises the cells of a configuration in ngspice and writes Liberty.")
    parser.add_argument("config", help="a signoff configuration, such as signoff/exsyl.toml")
    parser.add_argument("--also", action="append", metavar="CONFIG",
                        help="another configuration of some of the same cells and corners, whose own Liberty is "
                             "written from the same runs where its rows' lib name it; may be given again")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="cells of the configuration to run, default all")
    parser.add_argument("--out", help="folder for the Liberty files, each named as its corner's lib, default build/lib")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--folder", help="run folders, default build/characterize/NAME")
    parser.add_argument("--workers", type=workers_count, default=None, help="default: the cores this process may use")
    arguments = parser.parse_args(argv)
    also = arguments.also or []
    try:
        config = configuration(arguments.config)
        corner_list = corners(config, arguments.config)
        paths = output_paths(corner_list, arguments.out)
        shape = waveform(config, arguments.config)
        others = []
        for path in also:
            other, other_corners = also_configuration(path, arguments.config, config, corner_list)
            others.append((path, other, other_corners, also_paths(other_corners, path)))
        separate([(arguments.config, paths)] + [(path, other_paths) for path, _, _, other_paths in others])

        # cells to run, and those left out while their pending rows stand
        check_named(config["library"].get("cells", []), arguments.cells or [])
        names, left = drawn(config, arguments.cells, PENDING)
        if not names and config["library"].get("cells"):
            raise CharacterizationError(f"{arguments.config} lists no cell that is drawn yet")
        written = []
        for path, other, _, _ in others:
            listed = other["library"].get("cells", [])
            named = None if arguments.cells is None else [name for name in arguments.cells if name in listed]
            if named == []:
                raise CharacterizationError(f"{path} lists none of the cells named")
            other_names, other_left = drawn(other, named, PENDING)
            if not other_names:
                raise CharacterizationError(f"{path} lists no cell that is drawn yet")
            written.append(other_names)
            left += other_left
        for name, key in left:
            print(f"characterize: skips {name}, which is not drawn yet ({release.shown(PENDING)} {key})",
                  file=log, flush=True)

        netlists = ROOT / arguments.netlists
        step = extraction(arguments.config, netlists, cells_named=arguments.cells or ())
        found = cells(config, netlists, names, step=step)
        folder = Path(arguments.folder or ROOT / "build" / "characterize" / config["name"])
        workers = arguments.workers or workers_available()

        # the first line names --also and --cells but not --out, so that make lib and make views write the same text
        command = f"python -m exsyl.characterize {arguments.config}"
        command += "".join(f" --also {path}" for path in also)
        if arguments.cells:
            command += f" --cells {' '.join(arguments.cells)}"
        results = characterise(found, corner_list, shape, folder, workers, log)

        # one library per configuration and corner, from the same results
        libraries = [(corner_list, paths, names)]
        libraries += [(other_corners, other_paths, other_names)
                      for (_, _, other_corners, other_paths), other_names in zip(others, written)]
        for library_corners, library_paths, library_names in libraries:
            for corner in library_corners:
                chosen = sorted((result for result in results
                                 if result.corner.name == corner.name and result.cell.name in library_names),
                                key=lambda result: library_names.index(result.cell.name))
                path = library_paths[corner.name]
                try:
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(liberty(path.stem, command, chosen))
                except OSError as error:
                    raise CharacterizationError(f"cannot write {path}: {error.strerror}") from None
                print(f"characterize: wrote {release.shown(path)}", file=log, flush=True)
    except CharacterizationError as error:
        print(f"characterize: {error}", file=log)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
