import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cells import inv
from exsyl import compact, cuts, families, layout, lef, primitives, tech

ROOT = tech.ROOT
CASES = ROOT / "tests" / "cases"

CELL_NAME = re.compile(r"\b(exsyl|sg13g2)_[a-z]+_[0-9]+\b")
INNER_NODE = re.compile(r"\bnet1\b")

# a corner inside a file name such as exsyl_typ_1p20V_25C.lib follows an underscore, where \b finds no
# word boundary, so the corner's edges are matched as any character but a letter or digit
CORNER_NAME = re.compile(r"(?<![A-Za-z0-9])(typ|slow|fast)_[0-9]+p[0-9]+V_m?[0-9]+C(?![A-Za-z0-9])")

BUILT_NAME = re.compile(r"\b(exsyl|sg13g2)_(?!stdcell_)[a-z]+_\{")
CORNER_PREFIX = re.compile(r"""["'](typ|slow|fast)_""")

# the kit inverter that exsyl.measure reads for the row frame
FRAME_CELL = ("exsyl/measure.py", 'CELL = "sg13g2_inv_1"')


@pytest.fixture(scope="module")
def table():
    return tech.load()


def built(stick, table):
    return layout.realize(compact.compact(stick, table), stick, table)


def plain_drives():
    """Every drive from 1 to 16 of each family that is not sized in ngspice."""
    return [pytest.param(record, drive, id=record.name(drive))
            for record in families.records() if not record.clock for drive in range(1, 17)]


