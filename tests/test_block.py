import os
import re
import subprocess
from pathlib import Path

import pytest

from exsyl import block, characterize, clock_tree

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CENTRAL = ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6", "exsyl_clkbuf_4"]
FULL = characterize.configuration(ROOT / "signoff" / "exsyl.toml")["library"]["cells"]
BUILD = ROOT / "build" / "block" / "central"
KIT_BUILD = ROOT / "build" / "block" / "central_kit"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def instances(rtl):
    return re.findall(r"^\s+(\w+) (\w+) \(", rtl, re.MULTILINE)


# register transfer level

def test_central_rtl_names_each_cell_once():
    found = instances(block.counter_rtl(CENTRAL))
    masters = [master for master, _ in found]
    assert all(masters.count(name) == 1 for name in CENTRAL)
    assert masters.count("sg13g2_dfrbp_1") == 8
    assert ("exsyl_clkbuf_4", "clock_0") in found
    assert len(found) == 12


def test_full_rtl_chains_the_clock_buffers_by_drive():
    rtl = block.counter_rtl(FULL)
    found = instances(rtl)
    assert [master for master, name in found if name.startswith("clock_")] == \
        ["exsyl_clkbuf_2", "exsyl_clkbuf_4", "exsyl_clkbuf_8"]
    outputs = [master for master, name in found if name.startswith("output_")]
    assert sorted(outputs) == sorted(name for name in FULL if "clkbuf" not in name)
    assert "exsyl_clkbuf_8 clock_2 (.A(clock_tree[2]), .X(clock_tree[3]));" in rtl
    assert ".CLK(clock_tree[3])" in rtl


def test_central_configuration_gives_the_central_rtl():
    config = characterize.configuration(ROOT / "signoff" / "central.toml")
    assert config["library"]["cells"] == CENTRAL
    assert block.counter_rtl(config["library"]["cells"]) == block.counter_rtl(CENTRAL)


def test_kit_clock_replaces_the_chain_only():
    found = instances(block.counter_rtl(CENTRAL, clock="kit"))
    assert ("sg13g2_buf_4", "clock_0") in found
    assert {master for master, _ in found} == {"sg13g2_buf_4", "sg13g2_dfrbp_1", "exsyl_inv_1", "exsyl_inv_3",
                                               "exsyl_buf_6"}
    full = instances(block.counter_rtl(FULL, clock="kit"))
    assert [master for master, name in full if name.startswith("clock_")] == \
        ["sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8"]


@pytest.mark.parametrize("name, message", [
    ("exsyl_nand2_1", "built by no family"),
    ("exsyl_inv", "built by no family"),
    ("nokit_inv_1", "no exsyl cell"),
    ("sg13g2_inv_1", "no exsyl cell"),
])
def test_cell_that_no_family_builds_fails(name, message):
    with pytest.raises(block.BlockError, match=message):
        block.counter_rtl(CENTRAL + [name])


def test_set_errors():
    with pytest.raises(block.BlockError, match="no clock buffer"):
        block.counter_rtl(["exsyl_inv_1"])
    with pytest.raises(block.BlockError, match="twice"):
        block.counter_rtl(CENTRAL + ["exsyl_inv_1"])
    with pytest.raises(block.BlockError, match="9 output cells"):
        block.counter_rtl(["exsyl_clkbuf_4"] + [f"exsyl_inv_{drive}" for drive in range(1, 10)])
    with pytest.raises(block.BlockError, match="exsyl or kit"):
        block.counter_rtl(CENTRAL, clock="nokit")


def test_eight_output_cells_fit():
    rtl = block.counter_rtl(["exsyl_clkbuf_4"] + [f"exsyl_inv_{drive}" for drive in range(1, 9)])
    assert "assign q[" not in rtl


def test_rtl_counts_in_simulation(tmp_path):
    (tmp_path / "counter.v").write_text(block.counter_rtl(CENTRAL))
    sources = [tmp_path / "counter.v", CASES / "counter_bench.v", KIT_VERILOG / "sg13g2_stdcell.v",
               KIT_VERILOG / "sg13g2_udp.v",
               *(ROOT / "verilog" / f"{name}.v" for name in CENTRAL)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=120)
    assert "errors 0" in run.stdout, run.stdout[-2000:]


# views for the flow

def test_cells_mk_names_the_views():
    config = characterize.configuration(ROOT / "signoff" / "central.toml")
    text = block.cells_mk(config, CENTRAL)
    assert f"EXSYL_TYP_LIBS = {ROOT / 'lib' / 'exsyl_typ_1p20V_25C.lib'}" in text
    assert f"EXSYL_SLOW_LIBS = {ROOT / 'lib' / 'exsyl_slow_1p08V_125C.lib'}" in text
    assert str(ROOT / "build" / "lef" / "exsyl_buf_6.lef") in text
    assert str(ROOT / "build" / "gds" / "exsyl_clkbuf_4.gds") in text
    assert "CLOCK_BUFFERS = exsyl_clkbuf_4\n" in text
    assert "export KEEP_CELLS = exsyl_clkbuf_4 exsyl_inv_1 exsyl_inv_3 exsyl_buf_6\n" in text
    kit = block.cells_mk(config, CENTRAL, clock="kit")
    assert "CLOCK_BUFFERS = sg13g2_buf_4\n" in kit


