import csv
import io
import re
import shlex
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest

from exsyl import decks, families, kit_tables, runs
from exsyl import characterize as c
from exsyl import upset as u

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLISTS = ROOT / "build" / "extracted"
PATCH = ROOT / "tests" / "faults" / "upset_pulse_constants_swapped.patch"

TYPICAL = c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
INVERTER = c.Cell("exsyl_inv_1", ("A", "Y", "VDD", "VSS"), NETLISTS / "exsyl_inv_1.spice", "!A", 1, 5.4432, False)
LOAD = c.Cell("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), NETLISTS / "sg13g2_inv_1.spice", "!A", 1, 5.4432, False)
BUFFER = c.Cell("exsyl_buf_6", ("A", "X", "VDD", "VSS"), CASES / "upset_buffer.spice", "A", 6, 19.9584, False)
HIGH = {"node_before": 1.2, "detector_before": 0.0}
LOW = {"node_before": 0.0, "detector_before": 1.2}


def strike_of(cell, node, kind):
    return next(strike for strike in u.strikes(cell) if strike.node == node and strike.kind == kind)


def row(cell, critical, above=None, node="Y", kind="nmos"):
    strike = u.Strike(cell, node, kind, "detector")
    return u.Row(strike, u.Search(critical, above, 20), 0.5, None, "")


# pulse

def test_the_amplitude_is_the_charge_over_the_pulse_integral():

    # Q = I0 tf^2 / (tr + tf), so 20 fC takes I0 = 20e-15 * 55e-12 / (50e-12)^2 = 0.44 mA
    assert u.amplitude(20e-15) == pytest.approx(4.4e-4, rel=1e-12)


def test_the_pulse_written_out_integrates_to_its_charge():
    time = np.linspace(0, 2e-9, 400001)
    current = u.amplitude(20e-15) * (1 - np.exp(-time / u.RISE)) * np.exp(-time / u.FALL)
    assert np.trapezoid(current, time) == pytest.approx(20e-15, rel=1e-4)


def test_the_injected_charge_in_ngspice_is_q_within_one_percent(tmp_path):
    runner = runs.Runner(tmp_path / "runs", 1, io.StringIO())
    deck = "\n".join(["pulse into a resistor",
                      "Rsink node 0 1k",
                      u.pulse("strike", "node", "0", 20e-15),
                      f".tran {u.STEP:.3e} {u.STOP:.3e}",
                      f".meas tran charge integ v(node) from=0 to={u.STOP:.6g}",
                      ".end"]) + "\n"
    runner.prepare()
    found = runner.ngspice(deck, "pulse", lambda text, folder: decks.parse(text, ("charge",), "pulse"))

    # the current leaves through Rsink, so its charge is the integral of v(node) over 1 kohm
    assert found["charge"] / 1e3 == pytest.approx(20e-15, rel=0.01)


def test_the_pulse_is_not_symmetric_in_its_time_constants():
    line = u.pulse("strike", "vss", "out", 20e-15)
    assert f"(1-exp(-(time-5e-11)/{u.RISE:.6g}))*exp(-(time-5e-11)/{u.FALL:.6g})" in line
    assert line.startswith("Bstrike out vss I = ")


# search

def test_a_node_that_upsets_at_every_charge_stops():
    with pytest.raises(u.UpsetError, match="upsets at every charge down to"):
        u.search(lambda charge: True, 25e-15)


def test_a_node_that_never_upsets_is_above_the_last_bound():
    tried = []
    found = u.search(lambda charge: tried.append(charge) or False, 25e-15)
    assert found.critical is None
    assert found.above == pytest.approx(25e-15 * 64)
    assert found.runs == 7
    assert tried == pytest.approx([25e-15 * 2 ** doubling for doubling in range(7)])


@pytest.mark.parametrize("share, measured", [(1 + 1e-6, False), (1 - 1e-6, True)])
def test_just_past_the_last_bound_is_a_miss_and_just_inside_is_a_figure(share, measured):
    critical = 25e-15 * 64 * share
    found = u.search(lambda charge: charge >= critical, 25e-15)
    assert (found.critical is not None) == measured
    if measured:
        assert critical <= found.critical <= critical + 25e-15 * 32 / 2 ** 16


def test_the_bisection_brackets_the_charge_in_sixteen_steps():
    found = u.search(lambda charge: charge >= 37.3e-15, 25e-15)
    assert 37.3e-15 <= found.critical <= 37.3e-15 + 25e-15 / 2 ** 16
    assert found.runs == 2 + 16


def test_a_charge_below_the_first_bound_is_bisected_from_zero():
    found = u.search(lambda charge: charge >= 3e-15, 25e-15)
    assert 3e-15 <= found.critical <= 3e-15 + 25e-15 / 2 ** 16
    assert found.runs == 1 + 16


# weakest node

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_weakest_node_is_the_least_critical_charge_in_either_order(order):
    rows = [row(INVERTER, 21e-15, kind="nmos"), row(INVERTER, 34e-15, kind="pmos")]
    picked = u.weakest([rows[index] for index in order])
    assert picked is rows[0]


def test_a_node_above_its_bound_is_never_the_weakest():
    rows = [row(INVERTER, None, above=1.6e-12), row(INVERTER, 34e-15, kind="pmos")]
    assert u.weakest(rows) is rows[1]
    assert u.weakest(rows[:1]) is None


def test_the_charge_per_area_is_the_charge_over_the_cell_area():

    # 21 fC over 1.44 by 3.78 um
    assert row(INVERTER, 21e-15).per_area == pytest.approx(21 / (1.44 * 3.78), rel=1e-4)


# nodes and states

def test_an_inverter_has_its_output_under_both_strikes():
    found = u.strikes(INVERTER)
    assert [(strike.node, strike.kind, strike.detector) for strike in found] == [
        ("Y", "nmos", "detector"), ("Y", "pmos", "detector")]


def test_a_buffer_has_its_output_and_its_inner_net_under_both_strikes():
    found = u.strikes(BUFFER)
    assert [(strike.node, strike.kind, strike.detector) for strike in found] == [
        ("X", "nmos", "detector"), ("X", "pmos", "detector"), ("net1", "nmos", "out"), ("net1", "pmos", "out")]


def test_a_cell_of_two_inner_nets_stops(tmp_path):
    path = tmp_path / "exsyl_buf_6.spice"
    path.write_text(BUFFER.netlist.read_text().replace("X0 X net1 VSS", "X0 X net2 net3"))
    with pytest.raises(u.UpsetError, match="has inner nets net1, net3"):
        u.strikes(c.Cell("exsyl_buf_6", BUFFER.ports, path, "A", 6, 1.0, False))


def test_the_struck_nodes_are_the_nodes_of_the_record():
    for cell in (INVERTER, BUFFER, LOAD):
        found, _ = families.family_of(cell.name)
        assert [strike.node for strike in u.strikes(cell)][::2] == list(found.nodes)


def test_an_inner_net_the_record_does_not_name_stops(tmp_path):
    path = tmp_path / "exsyl_buf_6.spice"
    path.write_text(BUFFER.netlist.read_text().replace("net1", "mid"))
    with pytest.raises(u.UpsetError) as raised:
        u.strikes(c.Cell("exsyl_buf_6", BUFFER.ports, path, "A", 6, 1.0, False))
    assert str(raised.value) == "exsyl_buf_6 has inner nets mid, where the record exsyl_buf names net1"


def test_an_output_the_record_does_not_name_stops():
    ports = tuple("Z" if port == "X" else port for port in BUFFER.ports)
    with pytest.raises(u.UpsetError, match="^exsyl_buf_6 has inner nets X, net1, where the record exsyl_buf names net1$"):
        u.strikes(c.Cell("exsyl_buf_6", ports, BUFFER.netlist, "A", 6, 1.0, False))


def test_a_cell_of_no_family_stops():
    with pytest.raises(u.UpsetError, match="^nokit_inv_1 is neither a cell of a family nor a kit cell"):
        u.strikes(c.Cell("nokit_inv_1", INVERTER.ports, INVERTER.netlist, "!A", 1, 1.0, False))


@pytest.mark.parametrize("name, function, clock", [
    ("exsyl_inv_1", "!A", False), ("exsyl_clkbuf_4", "A", True), ("sg13g2_buf_4", "A", False), ("sg13g2_inv_1", "!A", False)])
def test_function_and_clock_come_from_the_record(name, function, clock):
    found = u.cell(name, central(), NETLISTS, "make upset")
    assert (found.function, found.clock) == (function, clock)
    assert found.drive == int(name.rsplit("_", 1)[1])


def test_a_netlist_without_the_subcircuit_stops(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(u.UpsetError, match="has no .subckt exsyl_inv_1"):
        u.devices(path, "exsyl_inv_1")


@pytest.mark.parametrize("cell, node, kind, level", [
    (INVERTER, "Y", "nmos", 0.0), (INVERTER, "Y", "pmos", 1.2),
    (BUFFER, "X", "nmos", 1.2), (BUFFER, "X", "pmos", 0.0),
    (BUFFER, "net1", "nmos", 0.0), (BUFFER, "net1", "pmos", 1.2)])
def test_the_input_sets_the_node_to_the_state_its_strike_needs(cell, node, kind, level):
    assert u.input_level(strike_of(cell, node, kind), 1.2) == level


def test_an_nmos_strike_pulls_from_the_node_and_a_pmos_strike_feeds_it():
    nmos = u.deck(strike_of(BUFFER, "net1", "nmos"), TYPICAL, LOAD, 1e-14)
    pmos = u.deck(strike_of(BUFFER, "net1", "pmos"), TYPICAL, LOAD, 1e-14)
    assert "\nBstrike xcell.net1 vss I = " in nmos and "detector_extreme max v(out)" in nmos
    assert "\nBstrike vdd xcell.net1 I = " in pmos and "detector_extreme min v(out)" in pmos


def test_the_struck_cell_drives_one_loading_inverter():
    text = u.deck(strike_of(INVERTER, "Y", "nmos"), TYPICAL, LOAD, 1e-14)
    assert re.findall(r"^Xload .*$", text, re.M) == ["Xload detector out vdd vss sg13g2_inv_1"]
    assert "v(detector)" in text


def test_a_kit_inverter_loaded_by_itself_includes_its_netlist_once():
    text = u.deck(strike_of(LOAD, "Y", "nmos"), TYPICAL, LOAD, 1e-14)
    assert text.count(".include ") == 1


# upset decision

@pytest.mark.parametrize("kind, extreme, upset", [
    ("nmos", 0.601, True), ("nmos", 0.599, False), ("pmos", 0.599, True), ("pmos", 0.601, False)])
def test_the_detector_upsets_past_half_the_supply_in_its_own_sense(kind, extreme, upset):
    before = HIGH if kind == "nmos" else LOW
    values = dict(before, detector_extreme=extreme)
    assert u.upsets(strike_of(INVERTER, "Y", kind), 1.2, values, "here") == upset


@pytest.mark.parametrize("name, value", [("node_before", 1.2 - 0.121), ("detector_before", 0.121)])
def test_a_node_or_detector_off_its_rail_before_the_strike_stops(name, value):
    values = dict(HIGH, detector_extreme=0.0)
    values[name] = value
    with pytest.raises(u.UpsetError, match=f"^here: {name.replace('_', ' ')} the strike is"):
        u.upsets(strike_of(INVERTER, "Y", "nmos"), 1.2, values, "here")


def test_a_node_just_inside_its_rail_passes():
    values = dict(HIGH, node_before=1.2 - 0.119, detector_extreme=0.0)
    assert u.upsets(strike_of(INVERTER, "Y", "nmos"), 1.2, values, "here") is False


# runs

def search_with(tmp_path):
    runner = u.Runner(tmp_path / "runs", 1, io.StringIO())
    runner.prepare()
    return u.search_strike(runner, strike_of(INVERTER, "Y", "nmos"), TYPICAL, LOAD)


@pytest.mark.parametrize("output, message", [
    ("node_before = 1.2\ndetector_before = 0\n", "ngspice printed no detector_extreme"),
    ("node_before = 1.2\ndetector_before = 0\ndetector_extreme = nan\n", "measure detector_extreme printed 'nan'"),
    ("node_before = 1.2\ndetector_before = 0\ndetector_extreme = 0.6.1\n", "measure detector_extreme printed '0.6.1'"),
    ("", "ngspice printed no node_before"),
    ("Error: measure  detector_extreme  max : no such vector\n", "measure detector_extreme found no crossing")])
def test_missing_or_garbled_ngspice_output_stops(tmp_path, fake_ngspice, output, message):
    (tmp_path / "out.txt").write_text(output)
    fake_ngspice(f"cat {shlex.quote(str(tmp_path / 'out.txt'))}\n")
    with pytest.raises(c.CharacterizationError, match=f"^exsyl_inv_1 Y NMOS strike, 25 fC: {message}"):
        search_with(tmp_path)


def test_a_node_off_its_rail_in_a_run_stops_with_its_run_folder(tmp_path, fake_ngspice):
    (tmp_path / "out.txt").write_text("node_before = 0.5\ndetector_before = 0\ndetector_extreme = 0.01\n")
    fake_ngspice(f"cat {shlex.quote(str(tmp_path / 'out.txt'))}\n")
    with pytest.raises(c.CharacterizationError, match=r"^exsyl_inv_1 Y NMOS strike, 25 fC: node before the strike is 0.5 V.*worker_0\)$"):
        search_with(tmp_path)


def test_a_failed_ngspice_run_stops_with_the_node_and_charge(tmp_path, fake_ngspice):
    fake_ngspice("exit 4\n")
    with pytest.raises(c.CharacterizationError, match="^exsyl_inv_1 Y NMOS strike, 25 fC: ngspice exited with 4"):
        search_with(tmp_path)


def test_a_run_that_never_upsets_is_reported_above_the_bound(tmp_path, fake_ngspice):
    (tmp_path / "out.txt").write_text("node_before = 1.2\ndetector_before = 0\ndetector_extreme = 0.01\n")
    fake_ngspice(f"cat {shlex.quote(str(tmp_path / 'out.txt'))}\n")
    found = search_with(tmp_path)
    assert (found.critical, found.runs) == (None, 7)
    assert found.above == pytest.approx(1.6e-12)


def test_each_run_folder_has_the_kit_spiceinit_with_one_thread(tmp_path):
    runner = u.Runner(tmp_path / "runs", 2, io.StringIO())
    runner.prepare()
    folders = [runner.run_folder()]
    worker = threading.Thread(target=lambda: folders.append(runner.run_folder()))
    worker.start()
    worker.join()
    assert [folder.name for folder in folders] == ["worker_0", "worker_1"]
    kit = (kit_tables.kit_root() / kit_tables.KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    for folder in folders:
        text = (folder / ".spiceinit").read_text()
        assert text.startswith(kit)
        assert text.rstrip().endswith("set num_threads=1")


def test_a_failed_run_stops_one_worker_at_once(tmp_path):
    runner = u.Runner(tmp_path / "runs", 1, io.StringIO())
    after = []

    def fails():
        runner.ngspice("not a deck\n", "here", lambda text, folder: decks.parse(text, ("never",), "here"))

    with pytest.raises(c.CharacterizationError, match="^here: ngspice exited with 1"):
        runner.run([(fails, ()), (after.append, (1,)), (after.append, (2,))])
    assert after == []
    assert (tmp_path / "runs" / "worker_0" / "run.sp").read_text() == "not a deck\n"


def test_progress_counts_nodes_and_runs(tmp_path):
    log = io.StringIO()
    runner = u.Runner(tmp_path / "runs", 1, log)
    runner.run([(lambda: None, ()), (lambda: None, ())])
    assert log.getvalue().splitlines() == ["upset: 1 of 2 nodes searched, 0 ngspice runs",
                                           "upset: 2 of 2 nodes searched, 0 ngspice runs"]


# hand deck

@pytest.mark.parametrize("ours, passes", [(1.0301, False), (1.0299, True), (0.9699, False), (0.9701, True)])
def test_the_study_must_lie_within_three_percent_of_the_hand_deck(ours, passes):
    if passes:
        assert abs(u.compare(ours * 20e-15, 20e-15)) <= 0.03
    else:
        with pytest.raises(u.UpsetError, match="lies outside 3% of the hand deck's"):
            u.compare(ours * 20e-15, 20e-15)


@pytest.mark.parametrize("theirs", [0.0, -1e-15, float("nan")])
def test_a_hand_figure_that_is_no_positive_charge_stops(theirs):
    with pytest.raises(u.UpsetError, match="not a positive charge"):
        u.compare(20e-15, theirs)


def test_the_hand_comparison_names_the_node_it_was_given():
    with pytest.raises(u.UpsetError) as raised:
        u.compare(21e-15, 20e-15, "exsyl_inv_1 Y under the NMOS strike")
    assert str(raised.value) == ("the study's 21.000 fC for exsyl_inv_1 Y under the NMOS strike lies outside 3% of "
                                 "the hand deck's 20.000 fC (+5.00%)")


def test_the_hand_deck_names_its_cell_node_and_strike():
    assert u.hand_target() == ("exsyl_inv_1", "Y", "nmos")


def hand_copy(tmp_path, change):
    path = tmp_path / "hand.sp"
    path.write_text(change(u.HAND_DECK.read_text()))
    return path


@pytest.mark.parametrize("change, says", [
    (lambda text: text.split("\n", 1)[1], "the title '* The struck node is high (A low) and the strike pulls charge "
                                          "from it to VSS. The pulse is written as the' does not read"),
    (lambda text: text.replace("under an NMOS strike", "under an nmos strike", 1), "does not read"),
    (lambda text: text.replace("exsyl_inv_1 Y under", "exsyl_inv_1 Y  under", 1), "does not read"),
    (lambda text: text.replace("exsyl_inv_1 Y under", "nokit_inv_1 Y under", 1),
     "the title names nokit_inv_1, which is a cell of no family"),
    (lambda text: text.replace("exsyl_inv_1 Y under", "exsyl_inv_1 X under", 1),
     "the title names node X of exsyl_inv_1, whose record names Y"),
    (lambda text: text.replace("vdd vss exsyl_inv_1", "vdd vss exsyl_inv_10"),
     "the title names exsyl_inv_1, and no instance line of the deck places it"),
    (lambda text: "", "the title '' does not read"),
])
def test_a_hand_deck_without_its_cell_node_and_strike_stops(tmp_path, change, says):
    path = hand_copy(tmp_path, change)
    with pytest.raises(u.UpsetError) as raised:
        u.hand_target(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: ") and says in message and "\n" not in message


def test_a_hand_deck_that_names_a_pmos_strike_is_read(tmp_path):
    path = hand_copy(tmp_path, lambda text: text.replace("under an NMOS strike", "under a PMOS strike", 1))
    assert u.hand_target(path) == ("exsyl_inv_1", "Y", "pmos")


def test_a_missing_or_binary_hand_deck_stops(tmp_path):
    with pytest.raises(u.UpsetError, match="^cannot read the hand deck .*nokit.sp: No such file"):
        u.hand_target(tmp_path / "nokit.sp")
    (tmp_path / "binary.sp").write_bytes(b"\xff\xfe")
    with pytest.raises(u.UpsetError, match="binary.sp is not text: byte 0 is not UTF-8$"):
        u.hand_target(tmp_path / "binary.sp")


def test_the_study_agrees_with_the_hand_deck(tmp_path):
    ours, theirs = u.hand(tmp_path, io.StringIO())
    print(f"study {ours * 1e15:.3f} fC, hand deck {theirs * 1e15:.3f} fC")
    assert abs(u.compare(ours, theirs)) <= 0.03


def test_the_hand_deck_without_its_result_line_stops(tmp_path, fake_ngspice):
    fake_ngspice("echo 'hand_deck_error = no upset up to the last bound'\n")
    with pytest.raises(u.UpsetError, match="ngspice printed no hand_critical_charge"):
        u.hand_deck(tmp_path / "hand")


def test_the_fault_patch_exchanges_the_two_constants_of_a_copy(tmp_path):
    text = PATCH.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    (tmp_path / "exsyl").mkdir()
    (tmp_path / "exsyl" / "upset.py").write_text((ROOT / "exsyl" / "upset.py").read_text())
    run = subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    patched = (tmp_path / "exsyl" / "upset.py").read_text()
    assert re.search(r"^RISE = 50e-12$", patched, re.M) and re.search(r"^FALL = 5e-12$", patched, re.M)


# output

def test_a_miss_is_printed_as_above_its_bound_and_never_as_a_number():
    rows = [row(INVERTER, None, above=1.6e-12), row(INVERTER, 30e-15, kind="pmos")]
    text = u.table(rows, "here")
    line = next(line for line in text.splitlines() if line.startswith("exsyl_inv_1") and "NMOS" in line)
    assert "above 1600" in line and "yes" not in line
    assert u.misses(rows) == rows[:1]


def table_cells(text):
    """{cell, node and strike: {heading: text}} of the first grid of the upset table, cut at its rules."""
    lines = text.split("\n\n", 1)[1].splitlines()
    spans = [(found.start(), found.end()) for found in re.finditer("=+", lines[0])]
    rule = lines.index(lines[0], 1)
    heading = [lines[1][start:end].strip() for start, end in spans]
    found = {}
    for line in lines[rule + 1:lines.index(lines[0], rule + 1)]:
        cells = dict(zip(heading, (line[start:end].strip() for start, end in spans)))
        found[(cells["Cell"], cells["Node"], cells["Strike"])] = cells
    return found


@pytest.mark.parametrize("above, printed", [(1.6e-12, "above 1600"), (9.6e-12, "above 9600"), (0.4e-12, "above 400")])
def test_a_miss_gives_its_last_bound_in_fc(above, printed):
    rows = [row(INVERTER, None, above=above), row(INVERTER, 30e-15, kind="pmos")]
    found = table_cells(u.table(rows, "here"))
    assert found[("exsyl_inv_1", "Y", "NMOS")]["Critical charge (fC)"] == printed
    assert found[("exsyl_inv_1", "Y", "PMOS")]["Critical charge (fC)"] == "30.00"
    assert found[("exsyl_inv_1", "Y", "NMOS")]["Per cell area (fC/um2)"] == ""


def test_the_command_reports_a_miss_at_its_last_bound_in_fc(tmp_path, monkeypatch):
    rows = [row(INVERTER, None, above=1.6e-12), row(INVERTER, 30e-15, kind="pmos")]
    monkeypatch.setattr(u, "study", lambda *arguments: rows)
    log = io.StringIO()
    assert u.main(["signoff/central.toml", "--out", str(tmp_path)], log) == 0
    assert "upset: miss: exsyl_inv_1 Y NMOS strike did not upset at 1600 fC" in log.getvalue().splitlines()
    with open(tmp_path / "upset.csv", newline="") as handle:
        written = list(csv.DictReader(handle))
    assert [(entry["strike"], entry["critical_fc"], entry["above_fc"]) for entry in written] == [
        ("nmos", "", "1600.0000"), ("pmos", "30.0000", "")]
    found = table_cells((tmp_path / "upset_table.rst").read_text())
    assert found[("exsyl_inv_1", "Y", "NMOS")]["Critical charge (fC)"] == "above 1600"


def test_the_table_puts_the_kit_cells_after_ours():
    kit = c.Cell("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), LOAD.netlist, "!A", 1, 5.4432, False)
    rows = [row(kit, 19e-15), row(INVERTER, 20e-15)]
    cells = [line.split()[0] for line in u.table(rows, "here").splitlines()[5:7]]
    assert cells == ["exsyl_inv_1", "sg13g2_inv_1"]


def test_the_table_groups_the_kit_cells_of_the_record_in_either_order():
    three = c.Cell("exsyl_inv_3", INVERTER.ports, INVERTER.netlist, "!A", 3, 9.072, False)
    kit = [c.Cell(name, LOAD.ports, LOAD.netlist, "!A", 1, 1.0, False) for name in families.kit_cells("exsyl_inv_3")]
    for order in (kit, kit[::-1]):
        rows = [row(cell, 19e-15) for cell in order] + [row(three, 20e-15)]
        names = [[found.strike.cell.name for found in group][0] for group in u.groups(rows)]
        assert names == ["exsyl_inv_3", *families.kit_cells("exsyl_inv_3")]


def test_a_cell_the_kit_table_does_not_know_stops():
    with pytest.raises(u.UpsetError, match="^nokit_inv_1 is a cell of no family"):
        u.study_cells({"library": {"cells": ["exsyl_inv_1", "nokit_inv_1"]}})


def test_the_kit_cells_of_the_study_come_from_the_records():
    ours, kit = u.study_cells({"library": {"cells": ["exsyl_inv_3", "exsyl_inv_1", "exsyl_buf_6"]}})
    assert ours == ["exsyl_inv_3", "exsyl_inv_1", "exsyl_buf_6"]
    expected = []
    for name in ours:
        expected += [kit_cell for kit_cell in families.kit_cells(name) if kit_cell not in expected]
    assert kit == expected


def test_a_cell_not_drawn_yet_is_left_out_while_its_row_stands(tmp_path):
    assert "exsyl_clkbuf_2" not in families.cells()
    rows = tmp_path / "pending"
    rows.write_text("library:study:upset_exsyl_clkbuf_2    not drawn yet\n")
    log = io.StringIO()
    found = u.study_cells({"library": {"cells": ["exsyl_clkbuf_2", "exsyl_inv_1"]}}, log, rows)
    assert found == (["exsyl_inv_1"], list(families.kit_cells("exsyl_inv_1")))
    assert log.getvalue() == "upset: skips exsyl_clkbuf_2, which is not drawn yet (library:study:upset_exsyl_clkbuf_2)\n"


def test_a_cell_not_drawn_yet_without_its_row_stops(tmp_path):
    rows = tmp_path / "pending"
    rows.write_text("library:study:upset_exsyl_clkbuf_8    not drawn yet\n")
    with pytest.raises(u.UpsetError, match="^exsyl_clkbuf_2 is not drawn yet, and .* holds no row that covers "
                                           "library:study:upset_exsyl_clkbuf_2$"):
        u.study_cells({"library": {"cells": ["exsyl_clkbuf_2", "exsyl_inv_1"]}}, io.StringIO(), rows)


# typical corner

def rows(*processes):
    return {"corner": [{"name": f"corner_{index}", "process": process, "vdd": 1.0 + index, "temp": 25}
                       for index, process in enumerate(processes)]}


@pytest.mark.parametrize("processes, chosen", [(("tt", "ss"), "corner_0"), (("ss", "tt"), "corner_1"),
                                               (("ss", "ff", "tt"), "corner_2")])
def test_the_study_runs_at_the_row_of_process_tt(processes, chosen):
    corner = u.typical(rows(*processes), "here.toml")
    assert (corner.name, corner.section) == (chosen, "mos_tt")


@pytest.mark.parametrize("processes, count", [(("ss", "ff"), 0), (("tt", "ss", "tt"), 2), ((), 0)])
def test_a_configuration_without_one_tt_row_stops(processes, count):
    with pytest.raises(u.UpsetError) as raised:
        u.typical(rows(*processes), "here.toml")
    assert str(raised.value) == f"here.toml has {count} [[corner]] rows of process tt, and the study runs at exactly one"


def test_the_typical_corner_of_the_central_set_is_its_tt_row():
    (row,) = [row for row in central()["corner"] if row["process"] == "tt"]
    corner = u.typical(central(), "signoff/central.toml")
    assert (corner.name, corner.section, corner.vdd, corner.temp) == (row["name"], "mos_tt", row["vdd"], row["temp"])


def test_the_command_stops_on_a_missing_configuration_with_one_line():
    log = io.StringIO()
    assert u.main(["signoff/nokit.toml"], log) == 1
    assert log.getvalue().startswith("upset: cannot read signoff/nokit.toml")
    assert len(log.getvalue().splitlines()) == 1


def test_the_command_stops_on_a_cell_outside_the_study():
    log = io.StringIO()
    assert u.main(["signoff/central.toml", "--cells", "nokit_inv_1"], log) == 1
    assert "nokit_inv_1 is not a cell of signoff/central.toml" in log.getvalue()


# missing views

def drawn():
    return ", ".join(sorted(families.cells()))


def central():
    return c.configuration(ROOT / "signoff" / "central.toml")


@pytest.mark.parametrize("name", ["exsyl_inv_1", "sg13g2_inv_1"])
def test_a_missing_netlist_names_its_step(tmp_path, name):
    with pytest.raises(u.UpsetError) as error:
        u.cell(name, central(), tmp_path, "make upset")
    path = tmp_path / f"{name}.spice"
    assert str(error.value) == f"{name}: the extracted netlist {path} is missing; run make upset first"


@pytest.mark.parametrize("config, name, step", [
    ("signoff/central.toml", "exsyl_inv_1", "make upset"),
    ("signoff/central.toml", "sg13g2_inv_1", "make upset"),
    ("signoff/exsyl.toml", "exsyl_inv_1", "make upset"),
    ("signoff/exsyl.toml", "sg13g2_inv_1", "make upset"),
    ("signoff/kitref.toml", "sg13g2_inv_1", "signoff extract signoff/kitref.toml"),
])
def test_the_extraction_step_follows_the_configuration_run(config, name, step):
    assert u.extraction(c.configuration(config), config, NETLISTS, name) == step


@pytest.mark.parametrize("name, named", [("exsyl_inv_1", ""), ("sg13g2_inv_1", " sg13g2_inv_1")])
def test_netlists_of_another_folder_name_it_and_the_configuration(tmp_path, name, named):
    assert u.extraction(central(), "signoff/central.toml", tmp_path, name) == \
        f"signoff extract signoff/central.toml{named} --to {tmp_path}"


def run_command(tmp_path, config, netlists, *options):
    log = io.StringIO()
    code = u.main([str(config), "--netlists", str(netlists), "--out", str(tmp_path / "out"), *options], log)
    return code, log.getvalue()


@pytest.mark.parametrize("config, default, step", [
    ("signoff/central.toml", True, "make upset"),
    ("signoff/exsyl.toml", True, "make upset"),
    ("tests/cases/characterize_one_cell.toml", True, "signoff extract tests/cases/characterize_one_cell.toml"),
    ("signoff/central.toml", False, "signoff extract signoff/central.toml --to {netlists}"),
])
def test_the_command_names_the_extraction_of_the_configuration_run(tmp_path, monkeypatch, config, default, step):
    netlists = tmp_path / "netlists"
    netlists.mkdir()

    # an empty folder in place of build/extracted, where the default is meant
    if default:
        monkeypatch.setattr(c, "NETLISTS", netlists)
    code, log = run_command(tmp_path, config, netlists, "--cells", "exsyl_inv_1")
    assert code == 1
    *skips, last = log.splitlines()
    assert all(line.startswith("upset: skips ") for line in skips)
    assert last == (f"upset: exsyl_inv_1: the extracted netlist {netlists / 'exsyl_inv_1.spice'} is missing; "
                    f"run {step.format(netlists=netlists)} first")
    assert not (tmp_path / "out").exists()


def test_the_command_names_the_kit_load_for_extraction(tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_inv_1.spice", netlists / "exsyl_inv_1.spice")
    monkeypatch.setattr(c, "NETLISTS", netlists)
    code, log = run_command(tmp_path, "signoff/exsyl.toml", netlists, "--cells", "exsyl_inv_1")
    assert code == 1
    assert log.splitlines()[-1] == (f"upset: sg13g2_inv_1: the extracted netlist "
                                    f"{netlists / 'sg13g2_inv_1.spice'} is missing; run make upset first")


@pytest.mark.parametrize("workers", ["1", "2"])
def test_a_binary_netlist_stops_the_command_with_one_line(tmp_path, workers):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_binary.spice", netlists / "exsyl_inv_1.spice")
    code, log = run_command(tmp_path, "signoff/central.toml", netlists, "--cells", "exsyl_inv_1", "--workers", workers)
    assert code == 1
    assert log == (f"upset: exsyl_inv_1: the extracted netlist {netlists / 'exsyl_inv_1.spice'} is not text: "
                   f"byte 1 is not UTF-8\n")


def test_the_devices_of_a_binary_netlist_stop_with_its_path():
    path = CASES / "characterize_binary.spice"
    with pytest.raises(c.CharacterizationError, match=f"^exsyl_inv_1: the extracted netlist {re.escape(str(path))} is not text"):
        u.devices(path, "exsyl_inv_1")


@pytest.mark.parametrize("workers", [1, 2])
def test_binary_ngspice_output_stops_the_pool(tmp_path, fake_ngspice, workers):
    fake_ngspice("printf 'node_before = 1.2\\n\\377\\376\\n'\n")
    runner = u.Runner(tmp_path / "runs", workers, io.StringIO())
    jobs = [(u.search_strike, (runner, strike, TYPICAL, LOAD)) for strike in u.strikes(BUFFER)]
    with pytest.raises(c.CharacterizationError, match=r"^exsyl_buf_6 \w+ [NP]MOS strike, 150 fC: ngspice printed no detector_before"):
        runner.run(jobs)


def test_cells_given_as_one_string_are_refused():
    with pytest.raises(c.CharacterizationError, match=r"\[library\] cells must be a list of cell names, not str"):
        u.study_cells({"library": {"cells": "exsyl_inv_1"}})


def test_the_command_refuses_cells_given_as_one_string_with_one_line(tmp_path):
    code, log = run_command(tmp_path, "tests/cases/characterize_cells_string.toml", tmp_path)
    assert code == 1
    assert log == ("upset: tests/cases/characterize_cells_string.toml: [library] cells must be a list of "
                   "cell names, not str 'exsyl_inv_1'\n")


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_below_one_are_refused(capsys, workers):
    with pytest.raises(SystemExit) as stopped:
        u.main(["signoff/central.toml", "--workers", workers], io.StringIO())
    assert stopped.value.code == 2
    assert capsys.readouterr().err.splitlines()[-1].endswith(f"error: argument --workers: must be 1 or more, not {workers}")


def test_a_missing_lef_of_a_drawn_cell_names_make_views(tmp_path):
    config = dict(central(), library={"cells": ["exsyl_inv_1"], "lef": [str(tmp_path / "{cell}.lef")]})
    with pytest.raises(u.UpsetError) as error:
        u.cell("exsyl_inv_1", config, NETLISTS, "make upset")
    assert str(error.value) == f"exsyl_inv_1: no LEF of {tmp_path / 'exsyl_inv_1.lef'} exists; run make views first"


def test_a_lef_without_the_cell_keeps_its_own_cause(tmp_path):
    (tmp_path / "exsyl_inv_1.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    config = dict(central(), library={"cells": ["exsyl_inv_1"], "lef": [str(tmp_path / "{cell}.lef")]})
    with pytest.raises(u.UpsetError, match=r"^exsyl_inv_1: no LEF of .* gives its SIZE$"):
        u.cell("exsyl_inv_1", config, NETLISTS, "make upset")


def test_a_missing_gds_names_make_upset(tmp_path):
    with pytest.raises(u.UpsetError) as error:
        u.spacing(INVERTER, tmp_path, u.strikes(INVERTER))
    assert str(error.value) == f"exsyl_inv_1: GDS file {tmp_path / 'exsyl_inv_1.gds'} is missing; run make upset first"


def test_a_missing_gds_of_a_cell_not_drawn_says_so(tmp_path):
    assert "exsyl_clkbuf_2" not in families.cells()
    undrawn = c.Cell("exsyl_clkbuf_2", INVERTER.ports, INVERTER.netlist, "A", 2, 1.0, True)
    with pytest.raises(u.UpsetError) as error:
        u.spacing(undrawn, tmp_path, u.strikes(INVERTER))
    assert str(error.value) == (f"exsyl_clkbuf_2: GDS file {tmp_path / 'exsyl_clkbuf_2.gds'} is missing; "
                                f"exsyl_clkbuf_2 is not drawn yet, the families draw {drawn()}")


def test_a_configuration_cell_not_drawn_stops_the_command_with_one_line(tmp_path):
    assert "exsyl_clkbuf_2" not in families.cells()
    config = tmp_path / "undrawn.toml"
    config.write_text('include = "signoff/central.toml"\n\n[library]\ncells = ["exsyl_clkbuf_2"]\n')
    log = io.StringIO()
    assert u.main([str(config), "--out", str(tmp_path / "out")], log) == 1
    assert log.getvalue() == ("upset: skips exsyl_clkbuf_2, which is not drawn yet "
                              "(library:study:upset_exsyl_clkbuf_2)\n"
                              "upset: the configuration lists no cell that is drawn yet\n")
    assert not (tmp_path / "out").exists()