def names(text, where, patterns):
    """Each match of the patterns in a file's text as where:line: match, less the frame cell's line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if (where, line.strip()) == FRAME_CELL:
            continue
        for pattern in patterns:
            found += [f"{where}:{number}: {match.group(0)}" for match in pattern.finditer(line)]
    return found


def scan(patterns, makefile_patterns):
    modules = sorted((ROOT / "exsyl").rglob("*.py"))
    assert modules, f"no module under {ROOT / 'exsyl'}"
    found = []
    for path in modules:
        found += names(path.read_text(), path.relative_to(ROOT).as_posix(), patterns)
    found += names((ROOT / "Makefile").read_text(), "Makefile", makefile_patterns)
    return found


def kit_macros():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    assert path.is_file(), f"the kit's LEF {path} is missing"
    macros = set(re.findall(r"^MACRO\s+(\S+)", path.read_text(), re.M))
    assert macros, f"{path} holds no MACRO"
    return macros


def record_drives():
    return [pytest.param(record, drive, id=record.name(drive))
            for record in families.records() for drive in sorted(record.drives)]


# every drive of the plain families

@pytest.mark.parametrize("record, drive", plain_drives())
def test_each_plain_family_builds_at_every_drive(table, tmp_path, record, drive):
    stick = record.draw(drive, table)
    placement = compact.compact(stick, table)
    cell = layout.realize(placement, stick, table)
    assert (cell.height, cell.width % 480) == (3780, 0)

    path = tmp_path / f"{cell.name}.gds"
    primitives.draw(cell, table).write_gds(str(path))
    assert cuts.check(stick, placement, table, path) == []
    assert [port for port, *_ in lef.check_pins(cell, table)] == [record.input, record.output]


@pytest.mark.parametrize("record, drive", plain_drives())
def test_no_stage_has_fewer_fingers_than_one_stage_of_its_drive(table, record, drive):
    stages = record.draw(drive, table).stages
    assert stages[-1].start == inv.fingers(drive, table)[0]
    for stage in stages:
        assert stage.count >= stage.start
        assert min(stage.nmos, stage.pmos) >= 0.30


def test_the_plain_families_are_the_inverter_and_the_buffer():
    assert {record.kind for record in families.records() if not record.clock} == {"inverter", "buffer"}


# the finger counts that the buffer family settles on, as finding R19 of the design review gives them
@pytest.mark.parametrize("drives, first", [((1, 2, 3, 4), 2), ((8, 9, 10), 4), ((14, 15, 16), 6)],
                         ids=["one_to_four", "eight_to_ten", "fourteen_to_sixteen"])
def test_the_buffer_steps_its_first_stage(table, drives, first):
    record = families.member("exsyl_buf_6")[0]
    for drive in drives:
        stage = record.draw(drive, table).stages[0]
        assert (stage.name, stage.count) == ("first", first)
        assert stage.start < stage.count


# names outside the records

def test_no_module_names_a_cell_node_or_corner():
    found = scan((CELL_NAME, INNER_NODE, CORNER_NAME), (CORNER_NAME,))
    assert not found, "\n".join(found)


def test_no_module_builds_a_cell_name_or_corner_from_its_prefix():
    found = scan((BUILT_NAME, CORNER_PREFIX), (CORNER_PREFIX,))
    assert not found, "\n".join(found)


@pytest.mark.parametrize("line, hit", [
    ('LOAD = "sg13g2_inv_1"', "sg13g2_inv_1"),
    ("cells = ['exsyl_clkbuf_4']", "exsyl_clkbuf_4"),
    ("inner = 'net1'", "net1"),
    ('LIBERTY = "lib/exsyl_typ_1p20V_25C.lib"', "typ_1p20V_25C"),
    ("corner = 'slow_1p08V_125C'", "slow_1p08V_125C"),
    ("corner = 'fast_1p32V_m40C'", "fast_1p32V_m40C"),
    ('CELL = "sg13g2_inv_1"', "sg13g2_inv_1"),
])
def test_the_scan_finds_each_kind_of_name(line, hit):
    assert names(line, "exsyl/other.py", (CELL_NAME, INNER_NODE, CORNER_NAME)) == [f"exsyl/other.py:1: {hit}"]


@pytest.mark.parametrize("line", [
    'CELL = "sg13g2_inv_1"',
    'KIT_LIBERTY = "sg13g2_stdcell_{corner}.lib"',
    "nets = ('net10', 'subnet1')",
    "model = 'sg13_lv_nmos'",
    "corner = 'typ_1p20V'",
])
def test_the_scan_passes_the_frame_cell_and_other_words(line):
    assert names(line, "exsyl/measure.py", (CELL_NAME, INNER_NODE, CORNER_NAME, BUILT_NAME)) == []


@pytest.mark.parametrize("line, hit", [
    ('return f"sg13g2_buf_{drive}"', "sg13g2_buf_{"),
    ('name = f"exsyl_clkbuf_{drive}"', "exsyl_clkbuf_{"),
    ('if name.startswith("typ_"):', '"typ_'),
    ("kind = f'slow_{suffix}'", "'slow_"),
])
def test_the_scan_finds_names_built_from_a_prefix(line, hit):
    assert names(line, "exsyl/other.py", (BUILT_NAME, CORNER_PREFIX)) == [f"exsyl/other.py:1: {hit}"]


# the records against the kit and the configurations

@pytest.mark.parametrize("record, drive", record_drives())
def test_every_kit_cell_of_a_record_is_in_the_kit(record, drive):
    assert set(record.kit_cells(drive)) <= kit_macros()


def test_every_kit_cell_around_ours_is_in_the_kit():
    kit = families.kit()
    used = {kit.LOAD, kit.DRIVER, kit.INDEX, kit.FLIP_FLOP, *kit.EDGE_CELLS}
    assert used - kit_macros() == set()


@pytest.mark.parametrize("record, drive", record_drives())
def test_kit_drives_bracket_the_drive(record, drive):
    kit_drives = record.drives[drive]
    if len(kit_drives) == 2:
        assert kit_drives[0] < drive < kit_drives[1]
    else:
        assert kit_drives == (drive,)


@pytest.mark.parametrize("name", sorted(families.cells()))
def test_every_drawn_cell_has_a_schematic_and_a_library_entry(name):
    assert (ROOT / "cdl" / f"{name}.cdl").is_file()
    library = tomllib.loads((ROOT / "signoff" / "exsyl.toml").read_text())["library"]["cells"]
    assert name in library


# the flow on a family or drive that a copy of the tree adds

COPIED = ("exsyl", "cells", "tech", "signoff", "cdl", "lef", "lib", "verilog", "doc")


def tree_copy(tmp_path):
    copy = tmp_path / "tree"
    for folder in COPIED:
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def run(copy, *command):
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert done.returncode == 0, f"{' '.join(command)}\n{done.stdout}\n{done.stderr}"
    assert "Traceback" not in done.stderr
    return done.stdout


def unchanged(copy, folder):
    return all((copy / path.relative_to(ROOT)).read_bytes() == path.read_bytes()
               for path in (ROOT / folder).rglob("*") if path.is_file() and "__pycache__" not in path.parts)


def liberty_cell(path, name):
    text = path.read_text()
    found = re.search(rf"^  cell \({name}\) \{{$(.*?)^  \}}$", text, re.M | re.S)
    assert found, f"{path} has no cell {name}"
    return found.group(1)


def table_entry(path, name, table, slew, load):
    """One entry of a cell's table, read from the Liberty text at its index points."""
    group = re.search(rf'{table} \(\w+\) \{{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);'
                      r'\s*values \((.*?)\);', liberty_cell(path, name), re.S)
    assert group, f"{path} has no {table} table of {name}"
    slews, loads = ([float(value) for value in index.split(",")] for index in group.groups()[:2])
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', group.group(3))]
    return rows[slews.index(slew)][loads.index(load)]


