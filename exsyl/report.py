import argparse
import re
import statistics
import sys
from contextlib import contextmanager
from pathlib import Path

from exsyl import characterize, families, kit_tables, layout, measure, tech

CDL = measure.LIBRARY / "cdl" / "sg13g2_stdcell.cdl"
CONFIGURATION = "signoff/exsyl.toml"

CLAIM = ('Symbolic Layout, section "Pros & Cons of Symbolic Layout", says of a layout translated from '
         'symbolic form against one drawn directly: "The loss is below 10%." The statement stands beside the '
         "area per gate width ratio for comparison and is not a limit.")

COLUMNS = (
    ("cell", "cell", "{}"),
    ("area", "area (um2)", "{:.3f}"),
    ("kit_cells", "kit cells", "{}"),
    ("kit_area", "kit area (um2)", "{:.3f}"),
    ("area_ratio", "area ratio", "{:.3f}"),
    ("gate_width", "gate width (um)", "{:.3f}"),
    ("kit_gate_width", "kit gate width (um)", "{:.3f}"),
    ("area_per_gate_width_ratio", "area per gate width ratio", "{:.3f}"),
)
LIBRARY_COLUMN = ("library", "in library", "{}")
LEFT = ("cell", "kit_cells", "library")

# the drive list is expanded in full before anything is drawn, so a drive past this is taken for a slip
HIGHEST_DRIVE = 64

SCALE = {"n": 1e-3, "u": 1.0, "": 1e6}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([nu]?)", re.I)


class ReportError(Exception):
    pass


class UsageError(ReportError):
    pass


@contextmanager
def reading():
    try:
        yield
    except measure.MeasureError as error:
        raise ReportError(str(error)) from None


def drive(name):
    """The drive of one of our cells or of a kit cell that a family is compared with, from the records."""
    try:
        _, found = families.family_of(name)
    except families.BuildError as error:
        raise ReportError(str(error)) from None
    if found < 1:
        raise ReportError(f"{name} has drive {found}, and a drive is 1 or more")
    return found


def compared(name):
    """The kit cells that one of our cells is compared with, from its family's record."""
    try:
        return families.kit_cells(name)
    except families.BuildError as error:
        if not families.ours(name):
            raise ReportError(str(error)) from None
    record, cell_drive = families.member(name)
    raise ReportError(f"{name}: the FAMILY record with prefix {record.prefix} in cells/ lists no kit cells for "
                      f"drive {cell_drive}, only for drives {', '.join(map(str, sorted(record.drives)))}")


def micrometres(word, where):
    """A SPICE length in um; n and u scale it, a plain number is in metres."""
    found = NUMBER.fullmatch(word)
    if found is None:
        raise ReportError(f"{where}: cannot read {word!r} as a length in n, u or metres")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def multiplier(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: cannot read m={word!r} as a number") from None
    if value <= 0 or value != int(value):
        raise ReportError(f"{where}: m={word} is not a positive whole number")
    return int(value)


class Cdl:
    """Subcircuits of a CDL file, with their gate width."""

    def __init__(self, text, name):
        self.name = name
        self.lines = self.joined(text)

    @classmethod
    def open(cls, path, what="CDL file"):
        with reading():
            return cls(measure.read_text(path, what), Path(path).name)

    @staticmethod
    def joined(text):
        # continuation lines start with + and belong to the line above
        joined = []
        for line in text.splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        return joined

    def subcircuit(self, name):
        heads = [index for index, line in enumerate(self.lines)
                 if line.split()[:1] in ([".SUBCKT"], [".subckt"]) and line.split()[1:2] == [name]]
        if not heads:
            raise ReportError(f"{self.name} has no subcircuit {name}")
        if len(heads) > 1:
            raise ReportError(f"{self.name} has {len(heads)} subcircuits {name}, expected one")
        for index in range(heads[0] + 1, len(self.lines)):
            words = self.lines[index].split()
            if words and words[0].upper() == ".ENDS":
                return self.lines[heads[0] + 1:index]
            if words and words[0].upper() == ".SUBCKT":
                break
        raise ReportError(f"{self.name}: subcircuit {name} has no .ENDS")

    def gate_width(self, name):
        """Sum of w times m over the subcircuit's MOS devices, in um; w already covers all fingers."""
        where = f"{self.name} subcircuit {name}"
        total = 0.0
        for line in self.subcircuit(name):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] not in "Mm":
                raise ReportError(f"{where}: cannot read {line.strip()!r}, expected a MOS device")
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = value
            if "w" not in values:
                raise ReportError(f"{where}: device {words[0]} has no w")
            total += micrometres(values["w"], f"{where} {words[0]}") * multiplier(values.get("m", "1"), f"{where} {words[0]}")
        if total <= 0:
            raise ReportError(f"{where} has no MOS devices")
        return total


