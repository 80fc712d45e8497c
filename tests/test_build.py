import os
import re
import shutil
import subprocess
import sys

import pytest

from cells import inv
from exsyl import build, cuts, families, layout, lef, route, tech
from exsyl.stick import Stick

ROOT = tech.ROOT
STAGES = ["cells", "lib", "kitref", "upset", "block", "datasheets", "docs", "test", "signoff"]


@pytest.fixture(scope="module")
def table():
    return tech.load()


def unrouted(table):
    stick = Stick("exsyl_unrouted_1", inv.PORTS)
    inv.frame(stick, table)
    return route.route(stick, table, [], "n", "p")


def too_tall(table):
    return inv.single_stage("exsyl_tall_1", table, 1, 0.74, 1.30)


def drawn(table):
    return {"exsyl_inv_1": lambda table: inv.inverter(1, table), "exsyl_tall_1": too_tall,
            "exsyl_unrouted_1": unrouted, "exsyl_inv_3": lambda table: inv.inverter(3, table)}


def names(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def earlier_run(tmp_path, cells):
    """Views left in tmp_path/gds and tmp_path/lef by an earlier run, each holding the word old."""
    for cell in cells:
        for suffix in ("gds", "lef"):
            path = tmp_path / suffix / f"{cell}.{suffix}"
            path.parent.mkdir(exist_ok=True)
            path.write_text("old")


def only(*kept):
    """The families' cells cut down to kept, as a stand-in for families.cells."""
    found = families.cells()
    return lambda: {name: found[name] for name in kept}


def views(tmp_path):
    return names(tmp_path / "gds"), names(tmp_path / "lef")


# one run, one set of views

def test_every_cell_is_built_and_each_failure_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(families, "cells", lambda: drawn(None))
    assert build.main([], out=tmp_path / "gds") == 1
    output = capsys.readouterr()
    errors = output.err.strip().splitlines()
    assert len(errors) == 3
    assert errors[0].startswith("error: exsyl_tall_1 does not fit its frame")
    assert errors[1].startswith("error: exsyl_unrouted_1: ") and "input A drives no gate" in errors[1]
    assert errors[2] == "error: 2 of 4 cells failed"
    assert "Traceback" not in output.err
    assert views(tmp_path) == (["exsyl_inv_1.gds", "exsyl_inv_3.gds"], ["exsyl_inv_1.lef", "exsyl_inv_3.lef"])
    built = [line.split(":")[0] for line in output.out.splitlines() if line.endswith("every pad holds its cuts")]
    assert built == ["exsyl_inv_1", "exsyl_inv_3"]


def test_failed_and_earlier_cells_keep_no_view(tmp_path, capsys, monkeypatch, table):
    monkeypatch.setattr(families, "cells", lambda: drawn(None))
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_tall_1", "exsyl_unrouted_1", "exsyl_gone_1"])
    assert build.main([], out=tmp_path / "gds") == 1
    assert capsys.readouterr().err.strip().splitlines()[-1] == "error: 2 of 4 cells failed"
    assert views(tmp_path) == (["exsyl_inv_1.gds", "exsyl_inv_3.gds"], ["exsyl_inv_1.lef", "exsyl_inv_3.lef"])
    assert (tmp_path / "gds" / "exsyl_inv_1.gds").read_bytes() != b"old"
    assert (tmp_path / "lef" / "exsyl_inv_1.lef").read_text() == lef.write_lef(layout.build("exsyl_inv_1", table), table)


def test_a_cell_failing_the_cut_check_keeps_no_view(tmp_path, capsys, monkeypatch):
    def check(cell, placement, table, path):
        assert path.is_file()
        return ["CONT_DIF_N Y at c,n has 2 Cont cuts, but its pad allows 3"] if cell.name == "exsyl_inv_3" else []

    monkeypatch.setattr(cuts, "check", check)
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_inv_3"])
    assert build.main(["exsyl_inv_1", "exsyl_inv_3"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors == ["error: exsyl_inv_3: CONT_DIF_N Y at c,n has 2 Cont cuts, but its pad allows 3",
                      "error: 1 of 2 cells failed"]
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])


def test_a_build_of_named_cells_keeps_the_views_of_the_others(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cuts, "check", lambda cell, placement, table, path:
                        ["a pad has 2 Cont cuts"] if cell.name == "exsyl_inv_3" else [])
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6"])
    assert build.main(["exsyl_inv_3"], out=tmp_path / "gds") == 1
    assert views(tmp_path) == (["exsyl_buf_6.gds", "exsyl_inv_1.gds"], ["exsyl_buf_6.lef", "exsyl_inv_1.lef"])
    assert build.main(["exsyl_inv_1"], out=tmp_path / "gds") == 0
    assert views(tmp_path) == (["exsyl_buf_6.gds", "exsyl_inv_1.gds"], ["exsyl_buf_6.lef", "exsyl_inv_1.lef"])
    assert (tmp_path / "gds" / "exsyl_inv_1.gds").read_bytes() != b"old"
    assert (tmp_path / "gds" / "exsyl_buf_6.gds").read_text() == "old"


def test_the_cut_check_removes_the_gds_it_read(tmp_path, monkeypatch, table):
    monkeypatch.setattr(cuts, "check", lambda cell, placement, table, path: ["a pad has 2 Cont cuts"])
    with pytest.raises(cuts.CutError, match="a pad has 2 Cont cuts"):
        layout.build("exsyl_inv_1", table, tmp_path)
    assert names(tmp_path) == []


def test_a_cell_failing_the_pin_rule_keeps_no_view(tmp_path, capsys, monkeypatch):
    check_pins = lef.check_pins

    def pins(built, table):
        if built.name == "exsyl_inv_1":
            raise lef.PinError("exsyl_inv_1: pin A has no Metal1.pin rect\nexsyl_inv_1: pin Y has no Metal1.pin rect")
        return check_pins(built, table)

    monkeypatch.setattr(lef, "check_pins", pins)
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_inv_3"])
    assert build.main(["exsyl_inv_1", "exsyl_inv_3"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors == ["error: exsyl_inv_1: pin A has no Metal1.pin rect; pin Y has no Metal1.pin rect",
                      "error: 1 of 2 cells failed"]
    assert views(tmp_path) == (["exsyl_inv_3.gds"], ["exsyl_inv_3.lef"])


def test_a_family_drawing_another_name_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(families, "cells", lambda: {"exsyl_inv_2": lambda table: inv.inverter(1, table)})
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_inv_2"])
    assert build.main([], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0] == "error: exsyl_inv_2: its family drew a cell named exsyl_inv_1"
    assert views(tmp_path) == ([], [])


@pytest.mark.parametrize("text", [None, "[rules\nM1_b = 0.18\n", "[rules]\nM1_b = 0.18\n"])
def test_a_missing_or_garbled_table_leaves_no_view(tmp_path, capsys, text):
    path = tmp_path / "table.rds.toml"
    if text is not None:
        path.write_text(text)
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_buf_6"])
    assert build.main([], out=tmp_path / "gds", table_path=path) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert len(errors) == 1 and errors[0].startswith(f"error: rule table {path}")
    assert views(tmp_path) == ([], [])


def test_a_crash_still_removes_stale_views(tmp_path, monkeypatch):
    abstract = lef.abstract

    def crash(built, table):
        if built.name == "exsyl_inv_3":
            raise RuntimeError("fault in the writer")
        return abstract(built, table)

    monkeypatch.setattr(lef, "abstract", crash)
    monkeypatch.setattr(families, "cells", only("exsyl_inv_1", "exsyl_inv_3"))
    earlier_run(tmp_path, ["exsyl_inv_3", "exsyl_gone_1"])
    with pytest.raises(RuntimeError, match="fault in the writer"):
        build.main([], out=tmp_path / "gds")
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])


@pytest.mark.parametrize("message, line", [
    ("exsyl_inv_1 does not fit its frame", "error: exsyl_inv_1 does not fit its frame"),
    ("exsyl_inv_10 is drawn instead", "error: exsyl_inv_1: exsyl_inv_10 is drawn instead"),
    ("exsyl_inv_1: pin A is bare\nexsyl_inv_1: pin Y is bare", "error: exsyl_inv_1: pin A is bare; pin Y is bare"),
    ("", "error: exsyl_inv_1: BuildError"),
])
def test_each_failure_is_one_line_naming_the_cell(capsys, message, line):
    families.report("exsyl_inv_1", families.BuildError(message))
    assert capsys.readouterr().err == line + "\n"


def test_an_unknown_cell_is_one_line_and_the_rest_are_built(tmp_path, capsys):
    assert build.main(["nosuch_1", "exsyl_inv_1"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0].startswith("error: nosuch_1 is drawn by no family; the families build ")
    assert errors[1] == "error: 1 of 2 cells failed"
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])