def test_the_table_reader_finds_one_entry():
    path = ROOT / "lib" / "exsyl_typ_1p20V_25C.lib"
    assert table_entry(path, "exsyl_inv_1", "cell_fall", 0.0186, 0.001) < table_entry(path, "exsyl_inv_1", "cell_fall",
                                                                                      0.0966, 0.0234)
    with pytest.raises(AssertionError, match="has no cell exsyl_inv_2"):
        table_entry(path, "exsyl_inv_2", "cell_fall", 0.0966, 0.0234)


def test_a_scratch_family_goes_through_the_flow_with_no_change_outside_cells(tmp_path):
    copy = tree_copy(tmp_path)
    shutil.copy(CASES / "family_scratch.py", copy / "cells" / "scratch.py")
    shutil.copy(CASES / "family_scratch_1.cdl", copy / "cdl" / "exsyl_scratch_1.cdl")
    shutil.copy(CASES / "family_scratch.toml", copy / "signoff" / "scratch.toml")
    python = sys.executable

    # layout, netlists and one table point
    assert "exsyl_scratch_1: 1.440 by 3.780 um" in run(copy, python, "-m", "exsyl.build", "exsyl_scratch_1")
    run(copy, "signoff", "extract", "signoff/scratch.toml", "exsyl_scratch_1", "sg13g2_inv_1")
    # the scratch cell is exsyl_inv_1 by another name, so its point is that of the committed Liberty
    delay, transition = map(float, run(copy, python, "-c", SCRATCH_POINT).split())
    committed = ROOT / "lib" / "exsyl_typ_1p20V_25C.lib"
    assert delay == pytest.approx(table_entry(committed, "exsyl_inv_1", "cell_fall", 0.0966, 0.0234), rel=0.005)
    assert transition == pytest.approx(table_entry(committed, "exsyl_inv_1", "fall_transition", 0.0966, 0.0234),
                                       rel=0.005)

    # Liberty, upset rows, area and datasheet
    run(copy, python, "-m", "exsyl.characterize", "signoff/scratch.toml")
    cell = liberty_cell(copy / "build" / "lib" / "exsyl_typ_1p20V_25C.lib", "exsyl_scratch_1")
    assert 'function : "!A";' in cell
    run(copy, python, "-m", "exsyl.upset", "signoff/scratch.toml")
    upset = (copy / "build" / "upset" / "scratch" / "upset.csv").read_text()
    assert "exsyl_scratch_1" in upset and "sg13g2_inv_1" in upset
    area = [line.split() for line in run(copy, python, "-m", "exsyl.report", "area").splitlines()]
    assert ["exsyl_scratch_1", "5.443", "sg13g2_inv_1"] == next(row for row in area if row[:1] == ["exsyl_scratch_1"])[:3]
    run(copy, python, "-m", "exsyl.datasheet", "signoff/scratch.toml", "--out", "build/datasheets")
    sheet = (copy / "build" / "datasheets" / "exsyl_scratch_1.rst").read_text()
    assert "Scratch inverter" in sheet and "sg13g2_inv_1" in sheet

    assert unchanged(copy, "exsyl")


