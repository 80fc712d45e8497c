import io
import json
import os
import re
import shlex
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from exsyl import characterize as c
from exsyl import decks, families, kit_tables, liberty_writer, pending, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CENTRAL = ROOT / "signoff" / "central.toml"
EXSYL = ROOT / "signoff" / "exsyl.toml"
LIBRARY = CASES / "characterize_library.toml"
MEASURES = CASES / "characterize_inv_measures.out"
WHERE = "exsyl_inv_1 at typ_1p20V_25C, slew 0.0186 ns, load 0.001 pF"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

INVERTER = c.Cell("exsyl_inv_1", ("A", "Y", "VDD", "VSS"), Path("exsyl_inv_1.spice"), "!A", 1, 5.4432, False)
BUFFER = c.Cell("exsyl_buf_6", ("A", "X", "VDD", "VSS"), Path("exsyl_buf_6.spice"), "A", 6, 19.9584, False)
TYPICAL = c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, ("lib/exsyl_typ_1p20V_25C.lib",))
FIRST_POINT = decks.Point("exsyl_inv_1", "typ_1p20V_25C", 0.0186, 0.001)

# a made-up plan, in seconds, for figures() alone
PLAN = decks.Timing(lead=1e-10, tail=2e-10, rise_at=2e-10, fall_at=5e-9, stop=9e-9, step=1e-12)


def measures(**changed):
    values = decks.parse(MEASURES.read_text(), decks.TRANSIENT, "here")
    values.update(changed)
    return values


def replace_line(text, name, line):
    return re.sub(rf"^{name}\s*=.*$", line, text, flags=re.M)


@pytest.fixture(scope="module")
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return {name: kit_tables.kit_liberty(name) for name in ("typ_1p20V_25C", "slow_1p08V_125C")}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/central.toml", "exsyl_inv_1",
                          "--to", str(folder / "netlists"), "--out", str(folder / "log")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "netlists"


def run_first_point(tmp_path, thresholds=None, timeout=runs.TIMEOUT):
    runner = runs.Runner(tmp_path / "runs", 1, io.StringIO(), timeout)
    shape = c.waveform(c.configuration(CENTRAL))
    job = (runs.simulate_point, (runner, INVERTER, TYPICAL, FIRST_POINT, shape, thresholds or decks.Thresholds()))
    return runner.run([job])[0]


# ngspice output

def test_parse_reads_every_measure():
    values = decks.parse(MEASURES.read_text(), decks.TRANSIENT, "here")
    assert set(values) == set(decks.TRANSIENT)
    assert values["delay1"] == 1.1e-11
    assert values["supply2"] == -1.9e-14


@pytest.mark.parametrize("line", [
    "Error: measure  delay1  trig(TRIG) : out of interval",
    " .meas tran delay1 trig v(a) val=0.6 rise=3 targ v(out) val=0.6 fall=1 failed!",
])
def test_a_failed_measure_stops(line):
    text = replace_line(MEASURES.read_text(), "delay1", line)
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: measure delay1 found no crossing"):
        decks.parse(text, decks.TRANSIENT, WHERE)


def test_a_missing_measure_stops():
    text = replace_line(MEASURES.read_text(), "slew2", "")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: ngspice printed no slew2$"):
        decks.parse(text, decks.TRANSIENT, WHERE)


def test_a_measure_printed_twice_stops():
    text = MEASURES.read_text() + "settled1            =  1.200000e-06\n"
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: measure settled1 is printed twice"):
        decks.parse(text, decks.TRANSIENT, WHERE)


@pytest.mark.parametrize("word", ["1.2.3e-9", "nan", "inf", "1e-9s", "failed"])
def test_a_garbled_number_stops(word):
    text = replace_line(MEASURES.read_text(), "input2", f"input2              =  {word}")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: measure input2 printed '{re.escape(word)}'"):
        decks.parse(text, decks.TRANSIENT, WHERE)


def test_empty_output_stops():
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: ngspice printed no delay1, slew1, .*settled2$"):
        decks.parse("", decks.TRANSIENT, WHERE)


# levels

def level_cases():
    cases = []
    for vdd in (1.2, 1.08):
        for high in (True, False):
            for offset in (-0.01, 0.01, -0.0101, 0.0101):
                passes = abs(offset) == 0.01
                marks = ()
                rail = "high" if high else "low"
                cases.append(pytest.param(vdd, high, offset, passes, marks=marks, id=f"{vdd}V-{rail}-{offset:+.2%}"))
    return cases


@pytest.mark.parametrize("vdd, high, offset, passes", level_cases())
def test_an_output_within_one_percent_of_its_rail_passes(vdd, high, offset, passes):
    values = {"settled1": (vdd if high else 0.0) + offset * vdd}
    if passes:
        decks.check_levels(INVERTER, vdd, values, "here", (("settled1", high),))
    else:
        with pytest.raises(c.CharacterizationError, match="^here: the output is .* at settled1, not within 1%"):
            decks.check_levels(INVERTER, vdd, values, "here", (("settled1", high),))


def test_an_output_that_has_not_settled_stops_the_figures():
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: the output is 1.18 V at settled2"):
        decks.figures(INVERTER, TYPICAL, FIRST_POINT, measures(settled2=1.18), PLAN, WHERE)


# figures

@pytest.mark.parametrize("name, value", [("slew1", 0.0), ("slew2", -1e-12)])
def test_a_slew_of_zero_or_below_stops(name, value):
    with pytest.raises(c.CharacterizationError, match=f"^here: measure {name} printed .*not a positive time"):
        decks.figures(INVERTER, TYPICAL, FIRST_POINT, measures(**{name: value}), PLAN, "here")


def test_a_small_positive_slew_passes():
    edges = decks.figures(INVERTER, TYPICAL, FIRST_POINT, measures(slew1=1e-15), PLAN, "here")
    assert edges.fall_transition == pytest.approx(1e-6)


def test_figures_map_the_edges_of_an_inverter():
    edges = decks.figures(INVERTER, TYPICAL, FIRST_POINT, measures(), PLAN, "here")

    # the first input edge rises, so an inverter's output falls on it
    assert (edges.cell_fall, edges.cell_rise) == pytest.approx((0.011, 0.022))
    assert (edges.fall_transition, edges.rise_transition) == pytest.approx((0.033, 0.044))
    assert (edges.fall_energy, edges.rise_energy) == pytest.approx((0.01248, 0.01368))
    assert (edges.fall_window, edges.rise_window) == pytest.approx((4.8e-9, 4.1e-9), rel=1e-2)

    # pin capacitance goes by the input's edge, whatever the output does
    assert (edges.rise_capacitance, edges.fall_capacitance) == pytest.approx((0.002, 0.003))


def test_figures_map_the_edges_of_a_buffer():
    point = decks.Point("exsyl_buf_6", "typ_1p20V_25C", 0.0186, 0.001)
    edges = decks.figures(BUFFER, TYPICAL, point, measures(settled1=1.2, settled2=0.0), PLAN, "here")
    assert (edges.cell_rise, edges.cell_fall) == pytest.approx((0.011, 0.022))
    assert (edges.rise_transition, edges.fall_transition) == pytest.approx((0.033, 0.044))
    assert (edges.rise_energy, edges.fall_energy) == pytest.approx((0.01248, 0.01368))
    assert (edges.rise_window, edges.fall_window) == pytest.approx((4.8e-9, 4.1e-9), rel=1e-2)
    assert (edges.rise_capacitance, edges.fall_capacitance) == pytest.approx((0.002, 0.003))


def test_the_energy_is_the_mean_supply_charge_less_the_load():
    point = decks.Point("exsyl_inv_1", "typ_1p20V_25C", 0.0186, 0.02)
    values = measures(supply1=-8e-15, ground1=40e-15, supply2=-36e-15, ground2=6e-15)
    edges = decks.figures(INVERTER, TYPICAL, point, values, PLAN, "here")

    # by hand: half C V^2 of 0.02 pF at 1.2 V is 14.4 fJ
    # first edge 1.2 V x (8 + 40) fC / 2 = 28.8 fJ, less 14.4 fJ
    # second edge 1.2 V x (36 + 6) fC / 2 = 25.2 fJ, less 14.4 fJ
    assert edges.fall_energy == pytest.approx(0.0144)
    assert edges.rise_energy == pytest.approx(0.0108)


def test_the_leakage_window_is_the_span_the_charge_was_integrated_over(kit):
    point = decks.Point("exsyl_inv_1", "typ_1p20V_25C", 0.0966, 0.0234)
    thresholds = kit_tables.kit_thresholds(kit["typ_1p20V_25C"])
    deck, plan = decks.transient_deck(INVERTER, TYPICAL, point, c.waveform(c.configuration(CENTRAL)), thresholds)
    spans = []
    for number in (1, 2):
        start, end = re.search(rf"^\.meas tran supply{number} integ i\(vvdd\) from=(\S+) to=(\S+)$", deck, re.M).groups()
        spans.append(float(end) - float(start))
    edges = decks.figures(INVERTER, TYPICAL, point, measures(), plan, "here")
    assert edges.fall_window == pytest.approx(spans[0], rel=1e-5)
    assert edges.rise_window == pytest.approx(spans[1], rel=1e-5)


def test_the_capacitance_range_takes_the_least_and_greatest_in_either_order():
    def entry(rise, fall):
        return decks.Edges(0.01, 0.01, 0.02, 0.02, 0.001, 0.001, rise, fall, 1e-9, 1e-9)
    for first, second in ((0.0021, 0.0034), (0.0034, 0.0021)):
        grid = {(0.0186, 0.001): entry(first, second), (0.0186, 0.3): entry(second, first)}
        result = c.Characterised(INVERTER, TYPICAL, (0.0186,), (0.001, 0.3), grid, {}, decks.Thresholds())
        assert result.capacitance_range("rise") == (0.0021, 0.0034)
        assert result.capacitance_range("fall") == (0.0021, 0.0034)


# runs

