import re
import subprocess
import sys
from pathlib import Path

import pytest

from cells import buf, inv
from exsyl import compact, families, primitives, tech
from exsyl.primitives import PrimitiveError
from exsyl.stick import Stick

FRAME = {"grid": 0.005, "track_x": 0.48, "track_y": 0.42, "site": 0.005, "height": 0.0}


def small_table(symbolic, spacing, rules, enclosure=None):
    return tech.Table(layers={}, symbolic=symbolic, spacing=spacing, enclosure=enclosure or {},
                      frame=FRAME, pad={}, rules=rules, path=Path("paper"))


def grid(name, columns, rows):
    """A stick whose first column and first row are fixed at 0 and whose other lines are free."""
    stick = Stick(name, ())
    stick.column("left", fixed=0)
    for column in columns:
        line, fixed = column if isinstance(column, tuple) else (column, None)
        stick.column(line, fixed=fixed)
    stick.column("right")
    stick.row("bottom", fixed=0)
    for row in rows:
        stick.row(row)
    return stick


def binding(axis, line):
    return axis.binding[[entry.name for entry in axis.lines].index(line)]


@pytest.fixture(scope="module")
def table():
    return tech.load()


# figures 6a to 6c of the paper, in its units taken as um

PAPER = {
    "POLY": {"GatPoly": {"width": "4", "extension": "0"}},
    "ALU1": {"Metal1": {"width": "4", "extension": "0"}},
    "CONT_POLY": {"Cont:poly": {"width": "Cnt_a", "extension": "0"}, "GatPoly": {"width": "5", "extension": "1"},
                  "Metal1": {"width": "7", "extension": "2"}},
}


@pytest.mark.parametrize("columns", [("A", "B"), ("B", "A")])
def test_figure_6_separation(columns):
    paper = small_table(PAPER, {"GatPoly GatPoly": "POLY_POLY", "Metal1 GatPoly": "ALU1_POLY"},
                        {"POLY_POLY": 4, "ALU1_POLY": 0, "Cnt_a": 3, "Cnt_b": 3})
    stick = grid("figure_6", columns, ["middle", "top"])
    stick.wire("POLY", "a", ("A", "bottom"), ("A", "top"))
    stick.add("CONT_POLY", "b", ("B", "middle"))
    stick.wire("POLY", "b", ("B", "middle"), ("B", "top"))
    stick.wire("ALU1", "b", ("B", "middle"), ("B", "bottom"))

    placement = compact.compact(stick, paper)

    first, second = columns
    assert placement.x.at(second) - placement.x.at(first) == 8500
    kind, constraint = binding(placement.x, second)
    assert kind == "rule"
    assert constraint.rule == "POLY_POLY"
    assert placement.x.lines[constraint.source].name == first


# figure 7, a rule that reaches over a column

@pytest.mark.parametrize("reach, source, rule, separation", [
    (10, "c0", "NDIF_PDIF", 12000),
    (2, "c1", "ALU1_DIFF", 5000),
])
def test_figure_7_backtracking(reach, source, rule, separation):
    symbolic = {
        "NDIF": {"Activ:n": {"width": "2", "extension": "0"}},
        "PDIF": {"Activ:p": {"width": "2", "extension": "0"}},
        "ALU1": {"Metal1": {"width": "1", "extension": "0"}},
    }
    paper = small_table(symbolic, {"Activ:n Activ:p": "NDIF_PDIF", "Metal1 Activ": "ALU1_DIFF"},
                        {"NDIF_PDIF": reach, "ALU1_DIFF": 1})
    stick = grid("figure_7", ["c0", "c1", "c2"], ["top"])
    stick.wire("NDIF", "n", ("c0", "bottom"), ("c0", "top"))
    stick.wire("ALU1", "m", ("c1", "bottom"), ("c1", "top"))
    stick.wire("PDIF", "p", ("c2", "bottom"), ("c2", "top"))

    placement = compact.compact(stick, paper)

    assert placement.x.at("c2") - placement.x.at("c0") == separation
    kind, constraint = binding(placement.x, "c2")
    assert kind == "rule"
    assert constraint.rule == rule
    assert placement.x.lines[constraint.source].name == source
    assert f"{rule} (spacing" in compact.report(placement)


