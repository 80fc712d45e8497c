import argparse
import contextlib
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from exsyl import families, pending, release
from exsyl.configuration import (TYPICAL_PROCESS, CharacterizationError, Corner, check_library,
                                   configuration, corner_of, corners, liberty_file, merge_corners,
                                   read_toml, waveform)

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
NETLISTS = ROOT / "build" / "extracted"
LIBERTY = ROOT / "build" / "lib"
PENDING = pending.PENDING
SUPPLIES = ("VDD", "VSS")

TIMEOUT = 300
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")

# ngspice caps its step at the print step, so this bounds the step between edges too
STEP_LEAST = 1e-12
STEP_MOST = 2e-12

# the make targets that extract a configuration into NETLISTS
EXTRACT_STEPS = {"signoff/central.toml": "make lib", "signoff/exsyl.toml": "make lib",
                 "signoff/kitref.toml": "make kitref"}

# the pending row that lets a cell not drawn yet out of a configuration's Liberty
LIBERTY_ROW = "{name}:liberty:{cell}/*"

# the kit's first load interval spans 0.001 pF to 0.0234 pF times the drive, and delay bends inside it; two
# points at a ratio of 2.9 serve drive 1, but drive 8 was 6% off a straight line between points 3.7 apart
FIRST_RATIO = 3

# steps of a second and third attempt, as shares of the first
RETRY_STEPS = (0.75, 0.5)

# the output settles within this share of the swing before the next edge starts
SETTLED = 0.01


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


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    slew: float
    load: float


@dataclass
class Thresholds:
    delay: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0
    header: dict = field(default_factory=dict)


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


# kit files

def kit():
    """The module of cells/ that names the kit cells serving around ours."""
    try:
        return families.kit()
    except families.BuildError as error:
        raise CharacterizationError(str(error)) from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterizationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise CharacterizationError(f"{path} is missing")
    return Path(root)


def kit_liberty(corner):
    path = kit_root() / KIT / KIT_LIBERTY.format(corner=corner)
    try:
        return path.read_text()
    except OSError:
        raise CharacterizationError(f"the kit has no Liberty for corner {corner} ({path})") from None


def numbers(text):
    return tuple(float(word) for word in text.replace(",", " ").split())


def kit_cell_text(liberty, cell):
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", liberty)
    if not start:
        raise CharacterizationError(f"the kit's Liberty has no cell {cell}")
    following = re.search(r"\bcell\s*\(", liberty[start.end():])
    return liberty[start.end():start.end() + following.start()] if following else liberty[start.end():]


def kit_index(liberty, cell):
    """The slew and load index of the first cell_rise table of a kit cell."""
    text = kit_cell_text(liberty, cell)
    match = re.search(r"cell_rise\s*\(\s*\w+\s*\)\s*{\s*index_1\s*\(\s*\"([^\"]+)\"\s*\)\s*;\s*"
                      r"index_2\s*\(\s*\"([^\"]+)\"\s*\)", text)
    if not match:
        raise CharacterizationError(f"the kit's Liberty has no cell_rise index for {cell}")
    return numbers(match.group(1)), numbers(match.group(2))


