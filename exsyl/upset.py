import argparse
import csv
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from exsyl import characterize, decks, drains, families, pending, report, runs
from exsyl.families import hint
from exsyl.configuration import CharacterizationError

ROOT = characterize.ROOT

# the strike current rises within a few ps and then collects its charge over a tail ten times slower
RISE = 5e-12
FALL = 50e-12

STRIKE_AT = 50e-12
STOP = 1e-9
STEP = 0.5e-12

# the first bound grows with the drive, because the critical charge does. A bound fixed at 100 fC would
# leave every drive of 6 and more unmeasured.
START = 25e-15
DOUBLINGS = 6
STEPS = 16

# a node and its detector must sit this close to their rails before the strike
SETTLED = 0.1

HAND_DECK = ROOT / "benches" / "upset_hand_inv_1.sp"
HAND_NETLISTS = characterize.NETLISTS
HAND_TOLERANCE = 0.03
HAND_NAME = "hand_critical_charge"

# the hand deck's title names the cell, node and strike that it bisects
HAND_TITLE = re.compile(r"(?P<cell>\w+) (?P<node>\w+) under an? (?P<kind>NMOS|PMOS) strike, "
                        r"critical charge by bisection")

# make upset draws our cells and extracts ours and the kit's, and make views writes the committed LEF
VIEWS_STEP = "make upset"
LEF_STEP = "make views"
EXTRACT_STEPS = {"signoff/central.toml": VIEWS_STEP, "signoff/exsyl.toml": VIEWS_STEP}

# the pending row that stands for the study of a cell not drawn yet
UPSET_ROW = "library:study:upset_{cell}"

MEASURES = ("node_before", "detector_before", "detector_extreme")

COLUMNS = ("cell", "compared", "node", "strike", "critical_fc", "above_fc", "area_um2", "per_area_fc_um2",
           "drain_spacing_um", "least_net_spacing_um", "least_nets", "runs")


# a subclass, so that the pool keeps the run folder of a failed check and names it
class UpsetError(CharacterizationError):
    pass


@dataclass(frozen=True)
class Strike:
    """One node of one cell under one strike; an NMOS strike needs the node high, a PMOS strike the node low."""
    cell: characterize.Cell
    node: str
    kind: str
    detector: str

    @property
    def node_high(self):
        return self.kind == "nmos"

    @property
    def where(self):
        return f"{self.cell.name} {self.node} {self.kind.upper()} strike"


@dataclass(frozen=True)
class Search:
    """The outcome of one node's search: a critical charge, or the last bound that did not upset it."""
    critical: float | None
    above: float | None
    runs: int


# pulse

def amplitude(charge):
    """I0 of a pulse of the given charge, from Q = I0 tf^2 / (tr + tf)."""
    return charge * (RISE + FALL) / FALL ** 2


def pulse(name, into, out_of, charge, start=STRIKE_AT):
    """A B source that drives I(t) = I0 (1 - exp(-t/tr)) exp(-t/tf) from out_of through the circuit into into."""
    since = f"(time-{start:.6g})"
    return (f"B{name} {out_of} {into} I = time > {start:.6g} ? "
            f"{amplitude(charge):.9g}*(1-exp(-{since}/{RISE:.6g}))*exp(-{since}/{FALL:.6g}) : 0")


# nodes of a cell

def record_of(name):
    """The family record and drive of one of our cells or of a kit cell compared with one."""
    try:
        return families.family_of(name)
    except families.BuildError as error:
        raise UpsetError(str(error)) from None


def compared_with(name):
    try:
        return report.compared(name)
    except report.ReportError as error:
        raise UpsetError(str(error)) from None


def devices(path, name):
    """(drain, gate, source) of each MOS device of the subcircuit in an extracted netlist."""
    text = characterize.netlist_text(path, name)
    body = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not body:
        raise UpsetError(f"{path} has no .subckt {name} with its .ends")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and any(word.startswith("sg13_lv_") for word in words):
            found.append(tuple(words[1:4]))
    if not found:
        raise UpsetError(f"{path}: {name} has no sg13_lv_nmos or sg13_lv_pmos device")
    return found


