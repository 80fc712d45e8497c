import io
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from exsyl import characterize as c
from exsyl import families, kit_tables, liberty_writer, runs, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF = ROOT / "signoff"
NOKIT = "nokit_1p20V_25C"
FAST = "fast_1p32V_m40C"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the third corner, one row in the limits file and one in the configuration, as signoff takes them
FAST_LIMITS_ROW = f'\n[[corner]]\nname = "{FAST}"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\n'
FAST_LIB_ROW = f'\n[[corner]]\nname = "{FAST}"\nlib = ["lib/exsyl_{FAST}.lib"]\n'


def kit_file(name):
    return (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{name}.lib")


def corner_rows():
    """(file, corner name) of every [[corner]] row of every file in signoff/."""
    found = []
    for path in sorted(SIGNOFF.glob("*.toml")):
        found += [(path.name, row["name"]) for row in tomllib.loads(path.read_text()).get("corner", [])]
    return found


CORNER_ROWS = corner_rows()


def corner(name, process):
    return c.Corner(name, f"mos_{process}", 1.2, 25.0, (f"lib/exsyl_{name}.lib",))


def recipe(target):
    """The command lines of one Makefile rule."""
    lines = (ROOT / "Makefile").read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if re.match(rf"{target}\s*:", line))
    found = []
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        found.append(line.strip())
    return found


def option(line, name):
    words = line.split()
    return words[words.index(name) + 1] if name in words else None


@pytest.fixture
def three_corners(tmp_path):
    """A copy of signoff/central.toml and of its limits file with the fast row added to each."""
    limits = tmp_path / "central.limits.toml"
    limits.write_text((SIGNOFF / "central.limits.toml").read_text() + FAST_LIMITS_ROW)
    text = (SIGNOFF / "central.toml").read_text()
    include = 'include = "signoff/central.limits.toml"\n'
    assert text.count(include) == 1
    path = tmp_path / "central.toml"
    path.write_text(text.replace(include, f'include = "{limits}"\n') + FAST_LIB_ROW)
    return path


# kit liberty of each corner

def test_every_configuration_and_limits_file_has_rows():
    files = {name for name, _ in CORNER_ROWS}
    assert {"central.toml", "central.limits.toml", "exsyl.toml", "exsyl.limits.toml", "kitref.toml"} <= files


@pytest.mark.parametrize("config, name", CORNER_ROWS, ids=[f"{config}-{name}" for config, name in CORNER_ROWS])
def test_every_corner_names_a_kit_liberty(config, name):
    assert kit_file(name).is_file(), f"{config}: corner {name} has no kit Liberty {kit_file(name)}"
    assert kit_tables.kit_liberty(name) == kit_file(name).read_text()


def test_a_corner_the_kit_does_not_have_stops_with_one_line():
    with pytest.raises(c.CharacterizationError) as error:
        kit_tables.kit_liberty(NOKIT)
    assert str(error.value) == f"the kit has no Liberty for corner {NOKIT} ({kit_file(NOKIT)})"


def test_the_command_stops_on_a_corner_the_kit_does_not_have(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_inv_1.spice", netlists / "exsyl_inv_1.spice")
    log = io.StringIO()
    code = c.main([str(CASES / "corners_nokit.toml"), "--netlists", str(netlists), "--out", str(tmp_path / "out"),
                   "--folder", str(tmp_path / "runs")], log)
    said = f"characterize: the kit has no Liberty for corner {NOKIT} ({kit_file(NOKIT)})\n"
    assert (code, log.getvalue()) == (1, said)
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


# typical corner

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_the_process_is_the_model_section_of_the_row(process):
    row = {"name": "any", "process": process, "vdd": 1.2, "temp": 25}
    found, = c.corners({"corner": [row]})
    assert (found.section, found.process) == (f"mos_{process}", process)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["first", "last"])
def test_the_typical_corner_is_the_row_of_process_tt_wherever_it_stands(order):
    rows = [corner("typ_1p20V_25C", "tt"), corner("slow_1p08V_125C", "ss"), corner(FAST, "ff")]
    assert c.corner_of([rows[number] for number in order], "tt").name == "typ_1p20V_25C"


def test_no_row_of_process_tt_is_refused():
    with pytest.raises(c.CharacterizationError) as error:
        c.corner_of([corner("slow_1p08V_125C", "ss"), corner(FAST, "ff")], "tt", "scratch.toml")
    assert str(error.value) == "scratch.toml has no corner of process tt"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_rows_of_process_tt_are_refused(order):
    rows = [corner("typ_1p20V_25C", "tt"), corner("typ_1p50V_25C", "tt")]
    rows = [rows[number] for number in order]
    with pytest.raises(c.CharacterizationError) as error:
        c.corner_of(rows + [corner("slow_1p08V_125C", "ss")], "tt", "scratch.toml")
    assert str(error.value) == (f"scratch.toml has 2 corners of process tt, {rows[0].name} and {rows[1].name}, "
                                f"where one is needed")


# a third corner, with no change of code

def test_a_third_corner_is_read_from_its_rows(three_corners, tmp_path):
    corners = c.corners(c.configuration(three_corners), three_corners)
    assert [found.name for found in corners] == ["typ_1p20V_25C", "slow_1p08V_125C", FAST]
    assert corners[2] == c.Corner(FAST, "mos_ff", 1.32, -40.0, (f"lib/exsyl_{FAST}.lib",))
    assert c.output_paths(corners, tmp_path)[FAST] == tmp_path / f"exsyl_{FAST}.lib"


