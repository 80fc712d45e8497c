import copy
import io
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from exsyl import block, block_setup, characterize, clock_tree, families
from exsyl.families import Family

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CENTRAL = ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6", "exsyl_clkbuf_4"]
FULL = characterize.configuration(ROOT / "signoff" / "exsyl.toml")["library"]["cells"]
BUILD = ROOT / "build" / "block" / "central"
KIT_BUILD = ROOT / "build" / "block" / "central_kit"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CENTRAL_CONFIG = ROOT / "signoff" / "central.toml"
LIBS = {"typ_1p20V_25C": "build/lib/central/exsyl_typ_1p20V_25C.lib",
        "slow_1p08V_125C": "build/lib/central/exsyl_slow_1p08V_125C.lib"}

# the committed library Liberty, which holds every cell of the central set and more
COMMITTED = {corner: f"lib/{Path(path).name}" for corner, path in LIBS.items()}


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
    ("exsyl_nand2_1", r"^exsyl_nand2_1 is built by no family of the library, whose cells are .*exsyl_inv_N"),
    ("exsyl_inv", "^exsyl_inv is built by no family"),
    ("nokit_inv_1", "^nokit_inv_1 is built by no family"),
    ("sg13g2_inv_1", "^sg13g2_inv_1 is a kit cell, and the set lists cells of the library's families$"),
])
def test_cell_that_no_family_builds_fails(name, message):
    with pytest.raises(block.BlockError, match=message):
        block.counter_rtl(CENTRAL + [name])


# roles from a scratch record

def scratch(kind, prefix, function, output, drives):
    return Family(prefix=prefix, kind=kind, label="Scratch", function=function, input="I", output=output,
                  inner=(), kit="sg13g2_buf_{drive}" if function == "I" else "sg13g2_inv_{drive}", drives=drives,
                  draw=lambda drive, table: None)


SCRATCH = (scratch("clock buffer", "scratch_clock", "I", "Z", {3: (2,), 5: (4, 8)}),
           scratch("inverter", "scratch_not", "!I", "ZN", {2: (2,)}),
           scratch("buffer", "scratch_pass", "I", "Z", {1: (1,)}))


@pytest.fixture
def scratch_records(monkeypatch):
    real = families.records()
    monkeypatch.setattr(families, "records", lambda: real + SCRATCH)


def test_roles_come_from_the_record(scratch_records):
    rtl = block.counter_rtl(["scratch_pass_1", "exsyl_buf_6", "scratch_clock_3", "scratch_not_2", "exsyl_inv_1"])
    assert "    scratch_clock_3 clock_0 (.I(clock_tree[0]), .Z(clock_tree[1]));" in rtl
    found = [line.split()[:2] for line in rtl.splitlines() if "output_" in line]
    assert found == [["exsyl_inv_1", "output_0"], ["scratch_not_2", "output_1"], ["scratch_pass_1", "output_2"],
                     ["exsyl_buf_6", "output_3"]]

    # the inverting function takes the inverted count, on the record's pins
    assert "    scratch_not_2 output_1 (.I(count_n[1]), .ZN(q[1]));" in rtl
    assert "    scratch_pass_1 output_2 (.I(count[2]), .Z(q[2]));" in rtl
    assert "    exsyl_inv_1 output_0 (.A(count_n[0]), .Y(q[0]));" in rtl


def test_the_chain_follows_the_drive_of_every_clock_record(scratch_records):
    chain, outputs = block.plan(["exsyl_clkbuf_4", "exsyl_inv_1", "scratch_clock_3"])
    assert (chain, outputs) == (["scratch_clock_3", "exsyl_clkbuf_4"], ["exsyl_inv_1"])
    chain, _ = block.plan(["scratch_clock_3", "exsyl_inv_1", "exsyl_clkbuf_4"])
    assert chain == ["scratch_clock_3", "exsyl_clkbuf_4"]