def strikes(cell):
    """Every strike of a cell: the nodes of its family record, each under an NMOS and a PMOS strike.

    A buffer's inner net drives the cell's own second stage, whose output is its detector; the output node's
    detector is the loading inverter's output. The inner net of a two-stage cell is high when A is low.
    """
    record, _ = record_of(cell.name)
    ports = set(cell.ports)
    inner = sorted({net for device in devices(cell.netlist, cell.name) for net in (device[0], device[2])} - ports)

    # the extraction names an unlabeled inner net the same way in our cells and the kit's, and the records
    # use that name
    if inner != sorted(record.inner):
        raise UpsetError(f"{cell.name} has inner nets {', '.join(inner) or 'none'}, where the record "
                         f"{record.prefix} names {', '.join(record.inner) or 'none'}")
    if record.output != cell.output:
        raise UpsetError(f"{cell.name} has the output {cell.output}, where the record {record.prefix} "
                         f"names {record.output}")
    if len(inner) > 1:
        raise UpsetError(f"{cell.name} has inner nets {', '.join(inner)}, and the study knows cells of one inner net or none")
    if inner and cell.inverting:
        raise UpsetError(f"{cell.name} inverts and has an inner net {inner[0]}, which the study does not know")
    found = []
    for node in record.nodes:
        detector = "detector" if node == record.output else "out"
        found += [Strike(cell, node, kind, detector) for kind in ("nmos", "pmos")]
    return found


def input_level(strike, vdd):
    """The input that sets the struck node to the state its strike needs."""
    output_high_when_a_high = not strike.cell.inverting
    node_high_when_a_high = output_high_when_a_high if strike.node == strike.cell.output else False
    return vdd if node_high_when_a_high == strike.node_high else 0.0


# deck

def probe(strike):
    return "out" if strike.node == strike.cell.output else f"xcell.{strike.node}"


def deck(strike, corner, load, charge):
    vdd = corner.vdd
    node = probe(strike)
    extreme = "max" if strike.node_high else "min"
    lines = [decks.header(strike.cell, corner)]
    if load.netlist.resolve() != strike.cell.netlist.resolve():
        lines.append(f".include {load.netlist.resolve()}")
    lines += [f"Va a 0 {input_level(strike, vdd):g}",
              f"Xload {' '.join({'VDD': 'vdd', 'VSS': 'vss', 'A': 'out'}.get(port, 'detector') for port in load.ports)} "
              f"{load.name}"]
    if strike.node_high:
        lines.append(pulse("strike", "vss", node, charge))
    else:
        lines.append(pulse("strike", node, "vdd", charge))
    lines += [f".tran {STEP:.3e} {STOP:.3e}",
              f".meas tran node_before find v({node}) at={STRIKE_AT:.6g}",
              f".meas tran detector_before find v({strike.detector}) at={STRIKE_AT:.6g}",
              f".meas tran detector_extreme {extreme} v({strike.detector}) from={STRIKE_AT:.6g} to={STOP:.6g}",
              ".end"]
    return "\n".join(lines) + "\n"


def upsets(strike, vdd, values, where):
    """Whether the detector crossed VDD/2, once the node and the detector are found at their rails before the strike."""
    node_rail = vdd if strike.node_high else 0.0
    detector_rail = vdd - node_rail
    for name, rail in (("node_before", node_rail), ("detector_before", detector_rail)):
        if abs(values[name] - rail) > SETTLED * vdd:
            raise UpsetError(f"{where}: {name.replace('_', ' ')} the strike is {values[name]:.4g} V, "
                             f"not within {SETTLED:.0%} of {rail:g} V")
    if strike.node_high:
        return values["detector_extreme"] > vdd / 2
    return values["detector_extreme"] < vdd / 2


