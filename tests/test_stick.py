import pytest

from cells import inv
from exsyl import build, families, tech
from exsyl.stick import DIFFUSIONS, TIES, Stick, StickError

# every cell with a committed schematic
COMMITTED = sorted(path.stem for path in (tech.ROOT / "cdl").glob("*.cdl"))


@pytest.fixture(scope="module")
def table():
    return tech.load()


def small(ports):
    stick = Stick("exsyl_case_1", tuple(ports.items()))
    stick.column("left", fixed=0)
    stick.column("gate")
    stick.column("drain")
    stick.row("n", fixed=0)
    return stick


# port names

@pytest.mark.parametrize("first, second", [("A", "a"), ("a", "A"), ("Y", "y")])
def test_ports_that_differ_only_in_case_are_refused(first, second):
    with pytest.raises(StickError) as caught:
        small({first: "input", second: "output"})
    assert str(caught.value) == f"exsyl_case_1: ports {first} and {second} differ only in case"


def test_ports_of_other_names_are_accepted():
    assert list(small({"A": "input", "B": "output", "VDD": "power", "VSS": "ground"}).ports) == ["A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("ports, words", [
    (None, "ports are None, not a sequence of (name, kind) pairs"),
    ("A", "ports are 'A', not a sequence of (name, kind) pairs"),
    ({"A": "input"}, "ports are {'A': 'input'}, not a sequence of (name, kind) pairs"),
    (["A", "Y"], "port entry 'A' is not a (name, kind) pair"),
    ((("A", "input", "extra"),), "port entry ('A', 'input', 'extra') is not a (name, kind) pair"),
    ((("", "input"),), "port name '' is not a name"),
    (((1, "input"),), "port name 1 is not a name"),
    (((("A",), "input"),), "port name ('A',) is not a name"),
])
def test_garbled_ports_are_refused(ports, words):
    with pytest.raises(StickError, match="^exsyl_case_1: ") as caught:
        Stick("exsyl_case_1", ports)
    assert words in str(caught.value)


@pytest.mark.parametrize("ports", [
    (("A", "input"), ("Y", "output"), ("A", "input")),
    (("A", "input"), ("A", "output")),
])
def test_a_port_given_twice_is_refused(ports):
    with pytest.raises(StickError) as caught:
        Stick("exsyl_case_1", ports)
    assert str(caught.value) == "exsyl_case_1: port A is given twice"


def test_a_port_renamed_after_drawing_is_refused_by_check():
    stick = small({"A": "input", "Y": "output"})
    stick.ports["a"] = "output"
    with pytest.raises(StickError, match="ports A and a differ only in case"):
        stick.check()


# input nets on a source, drain or tie

@pytest.mark.parametrize("kind", DIFFUSIONS)
@pytest.mark.parametrize("net", ["A", "a"])
def test_an_input_on_a_drain_is_refused(kind, net):
    stick = small({"A": "input", "Y": "output"})
    with pytest.raises(StickError) as caught:
        if kind.startswith("CONT_"):
            stick.add(kind, net, ("drain", "n"), width=0.74)
        else:
            stick.wire(kind, net, ("left", "n"), ("drain", "n"), width=0.74)
    assert str(caught.value).startswith(f"exsyl_case_1: input A is on a source or drain ({kind} at ")
    assert stick.elements == []


@pytest.mark.parametrize("kind", TIES)
def test_an_input_on_a_body_tie_is_refused(kind):
    stick = small({"A": "input", "Y": "output"})
    with pytest.raises(StickError) as caught:
        if kind.startswith("CONT_"):
            stick.add(kind, "A", ("drain", "n"))
        else:
            stick.wire(kind, "A", ("left", "n"), ("drain", "n"))
    assert str(caught.value).startswith(f"exsyl_case_1: input A is on a body tie ({kind} at ")


def test_an_input_on_a_gate_and_an_output_on_a_drain_are_accepted():
    stick = small({"A": "input", "Y": "output"})
    stick.add("NTRANS", "A", ("gate", "n"), width=0.74, length=0.13)
    stick.add("CONT_DIF_N", "Y", ("drain", "n"), width=0.74)
    stick.wire("NDIF", None, ("left", "n"), ("drain", "n"), width=0.74)
    assert stick.check() is stick
    assert len(stick.elements) == 3


def test_an_output_made_an_input_after_drawing_is_refused_by_check():
    stick = small({"A": "input", "Y": "output"})
    stick.add("CONT_DIF_N", "Y", ("drain", "n"), width=0.74)
    stick.ports["Y"] = "input"
    with pytest.raises(StickError, match="input Y is on a source or drain"):
        stick.check()


def shorted(table):
    """An inverter whose output net is its input, so its gate meets its drains."""
    stick = Stick("exsyl_shorted_1", inv.PORTS)
    inv.frame(stick, table)
    inv.stage(stick, table, "stage", "A", "A", 1, 0.74, 1.12)
    return stick


def test_a_family_that_puts_an_input_on_a_drain_fails_the_build_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(families, "cells", lambda: {"exsyl_shorted_1": shorted})
    assert build.main(["exsyl_shorted_1"], out=tmp_path / "gds") == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0].startswith("error: exsyl_shorted_1: input A is on a source or drain (CONT_DIF_N at ")
    assert errors[1:] == ["error: 1 of 1 cells failed"]
    assert not list(tmp_path.rglob("exsyl_shorted_1.*"))


# committed cells

def test_the_families_draw_every_committed_cell():
    assert sorted(families.cells()) == COMMITTED


@pytest.mark.parametrize("name", COMMITTED)
def test_a_committed_cell_passes_the_check(table, name):
    stick = families.stick(name, table)
    assert stick.check() is stick
    inputs = {port for port, direction in stick.ports.items() if direction == "input"}
    assert inputs == {"A"}
    assert not [element for element in stick.elements if element.kind in DIFFUSIONS and element.net in inputs]
