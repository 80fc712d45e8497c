import io
import math
import re
import shutil
from pathlib import Path

import pytest

from exsyl import characterize, decks, edge, families, kit_tables, runs
from exsyl.configuration import CharacterizationError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = characterize.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0)


def ramp(rising=True, top=1.2, steps=1000):
    times = [index * 1e-12 for index in range(steps + 1)]
    volts = [top * index / steps for index in range(steps + 1)]
    return times, volts if rising else [top - value for value in volts]


@pytest.mark.parametrize("rising", [True, False])
def test_a_straight_edge_samples_to_a_straight_shape(rising):
    times, volts = ramp(rising)
    points = edge.sampled(times, volts, 1.2, rising)
    assert points[0] == (0, 0) and points[-1][1] == 1
    assert [share for _, share in points[1:-1]] == list(edge.LEVELS[1:-1])

    # on a straight edge the 20% to 80% span is 0.6 of the swing, so each share sits at (share - 0.005) / 0.6
    for time, share in points[1:-1]:
        assert time == pytest.approx((share - 0.005) / 0.6, abs=1e-4)


def test_an_edge_that_stops_short_of_the_rail_fails():
    times, volts = ramp(top=1.19)
    with pytest.raises(CharacterizationError, match="never reaches 99.5%"):
        edge.sampled(times, volts, 1.2, True)


def test_the_first_crossing_after_the_dip_is_taken():
    times, volts = ramp()
    volts = [-0.05 if index < 10 else value for index, value in enumerate(volts)]
    points = edge.sampled(times, volts, 1.2, True)
    assert points[1][0] > 0


def result(median):
    return {("sg13g2_inv_1", "typ_1p20V_25C", "cell_rise"): [median, -median, median]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_median_is_chosen_in_either_order(order):
    candidates = [edge.Candidate("narrow", ((0, 0), (1, 1))), edge.Candidate("wide", ((0, 0), (3, 1)))]
    rows = [(candidates[0], result(2.0)), (candidates[1], result(2.1))]
    rows = [rows[index] for index in order]
    assert edge.least(rows).name == "narrow"


def test_median_of_one_corner_leaves_the_other_out():
    found = {("sg13g2_inv_1", "typ_1p20V_25C", "cell_rise"): [1.0, -1.0],
             ("sg13g2_inv_1", "slow_1p08V_125C", "cell_rise"): [9.0, 9.0]}
    assert edge.median_of(found, "typ_1p20V_25C") == 1.0
    assert edge.median_of(found) == 5.0


# driver edge

# the stand-in inverter's output falls in a straight line after the input rises, and rises as an RC after it falls
DELAY = 20e-12
FALL_TIME = 60e-12
TAU = 40e-12
GRID = 0.5e-12


def input_crossings(deck, vdd):
    """Times at which the deck's input source crosses half the supply, rising and then falling."""
    words = re.search(r"^Va a 0 pwl\((.*)\)$", deck, re.M)[1].split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < vdd / 2 <= v1 or v0 > vdd / 2 >= v1:
            found.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    assert len(found) == 2, points
    return found, points


def stand_in_output(deck, vdd):
    (rise, fall), _ = input_crossings(deck, vdd)
    stop = float(re.search(r"^\.tran \S+ (\S+)$", deck, re.M)[1])
    lines = []
    for step in range(int(stop / GRID) + 1):
        time = step * GRID
        if time < rise + DELAY:
            volts = vdd
        elif time < fall + DELAY:
            volts = vdd * max(0.0, 1 - (time - rise - DELAY) / FALL_TIME)
        else:
            volts = vdd * (1 - math.exp(-(time - fall - DELAY) / TAU))
        lines.append(f" {time:.8e}  {volts:.8e} ")
    return "\n".join(lines) + "\n"


class StandIn:
    """In place of the ngspice pool: writes a known output edge where the deck's wrdata line would."""

    def __init__(self, folder, write=stand_in_output):
        self.folder = folder
        self.write = write
        self.decks = []

    def ngspice(self, deck, where, read):
        self.decks.append(deck)
        (self.folder / "edge.txt").write_text(self.write(deck, TYPICAL.vdd))
        return read("", self.folder)


def straight_points():
    return [((share - edge.LEVELS[0]) / 0.6, share) for share in edge.LEVELS]


def rc_points():
    """An RC rise crosses share s at -tau ln(1 - s), and its 20% to 80% span is tau ln 4."""
    start = -math.log(1 - edge.LEVELS[0])
    return [((-math.log(1 - share) - start) / math.log(4), share) for share in edge.LEVELS]


@pytest.mark.parametrize("rising, expected", [(True, rc_points()), (False, straight_points())])
def test_the_driver_edge_is_taken_from_its_own_window(tmp_path, rising, expected):
    runner = StandIn(tmp_path)
    points = edge.driver_edge(runner, TYPICAL, 0.0234, rising, decks.Thresholds())
    assert [share for _, share in points[1:-1]] == list(edge.LEVELS[1:-1])
    assert (points[0][1], points[-1][1]) == (0, 1)
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=2e-3)