# search

def search(upsets_at, start, where="the node", doublings=DOUBLINGS, steps=STEPS):
    """The least charge that upsets, bracketed from start by doubling and then bisected.

    Returns a Search with the bracket's upper end, or with the last bound where no bound upsets.
    """
    lower, bound, runs = 0.0, start, 0
    for doubling in range(doublings + 1):
        runs += 1
        if upsets_at(bound):
            break
        if doubling == doublings:
            return Search(None, bound, runs)
        lower, bound = bound, bound * 2
    for _ in range(steps):
        middle = (lower + bound) / 2
        runs += 1
        if upsets_at(middle):
            bound = middle
        else:
            lower = middle
    if lower == 0:
        raise UpsetError(f"{where} upsets at every charge down to {bound * 1e15:.4g} fC, so the node does not hold its state")
    return Search(bound, None, runs)


def search_strike(runner, strike, corner, load):
    def upsets_at(charge):
        where = f"{strike.where}, {charge * 1e15:.4g} fC"
        return runner.ngspice(deck(strike, corner, load, charge), where,
                              lambda text, folder: upsets(strike, corner.vdd, decks.parse(text, MEASURES, where), where))

    return search(upsets_at, START * strike.cell.drive, strike.where)


class Runner(runs.Runner):
    """The characteriser's pool, with progress in nodes searched and ngspice runs."""

    def __init__(self, folder, workers, log=sys.stderr):
        super().__init__(folder, workers, log)
        self.runs = 0

    def ngspice(self, deck, where, read):
        found = super().ngspice(deck, where, read)
        with self.naming:
            self.runs += 1
        return found

    def report(self):
        self.done += 1
        print(f"upset: {self.done} of {self.planned} nodes searched, {self.runs} ngspice runs", file=self.log, flush=True)


# cells

def extraction(config, config_path, netlists, name):
    """The step that writes a cell's netlist; signoff extracts a kit cell outside the configuration only when named."""
    named = () if name in config["library"].get("cells", []) else (name,)
    return characterize.extraction(config_path, netlists, EXTRACT_STEPS, named)


def cell(name, config, netlists, step):
    record, drive = record_of(name)
    path = Path(netlists) / f"{name}.spice"
    lefs = []
    try:
        lefs = characterize.lef_paths(config, name)
        area = characterize.lef_area(lefs, name)
    except CharacterizationError as error:
        if families.ours(name) and lefs and not any(Path(lef).is_file() for lef in lefs):
            raise UpsetError(f"{name}: no LEF of {', '.join(map(str, lefs))} exists; "
                             f"{hint(name, LEF_STEP)}") from None
        raise UpsetError(str(error)) from None
    if not path.is_file():
        raise UpsetError(f"{name}: the extracted netlist {path} is missing; {hint(name, step)}")

    # a kit buffer shares its kit pattern with our clock buffers, but is no clock cell
    return characterize.Cell(name, characterize.subcircuit_ports(path, name, step), path, record.function,
                             drive, area, record.clock and families.ours(name))


def study_cells(config, log=sys.stderr, pending_path=pending.PENDING):
    """Our drawn cells of the configuration, then the kit cells that they are compared with, each once. A
    cell not drawn yet is left out while its study row stands in the pending list."""
    characterize.check_library(config["library"], "the configuration")
    listed = list(config["library"].get("cells", []))
    if not listed:
        raise UpsetError("the configuration lists no [library] cells")
    for name in listed:
        try:
            families.member(name)
        except families.BuildError as error:
            raise UpsetError(str(error)) from None
    try:
        ours, left = pending.drawn(listed, UPSET_ROW, pending_path)
    except pending.PendingError as error:
        raise UpsetError(str(error)) from None
    for name in left:
        print(f"upset: skips {name}, which is not drawn yet ({UPSET_ROW.format(cell=name)})", file=log)
    if not ours:
        raise UpsetError("the configuration lists no cell that is drawn yet")
    kit = []
    for name in ours:
        kit += [kit_cell for kit_cell in compared_with(name) if kit_cell not in kit]
    return ours, kit


