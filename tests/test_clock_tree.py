import dataclasses
import io
import re
import shutil
from pathlib import Path

import pytest

from exsyl import block, block_setup, characterize, families, spef
from exsyl import clock_tree as t
from exsyl.families import Family

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "central.toml"
CENTRAL = ROOT / "build" / "block" / "central"
KIT = ROOT / "build" / "block" / "central_kit"
TYPICAL = "typ_1p20V_25C"
FLIP_FLOP = families.kit().FLIP_FLOP

INSERTION_TOLERANCE = 0.10
SKEW_FLOOR = 0.5e-12
SKEW_SHARE = 0.20
POWER_TOLERANCE = 0.10
SUPPLY_TOLERANCE = 0.05


def insertion_agrees(ngspice, opensta):
    return abs(ngspice / opensta - 1) <= INSERTION_TOLERANCE


def skew_agrees(ngspice, opensta):
    return abs(ngspice - opensta) <= SKEW_FLOOR + SKEW_SHARE * opensta


def power_agrees(hand, reported):
    return abs(hand / reported - 1) <= POWER_TOLERANCE


def supply_agrees(ngspice, reported):
    return abs(ngspice / reported - 1) <= SUPPLY_TOLERANCE


# build files

def copied_build(folder):
    results = block.results(folder)
    results.mkdir(parents=True)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        shutil.copyfile(block.results(CENTRAL) / name, results / name)
    shutil.copyfile(CENTRAL / "cells.mk", folder / "cells.mk")
    return folder


@pytest.mark.parametrize("name", ["6_final.v", "6_final.spef", "6_final.sdc", "cells.mk"])
def test_a_missing_build_file_fails(tmp_path, name):
    folder = copied_build(tmp_path / "central")
    path = folder / name if name == "cells.mk" else block.results(folder) / name
    path.unlink()
    with pytest.raises(t.ClockTreeError, match=name):
        t.read_build(folder)


def typical_scene():
    return next(scene for scene in block.scenes(characterize.configuration(CONFIG)) if scene.process == "tt")


def test_a_missing_extracted_buffer_fails(tmp_path):
    build = t.read_build(CENTRAL)
    scene = typical_scene()
    assert scene.corner.name == TYPICAL
    libraries = t.Libraries(scene.corner, build.exsyl_libs["tt"])
    with pytest.raises(t.ClockTreeError,
                       match="exsyl_clkbuf_4.spice is missing; run signoff extract signoff/central.toml first$"):
        t.deck(build, scene.corner, libraries, characterize.waveform(characterize.configuration(CONFIG)), tmp_path)


def test_the_central_clock_network_is_traced():
    build = t.read_build(CENTRAL)
    assert build.tree.nets[0] == "clk"
    assert len(build.tree.nets) == 5
    assert [buffer.name for buffer in build.tree.buffers][0] == "clock_0"
    assert len(build.tree.buffers) == 4
    assert [flop.name for flop in build.tree.flops] == [f"count_{bit}" for bit in range(8)]
    assert build.period == pytest.approx(5e-9)
    assert build.slew == pytest.approx(0.0966e-9)


def test_a_clock_net_into_a_data_pin_fails():
    instances = [t.Instance("clock_0", "exsyl_clkbuf_4", (("A", "clk"), ("X", "tree"))),
                 t.Instance("count_0", FLIP_FLOP, (("CLK", "tree"), ("D", "tree")))]
    with pytest.raises(t.ClockTreeError, match="clock net tree reaches count_0/D"):
        t.trace(instances, ("exsyl_clkbuf_4",))


def flops_on(net):
    return [t.Instance(f"count_{bit}", FLIP_FLOP, (("CLK", net), ("D", f"next_{bit}"))) for bit in range(8)]


def test_a_chain_of_three_clock_buffers_is_traced():
    masters = ("exsyl_clkbuf_2", "exsyl_clkbuf_4", "exsyl_clkbuf_8")
    instances = [t.Instance(f"clock_{index}", master, (("A", f"tree_{index}"), ("X", f"tree_{index + 1}")))
                 for index, master in enumerate(masters)]
    instances[0] = t.Instance("clock_0", masters[0], (("A", "clk"), ("X", "tree_1")))
    tree = t.trace(instances + flops_on("tree_3"), masters)
    assert [buffer.name for buffer in tree.buffers] == ["clock_0", "clock_1", "clock_2"]
    assert tree.nets == ("clk", "tree_1", "tree_2", "tree_3")


