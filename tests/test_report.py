import contextlib
import dataclasses
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from exsyl import characterize, families, layout, measure
from exsyl import report as r
from exsyl.stick import Stick

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "exsyl.toml"
CORNERS = [row["name"] for row in characterize.configuration(CONFIGURATION)["corner"]]

# the inverter drives of the library, from the record
INVERTER = next(record for record in families.records() if record.prefix == "exsyl_inv")
INVERTERS = [INVERTER.name(drive) for drive in sorted(INVERTER.drives)]
INVERTER_DRIVES = ", ".join(str(drive) for drive in sorted(INVERTER.drives))


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit for these tests"
    return Path(root)


@pytest.fixture(scope="module")
def kit():
    return r.Kit()


def copy_kit(tmp_path, without=()):
    for part in (measure.CELL_LEF, r.CDL):
        if part in without:
            continue
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit_root() / part, tmp_path / part)
    return tmp_path


def damage_after(path, anchor, old, new):
    """Replace the first `old` after `anchor` in the file."""
    text = path.read_text()
    start = text.index(anchor)
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


def one(name, pdk_root=None):
    (row,) = r.rows(pdk_root, [name])
    return row


def record(prefix):
    (found,) = [entry for entry in families.records() if entry.prefix == prefix]
    return found


def with_records(monkeypatch, *changed):
    """The family records with each changed record in place of the one of its prefix, or added."""
    found = {entry.prefix: entry for entry in families.records()}
    found.update({entry.prefix: entry for entry in changed})
    monkeypatch.setattr(families, "records", lambda: tuple(found.values()))


# hand calculations

def test_inv_3_row():
    row = one("exsyl_inv_3")
    width = layout.build("exsyl_inv_3").width / 1000
    # sg13g2_stdcell.lef: sg13g2_inv_2 SIZE 1.92 BY 3.78, sg13g2_inv_4 SIZE 2.88 BY 3.78
    kit_area = (1.92 * 3.78 + 2.88 * 3.78) / 2
    # sg13g2_stdcell.cdl: sg13g2_inv_2 w=1.48u and 2.24u, sg13g2_inv_4 w=2.96u and 4.48u, all m=1
    kit_gate = ((1.48 + 2.24) + (2.96 + 4.48)) / 2
    # cells/inv.py: drive 3 times 0.74 um NMOS and 1.12 um PMOS
    gate = 3 * (0.74 + 1.12)
    assert kit_area == pytest.approx(9.072, abs=1e-9)
    assert row["kit_cells"] == ("sg13g2_inv_2", "sg13g2_inv_4")
    assert row["kit_area"] == pytest.approx(kit_area, rel=1e-6)
    assert row["area"] == pytest.approx(width * 3.78, rel=1e-6)
    assert row["area_ratio"] == pytest.approx(width * 3.78 / 9.072, rel=1e-6)
    assert row["gate_width"] == pytest.approx(gate, rel=1e-3)
    assert row["kit_gate_width"] == pytest.approx(kit_gate, rel=1e-6)
    assert row["area_per_gate_width_ratio"] == pytest.approx((width * 3.78 / gate) / (9.072 / kit_gate), rel=1e-3)


def test_buf_6_gate_width_ratio_with_unequal_widths():
    row = one("exsyl_buf_6")
    built = layout.build("exsyl_buf_6")
    gate = sum(e.width for e in families.stick("exsyl_buf_6").elements if e.kind in ("NTRANS", "PTRANS"))
    area = built.width * built.height / 1e6
    # sg13g2_stdcell.lef: sg13g2_buf_4 SIZE 3.84 BY 3.78, sg13g2_buf_8 SIZE 6.24 BY 3.78
    kit_area = (3.84 * 3.78 + 6.24 * 3.78) / 2
    # sg13g2_stdcell.cdl: sg13g2_buf_4 w=0.74u 2.96u 4.48u 1.68u, sg13g2_buf_8 w=2.22u 5.92u 8.96u 3.36u, all m=1
    kit_gate = ((0.74 + 2.96 + 4.48 + 1.68) + (2.22 + 5.92 + 8.96 + 3.36)) / 2
    assert kit_gate == pytest.approx(15.16)
    assert row["kit_gate_width"] == pytest.approx(kit_gate, rel=1e-6)
    assert row["area_per_gate_width_ratio"] == pytest.approx((area / gate) / (kit_area / kit_gate), rel=1e-6)


def test_one_kit_cell_row():
    row = one("exsyl_inv_1")
    width = layout.build("exsyl_inv_1").width / 1000
    # sg13g2_stdcell.lef: sg13g2_inv_1 SIZE 1.44 BY 3.78
    assert row["kit_area"] == pytest.approx(1.44 * 3.78, rel=1e-6)
    assert row["kit_area"] == pytest.approx(5.4432, rel=1e-6)
    # sg13g2_stdcell.cdl: sg13g2_inv_1 w=740.00n and 1.12u
    assert row["kit_gate_width"] == pytest.approx(0.74 + 1.12, rel=1e-6)
    assert row["area_ratio"] == pytest.approx(width * 3.78 / 5.4432, rel=1e-6)


# interpolation

def test_kit_cells_in_both_orders(kit):
    assert kit.figures(("sg13g2_inv_2", "sg13g2_inv_4"), 3) == kit.figures(("sg13g2_inv_4", "sg13g2_inv_2"), 3)
    assert kit.figures(("sg13g2_buf_8", "sg13g2_buf_4"), 6) == kit.figures(("sg13g2_buf_4", "sg13g2_buf_8"), 6)


