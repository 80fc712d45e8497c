import argparse
import csv
import io
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from exsyl import characterize, families, kit_tables, measure, pending, report, tech

ROOT = tech.ROOT
COMMAND = "python -m exsyl.datasheet"

# the pending row that stands for the datasheet of a cell not drawn yet
DATASHEET_ROW = "library:view:datasheet:{cell}"

SLEW = 0.0966
LOADS_PER_DRIVE = (0.0234, 0.0936, 0.3)
VERILOG_LOAD_PER_DRIVE = 0.0234
BENCH_LOAD_PER_DRIVE = 0.010
REGION_SLEW = 0.3294
REGION_AIMS = {"delay": 3, "slew": 5}
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STRIKES = ("nmos", "pmos")
SITE = 0.48
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIN_TEXT = (8, 25)

# a datasheet never prints these in place of a figure
EMPTY = {"", "0", "-0", "n/a", "nan", "inf", "-inf", "none"}


class DatasheetError(Exception):
    pass


# files

def text_of(path, missing):
    """The text of a source file; missing is the error to give when it cannot be read."""
    try:
        data = Path(path).read_bytes()
    except OSError:
        raise DatasheetError(missing) from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path} is not text: byte {error.start} is not UTF-8") from None
    if "\0" in text:
        raise DatasheetError(f"{path} is not text: byte {text.index(chr(0))} is NUL")
    return text


def csv_rows(path, columns, missing):
    """(line number, {column: field}) of each row of a CSV file, every row with every column of its header."""
    text = text_of(path, missing)

    # a file cut short mostly ends inside a row, and a field cut there could still read as a number
    if text and not text.endswith("\n"):
        raise DatasheetError(f"{path} ends inside its last line, so it was cut short")
    reader = csv.reader(io.StringIO(text, newline=""))
    try:
        lines = [(reader.line_num, line) for line in reader]
    except csv.Error as error:
        raise DatasheetError(f"{path}, line {reader.line_num}: {error}") from None
    header = lines[0][1] if lines else []
    rows = [(number, line) for number, line in lines[1:] if line]
    if not rows or not set(columns) <= set(header):
        raise DatasheetError(f"{path} has no rows with the columns {', '.join(columns)}")
    if len(set(header)) != len(header):
        raise DatasheetError(f"{path} names a column twice in its header")
    for number, line in rows:
        if len(line) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, where the header has {len(header)}")
    return [(number, dict(zip(header, line))) for number, line in rows]


def lef_text(path, missing):
    text = text_of(path, missing)
    if not re.search(r"^\s*END\s+LIBRARY\s*$", text, re.M):
        raise DatasheetError(f"{path} has no END LIBRARY, so it was cut short")
    return text


# liberty

@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load, where):
        try:
            return report.bilinear(self.slews, self.loads, self.values, slew, load, where)
        except report.ReportError as error:
            raise DatasheetError(str(error)) from None