def test_a_clean_build_exits_0_and_keeps_only_its_cells(tmp_path, capsys, monkeypatch, table):
    monkeypatch.setattr(families, "cells", only("exsyl_inv_1"))
    earlier_run(tmp_path, ["exsyl_inv_1", "exsyl_inv_3"])
    assert build.main([], out=tmp_path / "gds", lef_out=tmp_path / "lef") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("exsyl_inv_1: 1.440 by 3.780 um, ") and lines[0].endswith("every pad holds its cuts")
    assert re.fullmatch(r"exsyl_inv_1 A Via1_(YX|XX) at \([-0-9.]+, [-0-9.]+\)", lines[1])
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])
    built = layout.build("exsyl_inv_1", table)
    assert (tmp_path / "lef" / "exsyl_inv_1.lef").read_text() == lef.write_lef(built, table)


def test_a_clock_buffer_finger_past_the_frame_is_one_line(tmp_path, capsys, monkeypatch):
    from cells import clkbuf

    monkeypatch.setitem(clkbuf.SIZES, 4, ((2, 0.37, 0.71), (5, 0.59, 1.25)))
    assert build.main(["exsyl_clkbuf_4"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0] == "error: exsyl_clkbuf_4: a finger of 0.59/1.25 um does not fit the frame"


# faults of a family's own code

def raising(table):
    return {}["VDD"]


def not_a_stick(table):
    return "exsyl_inv_1"


@pytest.mark.parametrize("family, line", [
    (raising, "error: exsyl_odd_1: its family failed with KeyError: 'VDD'"),
    (not_a_stick, "error: exsyl_odd_1: its family returned str, not a stick"),
    (lambda table: Stick("exsyl_odd_1", ["A", "Y"]), "error: exsyl_odd_1: port entry 'A' is not a (name, kind) pair"),
    (lambda table: Stick("exsyl_odd_1", (("A", "input"), ("Y", "output"), ("A", "input"))),
     "error: exsyl_odd_1: port A is given twice"),
])
def test_a_fault_in_a_family_is_one_line_with_the_cell(tmp_path, capsys, monkeypatch, family, line):
    kept = only("exsyl_inv_1")()
    monkeypatch.setattr(families, "cells", lambda: {"exsyl_odd_1": family, **kept})
    assert build.main([], out=tmp_path / "gds") == 1
    output = capsys.readouterr()
    assert output.err.splitlines() == [line, "error: 1 of 2 cells failed"]
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])