def test_the_kit_buffer_is_the_record_kit_cell(scratch_records):

    # scratch_clock_3 is compared with sg13g2_buf_2, so the record and not the drive names the kit buffer
    assert block.kit_buffer("scratch_clock_3") == "sg13g2_buf_2"
    assert block.kit_buffer("exsyl_clkbuf_4") == "sg13g2_buf_4"
    rtl = block.counter_rtl(["scratch_clock_3", "scratch_not_2"], clock="kit")
    assert "    sg13g2_buf_2 clock_0 (.A(clock_tree[0]), .X(clock_tree[1]));" in rtl

    # a drive that the record does not list takes the kit pattern at its own drive
    assert block.kit_buffer("scratch_clock_16") == "sg13g2_buf_16"
    assert block.kit_buffer("exsyl_clkbuf_8") == "sg13g2_buf_8"


def test_a_kit_buffer_that_is_not_one_cell_fails(scratch_records):
    with pytest.raises(block.BlockError, match=r"^scratch_clock_5 is compared with sg13g2_buf_4 and sg13g2_buf_8, "
                                               r"and a kit clock takes one kit buffer in its place$"):
        block.counter_rtl(["scratch_clock_5", "exsyl_inv_1"], clock="kit")
    for name in ("scratch_not_2", "scratch_pass_1", "exsyl_buf_6"):
        with pytest.raises(block.BlockError, match=f"^{name} is no clock buffer$"):
            block.kit_buffer(name)
    assert block.counter_rtl(["scratch_clock_5", "exsyl_inv_1"]).count("scratch_clock_5 clock_0") == 1


def test_a_family_module_that_does_not_import_is_one_line(monkeypatch, tmp_path):
    def broken():
        raise families.BuildError("family module cells.nokit does not import: SyntaxError: invalid syntax")

    monkeypatch.setattr(families, "records", broken)
    log = io.StringIO()
    assert block.main(["rtl", str(CENTRAL_CONFIG)], log=log) == 1
    assert log.getvalue() == "block: family module cells.nokit does not import: SyntaxError: invalid syntax\n"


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
    assert f"EXSYL_TYP_LIBS = {ROOT / LIBS['typ_1p20V_25C']}" in text
    assert f"EXSYL_SLOW_LIBS = {ROOT / LIBS['slow_1p08V_125C']}" in text
    assert f"EXSYL_LEFS = {' '.join(str(ROOT / 'lef' / f'{name}.lef') for name in CENTRAL)}\n" in text
    assert str(ROOT / "build" / "gds" / "exsyl_clkbuf_4.gds") in text
    assert "CLOCK_BUFFERS = exsyl_clkbuf_4\n" in text
    assert "export KEEP_CELLS = exsyl_clkbuf_4 exsyl_inv_1 exsyl_inv_3 exsyl_buf_6\n" in text
    kit = block.cells_mk(config, CENTRAL, clock="kit")
    assert "CLOCK_BUFFERS = sg13g2_buf_4\n" in kit


def write_gds(path, structure):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(structure)
    cell.shapes(layout.layer(189, 4)).insert(kdb.Box(0, 0, 1440, 3780))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.fixture
def views(tmp_path):
    """A root holding the central set's LEF, GDS and Liberty files where signoff/central.toml names them, and
    the library's Liberty in lib/."""
    root = tmp_path / "views"
    (root / "lef").mkdir(parents=True)
    (root / "lib").mkdir()
    for name in CENTRAL:
        shutil.copy(ROOT / "lef" / f"{name}.lef", root / "lef")
        write_gds(root / "build" / "gds" / f"{name}.gds", name)
    for corner, path in LIBS.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / COMMITTED[corner], root / path)
        shutil.copy(ROOT / COMMITTED[corner], root / COMMITTED[corner])
    return root


def central_views(root, cells=CENTRAL):
    return block.cells_mk(characterize.configuration(CENTRAL_CONFIG), cells, root=root)


def test_complete_views_pass(views):
    text = central_views(views)
    assert f"EXSYL_TYP_LIBS = {views / LIBS['typ_1p20V_25C']}\n" in text
    assert f"EXSYL_SLOW_LIBS = {views / LIBS['slow_1p08V_125C']}\n" in text
    assert f"EXSYL_GDS = {' '.join(str(views / 'build' / 'gds' / f'{name}.gds') for name in CENTRAL)}\n" in text