# figure 8, oblique check in the Y pass

CUTS = small_table({"CONT_POLY": {"Cont:poly": {"width": "Cnt_a", "extension": "0"}}},
                   {"Cont Cont": "Cnt_b"}, {"Cnt_a": 0.16, "Cnt_b": 0.18})


@pytest.mark.parametrize("upper", ["a", "b"])
@pytest.mark.parametrize("gap, rise", [
    (0.1, 160 + 150),
    (0.175, 160 + 45),
    (0.18, 0),
    (0.185, 0),
])
def test_figure_8_oblique(gap, rise, upper):
    stick = grid("figure_8", [("a", 0.5), ("b", round(0.5 + 0.16 + gap, 3))], ["low", "high", "top"])
    lower = "b" if upper == "a" else "a"
    stick.add("CONT_POLY", "p", (lower, "low"))
    stick.add("CONT_POLY", "q", (upper, "high"))

    placement = compact.compact(stick, CUTS)

    assert placement.x.at("b") - placement.x.at("a") - 160 == round(gap * 1000)
    assert placement.y.at("high") - placement.y.at("low") == rise
    kind, constraint = binding(placement.y, "high")
    if rise:
        assert (kind, constraint.kind, constraint.rule) == ("rule", "oblique", "Cnt_b")
    else:
        assert constraint.kind == "order"


# unequal widths

@pytest.mark.parametrize("widths", [(0.25, 0.16), (0.16, 0.25)])
def test_unequal_widths(table, widths):
    stick = grid("widths", ["first", "second"], ["top"])
    stick.wire("ALU1", "a", ("first", "bottom"), ("first", "top"), width=widths[0])
    stick.wire("ALU1", "b", ("second", "bottom"), ("second", "top"), width=widths[1])

    placement = compact.compact(stick, table)

    assert placement.x.at("second") - placement.x.at("first") == (250 + 160) // 2 + 180
    assert binding(placement.x, "second")[1].rule == "M1_b"


# row height overflow

def inverter(table, pmos_width):
    return inv.single_stage("exsyl_inv_wide", table, 1, inv.NMOS_WIDTH, pmos_width)


@pytest.mark.parametrize("width", [1.6, 1.25])
def test_finger_over_the_row_height_fails(table, width):
    with pytest.raises(compact.CompactionError) as error:
        compact.compact(inverter(table, width), table)
    message = str(error.value)
    assert "exsyl_inv_wide" in message
    assert re.search(r"\bvdd\b", message)
    assert any(re.search(rf"\b{name}\b", message) for name in table.rules)


def test_a_finger_5_nm_past_the_largest_is_off_the_drawing_grid(table):
    with pytest.raises(PrimitiveError, match="off the drawing grid"):
        compact.compact(inverter(table, 1.245), table)


def test_largest_finger_fits(table):
    assert table.frame["pmos_finger_max"] == 1.24
    placement = compact.compact(inverter(table, 1.24), table)
    assert placement.y.at("vdd") == 3780


# the real inverter

def test_inverter_binding(table):
    placement = compact.compact(families.stick("exsyl_inv_1", table), table)
    text = compact.report(placement)

    assert placement.width == 1440
    assert "free" not in text
    for axis in (placement.x, placement.y):
        for line, (kind, constraint) in zip(axis.lines, axis.binding):
            if line.fixed is not None:
                assert kind == "fixed", line.name
            elif kind == "rule":
                assert constraint.rule in table.rules, line.name
                assert re.search(rf"{axis.name} {line.name} .*{constraint.rule}", text), line.name
            else:
                assert kind == "aligned", line.name


# cell edges