def test_drive_at_and_past_the_kit_cells(kit):
    assert kit.figures(("sg13g2_inv_2", "sg13g2_inv_4"), 4) == pytest.approx((2.88 * 3.78, 2.96 + 4.48))
    assert kit.figures(("sg13g2_inv_4", "sg13g2_inv_2"), 2) == pytest.approx((1.92 * 3.78, 1.48 + 2.24))
    with pytest.raises(r.ReportError, match="do not bracket drive 5"):
        kit.figures(("sg13g2_inv_2", "sg13g2_inv_4"), 5)
    with pytest.raises(r.ReportError, match="do not bracket drive 1"):
        kit.figures(("sg13g2_inv_4", "sg13g2_inv_2"), 1)


def test_lengths():
    assert r.micrometres("740.00n", "test") == pytest.approx(0.74)
    assert r.micrometres("1.12u", "test") == pytest.approx(1.12)
    assert r.micrometres("1.12e-6", "test") == pytest.approx(1.12)
    for word in ("1.12p", "1.1.2u", "u", ""):
        with pytest.raises(r.ReportError, match="cannot read"):
            r.micrometres(word, "test")


# missing and garbled inputs

def test_kit_cell_the_kit_lacks(monkeypatch):
    with_records(monkeypatch, dataclasses.replace(record("exsyl_inv"), kit="nokit_inv_{drive}"))
    with pytest.raises(r.ReportError, match="no MACRO nokit_inv_2"):
        r.rows(cells=["exsyl_inv_3"])


def test_garbled_size(tmp_path):
    root = copy_kit(tmp_path)
    damage_after(root / measure.CELL_LEF, "MACRO sg13g2_inv_2\n", "SIZE 1.92 BY 3.78", "SIZE 1.92 BY 3,78")
    with pytest.raises(r.ReportError, match="sg13g2_inv_2.*'3,78'"):
        one("exsyl_inv_3", root)


def test_missing_size(tmp_path):
    root = copy_kit(tmp_path)
    damage_after(root / measure.CELL_LEF, "MACRO sg13g2_inv_4\n", "SIZE 2.88 BY 3.78 ;", "")
    with pytest.raises(r.ReportError, match="sg13g2_inv_4 has no SIZE"):
        one("exsyl_inv_3", root)


def test_missing_cdl(tmp_path):
    root = copy_kit(tmp_path, without=(r.CDL,))
    with pytest.raises(r.ReportError, match="CDL file .*sg13g2_stdcell.cdl is missing"):
        one("exsyl_inv_1", root)


def test_kit_cell_missing_from_cdl(tmp_path):
    root = copy_kit(tmp_path)
    damage_after(root / r.CDL, "", ".SUBCKT sg13g2_inv_4 ", ".SUBCKT nokit_inv_4 ")
    with pytest.raises(r.ReportError, match="no subcircuit sg13g2_inv_4"):
        one("exsyl_inv_3", root)


def test_garbled_cdl_width(tmp_path):
    root = copy_kit(tmp_path)
    damage_after(root / r.CDL, ".SUBCKT sg13g2_inv_2 ", "w=2.24u", "w=2.24x")
    with pytest.raises(r.ReportError, match="sg13g2_inv_2 MP0: cannot read '2.24x'"):
        one("exsyl_inv_3", root)


def test_built_cell_without_table_entry(monkeypatch):
    drawn = families.cells()
    drawn["exsyl_inv_2"] = drawn["exsyl_inv_1"]
    monkeypatch.setattr(families, "cells", lambda: drawn)
    with pytest.raises(r.ReportError) as raised:
        r.rows()
    assert str(raised.value) == ("exsyl_inv_2: the FAMILY record with prefix exsyl_inv in cells/ lists no kit cells "
                                 f"for drive 2, only for drives {INVERTER_DRIVES}")


def test_a_cell_of_no_family_names_the_families():
    with pytest.raises(r.ReportError, match="^nokit_inv_1 is a cell of no family; the families name exsyl_"):
        r.rows(cells=["nokit_inv_1"])


def test_the_kit_cells_and_drives_come_from_the_records():
    for found in families.records():
        for drive in found.drives:
            assert r.compared(found.name(drive)) == found.kit_cells(drive)
            assert r.drive(found.name(drive)) == drive
            for kit_cell in found.kit_cells(drive):
                assert r.drive(kit_cell) == families.kit_member(kit_cell)[1]


@pytest.mark.parametrize("name", ["nokit_inv_2", "exsyl_inv_0"])
def test_a_drive_of_no_record_or_below_one_fails(name):
    with pytest.raises(r.ReportError, match=f"^{name} "):
        r.drive(name)


# command

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "exsyl.report", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command(tmp_path):
    done = run("area")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split()[:2] == ["cell", "area"]
    assert sum(line.startswith("exsyl_") for line in lines) == len(families.cells())
    assert '"The loss is below 10%."' in lines[-1] and "Pros & Cons of Symbolic Layout" in lines[-1]

    done = run("nokit")
    assert done.returncode == 2 and "usage:" in done.stderr

    done = run("area", "--pdk-root", str(tmp_path))
    assert done.returncode == 1 and "is missing" in done.stderr

    done = run("characterisation", "--config", "tests/cases/report_nokit.toml")
    assert done.returncode == 1
    assert done.stderr == f"error: cannot read {ROOT}/tests/cases/report_nokit.toml: No such file or directory\n"