# one point of the scratch cell at the typical corner: delay and transition of the falling output
SCRATCH_POINT = """
import io
from pathlib import Path
from exsyl import characterize as c
config = c.configuration("signoff/scratch.toml")
corner = c.corners(config, "signoff/scratch.toml")[0]
cell, = c.cells(config, c.NETLISTS, ["exsyl_scratch_1"], step="signoff extract signoff/scratch.toml")
result, = c.characterise([cell], [corner], c.waveform(config), Path("build/point").resolve(), 1, io.StringIO(),
                         points=lambda cell, corner, slews, loads: [(0.0966, loads[3])])
entry = next(iter(result.grid.values()))
print(entry.cell_fall, entry.fall_transition)
"""


def recipe_commands():
    """The commands of the recipe in doc/writing.rst, "Adding a drive"."""
    text = (ROOT / "doc" / "writing.rst").read_text()
    section = text[text.index("Adding a drive\n"):]
    block = re.search(r"\.\. code-block:: sh\n\n((?:      .+\n)+)", section)
    assert block, "doc/writing.rst gives no commands for adding a drive"
    return [line.split() for line in block.group(1).splitlines()]


def test_the_recipe_adds_exsyl_inv_2_through_its_liberty(tmp_path):
    copy = tree_copy(tmp_path)

    # the record's entry, the schematic and the configuration
    source = copy / "cells" / "inv.py"
    text = source.read_text()
    assert "drives={1: (1,), 3: (2, 4)," in text
    source.write_text(text.replace("drives={1: (1,), 3: (2, 4),", "drives={1: (1,), 2: (2,), 3: (2, 4),"))
    shutil.copy(CASES / "recipe_exsyl_inv_2.cdl", copy / "cdl" / "exsyl_inv_2.cdl")
    config = copy / "signoff" / "exsyl.toml"
    config.write_text(config.read_text().replace('cells = ["exsyl_inv_1", ', 'cells = ["exsyl_inv_1", "exsyl_inv_2", ', 1))

    commands = recipe_commands()
    assert [command[:3] for command in commands] == [
        [".venv/bin/python", "-m", "exsyl.build"], ["cp", "build/lef/exsyl_inv_2.lef", "lef/"],
        ["signoff", "extract", "signoff/exsyl.toml"], [".venv/bin/python", "-m", "exsyl.characterize"],
        [".venv/bin/python", "-m", "exsyl.verilog"]]
    for command in commands:
        run(copy, *[sys.executable if word == ".venv/bin/python" else word for word in command])

    cell = liberty_cell(copy / "build" / "lib" / "new" / "exsyl_typ_1p20V_25C.lib", "exsyl_inv_2")
    assert 'function : "!A";' in cell and "cell_rise" in cell and "cell_leakage_power" in cell
    assert (copy / "build" / "verilog" / "new" / "exsyl_inv_2.v").is_file()
    assert (copy / "lef" / "exsyl_inv_2.lef").read_text() == (copy / "build" / "lef" / "exsyl_inv_2.lef").read_text()
    assert unchanged(copy, "lib") and unchanged(copy, "verilog") and unchanged(copy, "exsyl")