def test_a_nonzero_exit_stops_with_the_cell_corner_and_point(tmp_path, fake_ngspice):
    fake_ngspice("echo 'simulation interrupted' >&2\nexit 3\n")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: ngspice exited with 3, see .*worker_0/run.out"):
        run_first_point(tmp_path)


def test_a_measure_with_no_crossing_stops_with_the_point(tmp_path, fake_ngspice):
    text = replace_line(MEASURES.read_text(), "delay2", "Error: measure  delay2  trig(TRIG) : out of interval")
    (tmp_path / "failed.out").write_text(text)
    fake_ngspice(f"cat {shlex.quote(str(tmp_path / 'failed.out'))}\n")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: measure delay2 found no crossing"):
        run_first_point(tmp_path)


def test_a_timestep_too_small_runs_the_next_deck(tmp_path, fake_ngspice):
    calls = tmp_path / "calls"

    # the first deck of this point has a step of 1 ps
    fake_ngspice(f"grep '^\\.tran' run.sp >> {shlex.quote(str(calls))}\n"
                 "if grep -q '^\\.tran 1\\.000e-12 ' run.sp; then\n"
                 "  echo 'doAnalyses: TRAN:  Timestep too small; time = 2.1e-10, timestep = 1.25e-22: trouble with node \"out\"'\n"
                 "  exit 1\n"
                 "fi\n"
                 f"cat {shlex.quote(str(MEASURES))}\n")
    edges = run_first_point(tmp_path)
    steps = [line.split()[1] for line in calls.read_text().splitlines()]
    assert steps == ["1.000e-12", "7.500e-13"]
    assert edges.cell_fall == pytest.approx(0.011)
    assert ".tran 7.500e-13 " in (tmp_path / "runs" / "worker_0" / "run.sp").read_text()


def test_ngspice_missing_from_path_stops(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(c.CharacterizationError, match="ngspice is not on PATH"):
        run_first_point(tmp_path)


def test_a_run_past_the_timeout_stops(tmp_path, fake_ngspice):
    fake_ngspice("exec sleep 20\n")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: ngspice ran past 0.5 s"):
        run_first_point(tmp_path, timeout=0.5)


def test_the_first_failure_stops_the_pool(tmp_path):
    finished = []

    def fail():
        raise c.CharacterizationError("the first job failed")

    def slow(number):
        time.sleep(0.3)
        finished.append(number)

    log = io.StringIO()
    runner = runs.Runner(tmp_path / "runs", 2, log)
    with pytest.raises(c.CharacterizationError, match="the first job failed"):
        runner.run([(fail, ())] + [(slow, (number,)) for number in range(8)])
    assert len(finished) < 8
    assert "9 of 9" not in log.getvalue()


@pytest.fixture
def pool(tmp_path, fake_ngspice):
    """A stand-in ngspice that counts its starts and ends: a deck that says fail exits 3, one that says hold waits
    for a kill, and a fail waits until as many runs have started as the deck names, so that the order is fixed."""
    starts, ends = tmp_path / "starts", tmp_path / "ends"
    starts.touch()
    ends.touch()
    fake_ngspice(f"""echo "$2" >> {starts}
deck=$(cat "$2")
case "$deck" in
  fail*) while [ "$(wc -l < {starts})" -lt "${{deck#fail }}" ]; do sleep 0.01; done; echo "no figures"; exit 3 ;;
  hold*) sleep 600 ;;
esac
echo "value = 1"
echo "$2" >> {ends}
""")

    def run(workers, decks):
        runner = runs.Runner(tmp_path / "runs", workers, io.StringIO())

        def one(deck):
            return runner.ngspice(deck, f"deck {deck}", lambda text, folder: text.strip())

        try:
            return runner.run([(one, (deck,)) for deck in decks])
        finally:
            run.starts = len(starts.read_text().splitlines())
            run.ends = len(ends.read_text().splitlines())

    return run


def test_one_worker_stops_at_its_failed_run(pool):
    with pytest.raises(c.CharacterizationError, match="^deck fail 2: ngspice exited with 3, see .*worker_0/run.out"):
        pool(1, ["pass", "fail 2", "pass", "pass"])
    assert (pool.starts, pool.ends) == (2, 1)


def test_the_failed_run_keeps_its_deck_and_log(pool, tmp_path):
    with pytest.raises(c.CharacterizationError, match="see (.*)/run.out") as caught:
        pool(1, ["pass", "fail 2", "pass"])
    folder = Path(re.search(r"see (.*)/run.out", str(caught.value)).group(1))
    assert (folder / "run.sp").read_text() == "fail 2"
    assert "no figures" in (folder / "run.out").read_text()


def test_two_workers_with_two_failures_stop_at_the_first(pool):
    with pytest.raises(c.CharacterizationError, match="^deck fail [12]: ngspice exited with 3"):
        pool(2, ["fail 1", "fail 2"] + ["pass"] * 6)
    assert 1 <= pool.starts <= 2 and pool.ends == 0


def test_four_workers_with_more_failures_than_workers_stop(pool):
    with pytest.raises(c.CharacterizationError, match="^deck fail [1-4]: ngspice exited with 3"):
        pool(4, ["fail 1", "fail 2", "fail 3", "fail 4", "fail 5", "fail 6"] + ["pass"] * 6)
    assert 1 <= pool.starts <= 4 and pool.ends == 0


def test_a_failure_kills_the_runs_under_way(pool):
    with pytest.raises(c.CharacterizationError, match="^deck fail 2: ngspice exited with 3"):
        pool(2, ["hold", "fail 2"] + ["pass"] * 4)
    assert (pool.starts, pool.ends) == (2, 0)


def test_a_runner_runs_again_after_a_failure(pool, tmp_path):
    with pytest.raises(c.CharacterizationError):
        pool(2, ["fail 1", "pass"])
    assert pool(2, ["pass"] * 3) == ["value = 1"] * 3


def test_progress_counts_up_to_every_run(tmp_path):
    log = io.StringIO()
    runner = runs.Runner(tmp_path / "runs", 2, log)
    results = runner.run([(pow, (2, number)) for number in range(45)])
    assert results == [2 ** number for number in range(45)]
    lines = log.getvalue().splitlines()
    assert lines and all(re.fullmatch(r"characterize: \d+ of 45 runs", line) for line in lines), lines
    counts = [int(line.split()[1]) for line in lines]
    assert counts == sorted(set(counts))
    assert lines[-1] == "characterize: 45 of 45 runs"


def test_progress_is_printed_while_the_runs_go_on(tmp_path):
    log = io.StringIO()
    runner = runs.Runner(tmp_path / "runs", 2, log)

    def waits_for_the_first():
        for _ in range(500):
            if "characterize: 1 of 2 runs" in log.getvalue():
                return "saw it"
            time.sleep(0.01)
        return "progress came only at the end"

    assert runner.run([(lambda: "first", ()), (waits_for_the_first, ())]) == ["first", "saw it"]


def test_a_slew_derate_other_than_one_is_refused(kit):
    text = re.sub(r"(slew_derate_from_library\s*:\s*)1", r"\g<1>0.5", kit["typ_1p20V_25C"])
    assert "slew_derate_from_library : 0.5" in text
    with pytest.raises(c.CharacterizationError, match="slew_derate_from_library 0.5"):
        kit_tables.kit_thresholds(text)


# configuration

def test_an_include_adds_its_corners():
    found = c.corners(c.configuration(CASES / "characterize_include.toml"))
    assert found == (c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, ("build/cases/typ.lib",)),
                     c.Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, ("build/cases/slow.lib",)),
                     c.Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0, ("build/cases/fast.lib",)))


def test_a_corner_given_twice_with_another_value_stops():
    with pytest.raises(c.CharacterizationError, match="corner slow_1p08V_125C sets vdd twice"):
        c.configuration(CASES / "characterize_twice.toml")


def test_two_includes_that_disagree_on_a_corner_stop():
    with pytest.raises(c.CharacterizationError, match="slow_1p08V_125C"):
        c.configuration(CASES / "characterize_two_includes.toml")