def shorted(drive, table):
    stick = Stick("exsyl_short_1", ())
    for column, fixed in (("left", 0), ("strap", None), ("right", None)):
        stick.column(column, fixed=fixed)
    for row, fixed in (("bottom", 0), ("middle", None), ("top", None)):
        stick.row(row, fixed=fixed)
    stick.wire("ALU1", "a", ("strap", "bottom"), ("strap", "middle"))
    stick.wire("ALU1", "b", ("strap", "middle"), ("strap", "top"))
    return stick


def with_drive(monkeypatch, prefix, drive, kit_drives):
    """The record of the prefix with one more drive; a new prefix is an inverter family that draws a short."""
    if prefix in [found.prefix for found in families.records()]:
        found = record(prefix)
        changed = dataclasses.replace(found, drives={**found.drives, drive: kit_drives})
    else:
        changed = dataclasses.replace(record("exsyl_inv"), prefix=prefix, drives={drive: kit_drives}, draw=shorted)
    with_records(monkeypatch, changed)
    return changed.name(drive)


# exsyl_short_1 sorts after the cells that build
@pytest.mark.parametrize("prefix, drive, kit_drives, line", [
    ("exsyl_short", 1, (1,),
     "error: exsyl_short_1: ALU1 a at strap,bottom strap,middle and ALU1 b at strap,middle strap,top share"),
])
def test_area_report_of_a_cell_that_does_not_build(monkeypatch, capsys, prefix, drive, kit_drives, line):
    built = sorted(families.cells())
    with_drive(monkeypatch, prefix, drive, kit_drives)
    drawn = families.cells()

    assert r.main(["area"]) == 1
    out, err = capsys.readouterr()

    lines = out.splitlines()
    assert lines[0].split()[:2] == ["cell", "area"]
    assert [text.split()[0] for text in lines if text.startswith("exsyl_")] == built
    assert lines[-1] == r.CLAIM
    errors = err.splitlines()
    assert len(errors) == 2
    assert errors[0].startswith(line)
    assert errors[1] == f"error: 1 of {len(drawn)} cells failed"


def test_rows_name_the_cell_that_does_not_build(monkeypatch):
    with_drive(monkeypatch, "exsyl_short", 1, (1,))
    with pytest.raises(r.ReportError, match="^exsyl_short_1: ALU1 a at strap,bottom"):
        r.rows(cells=["exsyl_inv_1", "exsyl_short_1"])
    found, failed = r.survey(cells=["exsyl_short_1", "exsyl_inv_1"])
    assert [row["cell"] for row in found] == ["exsyl_inv_1"]
    assert len(failed) == 1 and failed[0].startswith("exsyl_short_1: ")


# text table

SMALL = {"cell": "exsyl_inv_1", "area": 5.4432, "kit_cells": ("sg13g2_inv_1",), "kit_area": 5.4432,
         "area_ratio": 1.0, "gate_width": 1.86, "kit_gate_width": 1.86, "area_per_gate_width_ratio": 1.0}
LARGE = {"cell": "exsyl_buf_12", "area": 1234567.891, "kit_cells": ("sg13g2_buf_8", "sg13g2_buf_16"),
         "kit_area": 12.5, "area_ratio": 10.0, "gate_width": 22.2, "kit_gate_width": 30.32,
         "area_per_gate_width_ratio": 0.85}

# cell and kit cells are set flush left, the figures flush right, two spaces apart
HEAD = ("cell           area (um2)  kit cells                    kit area (um2)  area ratio  gate width (um)"
        "  kit gate width (um)  area per gate width ratio")
SMALL_LINE = ("exsyl_inv_1         5.443  sg13g2_inv_1                          5.443       1.000"
              "            1.860                1.860                      1.000")
LARGE_LINE = ("exsyl_buf_12  1234567.891  sg13g2_buf_8, sg13g2_buf_16          12.500      10.000"
              "           22.200               30.320                      0.850")


@pytest.mark.parametrize("found, lines", [
    ([SMALL, LARGE], [HEAD, SMALL_LINE, LARGE_LINE]),
    ([LARGE, SMALL], [HEAD, LARGE_LINE, SMALL_LINE]),
])
def test_text_table_columns_line_up(found, lines):
    assert r.text(found).splitlines() == lines + ["", r.CLAIM]


def test_text_table_of_one_row_fits_its_heads():
    lines = r.text([SMALL]).splitlines()
    assert lines[0] == ("cell         area (um2)  kit cells     kit area (um2)  area ratio  gate width (um)"
                        "  kit gate width (um)  area per gate width ratio")
    assert lines[1] == ("exsyl_inv_1       5.443  sg13g2_inv_1           5.443       1.000            1.860"
                        "                1.860                      1.000")


# any drive of a family

@pytest.mark.parametrize("words, drives", [
    ("1,2,9,16", (1, 2, 9, 16)),
    ("1-16", tuple(range(1, 17))),
    ("3-3", (3,)),
    ("9, 1-2,2", (1, 2, 9)),
    ("1", (1,)),
    ("64", (64,)),
])
def test_drive_list_reads_lists_and_ranges(words, drives):
    assert r.drive_list(words) == drives


# a reversed range is refused rather than read backwards
@pytest.mark.parametrize("words, message", [
    ("", "the drive list is empty"),
    (" ", "the drive list is empty"),
    ("a", "cannot read 'a'"),
    ("1-", "cannot read '1-'"),
    ("-3", "cannot read '-3'"),
    ("1,,2", "cannot read ''"),
    ("1.5", "cannot read '1.5'"),
    ("1;2", "cannot read '1;2'"),
    ("0", "drive 0 is under 1"),
    ("0-3", "drive 0 is under 1"),
    ("5-3", "the range 5-3 runs downwards; write 3-5"),
    ("65", "drive 65 is past 64"),
    ("1-65", "drive 65 is past 64"),
])
def test_drive_list_refuses_bad_input(words, message):
    with pytest.raises(r.UsageError) as raised:
        r.drive_list(words)
    assert str(raised.value).startswith(f"--drives {words!r}: ")
    assert message in str(raised.value)