def typical(config, path):
    """The corner of the configuration's one row of process tt."""
    names = [row.get("name") for row in config["corner"] if row.get("process") == "tt"]
    if len(names) != 1:
        raise UpsetError(f"{path} has {len(names)} [[corner]] rows of process tt, and the study runs at exactly one")
    return next(corner for corner in characterize.corners(config, path) if corner.name == names[0])


# study

@dataclass(frozen=True)
class Row:
    strike: Strike
    result: Search
    drain_spacing: float | None
    least: tuple | None
    compared: str

    @property
    def per_area(self):
        return None if self.result.critical is None else self.result.critical * 1e15 / self.strike.cell.area


def spacing(cell_found, gds, cell_strikes):
    nodes = sorted({strike.node for strike in cell_strikes})
    record, _ = record_of(cell_found.name)
    try:
        path = drains.gds_path(cell_found.name, gds)
        if families.ours(cell_found.name) and not path.is_file():
            raise UpsetError(f"{cell_found.name}: GDS file {path} is missing; {hint(cell_found.name, VIEWS_STEP)}")
        return drains.measure(path, cell_found.name, internal=record.inner[0] if record.inner else None, nets=nodes)
    except drains.DrainError as error:
        raise UpsetError(str(error)) from None


def study(config_path, netlists, gds, folder, workers, log=sys.stderr, names=None):
    config = characterize.configuration(config_path)
    corner = typical(config, config_path)
    ours, kit = study_cells(config, log)
    if names:
        unknown = [name for name in names if name not in ours + kit]
        if unknown:
            raise UpsetError(f"{', '.join(unknown)} is not a cell of {config_path} nor one of its kit cells")
        ours = [name for name in ours if name in names]
        kit = [name for name in kit if name in names]
    found = [cell(name, config, netlists, extraction(config, config_path, netlists, name)) for name in ours + kit]
    compared = {name: " and ".join(compared_with(name)) for name in ours}
    load_name = families.kit().LOAD
    load = cell(load_name, config, netlists, extraction(config, config_path, netlists, load_name))
    runner = Runner(folder, workers, log)
    by_cell = {cell_found.name: strikes(cell_found) for cell_found in found}
    plan = [strike for cell_strikes in by_cell.values() for strike in cell_strikes]
    measured = {cell_found.name: spacing(cell_found, gds, by_cell[cell_found.name]) for cell_found in found}
    started = time.monotonic()
    results = runner.run([(search_strike, (runner, strike, corner, load)) for strike in plan])
    print(f"upset: {runner.runs} ngspice runs in {time.monotonic() - started:.0f} s on {runner.workers} workers",
          file=log, flush=True)
    rows = []
    for strike, result in zip(plan, results):
        cell_measured = measured[strike.cell.name]
        rows.append(Row(strike, result, cell_measured.nodes.get(strike.node), cell_measured.least,
                        compared.get(strike.cell.name, "")))
    return rows


def weakest(rows):
    """The row of least critical charge among rows of one cell; a row above its bound is never the weakest."""
    measured = [row for row in rows if row.result.critical is not None]
    if not measured:
        return None
    return min(measured, key=lambda row: row.result.critical)


# output

def number(value, form):
    return "" if value is None else form.format(value)


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            least = row.least
            writer.writerow([row.strike.cell.name, row.compared, row.strike.node, row.strike.kind,
                             number(row.result.critical and row.result.critical * 1e15, "{:.4f}"),
                             number(row.result.above and row.result.above * 1e15, "{:.4f}"),
                             f"{row.strike.cell.area:.4f}", number(row.per_area, "{:.4f}"),
                             number(row.drain_spacing, "{:.3f}"), number(least and least[0], "{:.3f}"),
                             "" if least is None else f"{least[1]} {least[2]}", row.result.runs])