def test_a_configuration_that_includes_itself_stops(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(c.CharacterizationError, match="includes itself"):
        c.configuration(path)


def test_a_corner_lib_given_as_one_string_is_one_lib():
    config = {"corner": [{"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25,
                          "lib": "lib/exsyl_typ_1p20V_25C.lib"}]}
    assert c.corners(config)[0].libs == ("lib/exsyl_typ_1p20V_25C.lib",)


@pytest.mark.parametrize("name, step, hint", [
    ("exsyl_inv_1", "make lib", "run make lib first"),
    ("sg13g2_inv_1", "signoff extract signoff/exsyl.toml", "run signoff extract signoff/exsyl.toml first"),
    ("exsyl_inv_5", "make lib", "exsyl_inv_5 is not drawn yet, the families draw exsyl_buf_"),
])
def test_a_missing_netlist_names_the_step_that_makes_it(tmp_path, name, step, hint):
    path = tmp_path / f"{name}.spice"
    with pytest.raises(c.CharacterizationError, match=f"^{name}: the extracted netlist {re.escape(str(path))} is missing; {hint}"):
        c.subcircuit_ports(path, name, step)


@pytest.mark.parametrize("config, step", [
    ("signoff/central.toml", "make lib"),
    (str(CENTRAL), "make lib"),
    ("signoff/kitref.toml", "make kitref"),
    ("signoff/exsyl.toml", "make lib"),
    ("tests/cases/characterize_one_cell.toml", "signoff extract tests/cases/characterize_one_cell.toml"),
])
def test_the_extraction_step_follows_the_configuration_run(config, step):
    assert c.extraction(config, ROOT / "build" / "extracted") == step


@pytest.mark.parametrize("config", ["signoff/central.toml", "signoff/kitref.toml", "signoff/exsyl.toml"])
def test_netlists_of_another_folder_name_it_and_the_configuration(tmp_path, config):
    assert c.extraction(config, tmp_path) == f"signoff extract {config} --to {tmp_path}"


def test_a_kit_cell_named_for_extraction_follows_the_configuration(tmp_path):
    assert c.extraction("tests/cases/characterize_one_cell.toml", c.NETLISTS, cells_named=("sg13g2_inv_1",)) == \
        "signoff extract tests/cases/characterize_one_cell.toml sg13g2_inv_1"
    assert c.extraction("signoff/exsyl.toml", tmp_path, cells_named=("sg13g2_inv_1",)) == \
        f"signoff extract signoff/exsyl.toml sg13g2_inv_1 --to {tmp_path}"


def run_command(tmp_path, config, netlists, *options):
    log = io.StringIO()
    code = c.main([str(config), "--netlists", str(netlists), "--out", str(tmp_path / "out"),
                   "--folder", str(tmp_path / "runs"), *options], log)
    return code, log.getvalue()


@pytest.mark.parametrize("config, default, step", [
    ("signoff/central.toml", True, "make lib"),
    ("signoff/exsyl.toml", True, "make lib"),
    ("tests/cases/characterize_one_cell.toml", True, "signoff extract tests/cases/characterize_one_cell.toml"),
    ("signoff/central.toml", False, "signoff extract signoff/central.toml --to {netlists}"),
    ("signoff/exsyl.toml", False, "signoff extract signoff/exsyl.toml --to {netlists}"),
])
def test_the_command_names_the_extraction_of_the_configuration_run(tmp_path, monkeypatch, config, default, step):
    netlists = tmp_path / "netlists"
    netlists.mkdir()

    # an empty folder in place of build/extracted, where the default is meant
    if default:
        monkeypatch.setattr(c, "NETLISTS", netlists)
    code, log = run_command(tmp_path, config, netlists)
    assert code == 1

    # the configuration's cells not drawn yet are left out first, each on a line of its own
    name = c.configuration(ROOT / config)["name"]
    skipped = [f"characterize: skips {cell}, which is not drawn yet (signoff/pending {name}:liberty:{cell}/*)"
               for cell in c.configuration(ROOT / config)["library"]["cells"] if cell not in families.cells()]
    assert log.splitlines() == skipped + [
        f"characterize: exsyl_inv_1: the extracted netlist {netlists / 'exsyl_inv_1.spice'} is missing; "
        f"run {step.format(netlists=netlists)} first"]
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("workers", ["1", "2", "4"])
def test_a_binary_netlist_stops_the_command_with_one_line(tmp_path, workers):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_binary.spice", netlists / "exsyl_inv_1.spice")
    code, log = run_command(tmp_path, CASES / "characterize_one_cell.toml", netlists, "--workers", workers)
    assert code == 1
    assert log == (f"characterize: exsyl_inv_1: the extracted netlist {netlists / 'exsyl_inv_1.spice'} is not text: "
                   f"byte 1 is not UTF-8\n")


@pytest.mark.parametrize("workers", ["1", "2", "4"])
def test_binary_ngspice_output_stops_the_command_with_one_line(tmp_path, fake_ngspice, workers):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_inv_1.spice", netlists / "exsyl_inv_1.spice")
    fake_ngspice("printf 'delay1 = \\377\\376\\n'\n")
    code, log = run_command(tmp_path, CASES / "characterize_one_cell.toml", netlists, "--workers", workers)
    assert code == 1
    lines = [line for line in log.splitlines() if not re.fullmatch(r"characterize: \d+ of \d+ runs", line)]
    assert len(lines) == 1, log
    assert re.fullmatch(r"characterize: exsyl_inv_1 at \w+(, .*)?: (measure delay1 printed '\ufffd\ufffd', not a number"
                        r"|ngspice printed no leakage_low, .*) \(run in .*worker_\d+\)", lines[0]), lines[0]


def test_binary_ngspice_output_stops_a_run(tmp_path, fake_ngspice):
    fake_ngspice("printf '\\377\\376\\n'\n")
    with pytest.raises(c.CharacterizationError, match=f"^{WHERE}: ngspice printed no delay1, "):
        run_first_point(tmp_path)


def test_a_binary_lef_stops_with_its_path(tmp_path):
    path = tmp_path / "exsyl_inv_1.lef"
    shutil.copyfile(CASES / "characterize_binary.spice", path)
    with pytest.raises(c.CharacterizationError, match=f"^exsyl_inv_1: the LEF {re.escape(str(path))} is not text"):
        c.lef_area([path], "exsyl_inv_1")


def test_a_binary_configuration_stops(tmp_path):
    path = tmp_path / "binary.toml"
    shutil.copyfile(CASES / "characterize_binary.spice", path)
    with pytest.raises(c.CharacterizationError, match=f"^{re.escape(str(path))} is not text: byte 1 is not UTF-8$"):
        c.configuration(path)


def test_cells_given_as_one_string_are_refused():
    path = CASES / "characterize_cells_string.toml"
    with pytest.raises(c.CharacterizationError,
                       match=f"^{re.escape(str(path))}: \\[library\\] cells must be a list of cell names, not str 'exsyl_inv_1'$"):
        c.configuration(path)


def test_the_command_refuses_cells_given_as_one_string_with_one_line(tmp_path):
    code, log = run_command(tmp_path, "tests/cases/characterize_cells_string.toml", tmp_path)
    assert code == 1
    assert log == ("characterize: tests/cases/characterize_cells_string.toml: [library] cells must be a list of "
                   "cell names, not str 'exsyl_inv_1'\n")


@pytest.mark.parametrize("library, says", [
    ({"cells": "exsyl_inv_1"}, "cells must be a list of cell names, not str 'exsyl_inv_1'"),
    ({"cells": ["exsyl_inv_1", 3]}, "cells must be a list of cell names, not list"),
    ({"cells": ["exsyl_inv_1"], "lef": 3}, "lef must be a path pattern or a list of them, not int 3"),
    ({"cells": ["exsyl_inv_1"], "lef": ["lef/{cell}.lef", 3]}, "lef must be a path pattern or a list of them, not list"),
])
def test_cells_read_from_a_garbled_library_are_refused(tmp_path, library, says):
    with pytest.raises(c.CharacterizationError, match=f"^the configuration: \\[library\\] {re.escape(says)}"):
        c.cells({"library": library}, tmp_path, step="make lib")


@pytest.mark.parametrize("table", ["library", "models"])
def test_a_section_that_is_no_table_is_refused(tmp_path, table):
    path = tmp_path / "scratch.toml"
    path.write_text(f'{table} = "exsyl_inv_1"\n')
    with pytest.raises(c.CharacterizationError, match=f"scratch.toml: \\[{table}\\] must be a table$"):
        c.configuration(path)


def test_a_configuration_without_lef_says_so():
    with pytest.raises(c.CharacterizationError, match=r"^exsyl_inv_1: the configuration has no \[library\] lef, "
                                                      r"so no LEF gives its SIZE$"):
        c.lef_paths({"library": {"cells": ["exsyl_inv_1"]}}, "exsyl_inv_1")


def test_a_kit_cell_without_lef_takes_the_kit_lef():
    assert c.lef_paths({"library": {"cells": ["sg13g2_inv_1"]}}, "sg13g2_inv_1") == [kit_tables.kit_root() / kit_tables.KIT / kit_tables.KIT_LEF]


def test_the_command_without_lef_says_so_with_one_line(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_inv_1.spice", netlists / "exsyl_inv_1.spice")
    code, log = run_command(tmp_path, CASES / "characterize_without_lef.toml", netlists)
    assert code == 1
    assert log == "characterize: exsyl_inv_1: the configuration has no [library] lef, so no LEF gives its SIZE\n"


@pytest.mark.parametrize("workers", ["0", "-1", "two"])
def test_workers_below_one_are_refused(capsys, workers):
    with pytest.raises(SystemExit) as stopped:
        c.main(["signoff/central.toml", "--workers", workers], io.StringIO())
    assert stopped.value.code == 2
    said = "must be a whole number, not 'two'" if workers == "two" else f"must be 1 or more, not {workers}"
    assert capsys.readouterr().err.splitlines()[-1].endswith(f"error: argument --workers: {said}")


def test_one_worker_is_taken():
    assert runs.workers_count("1") == 1


def test_a_missing_configuration_stops():
    with pytest.raises(c.CharacterizationError, match="cannot read .*characterize_absent.toml"):
        c.configuration(CASES / "characterize_absent.toml")


def test_garbled_toml_stops():
    with pytest.raises(c.CharacterizationError, match="characterize_garbled.toml is not valid TOML"):
        c.configuration(CASES / "characterize_garbled.toml")


@pytest.mark.parametrize("missing", ["vdd", "process", "temp"])
def test_a_corner_without_its_values_stops(missing):
    row = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    del row[missing]
    with pytest.raises(c.CharacterizationError, match="corner typ_1p20V_25C needs a name, process, vdd and temp"):
        c.corners({"corner": [row]})


@pytest.mark.parametrize("vdd", [0, -1.2, float("nan")])
def test_a_supply_not_above_zero_stops(vdd):
    row = {"name": "typ_1p20V_25C", "process": "tt", "vdd": vdd, "temp": 25}
    with pytest.raises(c.CharacterizationError, match="corner typ_1p20V_25C has vdd .* V, not a supply above zero"):
        c.corners({"corner": [row]})


def test_a_small_supply_above_zero_is_taken():
    row = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 0.001, "temp": 25}
    assert c.corners({"corner": [row]})[0].vdd == 0.001


def test_no_corner_stops():
    with pytest.raises(c.CharacterizationError, match="has no \\[\\[corner\\]\\]"):
        c.corners({"corner": []})


def test_no_waveform_gives_a_straight_ramp():
    assert c.waveform({"models": {}}) == ((0.0, 1.0), (0.0, 1.0))


def test_the_waveform_is_read_as_times_and_shares():
    assert c.waveform({"models": {"waveform": [[0, 0], [1, 0.7], [3, 1]]}}) == ((0.0, 1.0, 3.0), (0.0, 0.7, 1.0))


@pytest.mark.parametrize("points", [
    pytest.param([[0, 0], [1, 0.7], [1, 0.8], [3, 1]], id="time-flat"),
    pytest.param([[0, 0], [2, 0.7], [1, 0.8], [3, 1]], id="time-falls"),
    pytest.param([[0, 0], [1, 0.7], [2, 0.7], [3, 1]], id="share-flat"),
    pytest.param([[0, 0], [1, 0.7], [2, 0.6], [3, 1]], id="share-falls"),
    pytest.param([[0, 0.01], [1, 0.7], [3, 1]], id="starts-above-0"),
    pytest.param([[0, 0], [1, 0.7], [3, 0.99]], id="ends-below-1"),
    pytest.param([[0, 0]], id="one-point"),
])
def test_a_waveform_that_does_not_rise_from_0_to_1_stops(points):
    with pytest.raises(c.CharacterizationError, match="must rise in time and share, from share 0 to share 1"):
        c.waveform({"models": {"waveform": points}})


@pytest.mark.parametrize("points", [[[0, 0], [1]], [[0, 0], ["late", 1]], "ramp", []])
def test_a_garbled_waveform_stops(points):
    with pytest.raises(c.CharacterizationError, match="waveform must"):
        c.waveform({"models": {"waveform": points}})


def test_kitref_has_the_corners_of_the_central_limits():
    keys = ("name", "process", "vdd", "temp", "res", "cap")
    kitref = tomllib.loads((ROOT / "signoff" / "kitref.toml").read_text())["corner"]
    limits = tomllib.loads((ROOT / "signoff" / "central.limits.toml").read_text())["corner"]
    assert [{key: row.get(key) for key in keys} for row in kitref] == \
        [{key: row.get(key) for key in keys} for row in limits]


def test_every_configuration_drives_the_same_waveform():
    shapes = {name: tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["models"]["waveform"]
              for name in ("central", "exsyl", "kitref")}
    assert shapes["central"] == shapes["exsyl"] == shapes["kitref"]
    c.waveform({"models": {"waveform": shapes["central"]}})


# indexes

def test_added_slews_keep_the_kit_points_and_add_one_between_the_first_two(kit):
    slews, _ = kit_tables.kit_index(kit["typ_1p20V_25C"], "sg13g2_inv_1")
    found = kit_tables.added_slews(slews)
    assert set(slews) <= set(found) and len(found) == len(slews) + 1
    added, = set(found) - set(slews)
    assert slews[0] < added < slews[1]
    assert list(found) == sorted(found)


def geometric_steps(low, high, found):
    """The points of found strictly between low and high, checked to be evenly spaced in ratio."""
    inside = sorted(load for load in found if low < load < high)
    ratios = [later / earlier for earlier, later in zip([low, *inside], [*inside, high])]
    assert ratios == pytest.approx([ratios[0]] * len(ratios), rel=1e-3), ratios
    return inside, ratios[0]


def test_added_loads_put_two_geometric_points_in_the_first_interval_of_drive_1(kit):
    _, base = kit_tables.kit_index(kit["typ_1p20V_25C"], "sg13g2_inv_1")
    found = kit_tables.added_loads(base)
    assert set(base) <= set(found) and len(found) == len(base) + 2
    inside, ratio = geometric_steps(base[0], base[1], found)
    assert inside == pytest.approx([0.00286, 0.008181], rel=1e-3)
    assert list(found) == sorted(found)


@pytest.mark.parametrize("drive", [3, 4, 6, 16])
def test_added_loads_keep_the_kit_points_and_step_at_most_the_first_ratio(kit, drive):
    _, base = kit_tables.kit_index(kit["typ_1p20V_25C"], "sg13g2_inv_1")
    loads = kit_tables.drive_loads(drive, base)
    found = kit_tables.added_loads(loads)
    assert set(loads) <= set(found)
    inside, ratio = geometric_steps(loads[0], loads[1], found)
    assert len(found) == len(loads) + len(inside) and len(inside) >= 2
    assert ratio <= kit_tables.FIRST_RATIO * 1.001
    assert ratio ** (len(inside) + 1) == pytest.approx(loads[1] / loads[0], rel=1e-3)
    assert list(found) == sorted(found)


@pytest.mark.parametrize("span, count", [(9, 2), (27, 2), (27.1, 3), (81, 3), (81.1, 4)])
def test_the_first_interval_is_split_at_the_first_ratio(span, count):
    found = kit_tables.added_loads((0.001, round(0.001 * span, 7), 0.3))
    inside, ratio = geometric_steps(0.001, round(0.001 * span, 7), found)
    assert len(inside) == count
    assert ratio <= kit_tables.FIRST_RATIO * 1.001


def test_the_drive_rule_keeps_the_first_load_and_scales_the_rest(kit):
    _, base = kit_tables.kit_index(kit["typ_1p20V_25C"], "sg13g2_inv_1")
    assert base == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert kit_tables.drive_loads(1, base) == base
    assert kit_tables.drive_loads(4, base) == pytest.approx((0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2))


@pytest.mark.parametrize("loads", [(0.001,), (0.0, 0.0234), (0.001, 0.001, 0.039), (0.0234, 0.001, 0.039)],
                         ids=["one-point", "first-zero", "first-twice", "falling"])
def test_a_load_index_that_does_not_rise_from_above_zero_stops(loads):
    with pytest.raises(c.CharacterizationError, match="a load index needs two rising points at least"):
        kit_tables.added_loads(loads)


def test_a_one_point_slew_index_stops():
    with pytest.raises(c.CharacterizationError, match="a slew index needs two points at least"):
        kit_tables.added_slews((0.0186,))


# input edge

@pytest.mark.parametrize("slew", [0.0186e-9, 0.0966e-9, 2.5074e-9])
@pytest.mark.parametrize("shaped", [True, False], ids=["waveform", "ramp"])
def test_the_edge_takes_the_slew_from_20_to_80_percent(kit, slew, shaped):
    thresholds = kit_tables.kit_thresholds(kit["typ_1p20V_25C"])
    shape = c.waveform(c.configuration(CENTRAL)) if shaped else c.waveform({"models": {}})
    times, shares = decks.edge(shape, slew, thresholds)
    lower, middle, upper = np.interp([0.2, 0.5, 0.8], shares, times)
    assert upper - lower == pytest.approx(slew, rel=1e-9)
    assert middle == pytest.approx(0.0, abs=1e-9 * slew)


def test_the_falling_edge_is_the_rising_one_turned_over(kit):
    thresholds = kit_tables.kit_thresholds(kit["typ_1p20V_25C"])
    shape = c.waveform(c.configuration(CENTRAL))
    slew, rise_at, fall_at, vdd = 0.0966e-9, 1e-9, 5e-9, 1.08
    times, shares = decks.edge(shape, slew, thresholds)
    words = decks.source(shape, slew, thresholds, rise_at, fall_at, vdd).split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    assert len(points) == 1 + 2 * len(times)
    falling = points[1 + len(times):]
    assert [time for time, _ in falling] == pytest.approx([fall_at + time for time in times], rel=1e-6)
    assert [volts for _, volts in falling] == pytest.approx([vdd * (1 - share) for share in shares], rel=1e-5, abs=1e-9)
    falling_times = [time for time, _ in falling]
    falling_volts = [volts for _, volts in falling]
    lower, middle, upper = np.interp([0.8 * vdd, 0.5 * vdd, 0.2 * vdd], falling_volts[::-1], falling_times[::-1])
    assert upper - lower == pytest.approx(slew, rel=1e-4)
    assert middle == pytest.approx(fall_at, abs=1e-4 * slew)


def test_kit_thresholds_refuse_an_output_fall_threshold_of_its_own(kit):
    text = re.sub(r"(output_threshold_pct_fall\s*:\s*)50", r"\g<1>40", kit["typ_1p20V_25C"])
    assert "output_threshold_pct_fall : 40" in text
    with pytest.raises(c.CharacterizationError, match="output_threshold_pct_rise and output_threshold_pct_fall apart"):
        kit_tables.kit_thresholds(text)


def test_kit_thresholds_refuse_an_input_fall_threshold_of_its_own(kit):
    text = re.sub(r"(input_threshold_pct_fall\s*:\s*)50", r"\g<1>40", kit["typ_1p20V_25C"])
    with pytest.raises(c.CharacterizationError, match="input_threshold_pct_rise and input_threshold_pct_fall apart"):
        kit_tables.kit_thresholds(text)


# kit tables

def test_the_kit_index_of_inv_16_follows_the_drive_rule(kit):
    for text in kit.values():
        slews, loads = kit_tables.kit_index(text, "sg13g2_inv_16")
        _, base = kit_tables.kit_index(text, "sg13g2_inv_1")
        assert slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
        assert loads[0] == 0.001
        assert loads[1:] == pytest.approx([16 * load for load in (0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)])
        assert loads == pytest.approx(kit_tables.drive_loads(16, base))


def test_the_kit_table_is_read_whole(kit):
    slews, loads, rows = kit_tables.kit_table(kit["typ_1p20V_25C"], "sg13g2_inv_16", "cell_rise")
    assert (slews, loads) == kit_tables.kit_index(kit["typ_1p20V_25C"], "sg13g2_inv_16")
    assert len(rows) == 7 and all(len(row) == 7 for row in rows)
    assert all(0 < value for row in rows for value in row)
    assert all(list(row) == sorted(row) for row in rows)


def test_a_cell_not_in_the_kit_stops(kit):
    with pytest.raises(c.CharacterizationError, match="has no cell nokit_inv_1"):
        kit_tables.kit_index(kit["typ_1p20V_25C"], "nokit_inv_1")
    with pytest.raises(c.CharacterizationError, match="has no cell nokit_inv_1"):
        kit_tables.kit_table(kit["typ_1p20V_25C"], "nokit_inv_1", "cell_rise")


# cells and paths

@pytest.mark.parametrize("name, expected", [
    ("exsyl_inv_3", ("inverter", 3)), ("exsyl_clkbuf_4", ("clock buffer", 4)), ("sg13g2_buf_16", ("buffer", 16)),
])
def test_the_record_gives_kind_and_drive(name, expected):
    record, drive = c.record_of(name)
    assert (record.kind, drive) == expected


@pytest.mark.parametrize("name", ["exsyl_nand2_1", "nokit_inv_1", "exsyl_inv", "exsyl_inv_1_x"])
def test_a_cell_of_no_record_stops(name):
    with pytest.raises(c.CharacterizationError, match=f"{name} is neither a cell of a family nor a kit cell"):
        c.record_of(name)


@pytest.mark.parametrize("libs", [(), ("lib/a.lib", "lib/b.lib")])
def test_a_corner_needs_exactly_one_lib(libs):
    corner = c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, libs)
    with pytest.raises(c.CharacterizationError, match=f"corner typ_1p20V_25C must name exactly one lib, not {len(libs)}"):
        c.output_paths([corner], None)