def test_a_third_corner_runs_one_point_in_ngspice(three_corners, tmp_path, monkeypatch):
    config = c.configuration(three_corners)
    fast = c.corners(config, three_corners)[2]
    cell, = c.cells(config, c.NETLISTS, ["exsyl_inv_1"], step="make lib")

    # the kit Liberty files read and the decks run, on their way through
    read, decks = [], []
    kit_liberty, run_deck = kit_tables.kit_liberty, runs.run_deck
    monkeypatch.setattr(c, "kit_liberty", lambda name: read.append(name) or kit_liberty(name))
    monkeypatch.setattr(runs, "run_deck",
                        lambda deck, *rest: decks.append(Path(deck).read_text()) or run_deck(deck, *rest))

    result, = c.characterise([cell], [fast], c.waveform(config), tmp_path / "runs", 1, io.StringIO(),
                             points=lambda cell, corner, slews, loads: [(slews[2], loads[3])])
    assert read == [FAST]
    assert len(decks) == 2
    for deck in decks:
        lines = deck.splitlines()
        assert {".lib cornerMOSlv.lib mos_ff", ".temp -40", "Vvdd vdd 0 1.32"} <= set(lines), deck

    # index and thresholds of the kit's fast Liberty
    text = kit_file(FAST).read_text()
    slews, base = kit_tables.kit_index(text, families.kit().INDEX)
    assert (result.slews, result.loads) == (kit_tables.added_slews(slews), kit_tables.added_loads(base))
    assert result.thresholds.header == kit_tables.kit_thresholds(text).header
    entry = result.grid[(0.0966, 0.0234)]
    assert all(0 < getattr(entry, name) < 1 for name in TABLES)

    point = c.Characterised(cell, fast, (0.0966,), (0.0234,), {(0.0966, 0.0234): entry}, result.leakage,
                            result.thresholds)
    liberty = liberty_writer.liberty(f"exsyl_{FAST}", "a test", [point])
    assert f"  operating_conditions ({FAST}) {{" in liberty
    assert "  nom_voltage : 1.32;" in liberty and "  nom_temperature : -40;" in liberty


def test_the_verilog_writer_still_takes_the_typical_row(three_corners, tmp_path, capsys):
    assert verilog.typical_liberty(three_corners) == ROOT / "lib" / "exsyl_typ_1p20V_25C.lib"
    assert verilog.main([str(three_corners), "--out", str(tmp_path / "verilog")]) == 0, capsys.readouterr().err
    written = {path.name: path.read_text() for path in (tmp_path / "verilog").glob("*.v")}
    assert written == {path.name: path.read_text() for path in (ROOT / "verilog").glob("*.v")}


# make rules

def test_no_makefile_rule_names_a_corner():
    text = (ROOT / "Makefile").read_text()
    for config, name in CORNER_ROWS:
        assert name not in text, f"the Makefile names {name} of {config}"
    assert not re.search(r"\b(typ|slow|fast)_\d", text)


@pytest.mark.parametrize("target, arguments", [
    ("lib", ["signoff/exsyl.toml", "--also", "signoff/central.toml", "--out", "build/lib"]),
    ("views", ["signoff/exsyl.toml", "--also", "signoff/central.toml", "--out", "lib"]),
    ("kitref", ["signoff/kitref.toml", "--out", "build/kitref"]),
])
def test_each_rule_tells_the_characteriser_where_to_write(target, arguments):
    runs = [line for line in recipe(target) if "exsyl.characterize" in line]
    assert len(runs) == 1, runs
    assert runs[0].split()[3:] == arguments


def test_only_make_views_writes_lib():
    lines = (ROOT / "Makefile").read_text().splitlines()
    for line in lines:
        if "exsyl.characterize" in line or "exsyl.verilog" in line:
            assert option(line, "--out") is not None, line
    writers = [line.strip() for line in lines if option(line, "--out") in ("lib", "lib/")]
    assert writers == [line for line in recipe("views") if option(line, "--out") == "lib"]


@pytest.mark.parametrize("target, libs", [("lib", "build/lib"), ("views", "lib")])
def test_the_verilog_writer_reads_the_folder_its_rule_wrote(target, libs):
    runs = [line for line in recipe(target) if "exsyl.verilog" in line]
    assert len(runs) == 1, runs
    words = runs[0].split()
    assert words[3] == "signoff/exsyl.toml" and option(runs[0], "--libs") == libs
    assert option(runs[0], "--lib") is None


@pytest.mark.parametrize("target, config", [("views", "exsyl.toml"), ("kitref", "kitref.toml")])
def test_signoff_finds_each_liberty_where_its_rule_writes_it(target, config):
    out = option(next(line for line in recipe(target) if "exsyl.characterize" in line), "--out")
    for row in c.corners(c.configuration(SIGNOFF / config)):
        assert Path(row.libs[0]).parent == Path(out), row


# the central set's Liberty goes where its own rows name it, from the --also of make lib and make views
@pytest.mark.parametrize("target", ["lib", "views"])
def test_the_central_liberty_is_written_where_its_rows_name_it(target):
    run = next(line for line in recipe(target) if "exsyl.characterize" in line)
    assert option(run, "--also") == "signoff/central.toml"
    for row in c.corners(c.configuration(SIGNOFF / "central.toml")):
        assert Path(row.libs[0]).parent == Path("build/lib/central"), row