def test_spans_write_runs_as_ranges():
    assert r.spans([8, 1, 2, 3, 5, 7]) == "1-3, 5, 7-8"
    assert r.spans([4]) == "4"


@pytest.mark.parametrize("kit_drives", [(1, 2, 4, 8, 16), (16, 8, 4, 2, 1), (4, 16, 1, 8, 2)])
def test_bracket_takes_the_nearest_kit_drives(kit_drives):
    assert r.bracket(kit_drives, 3) == (2, 4)
    assert r.bracket(kit_drives, 5) == (4, 8)
    assert r.bracket(kit_drives, 12) == (8, 16)
    assert r.bracket(kit_drives, 4) == (4,)
    assert r.bracket(kit_drives, 1) == (1,)
    assert r.bracket(kit_drives, 16) == (16,)
    assert r.bracket(kit_drives, 17) is None
    assert r.bracket(tuple(found for found in kit_drives if found != 1), 1) is None


def test_kit_drives_come_from_the_lef(kit):
    # sg13g2_stdcell.lef: MACRO sg13g2_inv_1, _2, _4, _8, _16 and sg13g2_buf_1, _2, _4, _8, _16
    assert kit.drives("sg13g2_inv_{drive}") == (1, 2, 4, 8, 16)
    assert kit.drives("sg13g2_buf_{drive}") == (1, 2, 4, 8, 16)
    with pytest.raises(r.ReportError) as raised:
        kit.drives("nokit_inv_{drive}")
    assert str(raised.value) == "sg13g2_stdcell.lef has no MACRO of the kit pattern nokit_inv_{drive}"


def previewed(drives, prefix, pdk_root=None):
    found, failed, notes = r.preview(drives, prefix, pdk_root)
    assert not failed, failed
    return {row["cell"]: row for row in found}, notes


def built_area(prefix, drive):
    built, _ = r.drawn(record(prefix), drive, r.tech.load())
    return built.width * built.height / 1e6


def test_a_drive_between_two_kit_drives():
    found, notes = previewed((5,), "exsyl_inv")
    row = found["exsyl_inv_5"]
    # sg13g2_stdcell.lef: sg13g2_inv_4 SIZE 2.88 BY 3.78, sg13g2_inv_8 SIZE 4.8 BY 3.78, drive 5 a quarter way up
    kit_area = 2.88 * 3.78 + (5 - 4) / (8 - 4) * (4.8 * 3.78 - 2.88 * 3.78)
    assert kit_area == pytest.approx(12.7008, abs=1e-9)
    assert row["kit_cells"] == ("sg13g2_inv_4", "sg13g2_inv_8")
    assert row["kit_area"] == pytest.approx(kit_area, rel=1e-6)
    # sg13g2_stdcell.cdl: sg13g2_inv_4 w=2.96u and 4.48u, sg13g2_inv_8 w=5.92u and 8.96u
    assert row["kit_gate_width"] == pytest.approx(7.44 + 0.25 * (14.88 - 7.44), rel=1e-6)
    # cells/inv.py: drive 5 times 0.74 um NMOS and 1.12 um PMOS
    assert row["gate_width"] == pytest.approx(5 * (0.74 + 1.12), rel=1e-3)
    assert row["area"] == pytest.approx(built_area("exsyl_inv", 5), rel=1e-9)
    assert row["area_ratio"] == pytest.approx(row["area"] / 12.7008, rel=1e-6)
    assert row["library"] is False and notes == []


def test_a_buffer_drive_between_two_kit_drives():
    found, _ = previewed((12,), "exsyl_buf")
    row = found["exsyl_buf_12"]
    # sg13g2_stdcell.lef: sg13g2_buf_8 SIZE 6.24 BY 3.78, sg13g2_buf_16 SIZE 12 BY 3.78
    kit_area = (6.24 * 3.78 + 12 * 3.78) / 2
    assert kit_area == pytest.approx(34.4736, abs=1e-9)
    # sg13g2_stdcell.cdl: sg13g2_buf_8 w=2.22u 5.92u 8.96u 3.36u, sg13g2_buf_16 w=4.44u 11.84u 17.92u 6.72u
    kit_gate = ((2.22 + 5.92 + 8.96 + 3.36) + (4.44 + 11.84 + 17.92 + 6.72)) / 2
    assert kit_gate == pytest.approx(30.69)
    assert row["kit_cells"] == ("sg13g2_buf_8", "sg13g2_buf_16")
    assert row["kit_area"] == pytest.approx(kit_area, rel=1e-6)
    assert row["kit_gate_width"] == pytest.approx(kit_gate, rel=1e-6)
    assert row["area_per_gate_width_ratio"] == pytest.approx((row["area"] / row["gate_width"]) / (kit_area / kit_gate),
                                                             rel=1e-6)