@pytest.mark.parametrize("kind, cls, width, rule, cell_width", [
    ("ALU1", "Metal1", 0.30, "M1_b", 480),
    ("ALU1", "Metal1", 0.31, "M1_b", 960),
    ("NDIF", "Activ:n", 0.27, "Act_b", 480),
    ("NDIF", "Activ:n", 0.28, "Act_b", 960),
])
def test_edges_hold_half_the_spacing(table, kind, cls, width, rule, cell_width):
    stick = grid("edges", ["strap"], ["top"])
    stick.wire(kind, "Y", ("strap", "bottom"), ("strap", "top"), width=width)

    placement = compact.compact(stick, table)

    [shape] = [shape for shape in placement.shapes if shape.cls == cls]
    x0, _, x1, _ = shape.rect(placement.x.position, placement.y.position)
    half = tech.nm(table.rules[rule]) // 2
    assert placement.width == cell_width
    assert x0 == half
    assert placement.width - x1 >= half
    assert 2 * x0 >= tech.nm(table.rules[rule])
    assert 2 * (placement.width - x1) >= tech.nm(table.rules[rule])


# shorts and broken input

@pytest.mark.parametrize("nets", [("a", "b"), ("b", "a")])
def test_two_nets_on_one_line_fail(table, nets):
    stick = grid("short", ["strap"], ["middle", "top"])
    stick.wire("ALU1", nets[0], ("strap", "bottom"), ("strap", "middle"))
    stick.wire("ALU1", nets[1], ("strap", "middle"), ("strap", "top"))

    with pytest.raises(compact.CompactionError, match=r"Metal1 with different nets"):
        compact.compact(stick, table)


def test_one_net_on_one_line_passes(table):
    stick = grid("joined", ["strap"], ["middle", "top"])
    stick.wire("ALU1", "a", ("strap", "bottom"), ("strap", "middle"))
    stick.wire("ALU1", "a", ("strap", "middle"), ("strap", "top"))
    assert compact.compact(stick, table).width == 480


def test_spacing_of_a_missing_rule_fails():
    broken = small_table(PAPER, {"GatPoly GatPoly": "POLY_POLY"}, {"Cnt_a": 3, "Cnt_b": 3})
    stick = grid("missing_rule", ["A", "B"], ["top"])
    stick.wire("POLY", "a", ("A", "bottom"), ("A", "top"))
    stick.wire("POLY", "b", ("B", "bottom"), ("B", "top"))
    with pytest.raises(tech.TableError, match="POLY_POLY"):
        compact.compact(stick, broken)


def test_element_missing_from_the_table_fails():
    stick = grid("missing_kind", ["A"], ["top"])
    stick.wire("ALU2", "a", ("A", "bottom"), ("A", "top"))
    with pytest.raises(PrimitiveError, match="ALU2"):
        compact.compact(stick, small_table(PAPER, {}, {}))


# notches of one net

def facing_gate(pad_side, blocker_width, bridge=None):
    """A poly pad of net a, a gate wire of net a in the next column, and a wire of net b above the pad that
    holds the gate wire off by Gat_b; bridge gives the width of a wire of net a from pad to gate."""
    stick = Stick("facing_gate", ())
    stick.column("left", fixed=0)
    for column in (("pad", "gate") if pad_side == "left" else ("gate", "pad")):
        stick.column(column)
    stick.column("right")
    for row, at in (("bottom", 0), ("middle", 0.4), ("high", 0.9), ("top", 1.4)):
        stick.row(row, fixed=at)
    stick.add("CONT_POLY", "a", ("pad", "middle"))
    stick.wire("POLY", "a", ("gate", "middle"), ("gate", "top"))
    stick.wire("POLY", "b", ("pad", "high"), ("pad", "top"), width=blocker_width)
    if bridge:
        stick.wire("POLY", "a", ("pad", "middle"), ("gate", "middle"), width=bridge)
    return stick


def pitch(axis, first, second):
    kind, constraint = binding(axis, second)
    assert kind == "rule"
    assert axis.lines[constraint.source].name == first
    return axis.at(second) - axis.at(first), constraint.kind, constraint.rule