def kit_table(liberty, cell, name):
    """(slews, loads, rows) of a kit cell's table, such as cell_rise."""
    text = kit_cell_text(liberty, cell)
    match = re.search(rf"\b{name}\s*\(\s*\w+\s*\)\s*{{\s*index_1\s*\(\s*\"([^\"]+)\"\s*\)\s*;\s*"
                      rf"index_2\s*\(\s*\"([^\"]+)\"\s*\)\s*;\s*values\s*\(([^)]*)\)", text)
    if not match:
        raise CharacterizationError(f"the kit's Liberty has no {name} table for {cell}")
    slews, loads = numbers(match.group(1)), numbers(match.group(2))
    rows = [numbers(row) for row in re.findall(r"\"([^\"]+)\"", match.group(3))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharacterizationError(f"the kit's {name} table for {cell} is not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def kit_thresholds(liberty):
    found = Thresholds()
    for name in THRESHOLDS:
        match = re.search(rf"^\s*{name}\s*:\s*([-\d.eE+]+)\s*;", liberty, re.M)
        if not match:
            raise CharacterizationError(f"the kit's Liberty has no {name}")
        found.header[name] = float(match.group(1))
    header = found.header
    for group in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if header[f"{group}_fall"] != header[f"{group}_rise"]:
            raise CharacterizationError(f"the kit's Liberty has {group}_rise and {group}_fall apart")
    if header["output_threshold_pct_rise"] != header["input_threshold_pct_rise"]:
        raise CharacterizationError("the kit's Liberty times inputs and outputs at different thresholds")

    # the decks measure the output between the slew thresholds as they stand
    if header["slew_derate_from_library"] != 1:
        raise CharacterizationError(f"the kit's Liberty has slew_derate_from_library "
                                    f"{header['slew_derate_from_library']:g}, and the characteriser takes 1 only")
    found.delay = header["input_threshold_pct_rise"] / 100
    found.lower = header["slew_lower_threshold_pct_rise"] / 100
    found.upper = header["slew_upper_threshold_pct_rise"] / 100
    found.derate = header["slew_derate_from_library"]
    return found


# indexes

def added_slews(slews):
    """The kit's slews with one more halfway between the first two."""
    if len(slews) < 2:
        raise CharacterizationError("a slew index needs two points at least")
    return tuple(sorted({*slews, round((slews[0] + slews[1]) / 2, 6)}))


def added_loads(loads):
    """The kit's loads with two or more spaced geometrically in the first interval, at most FIRST_RATIO apart."""
    if len(loads) < 2 or loads[0] <= 0 or loads[1] <= loads[0]:
        raise CharacterizationError("a load index needs two rising points at least, the first above zero")
    span = loads[1] / loads[0]
    count = max(2, math.ceil(math.log(span) / math.log(FIRST_RATIO) - 1e-9) - 1)
    ratio = span ** (1 / (count + 1))
    return tuple(sorted({*loads, *(round(loads[0] * ratio ** step, 6) for step in range(1, count + 1))}))


def drive_loads(drive, base):
    """The kit's load rule for drive N, 0.001 pF first and then the drive-1 points times N."""
    return (base[0], *(round(load * drive, 6) for load in base[1:]))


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


# input edge

def edge(shape, slew, thresholds):
    """Times relative to the 50% crossing, scaled so that the lower to upper time is the slew."""
    times, shares = shape
    lower, middle, upper = (interpolate(mark, shares, times)
                            for mark in (thresholds.lower, thresholds.delay, thresholds.upper))
    scale = slew * thresholds.derate / (upper - lower)
    return tuple((time - middle) * scale for time in times), shares


def interpolate(value, xs, ys):
    for index in range(len(xs) - 1):
        if xs[index] <= value <= xs[index + 1]:
            span = xs[index + 1] - xs[index]
            return ys[index] + (ys[index + 1] - ys[index]) * (value - xs[index]) / span
    raise CharacterizationError(f"{value} lies outside {xs[0]} to {xs[-1]}")


def source(shape, slew, thresholds, rise_at, fall_at, vdd):
    """PWL points of an input that rises with its 50% crossing at rise_at and falls at fall_at."""
    times, shares = edge(shape, slew, thresholds)
    points = [(0.0, 0.0)]
    points += [(rise_at + time, vdd * share) for time, share in zip(times, shares)]
    points += [(fall_at + time, vdd * (1 - share)) for time, share in zip(times, shares)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# decks

@dataclass(frozen=True)
class Timing:
    lead: float
    tail: float
    rise_at: float
    fall_at: float
    stop: float
    step: float

    @property
    def windows(self):
        """(start, end) of the two edges' windows; the second ends two steps before the stop."""
        return ((self.rise_at - self.lead, self.fall_at - self.lead),
                (self.fall_at - self.lead, self.stop - 2 * self.step))


def timing(shape, slew, load, drive, thresholds):
    times, _ = edge(shape, slew, thresholds)
    lead, tail = -times[0], times[-1]

    # a generous settling time, checked by the deck itself before each edge
    settle = 1e-9 + 2.5e4 * load / drive
    rise_at = lead + 0.1e-9
    fall_at = rise_at + tail + settle + lead
    stop = fall_at + tail + settle
    step = min(max(slew / 50, STEP_LEAST), STEP_MOST)

    # ngspice can stop with "timestep too small" when the end falls just off its step grid
    stop = step * math.ceil(stop / step + 5)
    return Timing(lead, tail, rise_at, fall_at, stop, step)


def header(cell, corner):
    nodes = {"VDD": "vdd", "VSS": "vss", cell.input: "a"}
    return "\n".join([
        f"{cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp:g}",
        f".include {cell.netlist.resolve()}",
        f"Vvdd vdd 0 {corner.vdd:g}",
        "Vvss vss 0 0",
        f"Xcell {' '.join(nodes.get(port, 'out') for port in cell.ports)} {cell.name}",
    ])


def transient_deck(cell, corner, point, shape, thresholds, step=None, record=None):
    vdd = corner.vdd
    plan = timing(shape, point.slew * 1e-9, point.load * 1e-12, cell.drive, thresholds)
    first, second = ("fall", "rise") if cell.inverting else ("rise", "fall")
    middle, lower, upper = (vdd * share for share in (thresholds.delay, thresholds.lower, thresholds.upper))
    lines = [header(cell, corner),
             f"Va a 0 pwl({source(shape, point.slew * 1e-9, thresholds, plan.rise_at, plan.fall_at, vdd)})",
             f"Cload out 0 {point.load:.6g}p",
             f".tran {step or plan.step:.3e} {plan.stop:.6e}"]
    for number, (input_edge, output_edge, (start, end)) in enumerate(
            (("rise", first, plan.windows[0]), ("fall", second, plan.windows[1])), start=1):
        low, high = (lower, upper) if output_edge == "rise" else (upper, lower)
        lines += [
            f".meas tran delay{number} trig v(a) val={middle:.6g} {input_edge}=1 targ v(out) val={middle:.6g} {output_edge}=1",
            f".meas tran slew{number} trig v(out) val={low:.6g} {output_edge}=1 targ v(out) val={high:.6g} {output_edge}=1",
            f".meas tran supply{number} integ i(vvdd) from={start:.6e} to={end:.6e}",
            f".meas tran ground{number} integ i(vvss) from={start:.6e} to={end:.6e}",
            f".meas tran input{number} integ i(va) from={start:.6e} to={end:.6e}",
            f".meas tran settled{number} find v(out) at={end:.6e}",
        ]
    if record:
        lines += [".control", "run", f"wrdata {record} v(out)", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n", plan


def leakage_deck(cell, corner):
    vdd = corner.vdd
    lines = [header(cell, corner), "Va a 0 0", ".control"]
    for state, volts in (("low", 0), ("high", vdd)):
        lines += [f"alter va dc = {volts:g}", "op",
                  f"let power = -i(vvdd) * {vdd:g} - i(va) * {volts:g}",
                  f"echo leakage_{state} = $&power",
                  f"echo level_{state} = $&v(out)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, names, where):
    """{name: value} for each measure; a failed, missing, doubled or garbled one stops."""
    values = {}
    for line in text.splitlines():
        failed = re.match(r"\s*\.?meas\s+\w+\s+(\w+)\s.*\bfailed!", line, re.I) or \
            re.match(r"\s*error:\s*measure\s+(\w+)", line, re.I)
        if failed and failed.group(1).lower() in names:
            raise CharacterizationError(f"{where}: measure {failed.group(1).lower()} found no crossing")
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise CharacterizationError(f"{where}: measure {name} printed {word!r}, not a number")
        if name in values:
            raise CharacterizationError(f"{where}: measure {name} is printed twice")
        values[name] = float(word)
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterizationError(f"{where}: ngspice printed no {', '.join(missing)}")
    return values


TRANSIENT = ("delay1", "slew1", "supply1", "ground1", "input1", "settled1",
             "delay2", "slew2", "supply2", "ground2", "input2", "settled2")
LEAKAGE = ("leakage_low", "level_low", "leakage_high", "level_high")


def check_levels(cell, vdd, values, where, names):
    """Each named level must sit within SETTLED of the rail that the function gives."""
    for name, high in names:
        expected = vdd if high else 0.0

        # a relative margin of 1e-9 keeps an output exactly on the limit from failing by rounding
        if abs(values[name] - expected) > SETTLED * vdd * (1 + 1e-9):
            raise CharacterizationError(f"{where}: the output is {values[name]:.4g} V at {name}, "
                                        f"not within {SETTLED:.0%} of {expected:g} V")


@dataclass(frozen=True)
class Edges:
    """One transient's figures, by output edge: delays and slews in ns, energy in pJ, charge over swing in pF."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_energy: float
    fall_energy: float
    rise_capacitance: float
    fall_capacitance: float
    rise_window: float
    fall_window: float


def figures(cell, corner, point, values, plan, where):
    vdd = corner.vdd
    high_first = not cell.inverting
    check_levels(cell, vdd, values, where, (("settled1", high_first), ("settled2", not high_first)))
    for name in ("slew1", "slew2"):
        if values[name] <= 0:
            raise CharacterizationError(f"{where}: measure {name} printed {values[name]:g}, not a positive time")
    load_share = 0.5 * point.load * 1e-12 * vdd ** 2

    # the energy of an edge is VDD times the mean of the charge drawn from VDD and returned to VSS
    energy = [vdd * (-values[f"supply{number}"] + values[f"ground{number}"]) / 2 - load_share
              for number in (1, 2)]
    windows = [end - start for start, end in plan.windows]
    capacitance = (-values["input1"] / vdd, values["input2"] / vdd)

    # the output rises on the first edge, where the input rises, unless the cell inverts
    rise = 0 if high_first else 1
    fall = 1 - rise
    delays = (values["delay1"] * 1e9, values["delay2"] * 1e9)
    slews = (values["slew1"] * 1e9, values["slew2"] * 1e9)
    return Edges(delays[rise], delays[fall], slews[rise], slews[fall], energy[rise] * 1e12, energy[fall] * 1e12,
                 capacitance[0] * 1e12, capacitance[1] * 1e12, windows[rise], windows[fall])


# runs

def run_deck(deck, folder, where, timeout=TIMEOUT, watch=None):
    """One batch run of a deck file in a run folder, its output kept in run.out there.

    watch(process) is a context manager around the run, through which a pool can kill it.
    """
    environment = dict(os.environ, PDK_ROOT=str(kit_root()), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                   encoding="utf-8", errors="replace",
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    except FileNotFoundError:
        raise CharacterizationError("ngspice is not on PATH") from None
    with watch(process) if watch else contextlib.nullcontext():
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            kill(process)
            process.communicate()
            raise CharacterizationError(f"{where}: ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.out").write_text(stdout + stderr)
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def kill(process):
    # the run has a session of its own, so that a shell in place of ngspice goes with its children
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


class Stopped(Exception):
    """A job that the pool stopped after another job had failed."""


class Runner:
    def __init__(self, folder, workers, log=sys.stderr, timeout=TIMEOUT):
        self.folder = Path(folder)
        self.workers = max(1, workers)
        self.log = log
        self.timeout = timeout
        self.done = 0
        self.planned = 0
        self.made = 0
        self.naming = threading.Lock()
        self.local = threading.local()
        self.stopped = threading.Event()
        self.processes = set()

    def prepare(self):
        init = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise CharacterizationError(f"the kit's ngspice set-up {init} is missing")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.init = init
        self.made = 0
        self.local = threading.local()
        self.stopped.clear()

    def add_folder(self):
        with self.naming:
            path = self.folder / f"worker_{self.made}"
            self.made += 1
        path.mkdir(parents=True)

        # the kit's .spiceinit alone loads the PSP OSDI, and this ngspice runs two threads unless told
        shutil.copyfile(self.init, path / ".spiceinit")
        with open(path / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        return path

    def run_folder(self):
        """The calling thread's run folder, made at its first run."""
        path = getattr(self.local, "folder", None)
        if path is None:
            path = self.local.folder = self.add_folder()
        return path

    @contextlib.contextmanager
    def watch(self, process):
        with self.naming:
            self.processes.add(process)
            if self.stopped.is_set():
                kill(process)
        try:
            yield
        finally:
            with self.naming:
                self.processes.discard(process)

    def stop(self):
        """Stops every job: runs under way are killed, and a job that comes to ngspice later raises Stopped.

        Returns True for the call that stopped the pool, and False once it had stopped.
        """
        with self.naming:
            first = not self.stopped.is_set()
            self.stopped.set()
            for process in self.processes:
                kill(process)
        return first

    def ngspice(self, deck, where, read):
        """read(output, folder) of one run; a thread whose run failed moves to a fresh folder, so that its deck and log stay.

        deck may be a list of decks that differ in their step only. The next is run where ngspice stops with
        "timestep too small", which it did at a few PWL corners on one step and not on a smaller one.
        """
        if self.stopped.is_set():
            raise Stopped(where)
        folder = self.run_folder()
        try:
            return self.attempt(folder, deck, where, read)
        except BaseException:
            self.local.folder = None
            raise

    def attempt(self, folder, deck, where, read):
        for attempt in [deck] if isinstance(deck, str) else deck:
            (folder / "run.sp").write_text(attempt)
            run = run_deck(folder / "run.sp", folder, where, self.timeout, self.watch)
            if "timestep too small" not in (run.stdout + run.stderr).lower():
                break
        if run.returncode != 0:
            raise CharacterizationError(f"{where}: ngspice exited with {run.returncode}, see {folder}/run.out")
        try:
            return read(run.stdout, folder)
        except CharacterizationError as error:
            raise CharacterizationError(f"{error} (run in {folder})") from None

    def report(self):
        self.done += 1
        step = max(1, self.planned // 20)
        if self.done == self.planned or self.done % step == 0:
            print(f"characterize: {self.done} of {self.planned} runs", file=self.log, flush=True)

    def job(self, function, arguments):
        # The failing job stops the pool itself, so that its worker takes no further job. A job that fails
        # after the pool stopped, such as a run that was killed, is only stopped, so that the first cause is told.
        if self.stopped.is_set():
            raise Stopped(function.__name__)
        try:
            return function(*arguments)
        except BaseException:
            if not self.stop():
                raise Stopped(function.__name__) from None
            raise

    def run(self, jobs):
        """Runs (function, arguments) jobs in the pool and returns their results in order.

        The first failure kills the runs under way and stops the rest, and its error is raised.
        """
        self.planned = len(jobs)
        self.done = 0
        self.prepare()
        results = [None] * len(jobs)
        pool = ThreadPoolExecutor(self.workers)
        try:
            futures = {pool.submit(self.job, function, arguments): index for index, (function, arguments) in enumerate(jobs)}
            pending = set(futures)
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in sorted(finished, key=futures.get):
                    error = future.exception()

                    # a stopped job can finish before the failure that stopped it reaches this loop
                    if isinstance(error, Stopped):
                        continue
                    if error is not None:
                        raise error
                    results[futures[future]] = future.result()
                    self.report()
        except BaseException:
            self.stop()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        return results


def describe(cell, corner, point=None):
    where = f"{cell.name} at {corner.name}"
    if point:
        where += f", slew {point.slew:g} ns, load {point.load:g} pF"
    return where


def simulate_point(runner, cell, corner, point, shape, thresholds):
    deck, plan = transient_deck(cell, corner, point, shape, thresholds)
    decks = [deck] + [transient_deck(cell, corner, point, shape, thresholds, step=plan.step * factor)[0]
                      for factor in RETRY_STEPS]
    where = describe(cell, corner, point)
    return runner.ngspice(decks, where, lambda text, folder: figures(cell, corner, point, parse(text, TRANSIENT, where),
                                                                    plan, where))


def simulate_leakage(runner, cell, corner):
    where = describe(cell, corner) + ", leakage"
    values = runner.ngspice(leakage_deck(cell, corner), where, lambda text, folder: parse(text, LEAKAGE, where))
    high_output_when_low = cell.inverting
    check_levels(cell, corner.vdd, values, where, (("level_low", high_output_when_low),
                                                   ("level_high", not high_output_when_low)))
    for state in ("low", "high"):
        if values[f"leakage_{state}"] <= 0:
            raise CharacterizationError(f"{where}: leakage with {cell.input} {state} is {values[f'leakage_{state}']:g} W, "
                                        f"not positive")
    return {f"!{cell.input}": values["leakage_low"] * 1e12, cell.input: values["leakage_high"] * 1e12}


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


# liberty

def format_number(value):
    return f"{value:.6g}"


def format_list(values):
    return ", ".join(format_number(value) for value in values)


def table_text(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{format_list(row)}"' for row in values)
    return (f"{pad}{name} ({template}) {{\n"
            f'{pad}  index_1 ("{format_list(slews)}");\n'
            f'{pad}  index_2 ("{format_list(loads)}");\n'
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n"
            f"{pad}}}\n")


def shape(result):
    return f"{len(result.slews)}x{len(result.loads)}"


def cell_text(result):
    cell, slews, loads = result.cell, result.slews, result.loads
    output = cell.output
    sense = "negative_unate" if cell.inverting else "positive_unate"
    rise, fall = result.capacitance("rise"), result.capacitance("fall")
    rise_range, fall_range = result.capacitance_range("rise"), result.capacitance_range("fall")
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {format_number(cell.area)};"]
    if cell.clock:
        lines.append("    is_clock_cell : true;")
    lines += [f"    cell_leakage_power : {format_number(statistics.mean(result.leakage.values()))};"]
    for when, value in result.leakage.items():
        lines += ["    leakage_power () {",
                  f'      when : "{when}";',
                  f"      value : {format_number(value)};",
                  '      related_pg_pin : "VDD";',
                  "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }",
              f"    pin ({cell.input}) {{",
              "      direction : input;",
              '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";',
              f"      max_transition : {format_number(slews[-1])};",
              f"      capacitance : {format_number((rise + fall) / 2)};",
              f"      rise_capacitance : {format_number(rise)};",
              f"      rise_capacitance_range ({format_number(rise_range[0])}, {format_number(rise_range[1])});",
              f"      fall_capacitance : {format_number(fall)};",
              f"      fall_capacitance_range ({format_number(fall_range[0])}, {format_number(fall_range[1])});",
              "    }",
              f"    pin ({output}) {{",
              "      direction : output;",
              f'      function : "{cell.function}";',
              '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";',
              f"      max_capacitance : {format_number(loads[-1])};",
              "      timing () {",
              f'        related_pin : "{cell.input}";',
              f"        timing_sense : {sense};",
              "        timing_type : combinational;"]
    text = "\n".join(lines) + "\n"
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        text += table_text(name, f"delay_template_{shape(result)}", slews, loads, result.table(name), 8)
    text += f'      }}\n      internal_power () {{\n        related_pin : "{cell.input}";\n'
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        text += table_text(name, f"energy_template_{shape(result)}", slews, loads, result.energy_table(edge), 8)
    text += "      }\n    }\n  }\n"
    return text


def liberty(name, command, results):
    corner, thresholds = results[0].corner, results[0].thresholds
    slews = results[0].slews
    lines = [f"/* generated by {command}; do not edit */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_voltage : {format_number(corner.vdd)};",
             f"  nom_temperature : {format_number(corner.temp)};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    voltage : {format_number(corner.vdd)};",
             f"    temperature : {format_number(corner.temp)};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VDD, {format_number(corner.vdd)});",
             "  voltage_map (VSS, 0);"]
    lines += [f"  {key} : {format_number(value)};" for key, value in thresholds.header.items()]
    lines += [f"  default_max_transition : {format_number(slews[-1])};"]

    # one template for each table size, because yosys-abc refuses a table whose index differs in size from its template
    shapes = {}
    for result in results:
        shapes.setdefault(shape(result), result)
    for size, result in shapes.items():
        for kind, variable in (("lu_table_template (delay_template", "input_net_transition"),
                               ("power_lut_template (energy_template", "input_transition_time")):
            lines += [f"  {kind}_{size}) {{",
                      f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{format_list(result.slews)}");',
                      f'    index_2 ("{format_list(result.loads)}");',
                      "  }"]
    text = "\n".join(lines) + "\n"
    for result in results:
        text += cell_text(result)
    return text + "}\n"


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


def workers_count(text):
    """An argparse type for --workers, which takes a whole number of 1 or more."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {count}")
    return count


def workers_available():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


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