def cell_block(text, name, path):
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not start:
        raise DatasheetError(f"{path} has no cell {name}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():index + 1]
    raise DatasheetError(f"{name}: cell {name} in {path} has no closing brace")


def number(value, where):
    try:
        found = float(str(value).strip().strip('"'))
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {value!r} as a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return found


def attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise DatasheetError(f"{where} has {len(values)} {name} attributes, expected one")
    return values[0]


class Cell:
    """One cell of a Liberty file, as the datasheet reads it."""

    def __init__(self, text, name, path):
        self.name = name
        self.path = path
        try:
            self.group = parse_liberty(cell_block(text, name, path))
        except DatasheetError:
            raise
        except Exception as error:
            raise DatasheetError(f"{name}: cell {name} in {path} does not parse as Liberty: {error}") from None
        self.where = f"{path}: cell {name}"
        self.area = number(attribute(self.group, "area", self.where), f"{self.where} area")
        self.pins = {str(pin.args[0]).strip('"'): pin for pin in self.group.get_groups("pin")}
        inputs = [pin for pin, group in self.pins.items() if self.direction(pin) == "input"]
        outputs = [pin for pin, group in self.pins.items() if self.direction(pin) == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            raise DatasheetError(f"{self.where} has inputs {inputs} and outputs {outputs}, expected one of each")
        self.input, self.output = inputs[0], outputs[0]
        self.function = str(attribute(self.pins[self.output], "function", f"{self.where} pin {self.output}")).strip('"')
        self.clock = [str(value).lower() for value in self.group.get_attributes("is_clock_cell")] == ["true"]

    def direction(self, pin):
        return str(attribute(self.pins[pin], "direction", f"{self.where} pin {pin}")).strip('"')

    def pin_figure(self, pin, name):
        return number(attribute(self.pins[pin], name, f"{self.where} pin {pin}"), f"{self.where} pin {pin} {name}")

    def table(self, name):
        holder = "internal_power" if name.endswith("_power") else "timing"
        groups = [table for group in self.pins[self.output].get_groups(holder) for table in group.get_groups(name)]
        where = f"{self.where} {name}"
        if len(groups) != 1:
            raise DatasheetError(f"{where}: found {len(groups)} tables, expected one")
        try:
            slews = [float(value) for value in groups[0].get_array("index_1").flatten()]
            loads = [float(value) for value in groups[0].get_array("index_2").flatten()]
            values = groups[0].get_array("values").tolist()
        except Exception as error:
            raise DatasheetError(f"{where}: cannot read the table: {error}") from None
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise DatasheetError(f"{where}: the values are not {len(slews)} by {len(loads)}")
        return Table(slews, loads, values)

    def leakage(self):
        """Mean leakage over the input states, in pW."""
        states = self.group.get_groups("leakage_power")
        if not states:
            raise DatasheetError(f"{self.where} has no leakage_power states")
        return sum(number(attribute(state, "value", f"{self.where} leakage_power"), f"{self.where} leakage_power")
                   for state in states) / len(states)


class Liberty:
    def __init__(self, path, hint=""):
        self.path = Path(path)
        self.hint = hint
        self.text = text_of(self.path, f"{self.path} is missing{hint}")

        # a cell's own group can be whole in a file that was cut after it
        bare = re.sub(r'/\*.*?\*/|"(?:\\.|[^"\\])*"', "", self.text, flags=re.S)
        if bare.count("{") != bare.count("}") or not bare.rstrip().endswith("}"):
            raise DatasheetError(f"{self.path} ends inside a group, so it was cut short")
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = Cell(self.text, name, self.path)
        return self.cells[name]


# kit interpolation

def between(kit_cells, drive, figure_of):
    """figure_of(kit cell) for one kit cell, or linear in drive between the two that bracket drive."""
    if len(kit_cells) == 1:
        return figure_of(kit_cells[0])
    if len(kit_cells) != 2:
        raise DatasheetError(f"expected one or two kit cells, got {len(kit_cells)}: {', '.join(kit_cells)}")
    low, high = sorted(kit_cells, key=report.drive)
    if not report.drive(low) < drive < report.drive(high):
        raise DatasheetError(f"kit cells {low} and {high} do not bracket drive {drive}")
    fraction = (drive - report.drive(low)) / (report.drive(high) - report.drive(low))
    below, above = figure_of(low), figure_of(high)
    return below + fraction * (above - below)


def kit_at_load(kit_cells, drive, load_per_drive, figure_at):
    """A kit figure at load_per_drive times each kit cell's own drive, which lies inside its table."""
    return between(kit_cells, drive, lambda kit_cell: figure_at(kit_cell, load_per_drive * report.drive(kit_cell)))


def energy(cell, load, where):
    return (cell.table("rise_power").at(SLEW, load, where) + cell.table("fall_power").at(SLEW, load, where)) * 1e3


def mismatch(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def region(cell):
    """The worst delay and slew mismatch over the clock region, with the slew and load where each lies."""
    worst = {}
    for figure, (first, second) in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
        rising, falling = cell.table(first), cell.table(second)
        if (rising.slews, rising.loads) != (falling.slews, falling.loads):
            raise DatasheetError(f"{cell.where}: {first} and {second} have different indexes")
        points = [(row, column) for row, slew in enumerate(rising.slews) if slew <= REGION_SLEW + 1e-9
                  for column in range(len(rising.loads))]
        if not points:
            raise DatasheetError(f"{cell.where}: no slew of the index lies at or below {REGION_SLEW} ns")
        found = None
        for row, column in points:
            value = mismatch(rising.values[row][column], falling.values[row][column])
            if found is None or value > found[0]:
                found = (value, rising.slews[row], rising.loads[column])
        worst[figure] = found
    return worst


# other sources

def lef_size(path, name):
    """Width and height of the cell's MACRO, in um, read with the project's LEF reader."""
    text = lef_text(path, f"{name}: the LEF {path} is missing; {families.hint(name, 'make cells')}")
    try:
        lef = measure.Lef(text, str(path))
        width, height = lef.block("MACRO", name).size()
    except measure.MeasureError as error:
        raise DatasheetError(f"{name}: {error}") from None
    return width / measure.NM, height / measure.NM


def upset_rows(path):
    lines = csv_rows(path, ("above_fc", "cell", "critical_fc", "drain_spacing_um", "node", "strike"),
                     f"the upset study's output {path} is missing; run make upset first")
    rows = {}
    for number_of_line, line in lines:
        key = (line["cell"], line["node"], line["strike"])
        where = f"{path}, line {number_of_line}"
        if key in rows:
            raise DatasheetError(f"{where}: {' '.join(key)} appears twice")
        critical, above = line["critical_fc"].strip(), line["above_fc"].strip()
        if bool(critical) == bool(above):
            raise DatasheetError(f"{where}: expected a critical charge or a bound that did not upset, not both or neither")
        charge = number(critical or above, f"{where} charge")
        spacing = number(line["drain_spacing_um"], f"{where} drain_spacing_um")
        if charge <= 0 or spacing <= 0:
            raise DatasheetError(f"{where}: charge {charge} fC and drain spacing {spacing} um must lie above zero")
        rows[key] = (f"{charge:.2f}" if critical else f"> {charge:.0f}", f"{spacing:.3f}")
    return rows


def bench_values(path, config, bench):
    """{(row, corner): value} of one bench from the values.csv that signoff sim leaves."""
    lines = csv_rows(path, ("row", "where", "value"), f"{path} is missing; run signoff sim {config} {bench} first")
    found = {}
    for line_number, line in lines:
        key = (line["row"], line["where"])
        if key in found:
            raise DatasheetError(f"{path}, line {line_number}: {' '.join(key)} appears twice")
        found[key] = number(line["value"], f"{path}, line {line_number}")
    return found


# configuration

def specs(path, root=ROOT, seen=()):
    """[[spec]] and [[bench]] rows of a configuration and the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        text = characterize.read_toml(path)
    except characterize.CharacterizationError as error:
        raise DatasheetError(str(error)) from None
    rows, benches = list(text.get("spec", [])), list(text.get("bench", []))
    includes = text.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner_rows, inner_benches = specs(root / included, root, (*seen, path.resolve()))
        rows += inner_rows
        benches += inner_benches
    return rows, benches


@dataclass
class Sources:
    config: str
    name: str
    corners: tuple
    cells: list
    lib: Path
    lef: Path
    gds: Path
    upset: Path
    sim: Path
    specs: list
    benches: list
    root: Path


def sources(config_path, lib="build/lib", lef="build/lef", gds="build/gds", upset=None, sim="build/signoff", root=ROOT):
    try:
        config = characterize.configuration(root / config_path, root)
        corners = characterize.corners(config, config_path)
    except characterize.CharacterizationError as error:
        raise DatasheetError(str(error)) from None
    cells = config["library"].get("cells", [])
    if not cells:
        raise DatasheetError(f"{config_path} lists no [library] cells")
    for corner in corners:
        if len(corner.libs) != 1:
            raise DatasheetError(f"{config_path}: corner {corner.name} must name exactly one lib")
    rows, benches = specs(root / config_path, root)
    name = config["name"]
    return Sources(config_path, name, corners, list(cells), root / lib, root / lef, root / gds,
                   Path(upset) if upset else root / "build" / "upset" / name / "upset.csv", root / sim, rows, benches, root)


# figures

def short(corner):
    return corner.split("_")[0]


def fixed(value, digits):
    if not math.isfinite(value):
        raise DatasheetError(f"{value!r} is not a finite figure")
    text = f"{value:.{digits}f}"
    if text.lstrip("-").strip("0.") == "":
        raise DatasheetError(f"{value!r} prints as {text} at {digits} decimals")
    return text


@dataclass
class Part:
    title: str
    heads: list
    rows: list
    notes: tuple = ()


class Sheet:
    """The figures of one cell's datasheet, for the .rst and the PDF alike."""

    def __init__(self, name, found, kit):
        self.name = name
        self.sources = found
        try:
            self.record, self.drive = families.member(name)
            self.kit_cells = report.compared(name)
        except (families.BuildError, report.ReportError) as error:
            raise DatasheetError(str(error)) from None
        self.ours = {}
        self.theirs = {}
        for corner in found.corners:
            ours = Liberty(found.lib / Path(corner.libs[0]).name, f"; {families.hint(name, 'make lib')}")
            self.ours[corner.name] = ours.cell(name)
            theirs = kit.liberty(corner.name)
            for kit_cell in self.kit_cells:
                theirs.cell(kit_cell)
            self.theirs[corner.name] = theirs
        self.corners = [corner.name for corner in found.corners]
        self.typical = self.ours[self.corners[0]]
        pins = (self.typical.input, self.typical.output)
        if pins != (self.record.input, self.record.output):
            raise DatasheetError(f"{self.typical.where} has input {pins[0]} and output {pins[1]}, where the record "
                                 f"{self.record.prefix} names {self.record.input} and {self.record.output}")
        self.kit = kit
        self.parts = [self.header(), self.pins(), self.area(), self.timing(), self.power()]
        if self.record.clock:
            self.parts.append(self.balance())
        self.parts.append(self.upset())
        for part in self.parts:
            for row in part.rows:
                for value in row:
                    if str(value).strip().lower() in EMPTY:
                        raise DatasheetError(f"{name}: the {part.title.lower()} table would show {value!r} in place of a figure")

    def kit_label(self):
        return " and ".join(self.kit_cells)

    def header(self):
        cell = self.typical
        function = f"{cell.output} = {cell.function.replace('(', '').replace(')', '')}"
        rows = [["Function", function], ["Kind", self.record.label], ["Drive", str(self.drive)],
                ["Kit cells compared", self.kit_label()],
                ["Kit figures", "interpolated in drive" if len(self.kit_cells) == 2 else "of the one kit cell"],
                ["Configuration", self.sources.config],
                ["Clock cell", "yes" if cell.clock else "no"]]
        rows.append(["Corners", ", ".join(self.corners)])
        return Part("Cell", ["Item", "Value"], rows)

    def pins(self):
        rows = []
        heads = ["Pin", "Direction", "Figure"]
        for corner in self.corners:
            heads += [short(corner), "kit"]
        cell = self.typical
        for pin, figure, scale, unit in ((cell.input, "rise_capacitance", 1e3, "fF"),
                                         (cell.input, "fall_capacitance", 1e3, "fF"),
                                         (cell.output, "max_capacitance", 1, "pF")):
            row = [pin, cell.direction(pin), f"{figure} ({unit})"]
            for corner in self.corners:
                ours = self.ours[corner].pin_figure(pin, figure) * scale
                kit = self.theirs[corner]
                theirs = between(self.kit_cells, self.drive, lambda kit_cell: self.kit_pin(kit.cell(kit_cell), pin, figure)) * scale
                digits = 2 if unit == "fF" else 3
                row += [fixed(ours, digits), fixed(theirs, digits)]
            rows.append(row)
        return Part("Pins", heads, rows)

    @staticmethod
    def kit_pin(cell, pin, figure):
        # the kit names the output X or Y as we do, and the input A
        if pin not in cell.pins:
            raise DatasheetError(f"{cell.where} has no pin {pin}")
        return cell.pin_figure(pin, figure)

    def area(self):
        width, height = lef_size(self.sources.lef / f"{self.name}.lef", self.name)
        sites = width / SITE
        if abs(sites - round(sites)) > 1e-6:
            raise DatasheetError(f"{self.name}: width {width} um is not a whole number of {SITE} um sites")
        path = self.sources.root / "cdl" / f"{self.name}.cdl"
        cdl = report.Cdl(text_of(path, f"{self.name}: the CDL {path} is missing"), str(path))
        try:
            gate = cdl.gate_width(self.name)
            kit_area, kit_gate = self.kit.area.figures(self.kit_cells, self.drive)
        except report.ReportError as error:
            raise DatasheetError(f"{self.name}: {error}") from None
        area = width * height
        rows = [["Width by height (um)", f"{width:.2f} by {height:.2f}", f"{round(sites)} sites"],
                ["Area (um2)", fixed(area, 3), f"kit {fixed(kit_area, 3)}"],
                ["Area against the kit", fixed(area / kit_area, 3), "ratio"],
                ["Gate width (um)", fixed(gate, 2), f"kit {fixed(kit_gate, 2)}"],
                ["Area per um of gate width (um)", fixed(area / gate, 3), f"kit {fixed(kit_area / kit_gate, 3)}"],
                ["Area per gate width against the kit", fixed((area / gate) / (kit_area / kit_gate), 3),
                 "claim: loss below 10%"]]
        notes = ('Symbolic Layout, section "Pros & Cons of Symbolic Layout", says of symbolic against direct layout '
                 'that "The loss is below 10%." The ratio of area per um of gate width stands beside that claim '
                 "as a comparison and is not a limit.",)
        return Part("Area", ["Figure", "Value", "Beside"], rows, notes)

    def timing(self):
        heads = ["Corner", "Load (pF)"]
        for figure in ("rise", "fall", "rise slew", "fall slew"):
            heads += [f"{figure} (ps)", "kit"]
        rows = []
        for corner in self.corners:
            ours, kit = self.ours[corner], self.theirs[corner]
            for per_drive in LOADS_PER_DRIVE:
                load = round(per_drive * self.drive, 6)
                row = [short(corner), f"{load:g}"]
                for name in DELAYS:
                    value = ours.table(name).at(SLEW, load, ours.where) * 1e3
                    theirs = kit_at_load(self.kit_cells, self.drive, per_drive,
                                         lambda kit_cell, kit_load: kit.cell(kit_cell).table(name).at(SLEW, kit_load, kit.cell(kit_cell).where)) * 1e3
                    row += [fixed(value, 1), fixed(theirs, 1)]
                rows.append(row)
        notes = (f"Input slew {SLEW} ns. Rise and fall name the output edge. Each kit cell is read at the same "
                 "load per unit of its own drive, a point inside its own table"
                 + (", and the two kit cells are interpolated linearly in drive." if len(self.kit_cells) == 2 else "."),)
        return Part("Timing", heads, rows, notes)

    def power(self):
        heads = ["Corner", "Energy (fJ)", "kit", "Leakage (pW)", "kit"]
        rows = []
        load_of = VERILOG_LOAD_PER_DRIVE * self.drive
        for corner in self.corners:
            ours, kit = self.ours[corner], self.theirs[corner]
            theirs = kit_at_load(self.kit_cells, self.drive, VERILOG_LOAD_PER_DRIVE,
                                 lambda kit_cell, kit_load: energy(kit.cell(kit_cell), kit_load, kit.cell(kit_cell).where))
            leak = between(self.kit_cells, self.drive, lambda kit_cell: kit.cell(kit_cell).leakage())
            rows.append([short(corner), fixed(energy(ours, load_of, ours.where), 2), fixed(theirs, 2),
                         fixed(ours.leakage(), 1), fixed(leak, 1)])
        notes = (f"Internal energy of one rising and one falling output edge at an input slew of {SLEW} ns and "
                 f"{load_of:g} pF, the Verilog model's point. Leakage is the mean over the input states.",)
        return Part("Power", heads, rows, notes)

    def balance(self):

        # the bench and its specification rows are named by the cell without the library's word
        base = self.name.split("_", 1)[1]
        bench = f"{base}_balance"
        if bench not in [row.get("name") for row in self.sources.benches]:
            raise DatasheetError(f"{self.name}: {self.sources.config} has no [[bench]] {bench}")
        path = self.sources.sim / f"{self.sources.name}.sim.{bench}" / "spec" / "values.csv"
        values = bench_values(path, self.sources.config, bench)
        limits = {row.get("name"): row.get("max") for row in self.sources.specs}
        heads = ["Figure", "Corner", "Ours (%)", "Limit (%)", self.kit_cells[0] + " (%)"]
        rows = []
        if len(self.kit_cells) != 1:
            raise DatasheetError(f"{self.name}: a clock buffer is compared with one kit buffer, not {len(self.kit_cells)}")
        load = BENCH_LOAD_PER_DRIVE * self.drive
        for figure, tables in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
            row_name = f"{base}_{figure}_balance"
            if limits.get(row_name) is None:
                raise DatasheetError(f"{self.name}: {self.sources.config} has no [[spec]] {row_name} with a max")
            for corner in self.corners:
                if (row_name, corner) not in values:
                    raise DatasheetError(f"{self.name}: {path} has no {row_name} at {corner}; "
                                         f"run signoff sim {self.sources.config} {bench} first")
                kit_cell = self.theirs[corner].cell(self.kit_cells[0])
                theirs = mismatch(*(kit_cell.table(table).at(SLEW, load, kit_cell.where) for table in tables))
                rows.append([f"bench {figure} mismatch", short(corner), fixed(values[(row_name, corner)], 3),
                             f"{limits[row_name]:g}", fixed(theirs, 2)])
        for figure, aim in (("delay", REGION_AIMS["delay"]), ("slew", REGION_AIMS["slew"])):
            for corner in self.corners:
                ours = region(self.ours[corner])[figure]
                theirs = region(self.theirs[corner].cell(self.kit_cells[0]))[figure]
                rows.append([f"region {figure} mismatch", short(corner), fixed(ours[0], 2), f"aim {aim:g}",
                             fixed(theirs[0], 2)])
        notes = (f"Bench rows from signoff sim {self.sources.config} {bench} on the extracted cell, {SLEW} ns "
                 f"input ramp into {load * 1e3:g} fF; the kit buffer's figure there is read from its Liberty. "
                 f"Region rows are the worst over every load at input slews up to {REGION_SLEW} ns, from the Liberty, "
                 "beside the plan's aim, which is not a limit of the specification.",)
        return Part("Clock balance", heads, rows, notes)

    def upset(self):
        found = self.kit.upset(self.sources.upset)
        heads = ["Node", "Strike", "Charge (fC)", "Spacing (um)"]
        for kit_cell in self.kit_cells:
            heads += [f"{kit_cell} (fC)", "spacing"]
        rows = []
        for node in self.record.nodes:
            for strike in STRIKES:
                row = [node, strike.upper()]
                for cell in (self.name, *self.kit_cells):
                    key = (cell, node, strike)
                    if key not in found:
                        raise DatasheetError(f"{self.name}: {self.sources.upset} has no upset result for {cell} "
                                             f"node {node}, {strike.upper()} strike; run make upset first")
                    row += list(found[key])
                rows.append(row)
        notes = ("Critical charge at the typical corner, with the N to P drain spacing of the node, from the upset "
                 "study of the same run (doc/upset.rst). An NMOS strike takes charge from a high node, a PMOS strike "
                 "brings it to a low node.",)
        return Part("Upset", heads, rows, notes)

    # plots

    def curves(self, corner):
        """(label, loads, rise delays, fall delays) at SLEW for ours and each kit cell, in pF and ps."""
        found = []
        for label, cell in ((self.name, self.ours[corner]),
                            *((kit_cell, self.theirs[corner].cell(kit_cell)) for kit_cell in self.kit_cells)):
            rise, fall = cell.table("cell_rise"), cell.table("cell_fall")
            found.append((label, rise.loads, [rise.at(SLEW, load, cell.where) * 1e3 for load in rise.loads],
                          [fall.at(SLEW, load, cell.where) * 1e3 for load in fall.loads]))
        return found


class Kit:
    """The kit's Liberty of each corner, its LEF and CDL, and the upset study's rows, each read once."""

    def __init__(self):
        self.libraries = {}
        self.studies = {}

        # read here first, since report.Kit stops with a bare UnicodeDecodeError on a file that is not text
        try:
            root = measure.pdk(None)
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        lef_text(root / measure.CELL_LEF, f"the kit's LEF {root / measure.CELL_LEF} is missing")
        text_of(root / report.CDL, f"the kit's CDL {root / report.CDL} is missing")
        try:
            self.area = report.Kit(root)
        except report.ReportError as error:
            raise DatasheetError(str(error)) from None

    def liberty(self, corner):
        if corner not in self.libraries:
            try:
                path = kit_tables.kit_root() / kit_tables.KIT / kit_tables.KIT_LIBERTY.format(corner=corner)
            except characterize.CharacterizationError as error:
                raise DatasheetError(str(error)) from None
            self.libraries[corner] = Liberty(path, f"; the kit has no Liberty for corner {corner}")
        return self.libraries[corner]

    def upset(self, path):
        if path not in self.studies:
            self.studies[path] = upset_rows(path)
        return self.studies[path]


# rst

def rst_text(sheet, command):
    lines = [f".. generated by {command}; do not edit", "", sheet.name, "=" * len(sheet.name), ""]
    for part in sheet.parts:
        lines += [part.title, "-" * len(part.title), "", report.rst_table(part.heads, part.rows), ""]
        for note in part.notes:
            lines += [note, ""]
    return "\n".join(lines).rstrip() + "\n"


# pdf

PAGE = (8.27, 11.69)
FONT = 6.0
LINE = 0.0105
TITLE = 0.014
PADDING = 0.012
MEASURE = None

# left, bottom, width, height as shares of the page
BOXES = {
    "Cell": (0.06, 0.79, 0.44, 0.125),
    "Pins": (0.50, 0.855, 0.44, 0.06),
    "Area": (0.06, 0.60, 0.44, 0.185),
    "layout": (0.57, 0.60, 0.37, 0.225),
    "Timing": (0.06, 0.465, 0.88, 0.12),
    "Power": (0.06, 0.345, 0.40, 0.105),
    "Clock balance": (0.50, 0.28, 0.44, 0.17),
    "Upset": (0.06, 0.175, 0.88, 0.095),
    "plots": (0.08, 0.045, 0.86, 0.10),
}


def text_width(text, size=FONT, weight="normal"):
    """Width of text on the page, as a share of the page width, from the renderer that draws it."""
    from matplotlib.backends.backend_agg import RendererAgg
    from matplotlib.font_manager import FontProperties

    global MEASURE
    if MEASURE is None:
        MEASURE = RendererAgg(10, 10, 72)
    width, _, _ = MEASURE.get_text_width_height_descent(text, FontProperties(size=size, weight=weight), ismath=False)
    return width / 72 / PAGE[0]


def wrap(text, width, size=FONT):
    lines, line = [], ""
    for word in text.split():
        trial = f"{line} {word}".strip()
        if line and text_width(trial, size) > width:
            lines.append(line)
            line = word
        else:
            line = trial
    return lines + ([line] if line else [])


def capacity(part, box):
    """Rows that the box holds below its title, header and notes."""
    left, bottom, width, height = box
    note_lines = sum(len(wrap(note, width)) for note in part.notes)
    return math.floor((height - TITLE - LINE * (1 + note_lines)) / LINE + 1e-9)


def columns(part, width, name):
    sizes = [max([text_width(str(part.heads[index]), weight="bold")]
                 + [text_width(str(row[index])) for row in part.rows]) + PADDING
             for index in range(len(part.heads))]
    if sum(sizes) > width:
        raise DatasheetError(f"{name}: the {part.title.lower()} table is {sum(sizes) * PAGE[0]:.2f} in wide, "
                             f"and its box on the page is {width * PAGE[0]:.2f} in")
    return sizes


def draw_part(figure, part, name):
    from matplotlib.lines import Line2D

    box = BOXES[part.title]
    left, bottom, width, height = box
    room = capacity(part, box)
    if len(part.rows) > room:
        raise DatasheetError(f"{name}: the {part.title.lower()} table has {len(part.rows)} rows, "
                             f"and its box on the page holds {room}")
    sizes = columns(part, width, name)
    top = bottom + height
    figure.text(left, top, part.title, fontsize=FONT + 2, weight="bold", va="top")
    y = top - TITLE
    for index, row in enumerate([part.heads] + part.rows):
        x = left
        for value, size in zip(row, sizes):
            figure.text(x, y, str(value), fontsize=FONT, va="top", weight="bold" if index == 0 else "normal")
            x += size
        if index == 0:
            figure.add_artist(Line2D([left, left + sum(sizes)], [y - LINE * 0.95] * 2, linewidth=0.4, color="black"))
        y -= LINE
    for note in part.notes:
        for line in wrap(note, width):
            figure.text(left, y, line, fontsize=FONT - 0.5, va="top", style="italic")
            y -= LINE


def layout_picture(gds, name, folder):
    """A PNG of the cell from KLayout's layout view, its box and the pin labels."""
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise DatasheetError(f"{name}: the GDS {gds} is missing; {families.hint(name, 'make cells')}")

    # KLayout reads other formats as well, so the file must open with a GDSII HEADER record
    with open(gds, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            raise DatasheetError(f"{name}: {gds} is no GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        cause = " ".join(str(error).split()).removesuffix(" in Layout.read")
        raise DatasheetError(f"{name}: cannot read {gds}: {cause}") from None
    if not layout.has_cell(name):
        raise DatasheetError(f"{name}: {gds} holds no cell {name}")
    cell = layout.cell(name)
    box = cell.dbbox()
    pins = []
    text_layer = layout.find_layer(*PIN_TEXT)
    if text_layer is not None:
        for shape in cell.each_shape(text_layer):
            if shape.is_text():
                pins.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    if not pins:
        raise DatasheetError(f"{name}: {gds} has no pin labels on Metal1.text {PIN_TEXT[0]}/{PIN_TEXT[1]}")
    try:
        properties = kit_tables.kit_root() / LAYER_PROPERTIES
    except characterize.CharacterizationError as error:
        raise DatasheetError(f"{name}: {error}") from None
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    try:
        view.load_layer_props(str(properties))
    except RuntimeError as error:
        cause = " ".join(str(error).split()).removesuffix(" in LayoutViewBase.load_layer_props")
        raise DatasheetError(f"{name}: cannot read the kit's layer properties {properties}: {cause}") from None
    view.max_hier()
    margin = 0.1
    shown = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    scale = 120
    path = Path(folder) / f"{name}.png"
    view.save_image_with_options(str(path), round(shown.width() * scale), round(shown.height() * scale), 0, 0, 0, shown, False)
    return path, shown, pins


def pdf(sheet, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure = plot.figure(figsize=PAGE)
    try:
        figure.text(0.06, 0.965, sheet.name, fontsize=16, weight="bold", va="top")
        figure.text(0.06, 0.94, f"{sheet.record.label}, drive {sheet.drive}. Exsyl standard cells for IHP SG13G2. "
                                f"Made by {COMMAND} {sheet.sources.config}.", fontsize=FONT + 1, va="top")
        for part in sheet.parts:
            draw_part(figure, part, sheet.name)

        # layout
        with tempfile.TemporaryDirectory() as folder:
            picture, shown, pins = layout_picture(sheet.sources.gds / f"{sheet.name}.gds", sheet.name, folder)
            left, bottom, width, height = BOXES["layout"]
            axes = figure.add_axes((left, bottom, width, height))
            axes.imshow(plot.imread(str(picture)), extent=(shown.left, shown.right, shown.bottom, shown.top))
        for pin, x, y in pins:
            axes.annotate(pin, (x, y), fontsize=FONT + 1, weight="bold", ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8, "linewidth": 0})
        axes.set_xlabel("x (um)", fontsize=FONT)
        axes.set_ylabel("y (um)", fontsize=FONT)
        axes.tick_params(labelsize=FONT)
        axes.set_title("Layout from build/gds", fontsize=FONT + 2, weight="bold", loc="left")

        # delay against load
        left, bottom, width, height = BOXES["plots"]
        gap = 0.06
        for index, corner in enumerate(sheet.corners):
            axes = figure.add_axes((left + index * (width + gap) / 2, bottom, (width - gap) / 2, height))
            for number_of_curve, (label, loads, rise, fall) in enumerate(sheet.curves(corner)):
                style = "-" if number_of_curve == 0 else "--"
                axes.plot(loads, rise, style, color=f"C{number_of_curve}", marker=".", markersize=2,
                          linewidth=0.8, label=f"{label} rise")
                axes.plot(loads, fall, style, color=f"C{number_of_curve}", marker="x", markersize=2,
                          linewidth=0.8, alpha=0.6, label=f"{label} fall")
            axes.set_xscale("log")
            axes.set_xlabel("load (pF)", fontsize=FONT)
            axes.set_ylabel("delay (ps)", fontsize=FONT)
            axes.tick_params(labelsize=FONT)
            axes.grid(linewidth=0.3)
            axes.legend(fontsize=FONT - 1, loc="upper left")
            axes.set_title(f"Delay at {SLEW} ns input slew, {corner}", fontsize=FONT + 1, loc="left")
        figure.savefig(str(path), format="pdf")
    finally:
        plot.close(figure)


# command

def drawn_cells(listed, names=None, pending_path=pending.PENDING):
    """The drawn cells asked for, and the cells not drawn yet that are left out while their rows stand."""
    drawn = set(families.cells())
    for name in names or ():
        if name not in listed:
            raise DatasheetError(f"{name} is not a cell of the configuration")
        if name not in drawn:
            raise DatasheetError(f"{families.hint(name, 'make cells')}")
    try:
        return pending.drawn(list(names or listed), DATASHEET_ROW, pending_path)
    except pending.PendingError as error:
        raise DatasheetError(str(error)) from None


def shown(path, root):
    try:
        return str(Path(path).relative_to(root))
    except ValueError:
        return str(path)


def run(config, cells=None, out=None, lib="build/lib", lef="build/lef", gds="build/gds", upset=None,
        sim="build/signoff", root=ROOT, log=sys.stderr):
    """Write the datasheet of each drawn cell of the configuration; returns the cells written."""
    command = f"{COMMAND} {config}"
    found = sources(config, lib, lef, gds, upset, sim, root)
    names, skipped = drawn_cells(found.cells, cells, Path(root) / "signoff" / "pending")
    for name in skipped:
        print(f"datasheet: {name} is not drawn yet; its row {DATASHEET_ROW.format(cell=name)} stays pending", file=log)
    rst_folder = Path(out) if out else root / "doc" / "datasheets"
    pdf_folder = Path(out) if out else root / "build" / "datasheets"
    rst_folder.mkdir(parents=True, exist_ok=True)
    pdf_folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    for index, name in enumerate(names, start=1):
        try:
            sheet = Sheet(name, found, kit)
            text = rst_text(sheet, command)
            pdf(sheet, pdf_folder / f"{name}.pdf")
        except DatasheetError as error:
            raise DatasheetError(families.cause(name, error)) from None
        (rst_folder / f"{name}.rst").write_text(text)
        print(f"datasheet: {index} of {len(names)}, wrote {shown(rst_folder / name, root)}.rst and "
              f"{shown(pdf_folder / name, root)}.pdf", file=log, flush=True)
    return names


def main(argv=None, log=sys.stderr, root=ROOT):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes each drawn cell's datasheet as .rst and a one-page PDF.")
    parser.add_argument("config", help="a signoff configuration, such as signoff/central.toml")
    parser.add_argument("--cells", nargs="+", help="only these cells of the configuration")
    parser.add_argument("--out", help="folder for CELL.rst and CELL.pdf, default doc/datasheets and build/datasheets")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files, default build/lib")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, default build/lef")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds, default build/gds")
    parser.add_argument("--upset", help="the upset study's upset.csv, default build/upset/NAME/upset.csv")
    parser.add_argument("--sim", default="build/signoff",
                        help="folder of signoff sim's NAME.sim.BENCH folders, default build/signoff")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.config, arguments.cells, arguments.out, arguments.lib, arguments.lef, arguments.gds,
            arguments.upset, arguments.sim, root, log)
    except DatasheetError as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        print(f"datasheet: {'; '.join(lines)}", file=log)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