class Kit:
    """The kit's cell LEF for areas and its CDL for gate widths."""

    def __init__(self, pdk_root=None):
        with reading():
            root = measure.pdk(pdk_root)
            self.lef = measure.Lef.open(root / measure.CELL_LEF, "LEF file")
        self.cdl = Cdl.open(root / CDL)

    def area(self, name):
        with reading():
            width, height = self.lef.block("MACRO", name).size()
        return width * height / measure.NM**2

    def gate_width(self, name):
        return self.cdl.gate_width(name)

    def drives(self, pattern):
        """The drives of the kit's own cells of a family's kit pattern, from the MACRO lines of the LEF."""
        form = re.escape(pattern).replace(re.escape("{drive}"), "([0-9]+)")
        heads = re.finditer(rf"^[ \t]*MACRO[ \t]+{form}[ \t]*$", self.lef.text, re.M)
        found = sorted({int(head.group(1)) for head in heads})
        if not found:
            raise ReportError(f"{self.lef.where} has no MACRO of the kit pattern {pattern}")
        return tuple(found)

    def figures(self, kit_cells, cell_drive):
        """Kit area and gate width at cell_drive, interpolated linearly in drive between two kit cells."""
        if len(kit_cells) == 1:
            return self.area(kit_cells[0]), self.gate_width(kit_cells[0])
        if len(kit_cells) != 2:
            raise ReportError(f"expected one or two kit cells, got {len(kit_cells)}: {', '.join(kit_cells)}")
        low, high = sorted(kit_cells, key=drive)
        if drive(low) == drive(high):
            raise ReportError(f"kit cells {low} and {high} have the same drive")
        if not drive(low) <= cell_drive <= drive(high):
            raise ReportError(f"kit cells {low} and {high} do not bracket drive {cell_drive}")
        fraction = (cell_drive - drive(low)) / (drive(high) - drive(low))
        areas = self.area(low), self.area(high)
        widths = self.gate_width(low), self.gate_width(high)
        return areas[0] + fraction * (areas[1] - areas[0]), widths[0] + fraction * (widths[1] - widths[0])


def gate_width(stick):
    widths = [element.width for element in stick.elements if element.kind in ("NTRANS", "PTRANS")]
    if not widths or any(width is None or width <= 0 for width in widths):
        raise ReportError(f"{stick.name}: cannot sum the gate width of {len(widths)} transistors {widths}")
    return sum(widths)


def listed(names):
    """The names, after each is found with its kit cells in its family's record."""
    for name in names:
        compared(name)
    return list(names)


def measured(kit, name, built, stick, kit_cells, cell_drive):
    area = built.width * built.height / measure.NM**2
    width = gate_width(stick)
    kit_area, kit_width = kit.figures(kit_cells, cell_drive)
    return {
        "cell": name,
        "area": area,
        "kit_cells": kit_cells,
        "kit_area": kit_area,
        "area_ratio": area / kit_area,
        "gate_width": width,
        "kit_gate_width": kit_width,
        "area_per_gate_width_ratio": (area / width) / (kit_area / kit_width),
    }


def row(kit, table, name):
    built = layout.build(name, table)
    stick = families.stick(name, table)
    return measured(kit, name, built, stick, compared(name), drive(name))


def survey(pdk_root=None, cells=None):
    """Rows of the cells that build, and for each cell that does not, one line with its name and cause."""
    names = listed(cells if cells is not None else sorted(families.cells()))
    kit = Kit(pdk_root)
    table = tech.load()
    found, failed = [], []
    for name in names:
        try:
            found.append(row(kit, table, name))
        except (ReportError, *layout.FAILURES) as error:
            failed.append(families.cause(name, error))
    return found, failed


def rows(pdk_root=None, cells=None):
    found, failed = survey(pdk_root, cells)
    if failed:
        raise ReportError("; ".join(failed))
    return found


def shown(row, key):
    if key == "kit_cells":
        return ", ".join(row[key])
    if key == "library":
        return "yes" if row[key] else "no"
    return row[key]