def test_the_driver_deck_drives_the_kit_inverter_with_the_straight_ramp_into_the_load(tmp_path):
    runner = StandIn(tmp_path)
    edge.driver_edge(runner, TYPICAL, 0.0234, True, decks.Thresholds())
    deck, = runner.decks
    assert re.search(r"^Xcell .* sg13g2_inv_1$", deck, re.M)
    assert f".include {(ROOT / 'build' / 'extracted' / 'sg13g2_inv_1.spice').resolve()}" in deck
    assert "\nCload out 0 0.0234p\n" in deck
    assert "\n.tran 1.000e-13 " in deck
    assert "wrdata edge.txt v(out)" in deck

    # a straight ramp of 0.0966 ns from 20% to 80% takes 0.161 ns from rail to rail
    _, points = input_crossings(deck, TYPICAL.vdd)
    assert points[2][0] - points[1][0] == pytest.approx(edge.DRIVER_SLEW * 1e-9 / 0.6, rel=1e-5)
    assert (points[1][1], points[2][1]) == (0.0, TYPICAL.vdd)


@pytest.mark.parametrize("text, says", [
    ("", "edge.txt holds no samples"),
    (" 0.0 1.2\n 1e-12 1.2 0.3\n", "line 2 of edge.txt is not a time and a voltage"),
    (" 0.0 1.2\n 1e-12 1.2x\n", "line 2 of edge.txt is not a time and a voltage: '1e-12 1.2x'"),
])
def test_a_missing_or_garbled_driver_record_fails(tmp_path, text, says):
    runner = StandIn(tmp_path, lambda deck, vdd: text)
    with pytest.raises(CharacterizationError, match=f"^sg13g2_inv_1 edge into 0.0234 pF: {says}"):
        edge.driver_edge(runner, TYPICAL, 0.0234, True, decks.Thresholds())


def test_a_record_that_stays_on_one_side_of_the_middle_fails(tmp_path):
    runner = StandIn(tmp_path, lambda deck, vdd: " 0.0 1.2\n 1e-12 1.2\n")
    with pytest.raises(CharacterizationError, match="no samples in its window"):
        edge.driver_edge(runner, TYPICAL, 0.0234, True, decks.Thresholds())


def test_one_ngspice_run_gives_the_committed_waveform(tmp_path):

    # signoff/central.toml took its waveform from the rising output of sg13g2_inv_1 into eight of its inputs
    config = characterize.configuration(ROOT / "signoff" / "central.toml")
    text = kit_tables.kit_liberty(TYPICAL.name)
    pin = float(re.search(r"pin\s*\(\s*A\s*\)\s*{[^}]*?\bcapacitance\s*:\s*([\d.eE+-]+)",
                          kit_tables.kit_cell_text(text, edge.driver()))[1])
    runner = runs.Runner(tmp_path / "runs", 1, io.StringIO())
    runner.prepare()
    points = edge.driver_edge(runner, TYPICAL, 8 * pin, True, kit_tables.kit_thresholds(text))
    committed = config["models"]["waveform"]
    assert [share for _, share in points] == [share for _, share in committed]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in committed], abs=2e-3)


# missing netlists

@pytest.mark.parametrize("default, step", [(True, "make kitref"),
                                           (False, "signoff extract signoff/kitref.toml --to {netlists}")])
def test_a_missing_driver_netlist_names_its_extraction(tmp_path, monkeypatch, default, step):
    netlists = tmp_path / "none"
    if default:
        monkeypatch.setattr(characterize, "NETLISTS", netlists)
    with pytest.raises(CharacterizationError) as error:
        edge.driver_edge(StandIn(tmp_path), TYPICAL, 0.0234, True, decks.Thresholds(), netlists)
    assert str(error.value) == (f"sg13g2_inv_1: the extracted netlist {netlists / 'sg13g2_inv_1.spice'} "
                                f"is missing; run {step.format(netlists=netlists)} first")