def test_a_drive_of_a_kit_cell_takes_that_cell_alone():
    found, _ = previewed((8,), "exsyl_inv")
    # sg13g2_stdcell.lef: sg13g2_inv_8 SIZE 4.8 BY 3.78
    assert found["exsyl_inv_8"]["kit_cells"] == ("sg13g2_inv_8",)
    assert found["exsyl_inv_8"]["kit_area"] == pytest.approx(4.8 * 3.78, rel=1e-6)
    found, _ = previewed((2,), "exsyl_buf")
    # sg13g2_stdcell.lef: sg13g2_buf_2 SIZE 2.4 BY 3.78
    assert found["exsyl_buf_2"]["kit_cells"] == ("sg13g2_buf_2",)
    assert found["exsyl_buf_2"]["kit_area"] == pytest.approx(2.4 * 3.78, rel=1e-6)


def test_library_drives_keep_their_rows():
    found, _ = previewed((1, 2, 3), "exsyl_inv")
    assert list(found) == ["exsyl_inv_1", "exsyl_inv_2", "exsyl_inv_3"]
    assert [row["library"] for row in found.values()] == [True, False, True]
    for name in ("exsyl_inv_1", "exsyl_inv_3"):
        assert found[name] == {**one(name), "library": True}


def test_a_drive_past_the_kit_is_left_out_with_a_note():
    found, notes = previewed((16, 17), "exsyl_inv")
    assert list(found) == ["exsyl_inv_16"]
    assert notes == ["exsyl_inv leaves out drive 17, since the kit's cells sg13g2_inv_{drive} run from drive 1 "
                     "to 16 and no drive past them is compared."]


def test_a_clock_buffer_draws_only_its_sizes():
    found, notes = previewed((1, 2, 3, 4, 5, 9), "exsyl_clkbuf")
    assert list(found) == ["exsyl_clkbuf_4"]
    assert notes == ["exsyl_clkbuf leaves out drives 1-3, 5, 9, since it draws only the drives that exsyl.sizing "
                     "sized, 4."]


def test_families_come_in_order_of_prefix_and_drive():
    found, notes = previewed((10, 2, 4), None)
    assert list(found) == ["exsyl_buf_2", "exsyl_buf_4", "exsyl_buf_10", "exsyl_clkbuf_4",
                           "exsyl_inv_2", "exsyl_inv_4", "exsyl_inv_10"]
    assert len(notes) == 1 and notes[0].startswith("exsyl_clkbuf leaves out drives 2, 10,")


def failing_draw(monkeypatch, failure):
    """The inverter record with a draw that fails at drive 2 and draws as before at every other drive."""
    found = record("exsyl_inv")

    def draw(drive, table):
        return failure(drive) if drive == 2 else found.draw(drive, table)
    with_records(monkeypatch, dataclasses.replace(found, draw=draw))


@pytest.mark.parametrize("failure, line", [
    (lambda drive: 1 / 0, "exsyl_inv_2: its family failed with ZeroDivisionError: division by zero"),
    (lambda drive: "exsyl_inv_2", "exsyl_inv_2: its family returned str, not a stick"),
])
def test_a_drive_that_does_not_build_is_one_line(monkeypatch, capsys, failure, line):
    failing_draw(monkeypatch, failure)
    assert r.main(["area", "--drives", "1-3", "--family", "exsyl_inv"]) == 1
    out, err = capsys.readouterr()
    names = [text.split()[0] for text in out.splitlines() if text.startswith("exsyl_")]
    assert names == ["exsyl_inv_1", "exsyl_inv_3"]
    assert err.splitlines() == [f"error: {line}", "error: 1 of 3 cells failed"]


def test_a_drive_that_loses_a_cut_fails(monkeypatch):
    problem = "diffusion contact at 1,2 has 1 Cont cut, but its pad allows 2"
    monkeypatch.setattr(layout.cuts, "check", lambda *arguments: [problem])
    found, failed, _ = r.preview((2,), "exsyl_inv")
    assert found == []
    assert failed == [f"exsyl_inv_2: {problem}"]


def test_a_garbled_kit_size_fails_the_drive_it_brackets(tmp_path):
    root = copy_kit(tmp_path)
    damage_after(root / measure.CELL_LEF, "MACRO sg13g2_inv_8\n", "SIZE 4.8 BY 3.78", "SIZE 4.8 BY 3,78")
    found, failed, _ = r.preview((4, 5), "exsyl_inv", root)
    assert [row["cell"] for row in found] == ["exsyl_inv_4"]
    assert len(failed) == 1 and re.match(r"^exsyl_inv_5: .*sg13g2_inv_8.*'3,78'", failed[0])


def test_a_kit_pattern_of_no_kit_cell_fails(monkeypatch):
    with_records(monkeypatch, dataclasses.replace(record("exsyl_buf"), kit="nokit_buf_{drive}"))
    found, failed, _ = r.preview((2,), "exsyl_buf")
    assert found == []
    assert failed == ["exsyl_buf_2: sg13g2_stdcell.lef has no MACRO of the kit pattern nokit_buf_{drive}"]


def error_line(capsys):
    out, err = capsys.readouterr()
    assert out == ""
    (line,) = err.splitlines()
    return line


@pytest.mark.parametrize("arguments, status, line", [
    (["area", "--drives", "5-3"], 2, "error: --drives '5-3': the range 5-3 runs downwards; write 3-5"),
    (["area", "--drives", ""], 2, "error: --drives '': the drive list is empty"),
    (["area", "--drives", "0"], 2, "error: --drives '0': drive 0 is under 1"),
    (["area", "--drives", "1-16", "--family", "nokit_inv"], 2,
     "error: --family nokit_inv: no family has this prefix; the families are exsyl_buf, exsyl_clkbuf, exsyl_inv"),
    (["area", "--family", "nokit_inv"], 2,
     "error: --family nokit_inv: no family has this prefix; the families are exsyl_buf, exsyl_clkbuf, exsyl_inv"),
    (["characterisation", "--drives", "1"], 2, "error: --drives and --family belong to the area report only"),
])
def test_bad_options_are_one_line(capsys, arguments, status, line):
    assert r.main(arguments) == status
    assert error_line(capsys) == line