def text(found, columns=COLUMNS, notes=()):
    cells = [[form.format(shown(row, key)) for key, _, form in columns] for row in found]
    heads = [head for _, head, _ in columns]
    sizes = [max(len(line[index]) for line in [heads] + cells) for index in range(len(heads))]
    lines = []
    for line in [heads] + cells:
        words = [word.ljust(size) if key in LEFT else word.rjust(size)
                 for (key, _, _), word, size in zip(columns, line, sizes)]
        lines.append("  ".join(words).rstrip())
    return "\n".join(lines + [""] + ([*notes, ""] if notes else []) + [CLAIM])


# any drive of a family

def drive_list(words):
    """The drives of a list such as 1,2,9,16 or a range such as 1-16, rising and without repeats."""
    where = f"--drives {words!r}"
    if not words.strip():
        raise UsageError(f"{where}: the drive list is empty")
    found = set()
    for part in words.split(","):
        match = re.fullmatch(r"\s*([0-9]+)(?:\s*-\s*([0-9]+))?\s*", part)
        if match is None:
            raise UsageError(f"{where}: cannot read {part.strip()!r} as a drive or a range such as 1-16")
        low = int(match.group(1))
        high = int(match.group(2) or low)
        if high < low:
            raise UsageError(f"{where}: the range {low}-{high} runs downwards; write {high}-{low}")
        if low < 1:
            raise UsageError(f"{where}: drive {low} is under 1")
        if high > HIGHEST_DRIVE:
            raise UsageError(f"{where}: drive {high} is past {HIGHEST_DRIVE}, the highest that the report takes")
        found.update(range(low, high + 1))
    return tuple(sorted(found))


def spans(drives):
    """Drives as the option takes them, with each run written as a range."""
    runs = []
    for found in sorted(drives):
        if runs and found == runs[-1][1] + 1:
            runs[-1][1] = found
        else:
            runs.append([found, found])
    return ", ".join(str(low) if low == high else f"{low}-{high}" for low, high in runs)


def counted(drives):
    return f"drive {spans(drives)}" if len(drives) == 1 else f"drives {spans(drives)}"


def bracket(kit_drives, cell_drive):
    """The kit drive equal to cell_drive, else the nearest kit drives below and above it; None past either end."""
    if cell_drive in kit_drives:
        return (cell_drive,)
    below = [found for found in kit_drives if found < cell_drive]
    above = [found for found in kit_drives if found > cell_drive]
    if not below or not above:
        return None
    return max(below), min(above)


def chosen(prefix=None):
    """The family records, or the one of the prefix."""
    try:
        found = families.records()
    except families.BuildError as error:
        raise ReportError(str(error)) from None
    if prefix is None:
        return found
    matching = [record for record in found if record.prefix == prefix]
    if not matching:
        names = ", ".join(sorted(record.prefix for record in found))
        raise UsageError(f"--family {prefix}: no family has this prefix; the families are {names}")
    return matching


def drawn(record, cell_drive, table):
    """The built cell and its stick at any drive that the family draws, held to its cut count as
    layout.build holds the library's cells."""
    stick = families.any_drive(record, cell_drive, table)
    return layout.realized(stick, table), stick


def preview(drives, prefix=None, pdk_root=None):
    """Rows of the drives asked for, family by family, with a line for each drive that does not build and
    a note for each group of drives left out."""
    records = chosen(prefix)
    kit = Kit(pdk_root)
    table = tech.load()
    found, failed, notes = [], [], []
    for record in sorted(records, key=lambda entry: entry.prefix):
        undrawn = [wanted for wanted in drives if record.sizes and wanted not in record.sizes]
        if undrawn:
            notes.append(f"{record.prefix} leaves out {counted(undrawn)}, since it draws only the drives "
                         f"that exsyl.sizing sized, {spans(record.sizes)}.")
        kit_drives, outside = None, []
        for cell_drive in sorted(drives):
            if cell_drive in undrawn:
                continue
            name = record.name(cell_drive)
            try:
                if cell_drive in record.drives:
                    found.append({**row(kit, table, name), "library": True})
                    continue
                kit_drives = kit_drives or kit.drives(record.kit)
                nearest = bracket(kit_drives, cell_drive)
                if nearest is None:
                    outside.append(cell_drive)
                    continue
                built, stick = drawn(record, cell_drive, table)
                kit_cells = tuple(record.kit.format(drive=kit_drive) for kit_drive in nearest)
                found.append({**measured(kit, name, built, stick, kit_cells, cell_drive), "library": False})
            except (ReportError, *layout.FAILURES) as error:
                failed.append(families.cause(name, error))
        if outside:
            notes.append(f"{record.prefix} leaves out {counted(outside)}, since the kit's cells {record.kit} run "
                         f"from drive {kit_drives[0]} to {kit_drives[-1]} and no drive past them is compared.")
    return found, failed, notes


