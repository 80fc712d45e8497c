import math
import os
import re
from pathlib import Path

from exsyl import families
from exsyl.configuration import CharacterizationError
from exsyl.decks import Thresholds


KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
# the kit's first load interval spans 0.001 pF to 0.0234 pF times the drive, and delay bends inside it; two
# points at a ratio of 2.9 serve drive 1, but drive 8 was 6% off a straight line between points 3.7 apart
FIRST_RATIO = 3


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