@pytest.mark.parametrize("corner", list(LIBS))
def test_cell_absent_from_a_liberty_fails(views, corner):
    shutil.copy(CASES / "block_without_buf_6.lib", views / LIBS[corner])
    message = (rf"^exsyl_buf_6 has no cell group in the {corner} Liberty {re.escape(str(views / LIBS[corner]))}; "
               r"run make lib first$")
    with pytest.raises(block.BlockError, match=message):
        central_views(views)


def test_build_names_the_step_that_writes_the_liberty(monkeypatch, views, tmp_path):
    fake_flow(monkeypatch)
    shutil.copy(CASES / "block_without_buf_6.lib", views / LIBS["slow_1p08V_125C"])
    with pytest.raises(block.BlockError, match=r"; run make lib first$"):
        block.build(CENTRAL_CONFIG, tmp_path / "central", log=open(os.devnull, "w"), root=views)


@pytest.mark.parametrize("folder, step", [
    ("lib", "make views"),
    ("build/lib", "make lib"),
    ("build/lib/central", "make lib"),
    ("build/lib/new", "python -m exsyl.characterize signoff/other.toml --out {root}/build/lib/new"),
    ("elsewhere", "python -m exsyl.characterize signoff/other.toml --out {root}/elsewhere"),
])
def test_the_liberty_step_follows_the_folder(tmp_path, folder, step):
    path = tmp_path / folder / "exsyl_typ_1p20V_25C.lib"
    assert block.liberty_step(path, tmp_path, "signoff/other.toml") == step.format(root=tmp_path)


def test_lef_of_another_macro_fails(views):
    shutil.copy(ROOT / "lef" / "exsyl_inv_3.lef", views / "lef" / "exsyl_inv_1.lef")
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1 has no MACRO exsyl_inv_1 in its LEF .*/lef/exsyl_inv_1\.lef; "
                                               r"run make views first$"):
        central_views(views)


def test_gds_without_the_structure_fails(views):
    write_gds(views / "build" / "gds" / "exsyl_clkbuf_4.gds", "exsyl_clkbuf_8")
    with pytest.raises(block.BlockError, match=r"^exsyl_clkbuf_4 has no structure exsyl_clkbuf_4 in its GDS "
                                               r".*/exsyl_clkbuf_4\.gds; run make cells first$"):
        central_views(views)


@pytest.mark.parametrize("path, message", [
    ("lef/exsyl_inv_3.lef", r"^exsyl_inv_3 has no LEF because .*/views/lef/exsyl_inv_3\.lef is missing; "
                            r"run make views first$"),
    ("build/gds/exsyl_buf_6.gds", r"^exsyl_buf_6 has no GDS because .*/build/gds/exsyl_buf_6\.gds is missing; "
                                  r"run make cells first$"),
    (LIBS["typ_1p20V_25C"], r"^the typ_1p20V_25C Liberty .*/build/lib/central/exsyl_typ_1p20V_25C\.lib is "
                           r"missing; run make lib first$"),
    (LIBS["slow_1p08V_125C"], r"^the slow_1p08V_125C Liberty .*/build/lib/central/exsyl_slow_1p08V_125C\.lib "
                             r"is missing"),
])
def test_missing_view_file_fails(views, path, message):
    (views / path).unlink()
    with pytest.raises(block.BlockError, match=message):
        central_views(views)


def test_missing_build_folder_fails(tmp_path):
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1 has no LEF because .*exsyl_inv_1\.lef is missing"):
        central_views(tmp_path)


def test_cell_not_drawn_is_named(views):
    with pytest.raises(block.BlockError, match=r"^exsyl_clkbuf_2 has no LEF because .*/exsyl_clkbuf_2\.lef is "
                                               r"missing; exsyl_clkbuf_2 is not drawn yet, the families draw "
                                               r".*exsyl_inv_1"):
        central_views(views, CENTRAL + ["exsyl_clkbuf_2"])