def gate_pitch(table, pad_side, blocker_width, bridge=None):
    placement = compact.compact(facing_gate(pad_side, blocker_width, bridge), table)
    first, second = ("pad", "gate") if pad_side == "left" else ("gate", "pad")
    return pitch(placement.x, first, second)


# the pad's GatPoly is 0.30 um wide, so the wire of net b at width w leaves a gap of w / 2 + 0.03 um
@pytest.mark.parametrize("pad_side", ["left", "right"])
@pytest.mark.parametrize("blocker_width, found", [
    (0.13, (395, "notch", "Gat_b")),
    (0.29, (395, "notch", "Gat_b")),
    (0.30, (395, "spacing", "Gat_b")),
    (0.31, (400, "spacing", "Gat_b")),
])
def test_a_notch_between_a_pad_and_a_gate_of_one_net_opens_to_gat_b(table, pad_side, blocker_width, found):
    assert gate_pitch(table, pad_side, blocker_width) == found


@pytest.mark.parametrize("pad_side", ["left", "right"])
@pytest.mark.parametrize("bridge, found", [
    (0.13, (395, "notch", "Gat_b")),
    (0.29, (395, "notch", "Gat_b")),
    (0.30, (310, "spacing", "Gat_b")),
])
def test_a_bridge_narrower_than_the_pad_leaves_the_notch_to_open(table, pad_side, bridge, found):
    assert gate_pitch(table, pad_side, 0.13, bridge) == found


def facing_row(pad_side, blocker_width):
    """The stick of facing_gate turned on its side, with a row to move instead of a column."""
    stick = Stick("facing_row", ())
    for column, at in (("left", 0), ("pad", 0.4), ("wire", 0.9), ("end", 1.4)):
        stick.column(column, fixed=at)
    stick.column("right")
    stick.row("bottom", fixed=0)
    for row in (("pad_row", "gate_row") if pad_side == "below" else ("gate_row", "pad_row")):
        stick.row(row)
    stick.row("top")
    stick.add("CONT_POLY", "a", ("pad", "pad_row"))
    stick.wire("POLY", "a", ("pad", "gate_row"), ("end", "gate_row"))
    stick.wire("POLY", "b", ("wire", "pad_row"), ("end", "pad_row"), width=blocker_width)
    return stick


@pytest.mark.parametrize("pad_side", ["below", "above"])
@pytest.mark.parametrize("blocker_width, found", [
    (0.29, (395, "notch", "Gat_b")),
    (0.30, (395, "spacing", "Gat_b")),
])
def test_a_notch_across_rows_opens_to_gat_b(table, pad_side, blocker_width, found):
    placement = compact.compact(facing_row(pad_side, blocker_width), table)
    first, second = ("pad_row", "gate_row") if pad_side == "below" else ("gate_row", "pad_row")
    assert pitch(placement.y, first, second) == found


@pytest.mark.parametrize("space, fails", [(0.18, False), (0.185, True)])
def test_a_notch_inside_one_contact_fails(space, fails):
    cuts = small_table({"CONT_DIF_N": {"Cont:diff": {"width": "Cnt_a", "extension": "0"}}},
                       {"Cont Cont": "Cnt_x"}, {"Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_x": space})
    stick = grid("two_cuts", ["source"], ["n", "top"])
    stick.add("CONT_DIF_N", "VSS", ("source", "n"), width=0.74)
    if fails:
        with pytest.raises(compact.CompactionError, match="notch of Cont that no grid line can open"):
            compact.compact(stick, cuts)
    else:
        compact.compact(stick, cuts)


# diagonal gaps of one net

def diagonal(table, rise, *others, reverse=False):
    """Two Metal1 shapes of one net 0.14 um apart across and rise nm apart up, with any others of the net."""
    low = primitives.Shape("Metal1", "a", 0, 0, 0, 1, 80, 80, 0, 0, "low")
    high = primitives.Shape("Metal1", "a", 1, 1, 2, 3, 80, 80, 0, 0, "high")
    shapes = [high, low, *others] if reverse else [low, high, *others]
    return compact.find_notches(shapes, compact.Rules(table), [0, 300], [0, 500, 500 + rise, 900], table.grid)