def test_missing_view_fails(tmp_path):
    config = characterize.configuration(ROOT / "signoff" / "central.toml")
    with pytest.raises(block.BlockError, match="views missing.*exsyl_inv_1.lef"):
        block.cells_mk(config, CENTRAL, root=tmp_path)


def test_corner_names():
    assert block.corner_kind("typ_1p20V_25C") == "typ"
    assert block.corner_kind("slow_1p08V_125C") == "slow"
    with pytest.raises(block.BlockError, match="neither"):
        block.corner_kind("fast_1p32V_m40C")


# flow steps

def fake_flow(monkeypatch, **settings):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "fake_flow"))
    for key, value in settings.items():
        monkeypatch.setenv(key, value)


def test_failed_step_names_step_and_log(monkeypatch, tmp_path):
    fake_flow(monkeypatch, FAKE_FAIL="cts")
    folder = tmp_path / "central"
    with pytest.raises(block.BlockError, match=r"flow step cts failed with exit code 2, see .*cts\.out") as caught:
        block.build(ROOT / "signoff" / "central.toml", folder, steps=("floorplan", "place", "cts", "route"),
                    log=open(os.devnull, "w"))
    assert "error in cts" in str(caught.value)
    assert (folder / "counter.v").is_file() and (folder / "cells.mk").is_file()
    assert not (folder / "route.out").exists()


def test_stalled_step_fails(monkeypatch, tmp_path):
    fake_flow(monkeypatch, FAKE_STALL="place")
    with pytest.raises(block.BlockError, match="flow step place ran past 2 s"):
        block.run_step(tmp_path, "place", 1, timeout=2)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(block.BlockError, match="FLOW_HOME"):
        block.build(ROOT / "signoff" / "central.toml", tmp_path / "central", log=open(os.devnull, "w"))
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(block.BlockError, match="FLOW_HOME"):
        block.flow_home()


# masters in the synthesised netlist (R1)

def test_case_netlist_masters():
    assert block.synthesised_masters(CASES / "counter_synth.v") == {
        "exsyl_clkbuf_4": 1, "sg13g2_dfrbp_1": 1, "exsyl_inv_1": 1, "sg13g2_buf_1": 1}
    block.check_synthesis(CASES / "counter_synth.v", ["exsyl_clkbuf_4", "exsyl_inv_1"])
    with pytest.raises(block.BlockError, match="no instance of exsyl_buf_6"):
        block.check_synthesis(CASES / "counter_synth.v", ["exsyl_clkbuf_4", "exsyl_buf_6"])


def test_empty_or_missing_netlist_fails(tmp_path):
    (tmp_path / "empty.v").write_text("module counter (clk);\n input clk;\nendmodule\n")
    with pytest.raises(block.BlockError, match="holds no cell instance"):
        block.synthesised_masters(tmp_path / "empty.v")
    with pytest.raises(block.BlockError, match="cannot read"):
        block.synthesised_masters(tmp_path / "missing.v")


def test_synthesised_central_block_holds_exsyl_masters():
    masters = block.synthesised_masters(block.results(BUILD) / "1_2_yosys.v")
    assert all(masters.get(name) == 1 for name in CENTRAL)
    kit = block.synthesised_masters(block.results(KIT_BUILD) / "1_2_yosys.v")
    assert kit.get("sg13g2_buf_4") == 1 and "exsyl_clkbuf_4" not in kit
    assert all(kit.get(name) == 1 for name in CENTRAL if "clkbuf" not in name)


# masters in the final database (R2)

def test_final_database_holds_every_central_cell():
    masters = block.final_masters(block.results(BUILD) / "6_final.odb")
    assert block.missing_cells(masters, CENTRAL) == []
    assert masters["sg13g2_dfrbp_1"] == 8
    assert masters["exsyl_clkbuf_4"] >= 2


def test_final_database_lacking_a_cell_fails():
    odb = block.results(BUILD) / "6_final.odb"
    with pytest.raises(block.BlockError, match="no instance of exsyl_inv_6, exsyl_inv_12, exsyl_buf_3"):
        block.check_final(odb, FULL)
    kit_odb = block.results(KIT_BUILD) / "6_final.odb"
    with pytest.raises(block.BlockError, match="no instance of exsyl_clkbuf_4$"):
        block.check_final(kit_odb, CENTRAL)