def test_drives_without_the_kit_fail(tmp_path, capsys):
    assert r.main(["area", "--drives", "2", "--pdk-root", str(tmp_path)]) == 1
    line = error_line(capsys)
    assert line.startswith("error: LEF file ") and line.endswith("sg13g2_stdcell.lef is missing")


def test_family_alone_narrows_the_library_report(capsys):
    assert r.main(["area", "--family", "exsyl_inv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "in library" not in lines[0]
    assert [text.split()[0] for text in lines if text.startswith("exsyl_")] == INVERTERS


LIBRARY_HEAD = HEAD + "  in library"
SMALL_LIBRARY_LINE = SMALL_LINE + "  yes"
LARGE_LIBRARY_LINE = LARGE_LINE + "  no"


SMALL_IN, LARGE_OUT = {**SMALL, "library": True}, {**LARGE, "library": False}


@pytest.mark.parametrize("found, lines", [
    ([SMALL_IN, LARGE_OUT], [LIBRARY_HEAD, SMALL_LIBRARY_LINE, LARGE_LIBRARY_LINE]),
    ([LARGE_OUT, SMALL_IN], [LIBRARY_HEAD, LARGE_LIBRARY_LINE, SMALL_LIBRARY_LINE]),
])
def test_text_table_with_the_library_column(found, lines):
    columns = (*r.COLUMNS, r.LIBRARY_COLUMN)
    assert r.text(found, columns, ["a note"]).splitlines() == lines + ["", "a note", "", r.CLAIM]


def test_command_with_drives():
    done = run("area", "--drives", "1-16")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split()[:2] == ["cell", "area"] and lines[0].endswith("in library")
    names = [line.split()[0] for line in lines if re.match(r"exsyl_[a-z]+_[0-9]+ ", line)]
    assert names == ([f"exsyl_buf_{drive}" for drive in range(1, 17)] + ["exsyl_clkbuf_4"]
                     + [f"exsyl_inv_{drive}" for drive in range(1, 17)])
    library = {line.split()[0] for line in lines if line.startswith("exsyl_") and line.endswith("  yes")}
    assert library == set(families.cells())
    note = "exsyl_clkbuf leaves out drives 1-3, 5-16, since it draws only the drives that exsyl.sizing sized, 4."
    assert note in lines
    assert lines[-1] == r.CLAIM

    done = run("area", "--drives", "1-16", "--family", "exsyl_buf")
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines() if line.startswith("exsyl_")] == [
        f"exsyl_buf_{drive}" for drive in range(1, 17)]

    done = run("area", "--drives", "5-3")
    assert done.returncode == 2
    assert done.stdout == "" and done.stderr == "error: --drives '5-3': the range 5-3 runs downwards; write 3-5\n"


# characterisation beside the kit

def figures_by_cell(values):
    return lambda cell: {name: values[cell] for name in r.FIGURES}


@pytest.mark.parametrize("cells", [("sg13g2_inv_2", "sg13g2_inv_4"), ("sg13g2_inv_4", "sg13g2_inv_2")])
def test_a_bracketed_drive_takes_delay_in_one_over_drive_and_area_in_drive(cells):
    found = r.kit_at(figures_by_cell({"sg13g2_inv_2": 30.0, "sg13g2_inv_4": 60.0}), cells, 3)

    # one third of the way from 1/2 to 1/4 in 1/drive, one half from 2 to 4 in drive
    assert found["cell_rise"] == pytest.approx(30 + (1 / 3 - 1 / 2) / (1 / 4 - 1 / 2) * 30)
    assert found["cell_rise"] == pytest.approx(50.0)
    assert found["area"] == pytest.approx(45.0)


def test_a_drive_outside_its_kit_cells_fails():
    with pytest.raises(r.ReportError, match="do not bracket drive 5"):
        r.kit_at(figures_by_cell({"sg13g2_inv_2": 1.0, "sg13g2_inv_4": 2.0}), ("sg13g2_inv_2", "sg13g2_inv_4"), 5)


def test_bilinear_hits_the_corners_and_the_centre():
    values = [[1.0, 3.0], [5.0, 11.0]]
    assert r.bilinear((0.1, 0.2), (1.0, 2.0), values, 0.2, 1.0, "here") == 5.0
    assert r.bilinear((0.1, 0.2), (1.0, 2.0), values, 0.15, 1.5, "here") == pytest.approx(5.0)


def test_bilinear_refuses_a_point_past_the_table():
    with pytest.raises(r.ReportError, match="outside the table"):
        r.bilinear((0.1, 0.2), (1.0, 2.0), [[1.0, 3.0], [5.0, 11.0]], 0.2, 2.001, "here")


def reference(tmp_path, monkeypatch, text):
    path = tmp_path / "reference.{corner}.csv"
    monkeypatch.setattr(r, "REFERENCE", path)
    (tmp_path / "reference.typ_1p20V_25C.csv").write_text(text)


@pytest.mark.parametrize("order", [(90, 120), (120, 90)])
def test_medians_take_the_absolute_error_in_either_order(tmp_path, monkeypatch, order):
    rows = "".join(f"sg13g2_inv_1,A-Y,combinational,cell_rise,0 {index},{own},100\n" for index, own in enumerate(order))
    reference(tmp_path, monkeypatch, "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + rows)
    found = r.medians("typ_1p20V_25C")
    assert found["cell_rise"] == (pytest.approx(15.0), pytest.approx(5.0), 2)


def test_a_missing_reference_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(r, "REFERENCE", tmp_path / "reference.{corner}.csv")
    with pytest.raises(r.ReportError, match="is missing"):
        r.medians("typ_1p20V_25C")


@pytest.mark.parametrize("text", ["", "cell,table\n", "cell,arc,timing_type,table,index,own_ps,kit_ps\nx,y,z,cell_rise,0 0,abc,1\n",
                                  "cell,arc,timing_type,table,index,own_ps,kit_ps\n"])
def test_a_garbled_reference_file_fails(tmp_path, monkeypatch, text):
    reference(tmp_path, monkeypatch, text)
    with pytest.raises(r.ReportError):
        r.medians("typ_1p20V_25C")


# characterisation at the report's own slew and load, read back from the committed Liberty

CASES = ROOT / "tests" / "cases"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def braced(text, start):
    """The text between the brace that opens at or after start and the brace that closes it."""
    opening = text.index("{", start)
    depth = 0
    for at in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[opening + 1:at]
    raise AssertionError(f"the brace at {opening} is not closed")


def groups(text, kind):
    """(name, body) of each group of one kind, such as cell or pin, at any depth in text."""
    return [(match.group(1).strip().strip('"'), braced(text, match.start()))
            for match in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*{{", text)]


def only(text, kind):
    (found,) = groups(text, kind)
    return found[1]


def attribute(body, name):
    """A simple attribute of the group itself, not of the groups inside it."""
    depth, own = 0, []
    for character in body:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth == 0 and character != "}":
            own.append(character)
    (value,) = re.findall(rf"^\s*{name}\s*:\s*([^;]+);", "".join(own), re.M)
    return value.strip().strip('"')


def numbers(text):
    return [float(word) for word in re.split(r"[\s,\"\\]+", text) if word]


def table_at(body, slew, load):
    """The table's value at one of its index points; a point off the index fails."""
    (first,) = re.findall(r"index_1\s*\(([^)]*)\)", body)
    (second,) = re.findall(r"index_2\s*\(([^)]*)\)", body)
    (values,) = re.findall(r"values\s*\(([^)]*)\)", body)
    slews, loads, values = numbers(first), numbers(second), numbers(values)
    assert len(values) == len(slews) * len(loads)
    rows = [index for index, value in enumerate(slews) if abs(value - slew) < 1e-9]
    columns = [index for index, value in enumerate(loads) if abs(value - load) < 1e-9]
    assert len(rows) == 1, f"slew {slew} ns is not one of the index {slews}"
    assert len(columns) == 1, f"load {load} pF is not one of the index {loads}"
    return values[rows[0] * len(loads) + columns[0]]


def committed(corner, cell, slew, load):
    """Our cell's figures in the units of the report, read from the committed Liberty."""
    text = (ROOT / "lib" / f"exsyl_{corner}.lib").read_text()
    (body,) = [body for name, body in groups(text, "cell") if name == cell]
    pins = [body for _, body in groups(body, "pin")]
    (input_pin,) = [pin for pin in pins if attribute(pin, "direction") == "input"]
    (output_pin,) = [pin for pin in pins if attribute(pin, "direction") == "output"]
    timing, power = only(output_pin, "timing"), only(output_pin, "internal_power")
    tables = {name: table_at(only(timing, name), slew, load)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = sum(table_at(only(power, name), slew, load) for name in ("rise_power", "fall_power"))
    return {
        "rise (ps)": tables["cell_rise"] * 1e3,
        "fall (ps)": tables["cell_fall"] * 1e3,
        "rise slew (ps)": tables["rise_transition"] * 1e3,
        "fall slew (ps)": tables["fall_transition"] * 1e3,
        "energy (fJ)": energy * 1e3,
        "leakage (pW)": float(attribute(body, "cell_leakage_power")),
        "pin (fF)": float(attribute(input_pin, "capacitance")) * 1e3,
        "area (um2)": float(attribute(body, "area")),
    }


def printed(text, corner):
    """The slew and {cell: {column: figure}} of our cells in the report's table for one corner."""
    head = re.search(rf"^{corner}, input slew ([\d.]+) ns$", text, re.M)
    assert head, f"the report has no table for {corner}"
    lines = text[head.end():].strip().split("\n\n")[0].splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    heads = re.split(r"\s{2,}", lines[1])
    found = {}
    for line in lines[3:-1]:
        words = re.split(r"\s{2,}", line)
        assert len(words) == len(heads), line
        if words[0].startswith("exsyl_"):
            found[words[0]] = {head: float(word) for head, word in zip(heads[1:], words[1:])}
    return float(head.group(1)), found


@pytest.fixture(scope="module")
def characterisation():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(r, "KIT_LIBERTY", kit_root() / KIT_LIBERTY)
        patch.setattr(r, "REFERENCE", CASES / "report_reference.{corner}.csv")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            assert r.main(["characterisation"]) == 0
    return out.getvalue()


def test_the_liberty_of_each_corner_is_its_row_lib():
    for path in ("signoff/exsyl.toml", "signoff/central.toml"):
        rows = characterize.configuration(ROOT / path)["corner"]
        assert r.liberties(path) == [(row["name"], ROOT / row["lib"][0]) for row in rows]
        assert [name for name, _ in r.liberties(path)] == CORNERS


# half a unit of the last printed digit of each column
PRINTED = {"rise (ps)": 0.05, "fall (ps)": 0.05, "rise slew (ps)": 0.05, "fall slew (ps)": 0.05,
           "energy (fJ)": 0.005, "leakage (pW)": 0.5, "pin (fF)": 0.005, "area (um2)": 0.005}


@pytest.mark.parametrize("corner", CORNERS)
def test_characterisation_figures_equal_the_committed_liberty(characterisation, corner):
    slew, found = printed(characterisation, corner)
    cells = [name for name, _ in groups((ROOT / "lib" / f"exsyl_{corner}.lib").read_text(), "cell")]
    assert "exsyl_inv_1" in cells
    assert sorted(found) == sorted(cells)
    for cell in cells:
        load = found[cell]["load (fF)"] / 1e3
        expected = committed(corner, cell, slew, load)
        assert set(found[cell]) == {"load (fF)", *PRINTED}
        for column, half in PRINTED.items():
            assert abs(found[cell][column] - expected[column]) <= half + 1e-9, (cell, column)


def test_characterisation_reads_the_medians_of_the_reference(characterisation):
    # cell_rise 105 ps against 100 and cell_fall 90 against 100, in both corners
    for corner in CORNERS:
        assert re.search(rf"^{corner}\s+all\s+2\s+-2\.50\s+7\.50$", characterisation, re.M)
        assert re.search(rf"^{corner}\s+cell_fall\s+1\s+-10\.00\s+10\.00$", characterisation, re.M)


def configuration_with_libs(path, libs):
    """A copy of signoff/exsyl.toml whose corner rows name the given Liberty files, in the order of its rows."""
    text = CONFIGURATION.read_text().replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    for corner, lib in zip(CORNERS, libs):
        text = text.replace(f'lib = ["lib/exsyl_{corner}.lib"]', f'lib = ["{lib}"]')
    path.write_text(text)
    return path


def characterisation_inputs(tmp_path, monkeypatch, change=None):
    """Our committed Liberty for both corners, with change applied to its text, beside the kit's Liberty, and
    a configuration whose rows name the copies."""
    libs = []
    for corner in CORNERS:
        text = (ROOT / "lib" / f"exsyl_{corner}.lib").read_text()
        libs.append(tmp_path / f"exsyl_{corner}.lib")
        libs[-1].write_text(change(text) if change else text)
    monkeypatch.setattr(r, "CONFIGURATION", str(configuration_with_libs(tmp_path / "copy.toml", libs)))
    monkeypatch.setattr(r, "KIT_LIBERTY", kit_root() / KIT_LIBERTY)
    monkeypatch.setattr(r, "REFERENCE", CASES / "report_reference.{corner}.csv")


def characterisation_error(capsys):
    assert r.main(["characterisation", "--config", r.CONFIGURATION]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    (line,) = err.splitlines()
    return line


def test_characterisation_without_the_kit_liberty_is_one_line(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch)
    monkeypatch.setattr(r, "KIT_LIBERTY", tmp_path / "kitref_{corner}.lib")
    assert characterisation_error(capsys) == f"error: {tmp_path}/kitref_typ_1p20V_25C.lib is missing; make check writes it"


def test_characterisation_of_a_liberty_without_our_cells_fails(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch, lambda text: text.replace("cell (exsyl_", "cell (other_"))
    assert characterisation_error(capsys) == f"error: {tmp_path}/exsyl_typ_1p20V_25C.lib holds no exsyl cells"


def test_characterisation_of_a_cell_without_kit_cells_fails(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch, lambda text: text.replace("cell (exsyl_inv_3)", "cell (exsyl_inv_2)"))
    assert characterisation_error(capsys) == ("error: exsyl_inv_2: the FAMILY record with prefix exsyl_inv in cells/ "
                                              f"lists no kit cells for drive 2, only for drives {INVERTER_DRIVES}")


def test_characterisation_reads_the_liberty_that_the_row_names(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert r.main(["characterisation", "--config", r.CONFIGURATION]) == 0
    (tmp_path / f"exsyl_{CORNERS[1]}.lib").unlink()
    assert characterisation_error(capsys) == f"error: {tmp_path}/exsyl_{CORNERS[1]}.lib is missing; make check writes it"


def test_a_corner_row_with_two_libs_fails(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch)
    path = Path(r.CONFIGURATION)
    path.write_text(path.read_text().replace('.lib"]', '.lib", "lib/other.lib"]', 1))
    assert characterisation_error(capsys) == f"error: {path}: corner {CORNERS[0]} must name exactly one lib"


def test_a_corner_row_without_its_process_fails(tmp_path, monkeypatch, capsys):
    characterisation_inputs(tmp_path, monkeypatch)
    path = Path(r.CONFIGURATION)
    text = path.read_text().replace(f'include = "{ROOT}/signoff/exsyl.limits.toml"\n', "")
    path.write_text(text)
    line = characterisation_error(capsys)
    assert line.startswith(f"error: {path}: corner {CORNERS[0]} ") and "process" in line


def test_characterisation_of_a_short_table_row_fails(tmp_path, monkeypatch, capsys):
    row = '"0.0218884, 0.0280872, 0.0437227, 0.0859699, 0.129013, 0.200091, 0.319029, 0.517208, 0.847475"'
    characterisation_inputs(tmp_path, monkeypatch, lambda text: text.replace(row, row.replace(", 0.847475", ""), 1))
    line = characterisation_error(capsys)
    assert line.startswith(f"error: {tmp_path}/exsyl_typ_1p20V_25C.lib: ")
    assert line.endswith("cell_rise table for exsyl_inv_1 is not 8 by 9")