def groups(rows):
    """Our cells in order, each followed by the kit cells that it is compared with."""
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row.strike.cell.name, []).append(row)
    ordered = []
    for name, cell_rows in by_cell.items():
        if not families.ours(name):
            continue
        ordered.append(cell_rows)
        ordered += [by_cell[kit_cell] for kit_cell in compared_with(name) if kit_cell in by_cell]
    return ordered


def table(rows, command):
    header = ("Cell", "Node", "Strike", "Critical charge (fC)", "Per cell area (fC/um2)", "N to P drain spacing (um)",
              "Weakest")
    lines = []
    for cell_rows in groups(rows):
        least = weakest(cell_rows)
        for row in cell_rows:
            charge = (f"{row.result.critical * 1e15:.2f}" if row.result.critical is not None
                      else f"above {row.result.above * 1e15:.0f}")
            lines.append((row.strike.cell.name, row.strike.node, row.strike.kind.upper(), charge,
                          number(row.per_area, "{:.3f}"), number(row.drain_spacing, "{:.3f}"),
                          "yes" if row is least else ""))
    nets = ("Cell", "Area (um2)", "Least drain spacing between signal nets (um)", "Between")
    cell_lines = []
    for cell_rows in groups(rows):
        row = cell_rows[0]
        cell_lines.append((row.strike.cell.name, f"{row.strike.cell.area:.4f}",
                           "none, one signal net" if row.least is None else f"{row.least[0]:.3f}",
                           "" if row.least is None else f"{row.least[1]} and {row.least[2]}"))
    return (f".. generated by {command}; do not edit\n\n" + grid(header, lines) + "\n" + grid(nets, cell_lines))


def grid(header, lines):
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    head = "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule]) + "\n"


def misses(rows):
    return [row for row in rows if row.result.critical is None]


# hand deck

