import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from exsyl import families
from exsyl.configuration import CharacterizationError, Corner
from exsyl.decks import parse as parse_measures
from exsyl.runs import workers_available, workers_count

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "central.limits.toml"
LENGTH = 0.13
FIGURES = ("tplh", "tphl", "trise", "tfall")

# the bench's ramp is 0.0966 ns from 20% to 80%, so the full swing takes 0.161 ns
RAMP = 0.0966 / 0.6
RISE_AT = 1.0
FALL_AT = 3.0
STOP = 5.0
STEP = 0.001
TIMEOUT = 120

# bench load per unit of drive, in fF
LOAD_PER_DRIVE = 10


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    count: int
    nmos: float
    pmos: float

    def total(self):
        return round(self.count * self.nmos, 3), round(self.count * self.pmos, 3)


@dataclass(frozen=True)
class Design:
    cell: str
    load_ff: float
    first: Stage
    second: Stage

    def widths(self):
        return self.first.total() + self.second.total()


@dataclass(frozen=True)
class Point:
    design: Design
    corner: str
    tplh: float
    tphl: float
    trise: float
    tfall: float

    @property
    def delay_mismatch_pct(self):
        return 100 * (self.tplh - self.tphl) / ((self.tplh + self.tphl) / 2)

    @property
    def slew_mismatch_pct(self):
        return 100 * (self.trise - self.tfall) / ((self.trise + self.tfall) / 2)


@dataclass(frozen=True)
class Plan:
    design: Design
    second_pmos: tuple
    first_pmos: tuple
    rounds: int


def family(cell):
    """The family record and drive of one of our cells."""
    try:
        return families.member(cell)
    except families.BuildError as error:
        raise SizingError(str(error)) from None


def positive(width):
    return isinstance(width, (int, float)) and not isinstance(width, bool) and width > 0


def checked_stage(cell, what, value):
    """A stage given in a record as (fingers, NMOS width, PMOS width) per finger."""
    if (not isinstance(value, tuple) or len(value) != 3 or type(value[0]) is not int or value[0] < 1
            or not all(map(positive, value[1:]))):
        raise SizingError(f"{cell}: {what} is {value!r}, not (fingers, NMOS width, PMOS width) of positive numbers")
    return Stage(*value)


def checked_widths(cell, what, value):
    if not isinstance(value, tuple) or not value or not all(map(positive, value)):
        raise SizingError(f"{cell}: {what} is {value!r}, not a tuple of positive widths")
    return value


def plan(cell):
    """The sweep plan of a clock buffer, from the sweep that its family record holds for its drive."""
    record, drive = family(cell)
    if not record.sweeps:
        raise SizingError(f"{cell} is a cell of the {record.kind} family, whose record holds no sweep")
    if drive not in record.sweeps:
        raise SizingError(f"{cell} has no sweep in its family record, which sweeps "
                          f"{', '.join(record.name(swept) for swept in sorted(record.sweeps))}")
    sweep = record.sweeps[drive]
    keys = ("first", "second", "second_pmos", "first_pmos", "rounds")
    if not isinstance(sweep, dict) or any(key not in sweep for key in keys):
        raise SizingError(f"{cell}: the sweep of its family record needs {', '.join(keys)}")
    rounds = sweep["rounds"]
    if type(rounds) is not int or rounds < 1:
        raise SizingError(f"{cell}: the sweep's rounds is {rounds!r}, not a whole number of 1 or more")
    design = Design(cell, LOAD_PER_DRIVE * drive, checked_stage(cell, "the sweep's first stage", sweep["first"]),
                    checked_stage(cell, "the sweep's second stage", sweep["second"]))
    return Plan(design, checked_widths(cell, "the sweep's second_pmos", sweep["second_pmos"]),
                checked_widths(cell, "the sweep's first_pmos", sweep["first_pmos"]), rounds)


def plans():
    """The cells with a sweep in their family record, in the order of the records and drives."""
    try:
        found = families.records()
    except families.BuildError as error:
        raise SizingError(str(error)) from None
    return tuple(record.name(drive) for record in found for drive in sorted(record.sweeps))


def committed(cell):
    """The design point that the family record draws for one of our cells."""
    record, drive = family(cell)
    if drive not in record.sizes:
        raise SizingError(f"{cell} has no drawn stages in its family record")
    drawn = record.sizes[drive]
    if not isinstance(drawn, tuple) or len(drawn) != 2:
        raise SizingError(f"{cell}: the drawn stages are {drawn!r}, not a first and a second stage")
    return Design(cell, LOAD_PER_DRIVE * drive, checked_stage(cell, "the drawn first stage", drawn[0]),
                  checked_stage(cell, "the drawn second stage", drawn[1]))


def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from None