# characterisation beside the kit

KIT_LIBERTY = tech.ROOT / "build" / "kitref" / "kitref_{corner}.lib"
REFERENCE = tech.ROOT / "build" / "signoff" / "kitref" / "models" / "reference.{corner}.csv"
SLEW = 0.0966
LOAD_PER_DRIVE = 0.0234
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FIGURES = (*DELAYS, "energy", "leakage", "capacitance", "area")

# delay and slew go as load over drive, so a drive between two kit cells is interpolated in 1/drive
INVERSE = set(DELAYS)


def liberty_text(path):
    try:
        return path.read_text()
    except OSError:
        raise ReportError(f"{path} is missing; make check writes it") from None


def liberty_figures(text, cell, load, where):
    """The figures of FIGURES for one cell at SLEW and load, tables interpolated bilinearly."""
    try:
        body = kit_tables.kit_cell_text(text, cell)
        found = {}
        for name in (*DELAYS, "rise_power", "fall_power"):
            slews, loads, rows_found = kit_tables.kit_table(text, cell, name)
            found[name] = bilinear(slews, loads, rows_found, SLEW, load, f"{where}: {cell} {name}")
    except characterize.CharacterizationError as error:
        raise ReportError(f"{where}: {error}") from None
    found["energy"] = (found.pop("rise_power") + found.pop("fall_power")) * 1e3
    for name, key in (("leakage", "cell_leakage_power"), ("capacitance", "capacitance"), ("area", "area")):
        match = re.search(rf"^\s*{key}\s*:\s*([-+\d.eE]+)\s*;", body, re.M)
        if not match:
            raise ReportError(f"{where}: {cell} has no {key}")
        found[name] = float(match.group(1))
    found["capacitance"] *= 1e3
    for name in DELAYS:
        found[name] *= 1e3
    return found


def bilinear(slews, loads, values, slew, load, where):
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ReportError(f"{where}: slew {slew} ns and load {load} pF lie outside the table")
    row = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    column = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    along = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - across) * (1 - along) * values[row][column] + across * (1 - along) * values[row + 1][column]
            + (1 - across) * along * values[row][column + 1] + across * along * values[row + 1][column + 1])


def kit_at(figures_of, kit_cells, cell_drive):
    """Kit figures at cell_drive: in 1/drive for delay and slew, in drive for the rest."""
    if len(kit_cells) == 1:
        return figures_of(kit_cells[0])
    if len(kit_cells) != 2:
        raise ReportError(f"expected one or two kit cells, got {len(kit_cells)}: {', '.join(kit_cells)}")
    low, high = sorted(kit_cells, key=drive)
    if not drive(low) < cell_drive < drive(high):
        raise ReportError(f"kit cells {low} and {high} do not bracket drive {cell_drive}")
    below, above = figures_of(low), figures_of(high)
    found = {}
    for name in FIGURES:
        if name in INVERSE:
            fraction = (1 / cell_drive - 1 / drive(low)) / (1 / drive(high) - 1 / drive(low))
        else:
            fraction = (cell_drive - drive(low)) / (drive(high) - drive(low))
        found[name] = below[name] + fraction * (above[name] - below[name])
    return found


def liberties(config_path):
    """(corner, our Liberty) for each [[corner]] row of a configuration, in the order of its rows."""
    try:
        config = characterize.configuration(tech.ROOT / config_path)
        corners = characterize.corners(config, config_path)
    except characterize.CharacterizationError as error:
        raise ReportError(str(error)) from None
    found = []
    for corner in corners:
        if len(corner.libs) != 1:
            raise ReportError(f"{config_path}: corner {corner.name} must name exactly one lib")
        found.append((corner.name, tech.ROOT / corner.libs[0]))
    return found


def comparison(corner, path, cells=None):
    """Rows of our cells in the Liberty at path beside the kit's at the same slew and load."""
    kit_path = Path(str(KIT_LIBERTY).format(corner=corner))
    ours_text, kit_text = liberty_text(path), liberty_text(kit_path)
    names = cells or [name for name in re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)", ours_text, re.M)
                      if families.ours(name)]
    if not names:
        raise ReportError(f"{path} holds no exsyl cells")
    listed(names)
    found = []
    for name in names:
        kit_cells = compared(name)
        load = round(LOAD_PER_DRIVE * drive(name), 6)
        ours = liberty_figures(ours_text, name, load, path)
        kit = kit_at(lambda kit_cell: liberty_figures(kit_text, kit_cell, load, kit_path), kit_cells, drive(name))
        found.append((name, load, ours, " and ".join(kit_cells), kit))
    return found