@pytest.mark.parametrize("corner", list(LIBS))
def test_garbled_liberty_fails(views, corner):
    shutil.copy(CASES / "block_garbled.lib", views / LIBS[corner])
    with pytest.raises(block.BlockError,
                       match=rf"^{corner} Liberty: .*{LIBS[corner]} does not parse as Liberty: line "):
        central_views(views)


def test_liberty_of_two_libraries_fails(views):
    text = (views / LIBS["typ_1p20V_25C"]).read_text()
    (views / LIBS["typ_1p20V_25C"]).write_text(text + text)
    with pytest.raises(block.BlockError,
                       match=r"^typ_1p20V_25C Liberty: .* holds the top-level groups library, library"):
        central_views(views)


def test_garbled_gds_fails(views):
    path = views / "build" / "gds" / "exsyl_inv_3.gds"
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_3: cannot read the GDS .*/exsyl_inv_3\.gds: "
                                               r"Unexpected end-of-file"):
        central_views(views)
    path.write_text("exsyl_inv_3\n")
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_3: .*/exsyl_inv_3\.gds is no GDSII stream$"):
        central_views(views)
    path.write_bytes(b"")
    with pytest.raises(block.BlockError, match="is no GDSII stream"):
        central_views(views)


def test_garbled_lef_fails(views):
    path = views / "lef" / "exsyl_inv_1.lef"
    shutil.copy(CASES / "block_macro_without_end.lef", path)
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1: MACRO exsyl_inv_1 of the LEF .* has no END exsyl_inv_1$"):
        central_views(views)
    shutil.copy(views / "build" / "gds" / "exsyl_inv_1.gds", path)
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1: the LEF .*/exsyl_inv_1\.lef is not text$"):
        central_views(views)


def test_views_come_from_the_paths_of_the_library(views):
    config = block.configuration(CASES / "block_elsewhere.toml")

    # build/lef holds every LEF, and still the folder that [library] lef names is the one read
    shutil.copytree(views / "lef", views / "build" / "lef")
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1 has no LEF because .*/views/elsewhere/lef/exsyl_inv_1\.lef "
                                               r"is missing; no make target writes .*/views/elsewhere/lef, which "
                                               r"\[library\] of the configuration names$"):
        block.cells_mk(config, CENTRAL, root=views)

    (views / "elsewhere").mkdir()
    shutil.move(views / "lef", views / "elsewhere" / "lef")
    shutil.copy(CASES / "block_site.lef", views / "elsewhere" / "lef" / "site.lef")
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_1 has no GDS because .*/views/elsewhere/gds/exsyl_inv_1\.gds "
                                               r"is missing"):
        block.cells_mk(config, CENTRAL, root=views)

    shutil.move(views / "build" / "gds", views / "elsewhere" / "gds")
    text = block.cells_mk(config, CENTRAL, root=views)
    lefs = [views / "elsewhere" / "lef" / f"{name}.lef" for name in CENTRAL[:1]] + \
        [views / "elsewhere" / "lef" / "site.lef"] + \
        [views / "elsewhere" / "lef" / f"{name}.lef" for name in CENTRAL[1:]]
    assert f"EXSYL_LEFS = {' '.join(map(str, lefs))}\n" in text
    assert f"EXSYL_GDS = {' '.join(str(views / 'elsewhere' / 'gds' / f'{name}.gds') for name in CENTRAL)}\n" in text


def test_a_macro_in_no_lef_of_the_library_fails(views):
    config = block.configuration(CASES / "block_elsewhere.toml")
    (views / "elsewhere").mkdir()
    shutil.move(views / "lef", views / "elsewhere" / "lef")
    shutil.move(views / "build" / "gds", views / "elsewhere" / "gds")
    shutil.copy(CASES / "block_site.lef", views / "elsewhere" / "lef" / "site.lef")
    shutil.copy(ROOT / "lef" / "exsyl_inv_1.lef", views / "elsewhere" / "lef" / "exsyl_inv_3.lef")
    with pytest.raises(block.BlockError, match=r"^exsyl_inv_3 has no MACRO exsyl_inv_3 in its LEF "
                                               r".*/elsewhere/lef/exsyl_inv_3\.lef or .*/elsewhere/lef/site\.lef; "):
        block.cells_mk(config, CENTRAL, root=views)