def test_missing_or_garbled_database_fails(tmp_path):
    with pytest.raises(block.BlockError, match="missing"):
        block.final_masters(tmp_path / "6_final.odb")
    (tmp_path / "6_final.odb").write_text("not a database\n")
    with pytest.raises(block.BlockError, match="could not read"):
        block.final_masters(tmp_path / "6_final.odb")


# figures

REPORT = """figure core_area_um2 100.5
figure cell_area_um2 20
figure clock_cell_area_um2 5
figure clock_cells 4
scene typ
Clock clock
rise -> rise
    min     max
 0.0000  0.0000 source latency
 0.2000         network latency count_5/CLK
         0.2100 network latency count_4/CLK
---------------
 0.2000  0.2100 latency
         0.0100 skew
fall -> fall
 0.1900  0.2050 latency
         0.0150 skew
Clock                2.0e-05 1.0e-05 1.0e-09 3.0e-05  16.1%
Total                2.0e-04 4.0e-05 9.0e-09 2.4e-04 100.0%
scene slow
Clock clock
rise -> rise
 0.3000  0.3200 latency
         0.0200 skew
fall -> fall
 0.2900  0.3000 latency
         0.0100 skew
Clock                1.0e-05 1.0e-05 1.0e-09 2.0e-05  16.1%
Total                1.0e-04 3.0e-05 9.0e-09 1.3e-04 100.0%
worst slack max 3.0
worst slack min 0.25
done
"""


def test_report_figures():
    figures = block.parse_figures(REPORT)
    assert figures["typ.rise.latency_max_ns"] == 0.21
    assert figures["typ.rise.latency_min_ns"] == 0.2
    assert figures["typ.fall.skew_ns"] == 0.015
    assert figures["slow.rise.latency_max_ns"] == 0.32
    assert figures["slow.clock_power_w"] == 2.0e-05
    assert figures["typ.total_power_w"] == 2.4e-04
    assert figures["worst_min_slack_ns"] == 0.25
    assert figures["core_area_um2"] == 100.5


@pytest.mark.parametrize("old, new, message", [
    ("done\n", "", "stops before its end"),
    ("figure clock_cells 4\n", "", "has no clock_cells"),
    ("figure clock_cells 4\n", "figure clock_cells four\n", "is not a number"),
    ("figure clock_cells 4\n", "figure clock_cells\n", "cannot read"),
    (" 0.3000  0.3200 latency\n", "", "has no slow.rise.latency_min_ns"),
    (" 0.3000  0.3200 latency\n", " 0.3000  x.32 latency\n", "is not a number"),
    ("worst slack min 0.25\n", "", "has no worst_min_slack_ns"),
])
def test_garbled_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(block.BlockError, match=message):
        block.parse_figures(REPORT.replace(old, new, 1))


def test_measure_needs_a_build(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read .*cells.mk"):
        block.measure(tmp_path)
    (tmp_path / "cells.mk").write_text("EXSYL_TYP_LIBS = a.lib\nEXSYL_SLOW_LIBS = b.lib\n")
    with pytest.raises(block.BlockError, match="6_final.odb is missing"):
        block.measure(tmp_path)


def test_comparison_table():
    figures = block.parse_figures(REPORT)
    table = block.comparison([("central", figures), ("central_kit", figures)])
    assert "Insertion delay, typ (ps)" in table and "210.0" in table
    assert table.splitlines()[1].split() == ["Figure", "central", "central_kit"]


# areas by hand from the DEF and the LEF sizes

def lef_sizes(paths):
    sizes = {}
    for path in paths:
        for name, width, height in re.findall(r"^MACRO (\w+)$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text(),
                                              re.M | re.S):
            sizes[name] = float(width) * float(height)
    return sizes


def test_areas_match_a_sum_over_the_def(tmp_path):
    figures, _ = clock_tree.opensta(clock_tree.read_build(BUILD), tmp_path)
    text = (block.results(BUILD) / "6_final.def").read_text()
    rows = re.findall(r"^ROW \S+ CoreSite \d+ \d+ \w+ DO (\d+) BY 1 STEP 480 0 ;$", text, re.M)
    assert len(rows) == 28
    assert figures["core_area_um2"] == pytest.approx(sum(int(sites) * 0.48 * 3.78 for sites in rows), rel=1e-9)

    sizes = lef_sizes([block.flow_home() / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef",
                       *(ROOT / "build" / "lef" / f"{name}.lef" for name in CENTRAL)])
    masters = re.findall(r"^\s+- \S+ (\w+) \+", text[text.index("COMPONENTS"):text.index("END COMPONENTS")], re.M)
    assert len(masters) > 2000
    cells = sum(sizes[master] for master in masters if not master.startswith("sg13g2_fill_"))
    assert figures["cell_area_um2"] == pytest.approx(cells, rel=1e-9)
    clock = sum(sizes[master] for master in masters if master == "exsyl_clkbuf_4")
    assert figures["clock_cell_area_um2"] == pytest.approx(clock, rel=1e-9)