def hand_target(path=HAND_DECK):
    """The cell, node and strike kind that the hand deck's title names, held to the cell's record and to the
    deck's own instance of the cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UpsetError(f"cannot read the hand deck {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise UpsetError(f"the hand deck {path} is not text: byte {error.start} is not UTF-8") from None
    title = text.splitlines()[0] if text else ""
    found = HAND_TITLE.fullmatch(title.strip())
    if not found:
        raise UpsetError(f"{path}: the title {title.strip()!r} does not read CELL NODE under an NMOS or PMOS strike, "
                         "critical charge by bisection")
    name, node, kind = found.group("cell"), found.group("node"), found.group("kind").lower()
    if not families.ours(name):
        raise UpsetError(f"{path}: the title names {name}, which is a cell of no family")
    record, _ = families.member(name)
    if node not in record.nodes:
        raise UpsetError(f"{path}: the title names node {node} of {name}, whose record names "
                         f"{', '.join(record.nodes)}")
    if not re.search(rf"^x\S*\s.*\s{re.escape(name)}\s*$", text, re.M | re.I):
        raise UpsetError(f"{path}: the title names {name}, and no instance line of the deck places it")
    return name, node, kind


def hand(folder, log=sys.stderr):
    """The study's figure for the node and strike that the hand deck names, beside the hand deck's.

    Both read the netlists in build/extracted, because the deck's includes name that folder.
    """
    netlists = HAND_NETLISTS
    name, node, kind = hand_target()
    config = characterize.configuration(ROOT / "signoff" / "central.toml")
    corner = typical(config, "signoff/central.toml")
    found = cell(name, config, netlists, VIEWS_STEP)
    load = cell(families.kit().LOAD, config, netlists, VIEWS_STEP)
    runner = Runner(Path(folder) / "study", 1, log)
    strike = next(strike for strike in strikes(found) if strike.node == node and strike.kind == kind)
    ours = runner.run([(search_strike, (runner, strike, corner, load))])[0]
    if ours.critical is None:
        raise UpsetError(f"{strike.where}: the study found no upset up to {ours.above * 1e15:.4g} fC")
    theirs = hand_deck(Path(folder) / "hand")
    return ours.critical, theirs


def hand_deck(folder):
    runner = runs.Runner(folder, 1)
    runner.prepare()
    run_folder = runner.run_folder()
    run = runs.run_deck(HAND_DECK, run_folder, "the hand deck")
    if run.returncode != 0:
        raise UpsetError(f"the hand deck: ngspice exited with {run.returncode}, see {run_folder}/run.out")
    try:
        return decks.parse(run.stdout, (HAND_NAME,), "the hand deck")[HAND_NAME]
    except CharacterizationError as error:
        raise UpsetError(f"{error}, see {run_folder}/run.out") from None


def compare(ours, theirs, where="the struck node"):
    """The share by which the study's figure differs from the hand deck's; beyond HAND_TOLERANCE it stops."""
    if not theirs > 0:
        raise UpsetError(f"the hand deck's critical charge is {theirs:g} C, not a positive charge")
    share = (ours - theirs) / theirs
    if abs(share) > HAND_TOLERANCE:
        raise UpsetError(f"the study's {ours * 1e15:.3f} fC for {where} lies outside "
                         f"{HAND_TOLERANCE:.0%} of the hand deck's {theirs * 1e15:.3f} fC ({share:+.2%})")
    return share


# command

def main(argv=None, log=sys.stderr):
    parser = argparse.ArgumentParser(prog="python -m exsyl.upset",
                                     description="Finds the critical charge of every node of a configuration's cells "
                                                 "and of their kit cells, or compares one node with the hand deck.")
    parser.add_argument("config", help="a signoff configuration, such as signoff/central.toml, or 'hand'")
    parser.add_argument("--cells", nargs="+", help="only these cells of the configuration or its kit cells")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--gds", default="build/gds", help="folder of our CELL.gds")
    parser.add_argument("--out", help="folder for upset.csv and upset_table.rst, default build/upset/NAME")
    parser.add_argument("--folder", help="run folders, default build/upset/NAME/runs")
    parser.add_argument("--workers", type=runs.workers_count, default=None,
                        help="default: the cores this process may use")
    arguments = parser.parse_args(argv)
    netlists = ROOT / arguments.netlists
    try:
        if arguments.config == "hand":
            if arguments.netlists != "build/extracted":
                raise UpsetError("the hand comparison reads build/extracted, which the hand deck includes, and takes no --netlists")
            name, node, kind = hand_target()
            ours, theirs = hand(Path(arguments.folder or ROOT / "build" / "upset" / "hand"), log)
            print(f"upset: study {ours * 1e15:.3f} fC, hand deck {theirs * 1e15:.3f} fC", file=log, flush=True)
            share = compare(ours, theirs, f"{name} {node} under the {kind.upper()} strike")
            print(f"upset: the study lies {share:+.2%} from the hand deck, within {HAND_TOLERANCE:.0%}", file=log)
            return 0
        name = characterize.configuration(arguments.config).get("name", Path(arguments.config).stem)
        out = Path(arguments.out or ROOT / "build" / "upset" / name)
        folder = Path(arguments.folder or out / "runs")
        workers = arguments.workers or runs.workers_available()
        rows = study(arguments.config, netlists, ROOT / arguments.gds, folder, workers, log, arguments.cells)
        write_csv(rows, out / "upset.csv")
        text = table(rows, f"python -m exsyl.upset {arguments.config}")
        (out / "upset_table.rst").write_text(text)
        print(text, file=log)
        for row in misses(rows):
            print(f"upset: miss: {row.strike.where} did not upset at {row.result.above * 1e15:.0f} fC", file=log)
        print(f"upset: wrote {out / 'upset.csv'} and {out / 'upset_table.rst'}", file=log, flush=True)
    except CharacterizationError as error:
        print(f"upset: {error}", file=log)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