# the deck measures M1.b between the corners of two separate shapes of one net too: 0.14 um across and
# 0.11 um up is 0.178 um apart, and 0.115 um up is 0.181 um, past the 0.18 um of M1.b
@pytest.mark.parametrize("reverse", [False, True], ids=["low_first", "high_first"])
@pytest.mark.parametrize("rise, rules", [(50, ["M1_b"]), (110, ["M1_b"]), (115, [])],
                         ids=["apart_149", "apart_178", "apart_181"])
def test_a_diagonal_gap_of_one_net_opens_to_m1_b(table, rise, rules, reverse):
    found = diagonal(table, rise, reverse=reverse)
    assert [constraint.rule for axis, constraint in found] == rules
    assert all(axis == "row" and constraint.where == ("low", "high") for axis, constraint in found)


def test_a_diagonal_gap_that_a_third_shape_bridges_is_no_notch(table):
    bridge = primitives.Shape("Metal1", "a", 0, 1, 1, 2, -60, -60, 20, 20, "bridge")
    assert diagonal(table, 50, bridge) == []


def test_a_corner_inside_a_third_shape_is_no_corner_of_the_net(table):
    # the corner of low lies on the edge of cover, so the gap of the net runs from cover's corner instead
    cover = primitives.Shape("Metal1", "a", 0, 0, 1, 1, 0, 100, 20, 0, "cover")
    found = diagonal(table, 50, cover)
    assert [(axis, constraint.where) for axis, constraint in found] == [("row", ("cover", "high"))]


# gates over their own diffusion

def strip(stick, contacts, gates=()):
    """An NMOS strip of 0.74 um fingers over its contacts, given as (column, net), and its gate columns."""
    for column, net in contacts:
        stick.add("CONT_DIF_N", net, (column, "n"), width=0.74)
    for column in gates:
        stick.add("NTRANS", "A", (column, "n"), width=0.74, length=0.13)
    ends = sorted([column for column, _ in contacts] + list(gates), key=stick.column_index)
    stick.wire("NDIF", None, (ends[0], "n"), (ends[-1], "n"), width=0.74)


def test_a_gate_between_its_contacts_is_pitched_by_cnt_f(table):
    stick = grid("transistor", ["source", "gate", "drain"], ["n", "top"])
    strip(stick, [("source", "VSS"), ("drain", "Y")], ["gate"])

    placement = compact.compact(stick, table)

    # Gat_d from the contacts' Activ would need 0.15 + 0.07 + 0.065 um
    assert pitch(placement.x, "source", "gate") == (255, "spacing", "Cnt_f")
    assert pitch(placement.x, "gate", "drain") == (255, "spacing", "Cnt_f")


@pytest.mark.parametrize("side", ["left", "right"])
def test_poly_beside_a_strip_it_does_not_cross_keeps_gat_d(table, side):
    columns = ["poly", "source", "drain"] if side == "left" else ["source", "drain", "poly"]
    stick = grid("passing_poly", columns, ["n", "top"])
    strip(stick, [("source", "VSS"), ("drain", "Y")])
    stick.wire("POLY", "B", ("poly", "bottom"), ("poly", "top"))

    placement = compact.compact(stick, table)

    first, second = ("poly", "source") if side == "left" else ("drain", "poly")
    assert pitch(placement.x, first, second) == (285, "spacing", "Gat_d")


def test_contacts_of_one_strip_are_pitched_by_cnt_b(table):
    stick = grid("one_strip", ["source", "drain"], ["n", "top"])
    strip(stick, [("source", "VSS"), ("drain", "Y")])

    placement = compact.compact(stick, table)

    assert pitch(placement.x, "source", "drain") == (340, "spacing", "Cnt_b")