def test_output_paths_take_the_lib_name_into_build_lib_or_the_out_folder(tmp_path):
    assert c.LIBERTY == ROOT / "build" / "lib"
    assert c.output_paths([TYPICAL], None) == {"typ_1p20V_25C": ROOT / "build" / "lib" / "exsyl_typ_1p20V_25C.lib"}
    assert c.output_paths([TYPICAL], tmp_path) == {"typ_1p20V_25C": tmp_path / "exsyl_typ_1p20V_25C.lib"}


def test_two_corners_that_would_write_one_file_are_refused(tmp_path):
    other = c.Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, ("build/other/exsyl_typ_1p20V_25C.lib",))
    with pytest.raises(c.CharacterizationError) as error:
        c.output_paths([TYPICAL, other], tmp_path)
    assert str(error.value) == (f"corners typ_1p20V_25C and slow_1p08V_125C both write "
                                f"{tmp_path / 'exsyl_typ_1p20V_25C.lib'}")


# committed liberty, which signoff/exsyl.toml names

CENTRAL_CORNERS = {corner.name: corner for corner in c.corners(c.configuration(CENTRAL))}
LIBRARY_CORNERS = {corner.name: corner for corner in c.corners(c.configuration(EXSYL))}


def committed(corner):
    """{cell: (cell group, output pin group, {table: (slews, loads, values)})} of a corner's committed Liberty."""
    library = parse_liberty((ROOT / LIBRARY_CORNERS[corner].libs[0]).read_text())
    found = {}
    for cell in library.get_groups("cell"):
        output, = [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"]
        timing, = output.get_groups("timing")
        tables = {}
        for name in TABLES:
            group, = timing.get_groups(name)
            tables[name] = (tuple(group.get_array("index_1")[0]), tuple(group.get_array("index_2")[0]),
                            group.get_array("values"))
        found[cell.args[0]] = (cell, output, tables)
    return found


COMMITTED = {corner: committed(corner) for corner in LIBRARY_CORNERS}


def test_the_library_rows_name_the_committed_files():
    assert set(LIBRARY_CORNERS) == set(CENTRAL_CORNERS)
    for corner in LIBRARY_CORNERS.values():
        assert corner.libs == (f"lib/{c.liberty_file(corner)}",), corner.name


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_says_how_it_was_made(corner):
    first = (ROOT / LIBRARY_CORNERS[corner].libs[0]).read_text().splitlines()[0]
    assert first == ("/* generated by python -m exsyl.characterize signoff/exsyl.toml --also signoff/central.toml; "
                     "do not edit */")


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_holds_every_drawn_cell(corner):
    listed = tomllib.loads(EXSYL.read_text())["library"]["cells"]
    assert sorted(COMMITTED[corner]) == sorted(name for name in listed if name in families.cells())


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_area_is_the_lef_size(corner):
    for name, (cell, _, _) in COMMITTED[corner].items():
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", (ROOT / "lef" / f"{name}.lef").read_text(), re.M)
        assert size, f"lef/{name}.lef gives no SIZE"
        assert cell["area"] == pytest.approx(float(size.group(1)) * float(size.group(2)), rel=1e-6), name


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_max_capacitance_is_the_largest_load(corner):
    for name, (_, output, tables) in COMMITTED[corner].items():
        loads = {table[1] for table in tables.values()}
        assert len(loads) == 1, name
        assert output["max_capacitance"] == max(loads.pop()), name


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_each_table_has_the_size_of_its_template(corner):
    library = parse_liberty((ROOT / LIBRARY_CORNERS[corner].libs[0]).read_text())
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            templates[group.args[0]] = (len(group.get_array("index_1")[0]), len(group.get_array("index_2")[0]))
    assert len(templates) >= 4
    tables = 0
    for cell in library.get_groups("cell"):
        output, = [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"]
        for kind in ("timing", "internal_power"):
            for group in output.get_groups(kind):
                for table in group.groups:
                    size = (len(table.get_array("index_1")[0]), len(table.get_array("index_2")[0]))
                    assert templates[table.args[0]] == size, (cell.args[0], table.group_name)
                    tables += 1
    assert tables == 6 * len(COMMITTED[corner])


def test_tables_of_two_sizes_get_two_templates():
    entry = decks.Edges(0.01, 0.01, 0.02, 0.02, 0.001, 0.001, 0.002, 0.002, 1e-9, 1e-9)
    results = []
    for loads in ((0.001, 0.3), (0.001, 0.01, 0.3)):
        grid = {(0.0186, load): entry for load in loads}
        results.append(c.Characterised(INVERTER, TYPICAL, (0.0186,), loads, grid, {"A": 1.0}, decks.Thresholds()))
    text = liberty_writer.liberty("case", "a test", results)
    assert text.count("lu_table_template (delay_template_1x2)") == 1
    assert text.count("lu_table_template (delay_template_1x3)") == 1
    assert text.count("cell_rise (delay_template_1x2)") == 1
    assert text.count("cell_rise (delay_template_1x3)") == 1
    assert text.count("rise_power (energy_template_1x3)") == 1


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_only_the_clock_buffers_are_clock_cells(corner):
    assert "exsyl_clkbuf_4" in COMMITTED[corner]
    for name, (cell, _, _) in COMMITTED[corner].items():
        assert (str(cell.get("is_clock_cell")) == "true") == families.member(name)[0].clock, name


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_pins_are_the_record_pins(corner):
    for name, (cell, output, _) in COMMITTED[corner].items():
        record, _ = families.member(name)
        pins = {pin.args[0]: pin["direction"] for pin in cell.get_groups("pin")}
        assert pins == {record.input: "input", record.output: "output"}, name
        timing, = output.get_groups("timing")
        power, = output.get_groups("internal_power")
        assert str(timing["related_pin"]).strip('"') == str(power["related_pin"]).strip('"') == record.input, name
        whens = sorted(str(group["when"]).strip('"') for group in cell.get_groups("leakage_power"))
        assert whens == sorted([f"!{record.input}", record.input]), name


@pytest.mark.parametrize("corner", LIBRARY_CORNERS)
def test_the_liberty_indexes_are_the_kit_points_and_the_added_ones(kit, corner):
    kit_slews, base = kit_tables.kit_index(kit[corner], "sg13g2_inv_1")
    for name, (_, _, tables) in COMMITTED[corner].items():
        _, drive = c.record_of(name)
        loads = kit_tables.drive_loads(drive, base)
        for slews_found, loads_found, _ in tables.values():
            assert len(slews_found) == 8 and set(kit_slews) <= set(slews_found), name
            added, = set(slews_found) - set(kit_slews)
            assert kit_slews[0] < added < kit_slews[1], name
            assert list(loads_found) == sorted(loads_found), name
            assert loads_found[0] == 0.001, name
            assert set(loads_found) >= set(loads), name
            inside, ratio = geometric_steps(loads[0], loads[1], loads_found)
            assert len(inside) >= 2 and ratio <= kit_tables.FIRST_RATIO * 1.001, name
            assert len(loads_found) == len(loads) + len(inside), name


# family records

def test_our_cells_take_function_drive_and_clock_from_their_records():
    found = c.cells(c.configuration(CENTRAL), c.NETLISTS, step="make lib")
    assert [cell.name for cell in found] == c.configuration(CENTRAL)["library"]["cells"]
    for cell in found:
        record, drive = families.member(cell.name)
        assert (cell.function, cell.drive, cell.clock) == (record.function, drive, record.clock), cell.name
        assert (cell.input, cell.output) == (record.input, record.output), cell.name
    assert [cell.name for cell in found if cell.clock] == ["exsyl_clkbuf_4"]


def test_a_kit_cell_is_no_clock_cell_though_a_clock_buffer_is_compared_with_it():
    clock_record, = [record for record in families.records() if record.clock]
    compared = {name for drive in clock_record.drives for name in clock_record.kit_cells(drive)}
    found = c.cells(c.configuration(ROOT / "signoff" / "kitref.toml"), c.NETLISTS, step="make kitref")
    assert compared <= {cell.name for cell in found}
    for cell in found:
        record, drive = families.kit_member(cell.name)
        assert (cell.function, cell.drive, cell.clock) == (record.function, drive, False), cell.name


def test_a_cell_of_no_family_stops_with_one_line(tmp_path):
    config = {"library": {"cells": ["nokit_inv_1"], "lef": ["lef/{cell}.lef"]}}
    with pytest.raises(c.CharacterizationError) as error:
        c.cells(config, tmp_path, step="make lib")
    assert str(error.value) == "nokit_inv_1 is neither a cell of a family nor a kit cell that a family is compared with"


@pytest.mark.parametrize("ports, passes", [
    ("A Y VDD VSS", True), ("Y A VDD VSS", True), ("A X VDD VSS", False), ("A Y VDD", False), ("A Y B VDD VSS", False),
])
def test_the_ports_are_the_record_pins_and_the_supplies(tmp_path, ports, passes):
    path = tmp_path / "exsyl_inv_1.spice"
    path.write_text(f".subckt exsyl_inv_1 {ports}\n.ends exsyl_inv_1\n")
    if passes:
        assert c.subcircuit_ports(path, "exsyl_inv_1") == tuple(ports.split())
    else:
        with pytest.raises(c.CharacterizationError) as error:
            c.subcircuit_ports(path, "exsyl_inv_1")
        assert str(error.value) == f"{path}: exsyl_inv_1 has ports {ports}, not A, Y, VDD and VSS"


def test_our_load_index_is_the_kit_index_cell_scaled_by_drive(kit):
    text = kit["typ_1p20V_25C"]
    ours = c.Cell("exsyl_inv_3", ("A", "Y", "VDD", "VSS"), Path("exsyl_inv_3.spice"), "!A", 3, 8.0, False)
    slews, base = kit_tables.kit_index(text, families.kit().INDEX)
    assert c.indexes(ours, "typ_1p20V_25C", text) == (kit_tables.added_slews(slews), kit_tables.added_loads(kit_tables.drive_loads(3, base)))
    theirs = c.Cell("sg13g2_inv_16", ("Y", "A", "VDD", "VSS"), Path("sg13g2_inv_16.spice"), "!A", 16, 8.0, False)
    slews, loads = kit_tables.kit_index(text, "sg13g2_inv_16")
    assert c.indexes(theirs, "typ_1p20V_25C", text) == (kit_tables.added_slews(slews), kit_tables.added_loads(loads))


# cells to run

@pytest.mark.parametrize("cells, says", [
    (["exsyl_inv_6"], "exsyl_inv_6 is not a cell of the configuration"),
    (["exsyl_inv_1", "nokit_inv_1"], "nokit_inv_1 is not a cell of the configuration"),
    (["exsyl_inv_1", "exsyl_inv_3", "exsyl_inv_1"], "exsyl_inv_1 is named twice"),
])
def test_an_unknown_or_repeated_cell_stops_with_one_line(tmp_path, cells, says):
    code, log = run_command(tmp_path, "signoff/central.toml", tmp_path / "netlists", "--cells", *cells)
    assert (code, log) == (1, f"characterize: {says}\n")
    assert not (tmp_path / "out").exists() and not (tmp_path / "runs").exists()


def test_cells_are_taken_in_the_order_given():
    config = c.configuration(CENTRAL)
    for names in (["exsyl_buf_6", "exsyl_inv_1"], ["exsyl_inv_1", "exsyl_buf_6"]):
        assert [cell.name for cell in c.cells(config, c.NETLISTS, names, step="make lib")] == names


# measures of an inverter whose output settles on the rails of the deck's supply
STAND_IN = """vdd=$(sed -n 's/^Vvdd vdd 0 //p' "$2")
cat <<END
delay1 = 1.1e-11
slew1 = 3.3e-11
supply1 = -5e-15
ground1 = 1.7e-14
input1 = -2.4e-15
settled1 = 0
delay2 = 2.2e-11
slew2 = 4.4e-11
supply2 = -1.9e-14
ground2 = 5e-15
input2 = 3.6e-15
settled2 = $vdd
leakage_low = 1e-11
level_low = $vdd
leakage_high = 2e-11
level_high = 0
END
"""


def library_files(folder):
    return {path.name: (path.read_bytes(), path.stat().st_mtime_ns) for path in sorted(Path(folder).iterdir())}


def test_named_cells_go_to_build_lib_and_leave_lib_alone(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice(STAND_IN)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copyfile(CASES / "characterize_inv_1.spice", netlists / "exsyl_inv_1.spice")

    # build/lib stands in tmp_path, so that the test leaves the rebuilt views alone as well
    monkeypatch.setattr(c, "LIBERTY", tmp_path / "build_lib")
    committed = library_files(ROOT / "lib")
    log = io.StringIO()
    code = c.main(["signoff/central.toml", "--cells", "exsyl_inv_1", "--netlists", str(netlists),
                   "--folder", str(tmp_path / "runs"), "--workers", "4"], log)
    assert code == 0, log.getvalue()
    assert library_files(ROOT / "lib") == committed
    written = sorted((tmp_path / "build_lib").iterdir())
    assert [path.name for path in written] == sorted(committed)
    for path in written:
        text = path.read_text()
        assert text.splitlines()[0] == ("/* generated by python -m exsyl.characterize signoff/central.toml "
                                        "--cells exsyl_inv_1; do not edit */")
        assert [cell.args[0] for cell in parse_liberty(text).get_groups("cell")] == ["exsyl_inv_1"]


# one liberty per configuration

def stub_netlists(folder, names):
    """Netlists with the record's ports and nothing inside, enough for cells() when no run reads them."""
    folder.mkdir(exist_ok=True)
    for name in names:
        record, _ = families.member(name)
        (folder / f"{name}.spice").write_text(f".subckt {name} {record.input} {record.output} VDD VSS\n.ends {name}\n")
    return folder


def also_config(folder, name, cells, libs=None, corners=None, extra=""):
    """A configuration beside the case library with central's corners, or those named, whose rows' lib name
    files in folder unless libs gives them."""
    libs = libs or {corner: str(folder / name / f"exsyl_{corner}.lib") for corner in (corners or CENTRAL_CORNERS)}
    rows = ""
    for corner, lib in libs.items():
        known = CENTRAL_CORNERS[corner]
        rows += (f'\n[[corner]]\nname = "{corner}"\nprocess = "{known.process}"\nvdd = {known.vdd}\n'
                 f'temp = {known.temp}\nlib = ["{lib}"]\n')
    path = folder / f"{name}.toml"
    path.write_text(f'name = "{name}"\n{extra}\n[library]\ncells = {json.dumps(cells)}\nlef = ["lef/{{cell}}.lef"]\n{rows}')
    return path


@pytest.fixture
def stand_in_runs(tmp_path, monkeypatch):
    """Every point and leakage run recorded and answered without ngspice, with the case library's pending row."""
    done = []
    entry = decks.Edges(0.011, 0.022, 0.033, 0.044, 0.001, 0.002, 0.0021, 0.0034, 1e-9, 1e-9)

    def point(runner, cell, corner, at, shape, thresholds):
        done.append((cell.name, corner.name, at.slew, at.load))
        return entry

    def leakage(runner, cell, corner):
        done.append((cell.name, corner.name, "leakage"))
        return {f"!{cell.input}": 1.0, cell.input: 2.0}

    monkeypatch.setattr(c, "simulate_point", point)
    monkeypatch.setattr(c, "simulate_leakage", leakage)
    rows = tmp_path / "pending"
    rows.write_text("caselib:liberty:exsyl_inv_5/*    no record draws drive 5\n")
    monkeypatch.setattr(c, "PENDING", rows)
    stub_netlists(tmp_path / "netlists", ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6", "exsyl_clkbuf_4"])
    return done


def characterise_cases(tmp_path, *options, config=LIBRARY, out=None):
    log = io.StringIO()
    code = c.main([str(config), "--netlists", str(tmp_path / "netlists"), "--out", str(out or tmp_path / "out"),
                   "--folder", str(tmp_path / "runs"), "--workers", "2", *options], log)
    return code, log.getvalue()


def cells_of(path):
    return [cell.args[0] for cell in parse_liberty(Path(path).read_text()).get_groups("cell")]


def test_each_point_runs_once_for_the_union_of_cells(tmp_path, stand_in_runs):
    first = also_config(tmp_path, "first", ["exsyl_inv_1", "exsyl_buf_6"])
    second = also_config(tmp_path, "second", ["exsyl_buf_6", "exsyl_inv_3"])
    code, log = characterise_cases(tmp_path, "--also", str(first), "--also", str(second))
    assert code == 0, log
    assert len(stand_in_runs) == len(set(stand_in_runs))
    ran = {(name, corner) for name, corner, *_ in stand_in_runs}
    assert ran == {(name, corner) for name in ("exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6") for corner in CENTRAL_CORNERS}

    # each cell and corner runs its whole grid and one leakage deck, though two configurations share it
    for name, corner in ran:
        _, drive = families.member(name)
        slews, loads = c.indexes(c.Cell(name, (), Path(), "", drive, 1.0, False), corner, kit_tables.kit_liberty(corner))
        runs = [run for run in stand_in_runs if run[:2] == (name, corner)]
        assert len(runs) == len(slews) * len(loads) + 1, (name, corner)


def test_each_liberty_holds_its_own_cells_in_its_own_order(tmp_path, stand_in_runs):
    first = also_config(tmp_path, "first", ["exsyl_buf_6", "exsyl_inv_1"])
    second = also_config(tmp_path, "second", ["exsyl_inv_3"], corners=["slow_1p08V_125C"])
    code, log = characterise_cases(tmp_path, "--also", str(first), "--also", str(second))
    assert code == 0, log
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.lib"))
    assert written == ["first/exsyl_slow_1p08V_125C.lib", "first/exsyl_typ_1p20V_25C.lib",
                       "out/exsyl_slow_1p08V_125C.lib", "out/exsyl_typ_1p20V_25C.lib",
                       "second/exsyl_slow_1p08V_125C.lib"]
    for corner in CENTRAL_CORNERS:
        library = (tmp_path / "out" / f"exsyl_{corner}.lib").read_text()
        assert cells_of(tmp_path / "out" / f"exsyl_{corner}.lib") == ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6"]
        assert cells_of(tmp_path / "first" / f"exsyl_{corner}.lib") == ["exsyl_buf_6", "exsyl_inv_1"]

        # a shared cell is the same text in both files
        own = (tmp_path / "first" / f"exsyl_{corner}.lib").read_text()
        for name in ("exsyl_buf_6", "exsyl_inv_1"):
            block = re.search(rf"(?ms)^  cell \({name}\) {{$.*?^  }}$", own).group(0)
            assert block in library, name
    assert cells_of(tmp_path / "second" / "exsyl_slow_1p08V_125C.lib") == ["exsyl_inv_3"]


def test_named_cells_go_to_each_liberty_that_lists_them(tmp_path, stand_in_runs):
    first = also_config(tmp_path, "first", ["exsyl_buf_6", "exsyl_inv_1"])
    code, log = characterise_cases(tmp_path, "--also", str(first), "--cells", "exsyl_inv_3", "exsyl_inv_1")
    assert code == 0, log
    assert {name for name, *_ in stand_in_runs} == {"exsyl_inv_3", "exsyl_inv_1"}
    for corner in CENTRAL_CORNERS:
        assert cells_of(tmp_path / "out" / f"exsyl_{corner}.lib") == ["exsyl_inv_3", "exsyl_inv_1"]
        assert cells_of(tmp_path / "first" / f"exsyl_{corner}.lib") == ["exsyl_inv_1"]


def test_named_cells_that_an_also_configuration_lacks_are_refused(tmp_path, stand_in_runs):
    first = also_config(tmp_path, "first", ["exsyl_buf_6", "exsyl_inv_1"])
    code, log = characterise_cases(tmp_path, "--also", str(first), "--cells", "exsyl_inv_3")
    assert (code, log) == (1, f"characterize: {first} lists none of the cells named\n")
    assert stand_in_runs == [] and not (tmp_path / "out").exists()


def refused(tmp_path, stand_in_runs, *options, config=LIBRARY, out=None):
    code, log = characterise_cases(tmp_path, *options, config=config, out=out)
    assert code == 1
    assert stand_in_runs == [] and not (tmp_path / "runs").exists()
    assert not list(tmp_path.rglob("*.lib"))
    assert len(log.splitlines()) == 1, log
    return log.removeprefix("characterize: ").rstrip("\n")


def test_an_also_configuration_with_a_cell_the_first_lacks_is_refused(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1", "exsyl_clkbuf_4"])
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == f"{other} lists exsyl_clkbuf_4, which {LIBRARY} does not"


def test_an_also_configuration_with_a_corner_the_first_lacks_is_refused(tmp_path, stand_in_runs):
    fast = 'process = "ff"\nvdd = 1.32\ntemp = -40\n'
    other = also_config(tmp_path, "other", ["exsyl_inv_1"])
    other.write_text(other.read_text() + f'\n[[corner]]\nname = "fast_1p32V_m40C"\n{fast}'
                                         f'lib = ["{tmp_path}/other/exsyl_fast_1p32V_m40C.lib"]\n')
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        f"{other} has corner fast_1p32V_m40C, which {LIBRARY} does not"


@pytest.mark.parametrize("changed", ['vdd = 1.25', 'temp = 27', 'process = "ff"'])
def test_an_also_corner_of_other_conditions_is_refused(tmp_path, stand_in_runs, changed):
    values = {"process": 'process = "tt"', "vdd": "vdd = 1.2", "temp": "temp = 25"}
    values[changed.split()[0]] = changed
    row = "\n".join(values.values())
    other = tmp_path / "other.toml"
    other.write_text(f'[library]\ncells = ["exsyl_inv_1"]\n\n[[corner]]\nname = "typ_1p20V_25C"\n{row}\n'
                     f'lib = ["{tmp_path}/other/exsyl_typ_1p20V_25C.lib"]\n')
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        f"{other}: corner typ_1p20V_25C differs from {LIBRARY}'s in process, vdd or temp"


def test_an_also_corner_of_the_same_conditions_passes(tmp_path, stand_in_runs):
    other = tmp_path / "other.toml"
    other.write_text(f'[library]\ncells = ["exsyl_inv_1"]\n\n[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\n'
                     f'vdd = 1.2\ntemp = 25\nlib = ["{tmp_path}/other/exsyl_typ_1p20V_25C.lib"]\n')
    code, log = characterise_cases(tmp_path, "--also", str(other))
    assert code == 0, log
    assert cells_of(tmp_path / "other" / "exsyl_typ_1p20V_25C.lib") == ["exsyl_inv_1"]


def test_an_also_configuration_of_another_edge_is_refused(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1"], extra="\n[models]\nwaveform = [[0, 0], [0.5, 0.7], [1, 1]]\n")
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        f"{other}: [models] waveform differs from {LIBRARY}'s, and both take the same runs"


@pytest.mark.parametrize("lib", ["lib/exsyl_typ_1p20V_25C.lib", "lib/central/exsyl_typ_1p20V_25C.lib",
                                 "build/../lib/exsyl_typ_1p20V_25C.lib", str(ROOT / "lib" / "exsyl_typ_1p20V_25C.lib")])
def test_an_also_row_under_lib_is_refused(tmp_path, stand_in_runs, lib):
    committed = library_files(ROOT / "lib")
    other = also_config(tmp_path, "other", ["exsyl_inv_1"], libs={"typ_1p20V_25C": lib})
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        (f"{other}: corner typ_1p20V_25C names {lib}, in lib/, which holds the committed views and which --also "
         f"never writes")
    assert library_files(ROOT / "lib") == committed


def test_an_also_row_in_a_folder_named_lib_elsewhere_passes(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1"], libs={"typ_1p20V_25C": f"{tmp_path}/lib/typ.lib"})
    code, log = characterise_cases(tmp_path, "--also", str(other))
    assert code == 0, log
    assert cells_of(tmp_path / "lib" / "typ.lib") == ["exsyl_inv_1"]


@pytest.mark.parametrize("lib, refused", [("lib/typ.lib", True), ("lib2/typ.lib", False), ("build/lib/typ.lib", False),
                                          ("lib/../lib2/typ.lib", False), ("lib2/../lib/typ.lib", True)])
def test_only_the_committed_folder_is_refused(tmp_path, lib, refused):
    corner = c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, (lib,))
    if refused:
        with pytest.raises(c.CharacterizationError, match=f"^other.toml: corner typ_1p20V_25C names {re.escape(lib)}, in lib/"):
            c.also_paths([corner], "other.toml", root=tmp_path)
    else:
        assert c.also_paths([corner], "other.toml", root=tmp_path) == {"typ_1p20V_25C": tmp_path / lib}


def test_an_also_row_without_lib_is_refused(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1"])
    other.write_text(re.sub(r"(?m)^lib = .*\n", "", other.read_text(), count=1))
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        f"{other}: corner typ_1p20V_25C must name exactly one lib, not 0"


@pytest.mark.parametrize("lib", ["", "build/lib/central/", "build/lib/central/*.lib", "build/lib/central/typ.txt"])
def test_a_lib_that_is_not_one_liberty_file_is_refused(lib):
    corner = c.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, (lib,))
    with pytest.raises(c.CharacterizationError) as error:
        c.liberty_file(corner)
    assert str(error.value) == f"corner typ_1p20V_25C names lib {lib!r}, not one .lib file"


def test_two_configurations_that_would_write_one_file_are_refused(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1"], corners=["typ_1p20V_25C"])
    assert refused(tmp_path, stand_in_runs, "--also", str(other), out=tmp_path / "other") == \
        (f"corner typ_1p20V_25C of {LIBRARY} and corner typ_1p20V_25C of {other} both write "
         f"{tmp_path / 'other' / 'exsyl_typ_1p20V_25C.lib'}")
    assert refused(tmp_path, stand_in_runs, "--also", str(other), "--also", str(other)) == \
        (f"corner typ_1p20V_25C of {other} and corner typ_1p20V_25C of {other} both write "
         f"{tmp_path / 'other' / 'exsyl_typ_1p20V_25C.lib'}")


def test_a_folder_that_cannot_be_made_stops_with_one_line(tmp_path, stand_in_runs):
    (tmp_path / "taken").write_text("a file where the folder should be\n")
    code, log = characterise_cases(tmp_path, out=tmp_path / "taken")
    assert code == 1
    assert log.splitlines()[-1] == (f"characterize: cannot write {tmp_path / 'taken' / 'exsyl_typ_1p20V_25C.lib'}: "
                                    f"File exists")


# cells not drawn yet

def test_a_cell_not_drawn_is_skipped_with_its_pending_row(tmp_path, stand_in_runs):
    assert families.ours("exsyl_inv_5") and "exsyl_inv_5" not in families.cells()
    code, log = characterise_cases(tmp_path)
    assert code == 0, log
    assert log.splitlines()[0] == (f"characterize: skips exsyl_inv_5, which is not drawn yet "
                                   f"({c.PENDING} caselib:liberty:exsyl_inv_5/*)")
    assert "exsyl_inv_5" not in {name for name, *_ in stand_in_runs}
    for corner in CENTRAL_CORNERS:
        assert cells_of(tmp_path / "out" / f"exsyl_{corner}.lib") == ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6"]


@pytest.mark.parametrize("row, covers", [
    ("caselib:liberty:exsyl_inv_5/*", True),
    ("caselib:liberty:*", True),
    ("caselib:liberty", True),
    ("*:liberty:exsyl_inv_5/*", True),
    ("case*:liberty:exsyl_inv_5*", True),
    ("central:liberty:exsyl_inv_5/*", False),
    ("caselib:arcs:exsyl_inv_5/*", False),
    ("caselib:liberty:exsyl_inv_5/typ_1p20V_25C", False),
    ("caselib:liberty:exsyl_inv_50/*", False),
    ("caselib2:liberty:exsyl_inv_5/*", False),
])
def test_a_row_covers_the_liberty_key_as_signoff_reads_it(row, covers):
    assert pending.covers(row, "caselib:liberty:exsyl_inv_5/*") is covers


@pytest.mark.parametrize("rows", [
    "",
    "central:liberty:exsyl_inv_5/*    another configuration's name\n",
    "caselib:liberty:exsyl_inv_5/typ_1p20V_25C    one corner only\n",
])
def test_a_cell_not_drawn_without_its_row_stops(tmp_path, stand_in_runs, rows):
    c.PENDING.write_text(rows)
    assert refused(tmp_path, stand_in_runs) == \
        f"exsyl_inv_5 is not drawn yet, and {c.PENDING} holds no row that covers caselib:liberty:exsyl_inv_5/*"


def test_an_also_configuration_needs_a_row_of_its_own_name(tmp_path, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1", "exsyl_inv_5"])
    assert refused(tmp_path, stand_in_runs, "--also", str(other)) == \
        f"exsyl_inv_5 is not drawn yet, and {c.PENDING} holds no row that covers other:liberty:exsyl_inv_5/*"
    c.PENDING.write_text(c.PENDING.read_text() + "other:liberty:exsyl_inv_5/*    no record draws drive 5\n")
    code, log = characterise_cases(tmp_path, "--also", str(other))
    assert code == 0, log
    assert log.splitlines()[:2] == [
        f"characterize: skips exsyl_inv_5, which is not drawn yet ({c.PENDING} caselib:liberty:exsyl_inv_5/*)",
        f"characterize: skips exsyl_inv_5, which is not drawn yet ({c.PENDING} other:liberty:exsyl_inv_5/*)"]
    assert cells_of(tmp_path / "other" / "exsyl_typ_1p20V_25C.lib") == ["exsyl_inv_1"]


@pytest.mark.parametrize("text, says", [
    (None, "{pending} is missing, and a cell not drawn yet is left out only while its row stands there"),
    ("caselib_liberty    no check in the key\n",
     "{pending} line 1: 'caselib_liberty' is not a key of the form NAME:CHECK[:ITEM]"),
    ("caselib:liberty:exsyl_inv_5/*\n", "{pending} line 1: the row caselib:liberty:exsyl_inv_5/* has no reason"),
])
def test_a_missing_or_garbled_pending_list_stops(tmp_path, stand_in_runs, text, says):
    if text is None:
        c.PENDING.unlink()
    else:
        c.PENDING.write_text(text)
    assert refused(tmp_path, stand_in_runs) == says.format(pending=c.PENDING)


def test_a_configuration_of_no_drawn_cell_stops(tmp_path, stand_in_runs):
    config = also_config(tmp_path, "caselib", ["exsyl_inv_5"])
    assert refused(tmp_path, stand_in_runs, config=config) == f"{config} lists no cell that is drawn yet"


def test_a_kit_cell_is_never_skipped(tmp_path):
    config = {"name": "kitref", "library": {"cells": ["sg13g2_inv_1", "exsyl_inv_1", "sg13g2_buf_16"]}}
    assert c.drawn(config, pending_path=tmp_path / "none") == (["sg13g2_inv_1", "exsyl_inv_1", "sg13g2_buf_16"], [])


def test_a_named_cell_not_drawn_stops(tmp_path, stand_in_runs):
    c.PENDING.write_text("caselib:liberty:*    every item\n")
    says = refused(tmp_path, stand_in_runs, "--cells", "exsyl_inv_1", "exsyl_inv_5")
    assert says.startswith("exsyl_inv_5 is not drawn yet, the families draw ")


def test_a_family_module_that_does_not_import_is_one_line(tmp_path, monkeypatch, stand_in_runs):
    def broken():
        raise families.BuildError("family module cells.nokit does not import: SyntaxError: invalid syntax")

    monkeypatch.setattr(families, "records", broken)
    assert refused(tmp_path, stand_in_runs) == "family module cells.nokit does not import: SyntaxError: invalid syntax"


# first line

def test_the_first_line_is_the_same_for_build_lib_and_lib(tmp_path, monkeypatch, stand_in_runs):
    other = also_config(tmp_path, "other", ["exsyl_inv_1"])

    # lib/ and build/lib of a scratch folder, so that neither of the project's is written
    monkeypatch.chdir(tmp_path)
    texts = {}
    for out in ("build/lib", "lib"):
        code, log = characterise_cases(tmp_path, "--also", str(other), "--cells", "exsyl_inv_1", out=out)
        assert code == 0, log
        texts[out] = {corner: ((tmp_path / out / f"exsyl_{corner}.lib").read_text(),
                               (tmp_path / "other" / f"exsyl_{corner}.lib").read_text()) for corner in CENTRAL_CORNERS}
    assert texts["build/lib"] == texts["lib"]
    for library, own in texts["lib"].values():
        line = f"/* generated by python -m exsyl.characterize {LIBRARY} --also {other} --cells exsyl_inv_1; do not edit */"
        assert library.splitlines()[0] == own.splitlines()[0] == line


# the real flow's files, after make lib

def test_central_signs_off_its_own_liberty_beside_the_library(tmp_path):
    central = c.configuration(CENTRAL)
    libraries = {ROOT / corner.libs[0] for corner in c.corners(central)}
    assert all(path.parent == ROOT / "build" / "lib" / "central" for path in libraries), libraries
    missing = [str(path) for path in sorted(libraries) if not path.is_file()]
    assert not missing, f"{', '.join(missing)} is missing; make lib writes it"
    for path in libraries:
        assert cells_of(path) == central["library"]["cells"], path

    # the committed library holds a cell that central does not list, which is what finding R17 failed on
    assert set(cells_of(ROOT / "lib" / "exsyl_typ_1p20V_25C.lib")) - set(central["library"]["cells"])
    run = subprocess.run(["signoff", "run", "signoff/central.toml", "--only", "liberty", "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("SIGNOFF PARTIAL central "), run.stdout + run.stderr
    report = json.loads((tmp_path / "signoff" / "report.json").read_text())
    assert report["checks"]["liberty"]["status"] == "pass", report["checks"]["liberty"]
    listed = [item for item in report["checks"]["liberty"]["items"] if item["name"].endswith("/listed")]
    assert len(listed) == len(libraries) and all(item["status"] == "pass" for item in listed), listed


# one real run

def test_one_point_runs_in_ngspice_with_an_empty_home(tmp_path, monkeypatch, extracted):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    config = c.configuration(CENTRAL)
    cell, = c.cells(config, extracted, ["exsyl_inv_1"], step="make lib")
    log = io.StringIO()
    result, = c.characterise([cell], [CENTRAL_CORNERS["typ_1p20V_25C"]], c.waveform(config), tmp_path / "runs", 1,
                             log, points=lambda cell, corner, slews, loads: [(slews[2], loads[3])])
    entry = result.grid[(0.0966, 0.0234)]
    assert all(0 < getattr(entry, name) < 1 for name in TABLES)
    assert all(value > 0 for value in result.leakage.values())
    assert log.getvalue().splitlines()[-1] == "characterize: 2 of 2 runs"
    assert (tmp_path / "runs" / "worker_0" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


# midpoints of the first intervals, where delay bends most between the grid points

KIT_FIRST_SLEWS = (0.0186, 0.0966)
KIT_FIRST_LOADS = (0.001, 0.0234)
KIT_MIDPOINT_LOAD = 0.0122
KIT_MIDPOINT_SLEWS = (0.0966, 2.5074)


def midpoints(corner):
    slews, loads, _ = COMMITTED[corner]["exsyl_inv_1"][2]["cell_rise"]
    first_slews = [slew for slew in slews if KIT_FIRST_SLEWS[0] <= slew <= KIT_FIRST_SLEWS[1]]
    first_loads = [load for load in loads if KIT_FIRST_LOADS[0] <= load <= KIT_FIRST_LOADS[1]]
    points = []
    for low, high in zip(first_loads, first_loads[1:]):
        points += [(slew, round((low + high) / 2, 7)) for slew in (slews[0], slews[-1])]
    for low, high in zip(first_slews, first_slews[1:]):
        points += [(round((low + high) / 2, 7), load) for load in (loads[0], loads[-1])]
    points += [(slew, KIT_MIDPOINT_LOAD) for slew in KIT_MIDPOINT_SLEWS]
    return [(corner, slew, load) for slew, load in points]


MIDPOINTS = [point for corner in LIBRARY_CORNERS for point in midpoints(corner)]


def bilinear(slews, loads, rows, slew, load):
    def interval(index, value):
        for number in range(len(index) - 1):
            if index[number] <= value <= index[number + 1]:
                return number, (value - index[number]) / (index[number + 1] - index[number])
        raise AssertionError(f"{value} lies outside {index}")
    row, across = interval(slews, slew)
    column, along = interval(loads, load)
    return ((1 - across) * ((1 - along) * rows[row][column] + along * rows[row][column + 1])
            + across * ((1 - along) * rows[row + 1][column] + along * rows[row + 1][column + 1]))


@pytest.fixture(scope="module")
def simulated(kit, extracted, tmp_path_factory):
    config = c.configuration(CENTRAL)
    shape = c.waveform(config)
    cell, = c.cells(config, extracted, ["exsyl_inv_1"], step="make lib")
    runner = runs.Runner(tmp_path_factory.mktemp("midpoints"), runs.workers_available(), io.StringIO())
    jobs = []
    for corner, slew, load in MIDPOINTS:
        point = decks.Point(cell.name, corner, slew, load)
        thresholds = kit_tables.kit_thresholds(kit[corner])
        jobs.append((runs.simulate_point, (runner, cell, CENTRAL_CORNERS[corner], point, shape, thresholds)))
    return dict(zip(MIDPOINTS, runner.run(jobs)))


def test_the_midpoints_cover_each_first_interval():
    assert len(MIDPOINTS) == 2 * (3 * 2 + 2 * 2 + 2)
    assert ("typ_1p20V_25C", 0.0186, 0.00193) in MIDPOINTS
    assert ("slow_1p08V_125C", 0.0381, 0.3) in MIDPOINTS


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("corner, slew, load", MIDPOINTS, ids=[f"{corner}-{slew:g}ns-{load:g}pF"
                                                               for corner, slew, load in MIDPOINTS])
def test_the_table_holds_between_its_points(simulated, corner, slew, load, table):
    slews, loads, rows = COMMITTED[corner]["exsyl_inv_1"][2][table]
    expected = getattr(simulated[corner, slew, load], table)
    found = bilinear(slews, loads, rows, slew, load)
    error = found - expected
    allowed = max(0.05 * abs(expected), 0.002)
    print(f"midpoint {corner} {table} at {slew:g} ns, {load:g} pF: {100 * error / expected:+.2f}%, "
          f"{abs(error) / allowed:.0%} of the allowance")
    assert abs(error) <= allowed, \
        f"{table} at {slew} ns, {load} pF: table {found:.5f} ns, ngspice {expected:.5f} ns ({100 * error / expected:+.1f}%)"