SCRATCH = Family(prefix="scratch_clock", kind="clock buffer", label="Scratch", function="I", input="I", output="Z",
                 inner=(), kit="sg13g2_buf_{drive}", drives={4: (4,)}, draw=lambda drive, table: None)


@pytest.fixture
def scratch_record(monkeypatch):
    real = families.records()
    monkeypatch.setattr(families, "records", lambda: real + (SCRATCH,))


def test_the_buffer_pins_come_from_the_record(scratch_record):
    instances = [t.Instance("clock_0", "scratch_clock_4", (("I", "clk"), ("Z", "tree"))),
                 t.Instance("clock_1", "sg13g2_buf_4", (("A", "tree"), ("X", "leaf")))]
    tree = t.trace(instances + flops_on("leaf"), ("scratch_clock_4", "sg13g2_buf_4"))
    assert tree.nets == ("clk", "tree", "leaf")
    assert [buffer.master for buffer in tree.buffers] == ["scratch_clock_4", "sg13g2_buf_4"]

    # the scratch record's input is I, so A is no clock input of it
    instances[0] = t.Instance("clock_0", "scratch_clock_4", (("A", "clk"), ("Z", "tree")))
    with pytest.raises(t.ClockTreeError, match=r"clock net clk reaches clock_0/A \(scratch_clock_4\)"):
        t.trace(instances + flops_on("leaf"), ("scratch_clock_4", "sg13g2_buf_4"))


def test_a_clock_buffer_of_no_family_fails():
    instances = [t.Instance("clock_0", "nokit_buf_4", (("A", "clk"), ("X", "leaf")))]
    with pytest.raises(t.ClockTreeError, match=r"^clock buffer nokit_buf_4: nokit_buf_4 is neither a cell of a family "
                                               r"nor a kit cell that a family is compared with$"):
        t.trace(instances + flops_on("leaf"), ("nokit_buf_4",))


def test_a_stray_buffer_in_the_clock_network_fails():
    instances = [t.Instance("clock_0", "exsyl_clkbuf_4", (("A", "clk"), ("X", "tree"))),
                 t.Instance("buffer_9", "exsyl_clkbuf_4", (("A", "tree"), ("X", "leaf")))]
    with pytest.raises(t.ClockTreeError, match="holds buffers buffer_9"):
        t.trace(instances + flops_on("leaf"), ("exsyl_clkbuf_4",))


# figures

@pytest.mark.parametrize("delays, latest, earliest", [
    ({"count_0": 2e-10, "count_1": 2.5e-10, "count_2": 3e-10}, "count_2", "count_0"),
    ({"count_0": 3e-10, "count_1": 2.5e-10, "count_2": 2e-10}, "count_0", "count_2"),
])
def test_spread_takes_the_greatest_and_least_delay(delays, latest, earliest):
    insertion, skew, found_latest, found_earliest = t.spread(delays)
    assert insertion == pytest.approx(3e-10)
    assert skew == pytest.approx(1e-10)
    assert (found_latest, found_earliest) == (latest, earliest)


def test_switching_power_needs_both_scenes():
    row = "Clock                2.7636e-05 1.5789e-05 1.2892e-09 4.3426e-05  16.1%"
    assert t.switching_power(f"scene typ\nClock clock\n{row}\nscene slow\n{row}\n") == \
        {"typ": pytest.approx(1.5789e-05), "slow": pytest.approx(1.5789e-05)}
    with pytest.raises(t.ClockTreeError, match="no Clock power row in scene slow"):
        t.switching_power(f"scene typ\n{row}\n")
    with pytest.raises(t.ClockTreeError, match="cannot read the Clock row"):
        t.switching_power(f"scene typ\n{row}\nscene slow\n{row.replace('1.5789e-05', '-nan')}\n")


# cross-check on the central build

@pytest.fixture(scope="module")
def central():
    return t.read_build(CENTRAL)


@pytest.fixture(scope="module")
def scenes():
    return block.scenes(characterize.configuration(CONFIG))


@pytest.fixture(scope="module")
def typical():
    return typical_scene().corner