def test_contacts_of_two_strips_keep_act_b(table):
    stick = grid("two_strips", ["first_source", "first_drain", "second_drain", "second_source"], ["n", "top"])
    strip(stick, [("first_source", "VSS"), ("first_drain", "Y")])
    strip(stick, [("second_drain", "Z"), ("second_source", "VSS")])

    placement = compact.compact(stick, table)

    assert pitch(placement.x, "first_drain", "second_drain") == (510, "spacing", "Act_b")


# command

ROOT = Path(__file__).resolve().parent.parent


def command(monkeypatch, capsys, name, family=None):
    """Runs python -m exsyl.compact in this process, with family standing in for the cell if given."""
    if family is not None:
        drawn = families.cells()
        drawn[name] = family
        monkeypatch.setattr(families, "cells", lambda: drawn)
    code = compact.main([name])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_the_binding_of_each_line(monkeypatch, capsys):
    code, out, err = command(monkeypatch, capsys, "exsyl_inv_1")
    assert (code, err) == (0, "")
    assert out.splitlines()[0].startswith("exsyl_inv_1: width ")
    assert any(line.startswith("column stage_diffusion_0 ") for line in out.splitlines())


def shorted(table):
    stick = grid("exsyl_short_1", ["strap"], ["middle", "top"])
    stick.wire("ALU1", "a", ("strap", "bottom"), ("strap", "middle"))
    stick.wire("ALU1", "b", ("strap", "middle"), ("strap", "top"))
    return stick


@pytest.mark.parametrize("name, family, line", [
    ("exsyl_buf_floor", lambda table: buf.settled("exsyl_buf_floor", table, (1, 0.58, 1.12), (1, 0.74, 1.12)),
     "error: exsyl_buf_floor: the first stage overflows the frame at 1 finger, and 2 fingers of 0.29/0.56 um "
     "fall under 0.3 um (Cnt_a plus twice Cnt_c)"),
    ("exsyl_inv_tall", lambda table: inv.single_stage("exsyl_inv_tall", table, 1, 0.74, 1.30),
     "error: exsyl_inv_tall does not fit its frame: row line vdd is fixed at 3.780 um"),
    ("exsyl_short_1", shorted, "error: exsyl_short_1: ALU1 a at strap,bottom strap,middle and ALU1 b at"),
])
def test_a_cell_that_does_not_build_is_one_line(monkeypatch, capsys, name, family, line):
    code, out, err = command(monkeypatch, capsys, name, family)
    assert code == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith(line)


def test_an_unknown_cell_is_one_line():
    done = subprocess.run([sys.executable, "-m", "exsyl.compact", "exsyl_nokit_1"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("error: exsyl_nokit_1 is drawn by no family; the families build exsyl_")


def test_command_without_one_cell_prints_its_usage(capsys):
    assert compact.main([]) == 2
    assert compact.main(["exsyl_inv_1", "exsyl_inv_3"]) == 2
    assert capsys.readouterr().err.splitlines() == ["usage: python -m exsyl.compact CELL"] * 2


def test_help_prints_the_usage(capsys):
    with pytest.raises(SystemExit) as raised:
        compact.command(["--help"])
    assert raised.value.code == 0
    assert capsys.readouterr().out.startswith("usage: python -m exsyl.compact")


@pytest.mark.parametrize("arguments", [[], ["exsyl_inv_1", "exsyl_inv_3"], ["--cell"]])
def test_anything_but_one_cell_is_refused(capsys, arguments):
    with pytest.raises(SystemExit) as raised:
        compact.command(arguments)
    assert raised.value.code == 2
    assert capsys.readouterr().err.startswith("usage: python -m exsyl.compact")


def test_a_reader_that_stops_early_gets_no_traceback():
    done = subprocess.run(["bash", "-c", f"set -o pipefail; {sys.executable} -m exsyl.compact exsyl_buf_6 | head -1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("exsyl_buf_6: width ") and done.stdout.count("\n") == 1
    assert done.stderr == ""