ODD = ("from exsyl.families import Family\nfrom exsyl.stick import Stick\n"
       "FAMILY = Family(prefix='exsyl_odd', kind='inverter', label='Odd', function='!A', input='A', output='Y', "
       "inner=(), kit='sg13g2_inv_{{drive}}', drives={drives}, draw=lambda drive, table: {draw})\n")


@pytest.mark.parametrize("source, words", [
    (ODD.format(drives="{1: (1,)}", draw="Stick('exsyl_odd_1', ['A', 'Y'])"),
     "error: exsyl_odd_1: port entry 'A' is not a (name, kind) pair"),
    (ODD.format(drives="{1: (1,)}", draw="1 / 0"),
     "error: exsyl_odd_1: its family failed with ZeroDivisionError: division by zero"),
    (ODD.format(drives="{0: (1,)}", draw="None"), "error: family module cells.odd: drive 0 is not a whole number of 1"),
    (ODD.format(drives="{1: (1, 2, 4)}", draw="None"), "error: family module cells.odd: drive 1 is compared with (1, 2, 4)"),
    (ODD.replace("prefix='exsyl_odd'", "prefix='exsyl_inv'").format(drives="{1: (1,)}", draw="None"),
     "error: two family modules name their cells exsyl_inv_N"),
    (ODD.replace("kit='sg13g2_inv_{{drive}}'", "kit=None").format(drives="{1: (1,)}", draw="None"),
     "error: family module cells.odd: the kit pattern None has no {drive}"),
    ("raise ValueError('no drives')\n", "error: family module cells.odd does not import: ValueError: no drives"),
    ("CELLS = ['exsyl_odd_1']\n", "error: family module cells.odd holds no FAMILY record"),
    ("FAMILY = {'exsyl_odd_1': None}\n", "error: family module cells.odd: FAMILY is dict, not a Family record"),
])
def test_a_broken_family_module_is_one_line_in_make(tmp_path, source, words):
    copy = tmp_path / "tree"
    for folder in ("exsyl", "cells", "tech"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "cells" / "odd.py").write_text(source)
    done = subprocess.run([sys.executable, "-m", "exsyl.build"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert done.stderr.splitlines()[0].startswith(words)


def test_a_cell_named_twice_is_built_once(tmp_path, capsys):
    assert build.main(["exsyl_inv_3", "exsyl_inv_3"], out=tmp_path / "gds") == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.endswith("every pad holds its cuts")]
    assert len(lines) == 1 and lines[0].startswith("exsyl_inv_3: ")


@pytest.mark.parametrize("name", ["", "  "])
def test_an_empty_cell_name_is_named(tmp_path, capsys, name):
    assert build.main([name, "exsyl_inv_1"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors == [f"error: the cell name {name!r} is empty", "error: 1 of 2 cells failed"]
    assert views(tmp_path) == (["exsyl_inv_1.gds"], ["exsyl_inv_1.lef"])


# make check

def check(tmp_path, fails=""):
    """make check on a copy of the Makefile, with python and signoff replaced by scripts that log each call."""
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "calls.log"
    for name in ("python", "signoff"):
        path = folder / name
        path.write_text(f'#!/bin/sh\necho "{name} $*" >> "{log}"\n[ "{name} $*" != "$FAILS" ]\n')
        path.chmod(0o755)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "requirements.txt", tmp_path / "requirements.txt")
    (tmp_path / "installed").touch()

    # the tests themselves run under make check, whose flags must not reach this make
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE") and key != "MFLAGS"}
    environment.update(PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAILS=fails)
    run = subprocess.run(["make", "-C", str(tmp_path), "check", f"PYTHON={folder / 'python'}", "PACKAGES=installed"],
                         env=environment, capture_output=True, text=True)
    calls = log.read_text().splitlines() if log.exists() else []
    return run, re.findall(r"^stage (\w+): (failed after )?\d+ s$", run.stdout, re.M), calls


def test_check_times_each_stage_and_runs_it_once(tmp_path):
    run, stages, calls = check(tmp_path)
    assert run.returncode == 0, run.stderr
    assert stages == [(stage, "") for stage in STAGES]
    assert calls[0] == "python -m exsyl.build"
    assert calls.count("python -m exsyl.build") == 1
    assert calls.count("python -m pytest -q tests") == 1
    assert calls[-3:] == ["signoff run signoff/central.toml", "signoff run signoff/exsyl.toml",
                          "signoff run signoff/kitref.toml"]
    assert len(set(calls[-3:])) == 3 and all(calls.count(call) == 1 for call in calls[-3:])


@pytest.mark.parametrize("fails, stage", [("python -m exsyl.build", "cells"),
                                          ("signoff extract signoff/kitref.toml", "kitref"),
                                          ("python -m exsyl.block build signoff/central.toml --clock kit", "block"),
                                          ("signoff sim signoff/exsyl.toml clkbuf_4_balance", "datasheets"),
                                          ("python -m sphinx -W --keep-going -q -b html doc build/doc", "docs"),
                                          ("signoff run signoff/kitref.toml", "signoff")])
def test_check_stops_at_a_failed_stage_with_its_time(tmp_path, fails, stage):
    run, stages, calls = check(tmp_path, fails)
    assert run.returncode != 0
    index = STAGES.index(stage)
    assert stages == [(name, "") for name in STAGES[:index]] + [(stage, "failed after ")]
    assert calls[-1] == fails


@pytest.mark.parametrize("error, line", [
    ("exsyl_inv_1: too wide", "exsyl_inv_1: too wide"),
    ("exsyl_inv_1 does not fit", "exsyl_inv_1 does not fit"),
    ("exsyl_inv_12: too wide", "exsyl_inv_1: exsyl_inv_12: too wide"),
    ("no pad for exsyl_inv_1", "exsyl_inv_1: no pad for exsyl_inv_1"),
    ("exsyl_inv_1: first\nexsyl_inv_1: second", "exsyl_inv_1: first; second"),
    ("", "exsyl_inv_1: Exception"),
])
def test_cause_names_the_cell_once_on_one_line(error, line):
    assert families.cause("exsyl_inv_1", Exception(error)) == line


def test_help_prints_the_usage_and_builds_nothing(capsys, monkeypatch):
    monkeypatch.setattr(build, "main", lambda names: pytest.fail(f"built {names}"))
    with pytest.raises(SystemExit) as raised:
        build.command(["--help"])
    assert raised.value.code == 0
    assert capsys.readouterr().out.startswith("usage: python -m exsyl.build")


def test_an_unknown_option_is_refused_and_builds_nothing(capsys, monkeypatch):
    monkeypatch.setattr(build, "main", lambda names: pytest.fail(f"built {names}"))
    with pytest.raises(SystemExit) as raised:
        build.command(["--cell", "exsyl_inv_1"])
    assert raised.value.code == 2
    assert "unrecognized arguments: --cell" in capsys.readouterr().err


def test_the_command_passes_the_named_cells(monkeypatch):
    monkeypatch.setattr(build, "main", lambda names: len(names))
    assert build.command(["exsyl_inv_1", "exsyl_inv_3"]) == 2
    assert build.command([]) == 0


def no_length(table):
    stick = Stick("exsyl_inv_2", (("A", "input"), ("Y", "output"), ("VDD", "power"), ("VSS", "ground")))
    inv.frame(stick, table)
    for column in ("left_end", "right_end", "right"):
        stick.column(column)
    stick.wire("POLY", "A", ("left_end", "n"), ("right_end", "n"))
    stick.add("FRAME", None, ("left", "vss"), ("right", "vdd"), frame=True)
    return stick


# only a channel trunk may come to no length; any other wire stops the build with the entry that sizes it
def test_an_element_of_no_size_stops_the_build_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(families, "cells", lambda: {"exsyl_inv_2": no_length})
    assert build.main(["exsyl_inv_2"], out=tmp_path / "gds", lef_out=tmp_path / "lef") == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert error[-1] == "error: 1 of 1 cells failed"
    assert len(error) == 2
    for word in ("exsyl_inv_2", "POLY A at left_end,n right_end,n", "GatPoly", "no size in x",
                 "symbolic POLY 'GatPoly' extension '0'"):
        assert word in error[0]