@pytest.mark.parametrize("config, default, step", [
    ("signoff/kitref.toml", True, "make kitref"),
    (str(ROOT / "signoff" / "kitref.toml"), True, "make kitref"),
    ("signoff/kitref.toml", False, "signoff extract signoff/kitref.toml --to {netlists}"),
    (str(ROOT / "signoff" / "kitref.toml"), False, f"signoff extract {ROOT / 'signoff' / 'kitref.toml'} --to {{netlists}}"),
])
def test_the_command_stops_with_one_line_naming_the_extraction(tmp_path, monkeypatch, config, default, step):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(ROOT / "build" / "extracted" / "sg13g2_inv_1.spice", netlists / "sg13g2_inv_1.spice")
    if default:
        monkeypatch.setattr(characterize, "NETLISTS", netlists)
    log = io.StringIO()
    code = edge.main([config, "--folder", str(tmp_path / "edge"), "--netlists", str(netlists)], io.StringIO(), log)
    assert code == 1
    assert log.getvalue() == (f"edge: sg13g2_buf_4: the extracted netlist {netlists / 'sg13g2_buf_4.spice'} "
                              f"is missing; run {step.format(netlists=netlists)} first\n")
    assert not (tmp_path / "edge").exists()


def test_cells_given_as_one_string_are_refused(tmp_path):
    with pytest.raises(CharacterizationError, match=r"\[library\] cells must be a list of cell names, not str"):
        edge.kit_cells({"library": {"cells": "sg13g2_inv_1"}}, [edge.driver()], tmp_path)


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_below_one_are_refused(capsys, workers):
    with pytest.raises(SystemExit) as stopped:
        edge.main(["--workers", workers], io.StringIO(), io.StringIO())
    assert stopped.value.code == 2
    assert capsys.readouterr().err.splitlines()[-1].endswith(f"error: argument --workers: must be 1 or more, not {workers}")


def test_a_garbled_kit_netlist_keeps_its_own_cause(tmp_path):
    (tmp_path / "sg13g2_inv_1.spice").write_text("* no subcircuit\n")
    with pytest.raises(CharacterizationError, match=r"has no \.subckt sg13g2_inv_1$"):
        edge.kit_cells({"library": {"cells": [edge.driver()], "lef": []}}, [edge.driver()], tmp_path)


def test_a_cell_outside_the_configuration_is_not_blamed_on_make_kitref(tmp_path):
    config = {"library": {"cells": ["sg13g2_inv_1"], "lef": []}}
    with pytest.raises(CharacterizationError, match="^sg13g2_buf_4 is not a cell of the configuration$"):
        edge.kit_cells(config, ["sg13g2_buf_4"], tmp_path)


# kit cells and corner

def test_the_driver_and_the_cells_come_from_the_kit_module():
    kit = families.kit()
    assert edge.driver() == kit.DRIVER


@pytest.mark.parametrize("config", [ROOT / "signoff" / "kitref.toml",
                                    ROOT / "tests" / "cases" / "corners_typical_last.toml"], ids=["first", "last"])
def test_the_driver_edge_is_taken_at_the_row_of_process_tt(tmp_path, monkeypatch, config):
    taken = []
    monkeypatch.setattr(edge, "kit_cells", lambda *arguments: [])
    monkeypatch.setattr(edge, "candidates", lambda corner, *arguments: taken.append(corner) or [])
    corner_list, rows = edge.study(config, tmp_path, 1, io.StringIO())
    assert len(corner_list) == 2 and rows == []
    assert [corner.name for corner in taken] == ["typ_1p20V_25C"]


def test_a_configuration_without_a_row_of_process_tt_stops_with_one_line(tmp_path, monkeypatch):
    config = ROOT / "tests" / "cases" / "corners_no_typical.toml"
    monkeypatch.setattr(edge, "kit_cells", lambda *arguments: [])
    log = io.StringIO()
    code = edge.main([str(config), "--folder", str(tmp_path / "edge")], io.StringIO(), log)
    assert (code, log.getvalue()) == (1, f"edge: {config} has no corner of process tt\n")
    assert not (tmp_path / "edge").exists()