@pytest.fixture(scope="module")
def opensta(central, scenes, tmp_path_factory):
    return t.opensta(central, scenes, tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def simulated(central, tmp_path_factory):
    shape = characterize.waveform(characterize.configuration(CONFIG))
    runs = t.simulate([central], [typical_scene()], shape, tmp_path_factory.mktemp("clock_tree") / "runs", 1,
                      io.StringIO())
    return runs[0]


def test_typical_insertion_delay_matches_opensta(simulated, opensta):
    figures, _ = opensta
    ngspice, _, latest, _ = t.spread(simulated.rise)
    reported = figures["typ.rise.latency_max_ns"] * 1e-9
    print(f"\ninsertion delay at {TYPICAL}: ngspice {ngspice * 1e12:.2f} ps at {latest}, "
          f"OpenSTA {reported * 1e12:.2f} ps, difference {(ngspice / reported - 1) * 100:+.2f}%")
    assert insertion_agrees(ngspice, reported)


def test_typical_skew_matches_opensta(simulated, opensta):
    figures, _ = opensta
    _, ngspice, latest, earliest = t.spread(simulated.rise)
    reported = figures["typ.rise.skew_ns"] * 1e-9
    print(f"\nskew at {TYPICAL}: ngspice {ngspice * 1e12:.2f} ps from {earliest} to {latest}, "
          f"OpenSTA {reported * 1e12:.2f} ps")
    assert skew_agrees(ngspice, reported)


def test_a_doubled_or_halved_skew_is_caught(simulated, opensta):
    figures, _ = opensta
    _, ngspice, _, _ = t.spread(simulated.rise)
    reported = figures["typ.rise.skew_ns"] * 1e-9
    assert not skew_agrees(ngspice, 2 * reported)
    assert not skew_agrees(ngspice, reported / 2)


def test_typical_clock_cell_power_matches_the_supply(simulated, opensta):
    figures, _ = opensta
    reported = figures["typ.clock_power_w"]
    print(f"\nclock cell power at {TYPICAL}: ngspice supply {simulated.power * 1e6:.3f} uW, "
          f"OpenSTA {reported * 1e6:.3f} uW, difference {(simulated.power / reported - 1) * 100:+.2f}%")
    assert supply_agrees(simulated.power, reported)
    assert not supply_agrees(simulated.power, 2 * reported)
    assert not supply_agrees(simulated.power, reported / 2)


def test_a_swapped_edge_is_caught_on_the_kit_build(scenes, tmp_path_factory):
    kit = t.read_build(KIT)
    shape = characterize.waveform(characterize.configuration(CONFIG))
    run, = t.simulate([kit], [typical_scene()], shape, tmp_path_factory.mktemp("kit_tree") / "runs", 1, io.StringIO())
    figures, _ = t.opensta(kit, scenes, tmp_path_factory.mktemp("kit_sta"))
    reported = figures["typ.rise.latency_max_ns"] * 1e-9

    # exsyl_clkbuf_4 is sized for equal edges, so only the kit tree's falling edge is far enough from its rising one
    assert insertion_agrees(t.spread(run.rise)[0], reported)
    assert not insertion_agrees(t.spread(run.fall)[0], reported)


def test_typical_clock_power_matches_the_hand_figure(central, typical, opensta):
    _, reported = opensta
    hand = t.clock_power(central, typical, t.Libraries(typical, central.exsyl_libs["tt"]))
    print(f"\nclock switching power at {TYPICAL}: hand {hand * 1e6:.4f} uW, OpenSTA {reported['typ'] * 1e6:.4f} uW")
    assert power_agrees(hand, reported["typ"])


def test_half_the_supply_in_the_hand_figure_is_caught(central, typical, opensta):
    _, reported = opensta
    halved = dataclasses.replace(typical, vdd=typical.vdd / 2)
    hand = t.clock_power(central, halved, t.Libraries(typical, central.exsyl_libs["tt"]))
    assert hand / reported["typ"] == pytest.approx(0.25, rel=1e-3)
    assert not power_agrees(hand, reported["typ"])


# ngspice output

def ngspice_output(central, supply):
    lines = [f"{edge}{index} = 2.7e-10" for index in range(len(central.tree.flops)) for edge in ("rise", "fall")]
    if supply is not None:
        lines.append(f"supply = {supply}")
    return "\n".join(lines) + "\n"


def test_the_supply_measure_gives_the_clock_cell_power(central, typical):
    run = t.measured(central, typical, ngspice_output(central, "-1.8e-13"))
    assert run.power == pytest.approx(1.8e-13 * typical.vdd / central.period)


@pytest.mark.parametrize("supply, says", [
    (None, "supply"),
    ("1.8e-13", "not a positive power"),
    ("-1.8e-1x", "supply"),
])
def test_a_missing_or_wrong_supply_measure_fails(central, typical, supply, says):
    with pytest.raises((t.ClockTreeError, characterize.CharacterizationError), match=says):
        t.measured(central, typical, ngspice_output(central, supply))


# a one-buffer chain built by hand

CHAIN = CASES / "clock_tree_chain.spef"
CORNER = characterize.Corner(TYPICAL, "mos_tt", 1.2, 25.0)
SCENE = block_setup.Scene("typ", "tt", "TYP_LIBS", CORNER)
STRAIGHT = ((0.0, 1.0), (0.0, 1.0))


def chain_build(period, name="chain", master="exsyl_clkbuf_4"):
    buffer = t.Instance("clock_0", master, (("A", "clk"), ("X", "leaf")))
    flop = t.Instance("count_0", FLIP_FLOP, (("CLK", "leaf"),))
    tree = t.Tree(("clk", "leaf"), (buffer,), (flop,))
    return t.Build(name, CASES, tree, spef.read(CHAIN), period, 0.0966e-9, {"tt": [], "ss": []})


def port_crossings(text, vdd):
    """Times at which the deck's clock source crosses half the supply."""
    words = re.search(rf"^Vclock {t.PORT} 0 pwl\((.*)\)$", text, re.M)[1].split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    return [t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 < vdd / 2 <= v1 or v0 > vdd / 2 >= v1]


@pytest.mark.parametrize("shape", [STRAIGHT, characterize.waveform(characterize.configuration(CONFIG))])
def test_the_falling_clock_edge_lies_half_a_period_after_the_rising_one(shape):
    text = t.deck(chain_build(2e-9), CORNER, t.Libraries(CORNER, []), shape)
    rise, fall = port_crossings(text, CORNER.vdd)
    assert fall - rise == pytest.approx(1e-9, rel=1e-6)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", text, re.M)[1])
    assert stop == pytest.approx(rise + 2e-9, rel=1e-6)


def test_a_period_whose_half_lets_the_tree_settle_gives_the_figures_of_a_long_one(tmp_path):

    # the leaf's 1 kohm and 100 fF settle within 1 ns but not within 0.5 ns. At 2 ns, a falling edge a quarter
    # period after the rising one would start before the leaf settles, and the run at 1 ns shows by how much.
    builds = [chain_build(5e-9, "long"), chain_build(2e-9, "short"), chain_build(1e-9, "quarter")]
    long, short, quarter = t.simulate(builds, [SCENE], STRAIGHT, tmp_path / "runs", 1, io.StringIO())
    assert short.rise["count_0"] == pytest.approx(long.rise["count_0"], abs=0.1e-12)
    assert short.fall["count_0"] == pytest.approx(long.fall["count_0"], abs=0.1e-12)
    assert short.power * 2e-9 == pytest.approx(long.power * 5e-9, rel=1e-3)
    assert abs(quarter.fall["count_0"] - long.fall["count_0"]) > 0.5e-12
    assert abs(quarter.power * 1e-9 / (long.power * 5e-9) - 1) > 3e-3


# missing views

@pytest.mark.parametrize("master, says", [
    ("exsyl_clkbuf_4", "run signoff extract signoff/central.toml first"),
    ("sg13g2_buf_4", "run signoff extract signoff/kitref.toml first"),
    ("exsyl_clkbuf_8", f"exsyl_clkbuf_8 is not drawn yet, the families draw {', '.join(sorted(families.cells()))}"),
])
def test_a_missing_buffer_netlist_names_the_step_that_writes_it(tmp_path, master, says):
    with pytest.raises(t.ClockTreeError) as error:
        t.deck(chain_build(2e-9, master=master), CORNER, t.Libraries(CORNER, []), STRAIGHT, tmp_path)
    assert str(error.value) == f"{master}: the extracted netlist {tmp_path / f'{master}.spice'} is missing; {says}"


def test_a_garbled_buffer_netlist_keeps_its_own_cause(tmp_path):
    (tmp_path / "exsyl_clkbuf_4.spice").write_text("* no subcircuit\n")
    with pytest.raises(t.ClockTreeError, match=r"exsyl_clkbuf_4.spice has no \.subckt exsyl_clkbuf_4$"):
        t.deck(chain_build(2e-9), CORNER, t.Libraries(CORNER, []), STRAIGHT, tmp_path)


def test_a_buffer_netlist_whose_ports_are_not_the_record_pins_fails(tmp_path):
    (tmp_path / "exsyl_clkbuf_4.spice").write_text(".subckt exsyl_clkbuf_4 A Y VDD VSS\n.ends\n")
    with pytest.raises(t.ClockTreeError, match=r"exsyl_clkbuf_4 has ports A Y VDD VSS, not A, X"):
        t.deck(chain_build(2e-9), CORNER, t.Libraries(CORNER, []), STRAIGHT, tmp_path)


@pytest.mark.parametrize("cell, says", [
    ("exsyl_buf_6", "; run make views first"),
    ("exsyl_clkbuf_8", f"; exsyl_clkbuf_8 is not drawn yet, the families draw {', '.join(sorted(families.cells()))}"),
    ("sg13g2_nobuf_4", ""),
])
def test_a_cell_missing_from_the_liberty_names_the_step_that_writes_it(cell, says):
    libraries = t.Libraries(CORNER, [CASES / "verilog_small.lib"])
    assert libraries.capacitance("exsyl_clkbuf_4", "A") == pytest.approx((4.12e-15, 3.94e-15))
    with pytest.raises(t.ClockTreeError) as error:
        libraries.capacitance(cell, "A")
    assert str(error.value) == (f"no Liberty of {block.kit_liberty(CORNER)}, {CASES / 'verilog_small.lib'} "
                                f"has cell {cell}{says}")


@pytest.mark.parametrize("workers", ["0", "-1", "two"])
def test_workers_below_one_are_refused(capsys, workers):
    with pytest.raises(SystemExit) as raised:
        t.main(["--workers", workers])
    assert raised.value.code == 2
    assert "--workers" in capsys.readouterr().err


@pytest.mark.parametrize("process, says", [
    ("tt", r"has 2 \[\[corner\]\] rows of process tt \(typ_1p20V_25C, slow_1p08V_125C\)"),
    ("ff", r"has no \[\[corner\]\] of process ss"),
])
def test_a_configuration_without_one_row_a_scene_is_refused_in_one_line(tmp_path, process, says):
    limits = (ROOT / "signoff" / "central.limits.toml").read_text()
    assert limits.count('process = "ss"') == 1
    (tmp_path / "limits.toml").write_text(limits.replace('process = "ss"', f'process = "{process}"'))
    text = CONFIG.read_text()
    config = tmp_path / "central.toml"
    config.write_text(re.sub(r"^include = .*$", f'include = "{tmp_path / "limits.toml"}"', text, count=1, flags=re.M))
    log = io.StringIO()
    assert t.main([str(CENTRAL), "--config", str(config)], io.StringIO(), log) == 1
    assert re.fullmatch(rf"clock_tree: {re.escape(str(config))} {says}, .*\n", log.getvalue())


def test_a_binary_liberty_fails_in_one_line(tmp_path):
    (tmp_path / "binary.lib").write_bytes(bytes(range(256)))
    with pytest.raises(t.ClockTreeError, match=r"^the Liberty .*binary\.lib is not text: byte 128 is not UTF-8$"):
        t.Libraries(CORNER, [tmp_path / "binary.lib"])


def test_a_cell_of_a_scratch_record_is_ours(scratch_record, tmp_path):
    with pytest.raises(t.ClockTreeError) as error:
        t.deck(chain_build(2e-9, master="scratch_clock_4"), CORNER, t.Libraries(CORNER, []), STRAIGHT, tmp_path)
    assert str(error.value).endswith("scratch_clock_4.spice is missing; run signoff extract signoff/central.toml first")
    with pytest.raises(t.ClockTreeError, match=r"has cell scratch_clock_4; run make views first$"):
        t.Libraries(CORNER, [CASES / "verilog_small.lib"]).capacitance("scratch_clock_4", "I")
