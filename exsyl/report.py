import argparse
import re
import sys
from contextlib import contextmanager

from exsyl import build, compact, measure, tech

CDL = measure.LIBRARY / "cdl" / "sg13g2_stdcell.cdl"

# kit cells that each exsyl cell is compared with; a drive between two kit cells is interpolated
KIT_CELLS = {
    "exsyl_inv_1": ("sg13g2_inv_1",),
    "exsyl_inv_3": ("sg13g2_inv_2", "sg13g2_inv_4"),
    "exsyl_inv_6": ("sg13g2_inv_4", "sg13g2_inv_8"),
    "exsyl_inv_12": ("sg13g2_inv_8", "sg13g2_inv_16"),
    "exsyl_buf_3": ("sg13g2_buf_2", "sg13g2_buf_4"),
    "exsyl_buf_6": ("sg13g2_buf_4", "sg13g2_buf_8"),
    "exsyl_buf_12": ("sg13g2_buf_8", "sg13g2_buf_16"),
    "exsyl_clkbuf_2": ("sg13g2_buf_2",),
    "exsyl_clkbuf_4": ("sg13g2_buf_4",),
    "exsyl_clkbuf_8": ("sg13g2_buf_8",),
}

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

SCALE = {"n": 1e-3, "u": 1.0, "": 1e6}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([nu]?)", re.I)


class ReportError(Exception):
    pass


@contextmanager
def reading():
    try:
        yield
    except measure.MeasureError as error:
        raise ReportError(str(error)) from None


def drive(name):
    word = name.rsplit("_", 1)[-1]
    if not word.isdigit() or int(word) == 0:
        raise ReportError(f"cannot read a drive from {name!r}, expected a number after the last underscore")
    return int(word)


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


class Kit:
    """The kit's cell LEF for areas and its CDL for gate widths."""

    def __init__(self, pdk_root=None):
        with reading():
            root = measure.pdk(pdk_root)
            self.lef = measure.Lef.open(root / measure.CELL_LEF, "LEF file")
            self.cdl_name = CDL.name
            self.cdl = self.lines(measure.read_text(root / CDL, "CDL file"))

    @staticmethod
    def lines(text):
        # continuation lines start with + and belong to the line above
        joined = []
        for line in text.splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        return joined

    def area(self, name):
        with reading():
            width, height = self.lef.block("MACRO", name).size()
        return width * height / measure.NM**2

    def subcircuit(self, name):
        heads = [index for index, line in enumerate(self.cdl)
                 if line.split()[:1] in ([".SUBCKT"], [".subckt"]) and line.split()[1:2] == [name]]
        if not heads:
            raise ReportError(f"{self.cdl_name} has no subcircuit {name}")
        if len(heads) > 1:
            raise ReportError(f"{self.cdl_name} has {len(heads)} subcircuits {name}, expected one")
        for index in range(heads[0] + 1, len(self.cdl)):
            words = self.cdl[index].split()
            if words and words[0].upper() == ".ENDS":
                return self.cdl[heads[0] + 1:index]
            if words and words[0].upper() == ".SUBCKT":
                break
        raise ReportError(f"{self.cdl_name}: subcircuit {name} has no .ENDS")

    def gate_width(self, name):
        """Sum of w times m over the subcircuit's MOS devices, in um; w already covers all fingers."""
        where = f"{self.cdl_name} subcircuit {name}"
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


def rows(pdk_root=None, cells=None):
    names = list(cells) if cells is not None else sorted(build.cells())
    missing = [name for name in names if name not in KIT_CELLS]
    if missing:
        raise ReportError(f"no kit cells are listed in exsyl.report for {', '.join(missing)}")

    kit = Kit(pdk_root)
    table = tech.load()
    found = []
    for name in names:
        built = build.build(name, table)
        area = built.width * built.height / measure.NM**2
        width = gate_width(build.stick(name, table))
        kit_area, kit_width = kit.figures(KIT_CELLS[name], drive(name))
        found.append({
            "cell": name,
            "area": area,
            "kit_cells": KIT_CELLS[name],
            "kit_area": kit_area,
            "area_ratio": area / kit_area,
            "gate_width": width,
            "kit_gate_width": kit_width,
            "area_per_gate_width_ratio": (area / width) / (kit_area / kit_width),
        })
    return found


def text(found):
    cells = [[form.format(", ".join(row[key]) if key == "kit_cells" else row[key]) for key, _, form in COLUMNS]
             for row in found]
    heads = [head for _, head, _ in COLUMNS]
    sizes = [max(len(line[index]) for line in [heads] + cells) for index in range(len(heads))]
    lines = []
    for line in [heads] + cells:
        words = [word.ljust(size) if index in (0, 2) else word.rjust(size)
                 for index, (word, size) in enumerate(zip(line, sizes))]
        lines.append("  ".join(words).rstrip())
    return "\n".join(lines + ["", CLAIM])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.report")
    parser.add_argument("report", choices=["area"])
    parser.add_argument("--pdk-root", help="kit root, PDK_ROOT by default")
    arguments = parser.parse_args(argv)
    try:
        found = rows(arguments.pdk_root)
    except (ReportError, build.BuildError, compact.CompactionError, tech.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