def medians(corner):
    """{table: (median of |error|, median error)} in percent, from signoff's kitref reference file."""
    path = Path(str(REFERENCE).format(corner=corner))
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ReportError(f"{path} is missing; signoff run signoff/kitref.toml writes it") from None
    header = lines[0].split(",") if lines else []
    if not {"table", "own_ps", "kit_ps"} <= set(header):
        raise ReportError(f"{path} has no table, own_ps and kit_ps columns")
    errors = {}
    for number, line in enumerate(lines[1:], start=2):
        row = dict(zip(header, line.split(",")))
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (KeyError, ValueError):
            raise ReportError(f"{path}, line {number}: cannot read {line!r}") from None
        if kit == 0:
            raise ReportError(f"{path}, line {number}: the kit's figure is zero")
        error = 100 * (own - kit) / kit
        errors.setdefault(row["table"], []).append(error)
        errors.setdefault("all", []).append(error)
    if not errors:
        raise ReportError(f"{path} holds no rows")
    return {table: (statistics.median(map(abs, values)), statistics.median(values), len(values))
            for table, values in errors.items()}


def rst_table(heads, rows_found):
    sizes = [max(len(str(line[index])) for line in [heads] + rows_found) for index in range(len(heads))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(head.ljust(size) for head, size in zip(heads, sizes)).rstrip(), rule]
    lines += ["  ".join(str(word).ljust(size) for word, size in zip(line, sizes)).rstrip() for line in rows_found]
    return "\n".join(lines + [rule])


def characterisation_text(config_path=CONFIGURATION):
    corners = liberties(config_path)
    parts = []
    heads = ["corner", "table", "points", "median error (%)", "median abs. error (%)"]
    found = []
    for corner, _ in corners:
        for table, (absolute, signed, count) in sorted(medians(corner).items()):
            found.append([corner, table, count, f"{signed:+.2f}", f"{absolute:.2f}"])
    parts.append(rst_table(heads, found))
    heads = ["cell", "load (fF)", "rise (ps)", "fall (ps)", "rise slew (ps)", "fall slew (ps)",
             "energy (fJ)", "leakage (pW)", "pin (fF)", "area (um2)"]
    for corner, path in corners:
        found = []
        for name, load, ours, kit_cells, kit in comparison(corner, path):
            for label, figures_found in ((name, ours), (kit_cells, kit)):
                found.append([label, f"{load * 1e3:.1f}", *(f"{figures_found[key]:.1f}" for key in DELAYS),
                              f"{figures_found['energy']:.2f}", f"{figures_found['leakage']:.0f}",
                              f"{figures_found['capacitance']:.2f}", f"{figures_found['area']:.2f}"])
        parts.append(f"{corner}, input slew {SLEW} ns\n\n" + rst_table(heads, found))
    return "\n\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.report")
    parser.add_argument("report", choices=["area", "characterisation"])
    parser.add_argument("--pdk-root", help="kit root, PDK_ROOT by default")
    parser.add_argument("--config", default=CONFIGURATION,
                        help=f"configuration whose corner rows give our Liberty files, default {CONFIGURATION}")
    parser.add_argument("--drives", help="drives to draw for the area report, such as 1,2,9,16 or 1-16, "
                                         "library cell or not; the library's cells by default")
    parser.add_argument("--family", help="the prefix of the one family for the area report, such as exsyl_buf")
    arguments = parser.parse_args(argv)
    columns, notes = COLUMNS, ()
    try:
        if arguments.report == "characterisation":
            if arguments.drives is not None or arguments.family is not None:
                raise UsageError("--drives and --family belong to the area report only")
            print(characterisation_text(arguments.config))
            return 0
        if arguments.drives is not None:
            columns = (*COLUMNS, LIBRARY_COLUMN)
            found, failed, notes = preview(drive_list(arguments.drives), arguments.family, arguments.pdk_root)
        elif arguments.family is not None:
            (record,) = chosen(arguments.family)
            found, failed = survey(arguments.pdk_root, [record.name(each) for each in sorted(record.drives)])
        else:
            found, failed = survey(arguments.pdk_root)
    except UsageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (ReportError, *layout.FAILURES) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the cells that build are reported even when others fail
    print(text(found, columns, notes))
    for line in failed:
        print(f"error: {line}", file=sys.stderr)
    if failed:
        print(f"error: {len(failed)} of {len(found) + len(failed)} cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