# configurations

def derived(tmp_path, old, new, name="derived.toml"):
    """signoff/central.toml with one change, which must apply."""
    text = CENTRAL_CONFIG.read_text()
    changed = re.sub(old, new, text, count=1, flags=re.M)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


def binary(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(bytes(range(256)) * 4)
    return path


REFUSED = [
    (lambda tmp_path: CASES / "no_such.toml", r"cannot read {path}: No such file or directory"),
    (binary, r"{path} is not text: byte 128 is not UTF-8"),
    (lambda tmp_path: CASES / "block_macro_without_end.lef", r"{path} is not valid TOML: "),
    (lambda tmp_path: CASES / "block_not_a_configuration.toml",
     r"{path} is not a signoff configuration of a cell library: signoff knows no key tool"),
    (lambda tmp_path: derived(tmp_path, r"^include = .*$", 'kit = "ihp-sg13g2"'),
     r"{path} is not a signoff configuration: neither it nor a file it includes gives a kind"),
    (lambda tmp_path: ROOT / "signoff" / "kitref.toml",
     r"{path} is a configuration of kind models, and a block is built from one of kind cells"),
    (lambda tmp_path: derived(tmp_path, r"^include = .*$", '\\g<0>\nkit = "nokit"'),
     r"{path} is for kit nokit, and the block's platform is ihp-sg13g2"),
    (lambda tmp_path: derived(tmp_path, r"^cells = .*$", 'cells = "exsyl_inv_1"'),
     r"{path}: \[library\] cells must be a list of cell names, not "),
    (lambda tmp_path: derived(tmp_path, r"^cells = .*$", "cells = []"),
     r"{path}: \[library\] cells must be a list of cell names, not \[\]"),
    (lambda tmp_path: derived(tmp_path, r"^lef = .*\n", ""), r"{path} has no \[library\] lef"),
    (lambda tmp_path: derived(tmp_path, r"^layout = .*\n", ""), r"{path} has no \[library\] layout"),
    (lambda tmp_path: derived(tmp_path, r"^lef = .*$", "lef = 3"), r"{path}: \[library\] lef must be a path"),
    (lambda tmp_path: derived(tmp_path, r"^layout = .*$", 'layout = ""'),
     r"{path}: \[library\] layout must be a path or a list of paths, not ''"),
    (lambda tmp_path: derived(tmp_path, r"^lef = .*$", 'lef = ["lef/*.lef"]'),
     r"{path}: \[library\] lef lef/\*\.lef holds \* or \$, which exsyl.block does not expand"),
    (lambda tmp_path: derived(tmp_path, r"^include = .*$", "include = 3"),
     r"{path}: include must be a path or a list of paths, not 3"),
]


@pytest.mark.parametrize("command", ["rtl", "build"])
@pytest.mark.parametrize("make, says", REFUSED)
def test_a_file_that_is_no_configuration_is_refused_in_one_line(monkeypatch, tmp_path, command, make, says):
    fake_flow(monkeypatch)
    flow = Flow()
    monkeypatch.setattr(block, "subprocess", flow)
    path = make(tmp_path)
    log = io.StringIO()
    arguments = [command, str(path)] + (["--out", str(tmp_path / "block")] if command == "build" else [])
    assert block.main(arguments, log=log) == 1
    lines = log.getvalue().splitlines()
    assert len(lines) == 1
    assert re.match("block: " + says.replace("{path}", re.escape(str(path))), lines[0]), lines[0]
    assert flow.calls == []
    assert not (tmp_path / "block").exists()


def test_the_configurations_of_the_project_are_accepted():
    for name in ("central", "exsyl"):
        config = block.configuration(ROOT / "signoff" / f"{name}.toml")
        assert config["library"]["cells"] == characterize.configuration(ROOT / "signoff" / f"{name}.toml")["library"]["cells"]
    assert block.configuration(CASES / "block_not_drawn.toml")["library"]["lef"] == ["lef/{cell}.lef"]


class Flow:
    """A stand-in for subprocess in exsyl.block that records each command and its time limit."""

    STDOUT = subprocess.STDOUT
    TimeoutExpired = subprocess.TimeoutExpired

    def __init__(self, answer=None):
        self.calls = []
        self.answer = answer or (lambda command: subprocess.CompletedProcess(command, 0, "", ""))

    def run(self, command, **options):
        self.calls.append((command, options.get("timeout")))
        return self.answer(command)


def test_flow_never_starts_when_a_view_is_missing(monkeypatch, views, tmp_path):
    fake_flow(monkeypatch)
    flow = Flow(lambda command: subprocess.run(command, capture_output=True, text=True))
    monkeypatch.setattr(block, "subprocess", flow)
    folder = tmp_path / "central"
    shutil.copy(CASES / "block_without_buf_6.lib", views / LIBS["typ_1p20V_25C"])
    with pytest.raises(block.BlockError, match="exsyl_buf_6 has no cell group in the typ_1p20V_25C Liberty"):
        block.build(CENTRAL_CONFIG, folder, log=open(os.devnull, "w"), root=views)
    assert flow.calls == []
    assert not folder.exists()

    # the same build with its views whole does start the stand-in
    shutil.copy(ROOT / COMMITTED["typ_1p20V_25C"], views / LIBS["typ_1p20V_25C"])
    block.build(CENTRAL_CONFIG, folder, log=open(os.devnull, "w"), root=views, steps=("floorplan",))
    assert [command[-1] for command, _ in flow.calls] == ["floorplan"]
    assert (folder / "floorplan.out").is_file()


def test_existing_build_folder_survives_a_missing_view(monkeypatch, views, tmp_path):
    fake_flow(monkeypatch)
    folder = tmp_path / "central"
    folder.mkdir()
    (folder / "floorplan.out").write_text("an earlier build\n")
    (views / "build" / "gds" / "exsyl_inv_1.gds").unlink()
    with pytest.raises(block.BlockError, match="exsyl_inv_1 has no GDS"):
        block.build(CENTRAL_CONFIG, folder, log=open(os.devnull, "w"), root=views)
    assert (folder / "floorplan.out").read_text() == "an earlier build\n"


def test_main_reports_a_missing_view_in_one_line(monkeypatch, tmp_path):
    fake_flow(monkeypatch)
    flow = Flow()
    monkeypatch.setattr(block, "subprocess", flow)
    log = io.StringIO()
    assert block.main(["build", str(CASES / "block_not_drawn.toml"), "--out", str(tmp_path / "block")], log=log) == 1
    lines = log.getvalue().splitlines()
    assert len(lines) == 1
    assert re.fullmatch(r"block: exsyl_clkbuf_2 has no LEF because .*/lef/exsyl_clkbuf_2\.lef is missing; "
                        r"exsyl_clkbuf_2 is not drawn yet, the families draw .*", lines[0])
    assert flow.calls == []


# corners of the platform's scenes

def test_the_scenes_are_the_rows_of_process_tt_and_ss():
    config = characterize.configuration(CENTRAL_CONFIG)
    found = block.scenes(config)
    assert [(scene.name, scene.corner.name, scene.corner.section) for scene in found] == \
        [("typ", "typ_1p20V_25C", "mos_tt"), ("slow", "slow_1p08V_125C", "mos_ss")]

    # a third row of another process is no scene, and the rows' order does not matter
    config["corner"] = [config["corner"][1], {"name": "fast_1p32V_m40C", "process": "ff", "vdd": 1.32, "temp": -40},
                        config["corner"][0]]
    assert [scene.corner.name for scene in block.scenes(config)] == ["typ_1p20V_25C", "slow_1p08V_125C"]


@pytest.mark.parametrize("name", ["central", "exsyl"])
def test_the_kit_liberty_of_each_scene_is_the_row_name_file_of_the_platform(name):
    for scene in block.scenes(characterize.configuration(ROOT / "signoff" / f"{name}.toml")):
        path = block.kit_liberty(scene.corner)
        assert path == block.flow_home() / "platforms/ihp-sg13g2/lib" / f"sg13g2_stdcell_{scene.corner.name}.lib"
        assert path.is_file()


@pytest.mark.parametrize("process, says", [
    ("tt", r"^{path} has 2 \[\[corner\]\] rows of process tt \(typ_1p20V_25C, slow_1p08V_125C\), and the "
           r"platform's typ scene is timed at one$"),
    ("ff", r"^{path} has no \[\[corner\]\] of process ss, at which the platform's slow scene is timed$"),
])
def test_a_missing_or_doubled_scene_row_fails(process, says):
    config = characterize.configuration(CENTRAL_CONFIG)
    changed = copy.deepcopy(config)
    changed["corner"][1]["process"] = process
    with pytest.raises(block.BlockError, match=says.replace("{path}", "signoff/nokit.toml")):
        block.scenes(changed, "signoff/nokit.toml")
    changed["corner"][1]["process"] = "ss"
    changed["corner"][0]["process"] = "ff"
    with pytest.raises(block.BlockError, match=r"no \[\[corner\]\] of process tt, at which the platform's typ scene"):
        block.scenes(changed, "signoff/nokit.toml")


def derived_limits(tmp_path, old, new):
    """signoff/central.toml including a copy of its limits file with one change, which must apply."""
    text = (ROOT / "signoff" / "central.limits.toml").read_text()
    changed = re.sub(old, new, text, count=1, flags=re.M)
    assert changed != text
    (tmp_path / "limits.toml").write_text(changed)
    return derived(tmp_path, r"^include = .*$", f'include = "{tmp_path / "limits.toml"}"')


@pytest.mark.parametrize("process", ["tt", "ff"])
def test_build_and_compare_refuse_a_missing_or_doubled_scene_row_in_one_line(monkeypatch, tmp_path, process):
    fake_flow(monkeypatch)
    flow = Flow()
    monkeypatch.setattr(block, "subprocess", flow)
    path = derived_limits(tmp_path, r'^process = "ss"$', f'process = "{process}"')
    folder = built_folder(tmp_path / "central")
    for arguments in (["build", str(path), "--out", str(tmp_path / "block")],
                      ["compare", str(folder), "--config", str(path)]):
        log = io.StringIO()
        assert block.main(arguments, log=log) == 1
        lines = log.getvalue().splitlines()
        assert len(lines) == 1
        assert re.fullmatch(rf"block: {re.escape(str(path))} has (2|no) \[\[corner\]\] .*process (tt|ss).*", lines[0])
    assert flow.calls == []
    assert not (tmp_path / "block").exists()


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


def central_scenes():
    return block.scenes(characterize.configuration(CENTRAL_CONFIG))


def test_measure_needs_a_build(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read .*cells.mk"):
        block.measure(tmp_path, central_scenes())
    (tmp_path / "cells.mk").write_text("EXSYL_TYP_LIBS = a.lib\n")
    with pytest.raises(block.BlockError, match=r"cells.mk has no EXSYL_SLOW_LIBS$"):
        block.measure(tmp_path, central_scenes())
    (tmp_path / "cells.mk").write_text("EXSYL_TYP_LIBS = a.lib\nEXSYL_SLOW_LIBS = b.lib\n")
    with pytest.raises(block.BlockError, match="6_final.odb is missing"):
        block.measure(tmp_path, central_scenes())


def test_measure_gives_each_scene_the_kit_liberty_of_its_row(monkeypatch, tmp_path):
    fake_flow(monkeypatch)
    environments = []

    class Capture(Flow):
        def run(self, command, **options):
            environments.append(options["env"])
            return subprocess.CompletedProcess(command, 0, (CASES / "block_report.out").read_text(), "")

    monkeypatch.setattr(block, "subprocess", Capture())
    folder = built_folder(tmp_path / "central")
    typical, slow = central_scenes()
    other = characterize.Corner("slow_1p35V_125C", "mos_ss", 1.35, 125.0)
    block.measure(folder, (typical, block_setup.Scene("slow", "ss", "SLOW_LIBS", other)))
    platform = CASES / "fake_flow" / "platforms" / "ihp-sg13g2" / "lib"
    assert environments[0]["TYP_LIBS"] == f"{platform / 'sg13g2_stdcell_typ_1p20V_25C.lib'} a.lib"
    assert environments[0]["SLOW_LIBS"] == f"{platform / 'sg13g2_stdcell_slow_1p35V_125C.lib'} b.lib"


def test_comparison_table():
    figures = block.parse_figures(REPORT)
    table = block.comparison([("central", figures), ("central_kit", figures)])
    assert "Insertion delay, typ (ps)" in table and "210.0" in table
    assert table.splitlines()[1].split() == ["Figure", "central", "central_kit"]


# every row of the comparison against tests/cases/block_report.out, worked out by hand
SAMPLE_ROWS = [
    ("Core area (um2)", "1234.6"),
    ("Cell area, fill cells excluded (um2)", "456.8"),
    ("Clock cells", "7"),
    ("Clock cell area (um2)", "23.4"),
    ("Insertion delay, typ (ps)", "241.5"),
    ("Skew, typ (ps)", "28.1"),
    ("Insertion delay, slow (ps)", "374.5"),
    ("Skew, slow (ps)", "43.3"),
    ("Clock power, typ (uW)", "34.07"),
    ("Total power, typ (uW)", "277.32"),
    ("Clock power, slow (uW)", "30.80"),
    ("Total power, slow (uW)", "247.43"),
    ("Worst setup slack (ns)", "7.814"),
    ("Worst hold slack (ns)", "0.149"),
]


def built_folder(folder):
    block.results(folder).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        (block.results(folder) / name).write_text("")
    (folder / "cells.mk").write_text("EXSYL_TYP_LIBS = a.lib\nEXSYL_SLOW_LIBS = b.lib\n")
    return folder


def test_compare_rows_match_the_sample_report(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch)
    report = (CASES / "block_report.out").read_text()
    flow = Flow(lambda command: subprocess.CompletedProcess(command, 0, report, ""))
    monkeypatch.setattr(block, "subprocess", flow)
    folder = built_folder(tmp_path / "central")
    assert block.main(["compare", str(folder)], log=io.StringIO()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["Figure", "central"]
    rows = [tuple(line.rsplit(None, 1)) for line in lines[3:-1]]
    assert rows == SAMPLE_ROWS
    assert flow.calls == [(["openroad", "-no_init", "-no_splash", "-exit", str(block.COUNTER / "report.tcl")],
                           block.OPENROAD_TIMEOUT)]


def test_flow_steps_get_the_module_time_limit(monkeypatch, views, tmp_path):
    fake_flow(monkeypatch)
    folder = tmp_path / "central"

    def answer(command):
        if command[0] == "openroad":
            masters = "".join(f"master {name}\n" for name in CENTRAL + ["sg13g2_dfrbp_1"])
            return subprocess.CompletedProcess(command, 0, masters + "done\n", "")
        if command[-1] == "synth":
            block.results(folder).mkdir(parents=True)
            shutil.copy(CASES / "block_central_synth.v", block.results(folder) / "1_2_yosys.v")
        if command[-1] == "finish":
            (block.results(folder) / "6_final.odb").write_text("")
        return subprocess.CompletedProcess(command, 0)

    flow = Flow(answer)
    monkeypatch.setattr(block, "subprocess", flow)
    block.build(CENTRAL_CONFIG, folder, log=io.StringIO(), root=views)
    steps = [(command[-1], timeout) for command, timeout in flow.calls if command[0] == "make"]
    assert steps == [(step, block.FLOW_TIMEOUT) for step in block.STEPS]
    assert [timeout for command, timeout in flow.calls if command[0] == "openroad"] == [block.OPENROAD_TIMEOUT]
    assert len(flow.calls) == len(block.STEPS) + 1


# areas by hand from the DEF and the LEF sizes

def lef_sizes(paths):
    sizes = {}
    for path in paths:
        for name, width, height in re.findall(r"^MACRO (\w+)$.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text(),
                                              re.M | re.S):
            sizes[name] = float(width) * float(height)
    return sizes


def test_areas_match_a_sum_over_the_def(tmp_path):
    figures, _ = clock_tree.opensta(clock_tree.read_build(BUILD), central_scenes(), tmp_path)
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