def corners(path=LIMITS):
    """The specification's corners, each with its section of cornerMOSlv.lib."""
    found = []
    for row in read(path).get("corner", []):
        try:
            found.append(Corner(row["name"], f"mos_{row['process']}", float(row["vdd"]), float(row["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {row.get('name', '?')} needs a name, process, vdd and temp") from None
    if not found:
        raise SizingError(f"{path} has no [[corner]]")
    return tuple(found)


def limits(path=LIMITS, cell=None):
    """The delay and slew balance rows of a cell, by default the first cell with a sweep, as (delay max,
    slew max) in percent. The specification names its rows by the cell name without the library's prefix."""
    if cell is None:
        swept = plans()
        if not swept:
            raise SizingError("no family record holds a sweep, so the specification rows have no default cell")
        cell = swept[0]
    spec = read(path)
    short = cell.split("_", 1)[-1]
    rows = {row.get("name"): row for row in spec.get("spec", [])}
    found = []
    for aim in ("delay", "slew"):
        name = f"{short}_{aim}_balance"
        if name not in rows or "max" not in rows[name]:
            raise SizingError(f"{path} has no spec row {name} with a max")
        found.append(float(rows[name]["max"]))
    return tuple(found)


def netlist(design):
    """The schematic of a design point, one device line per finger as in cdl/."""
    record, _ = family(design.cell)
    if len(record.inner) != 1:
        raise SizingError(f"{design.cell}: its family record has {len(record.inner)} inner nodes, not the one "
                          "between two stages")
    lines = [f".subckt {design.cell} {record.input} {record.output} VDD VSS"]
    number = 0
    stages = ((record.input, record.inner[0], design.first), (record.inner[0], record.output, design.second))
    for net_in, net_out, drawn in stages:
        for _ in range(drawn.count):
            lines.append(f"XN{number} {net_out} {net_in} VSS VSS sg13_lv_nmos w={drawn.nmos:.3f}u l={LENGTH}u ng=1")
            lines.append(f"XP{number} {net_out} {net_in} VDD VDD sg13_lv_pmos w={drawn.pmos:.3f}u l={LENGTH}u ng=1")
            number += 1
    lines.append(".ends")
    return "\n".join(lines)


def deck(design, corner):
    vdd = corner.vdd
    return f"""{design.cell} balance point
.lib cornerMOSlv.lib {corner.section}
.temp {corner.temp}
.param vdd={vdd}
{netlist(design)}
Vsupply vdd 0 {vdd}
Vinput a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP:.6f}n {vdd} {FALL_AT}n {vdd} {FALL_AT + RAMP:.6f}n 0)
Xdut a x vdd 0 {design.cell}
Cload x 0 {design.load_ff}f
.tran {STEP}n {STOP}n
.meas tran tplh trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1
.meas tran tphl trig v(a) val={vdd / 2} fall=1 targ v(x) val={vdd / 2} fall=1
.meas tran trise trig v(x) val={0.2 * vdd:.4f} rise=1 targ v(x) val={0.8 * vdd:.4f} rise=1
.meas tran tfall trig v(x) val={0.8 * vdd:.4f} fall=1 targ v(x) val={0.2 * vdd:.4f} fall=1
.end
"""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    init = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SizingError(f"the kit's ngspice set-up {init} is missing")
    return Path(root), init


def prepare(folder, design, corner):
    """A run folder with the kit's .spiceinit, which alone loads the PSP OSDI, and one thread."""
    _, init = kit_root()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "point.sp").write_text(deck(design, corner))
    return folder / "point.sp"


def parse(text, where):
    """The four times in seconds from ngspice's output; a failed, missing or garbled measure stops."""
    try:
        values = parse_measures(text, FIGURES, where)
    except CharacterizationError as error:
        raise SizingError(str(error)) from None
    for name, value in values.items():
        if value <= 0:
            raise SizingError(f"{where}: measure {name} printed {value:g}, not a positive time")
    return values


def simulate(design, corner, folder):
    root, _ = kit_root()
    path = prepare(folder, design, corner)
    where = f"{design.cell} at {corner.name}, widths {format_widths(design)}"
    environment = dict(os.environ, PDK_ROOT=str(root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                             capture_output=True, encoding="utf-8", errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{where}: ngspice ran past {TIMEOUT} s") from None
    (folder / "point.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SizingError(f"{where}: ngspice exited with {run.returncode}, see {folder / 'point.out'}")
    values = parse(run.stdout, where)
    return Point(design, corner.name, **{name: values[name] * 1e9 for name in FIGURES})


def format_widths(design):
    first_n, first_p, second_n, second_p = design.widths()
    return f"first {first_n}/{first_p} um, second {second_n}/{second_p} um"


def margin(points, delay_max, slew_max):
    """The least fraction of either limit left over at any corner of one design point."""
    return min(min(1 - abs(p.delay_mismatch_pct) / delay_max, 1 - abs(p.slew_mismatch_pct) / slew_max)
               for p in points)


def pick_slew(candidates):
    """The design whose worst corner has the smallest slew mismatch."""
    return min(candidates, key=lambda points: max(abs(p.slew_mismatch_pct) for p in points))


def pick_margin(candidates, delay_max, slew_max):
    """The design with the larger margin to both rows at both corners."""
    return max(candidates, key=lambda points: margin(points, delay_max, slew_max))


class Sweep:
    def __init__(self, folder, corners, workers=None, log=sys.stderr):
        self.folder = Path(folder)
        self.corners = corners
        self.workers = workers or workers_available()
        self.log = log
        self.runs = 0

    def points(self, designs):
        corners = self.corners
        jobs = [(design, corner) for design in designs for corner in corners]
        folders = []
        for design, corner in jobs:
            self.runs += 1
            folders.append(self.folder / f"run_{self.runs:03d}_{corner.name}")
        with ThreadPoolExecutor(self.workers) as pool:
            results = list(pool.map(lambda job: simulate(*job), [(d, c, f) for (d, c), f in zip(jobs, folders)]))
        for point in results:
            print(f"{point.corner:16} {format_widths(point.design):40} "
                  f"delay {point.delay_mismatch_pct:+6.2f}%  slew {point.slew_mismatch_pct:+6.2f}%",
                  file=self.log, flush=True)
        return [results[index:index + len(corners)] for index in range(0, len(results), len(corners))]


def size(plan, folder, workers=None, log=sys.stderr, limits_path=LIMITS):
    """Output stage PMOS for equal slews, then first stage PMOS for equal delays, for a fixed count of rounds."""
    delay_max, slew_max = limits(limits_path, plan.design.cell)
    sweep = Sweep(folder, corners(limits_path), workers, log)
    design = plan.design
    history = []
    for round_number in range(1, plan.rounds + 1):
        designs = [replace(design, second=replace(design.second, pmos=width)) for width in plan.second_pmos]
        results = sweep.points(designs)
        history.append((round_number, "second", results))
        design = pick_slew(results)[0].design

        designs = [replace(design, first=replace(design.first, pmos=width)) for width in plan.first_pmos]
        results = sweep.points(designs)
        history.append((round_number, "first", results))
        chosen = pick_margin(results, delay_max, slew_max)
        design = chosen[0].design
    return chosen, history, sweep.runs


def table(history, chosen):
    """The sweep as an reStructuredText table of widths and both mismatches at each corner of the chosen point."""
    corners = [point.corner for point in chosen]
    header = ["round", "swept", "first P (um)", "second P (um)"]
    for corner in corners:
        header += [f"delay {corner} (%)", f"slew {corner} (%)"]
    rows = []
    for round_number, swept, results in history:
        for points in results:
            found = [point.corner for point in points]
            if found != corners:
                raise SizingError(f"round {round_number} of the {swept} sweep has corners {', '.join(found)}, "
                                  f"but the chosen point has corners {', '.join(corners)}")
            _, first_p, _, second_p = points[0].design.widths()
            row = [str(round_number), swept, f"{first_p:.2f}", f"{second_p:.2f}"]
            for point in points:
                row += [f"{point.delay_mismatch_pct:+.2f}", f"{point.slew_mismatch_pct:+.2f}"]
            if points[0].design == chosen[0].design and (round_number, swept) == history[-1][:2]:
                row[1] += " (chosen)"
            rows.append(row)
    widths = [max(len(cells[index]) for cells in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    try:
        swept = plans()
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    parser = argparse.ArgumentParser(prog="python -m exsyl.sizing",
                                     description="Sizes a clock buffer's two stages for matched edges and delays.")
    parser.add_argument("cell", metavar="{" + ",".join(sorted(swept)) + "}")
    parser.add_argument("--folder", default=None, help="run folders, default build/sizing/CELL")
    parser.add_argument("--workers", type=workers_count, default=None, help="default: the cores this process may use")
    arguments = parser.parse_args(argv)
    try:
        chosen_plan = plan(arguments.cell)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder or ROOT / "build" / "sizing" / arguments.cell)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        chosen, history, runs = size(chosen_plan, folder, arguments.workers)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    delay_max, slew_max = limits(cell=arguments.cell)
    print(table(history, chosen))
    print()
    design = chosen[0].design
    print(f"chosen: {format_widths(design)}, first stage {design.first.count} fingers of "
          f"{design.first.nmos}/{design.first.pmos} um, second stage {design.second.count} fingers of "
          f"{design.second.nmos}/{design.second.pmos} um; {runs} ngspice runs")
    for point in chosen:
        print(f"{point.corner}: tplh {point.tplh * 1000:.1f} ps, tphl {point.tphl * 1000:.1f} ps, "
              f"trise {point.trise * 1000:.1f} ps, tfall {point.tfall * 1000:.1f} ps, "
              f"delay mismatch {point.delay_mismatch_pct:+.2f}% (limit {delay_max:g}), "
              f"slew mismatch {point.slew_mismatch_pct:+.2f}% (limit {slew_max:g})")
    print(f"margin to both rows: {margin(chosen, delay_max, slew_max):.2f} of the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
