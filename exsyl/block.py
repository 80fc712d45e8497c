import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from exsyl import characterize, families, verilog
from exsyl.families import hint

ROOT = characterize.ROOT
COUNTER = ROOT / "blocks" / "counter"
PLATFORM = "ihp-sg13g2"
WIDTH = 8
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
FLOW_TIMEOUT = 3600
OPENROAD_TIMEOUT = 600

# the top-level keys of a signoff configuration of kind cells, from signoff help settings
SETTINGS = {"include", "name", "vars", "kind", "kit", "limits", "patience", "library", "cell", "corner", "spec",
            "bench", "fault", "goal", "models", "rebuilt", "routed", "spice"}


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Scene:
    """A timing scene of report.tcl and the configuration row of its process. The variable carries the scene's
    Liberty files in report.tcl's environment, and with EXSYL_ before it in cells.mk."""
    name: str
    process: str
    variable: str
    corner: characterize.Corner = None

    @property
    def views(self):
        return f"EXSYL_{self.variable}"


# the platform's typical and slow scenes
PLATFORM_SCENES = (Scene("typ", "tt", "TYP_LIBS"), Scene("slow", "ss", "SLOW_LIBS"))

# The kit's Liberty of a corner is read from the platform's lib folder, not from the kit's libs.ref. The
# platform holds an older revision of the same files, and OpenSTA must time the block with the one the flow used.
KIT_LIBERTY = "sg13g2_stdcell_{corner}.lib"


# configuration

def settings(path, root=ROOT, seen=()):
    """Stops on a file, or a file that it includes, with a key that signoff does not know."""
    path = Path(path)
    if path.resolve() in seen:
        raise BlockError(f"{path} includes itself")
    try:
        text = characterize.read_toml(path)
    except characterize.CharacterizationError as error:
        raise BlockError(str(error)) from None
    unknown = sorted(set(text) - SETTINGS)
    if unknown:
        raise BlockError(f"{path} is not a signoff configuration of a cell library: signoff knows no key "
                         f"{', '.join(unknown)}")
    includes = text.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(included, str) for included in includes):
        raise BlockError(f"{path}: include must be a path or a list of paths, not {text['include']!r}")
    for included in includes:
        settings(root / included, root, (*seen, path.resolve()))


def configuration(path, root=ROOT):
    """A signoff configuration of a cell library in the platform's kit, with the [library] keys that a block reads."""
    settings(path, root)
    try:
        config = characterize.configuration(path, root)
    except characterize.CharacterizationError as error:
        raise BlockError(str(error)) from None
    if "kind" not in config:
        raise BlockError(f"{path} is not a signoff configuration: neither it nor a file it includes gives a kind")
    if config["kind"] != "cells":
        raise BlockError(f"{path} is a configuration of kind {config['kind']}, and a block is built from one of "
                         "kind cells")
    if config.get("kit") != PLATFORM:
        raise BlockError(f"{path} is for kit {config.get('kit', 'none')}, and the block's platform is {PLATFORM}")
    listed_cells(config, path)
    for key in ("layout", "lef"):
        patterns(config, key, path)
    return config


def listed_cells(config, where="the configuration"):
    cells = config["library"].get("cells")
    if cells is None:
        raise BlockError(f"{where} has no [library] cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) and name for name in cells):
        raise BlockError(f"{where}: [library] cells must be a list of cell names, not {cells!r}")
    return list(cells)


def patterns(config, key, where="the configuration"):
    """The paths that [library] layout or lef gives, with {cell} where each cell's name goes."""
    given = config["library"].get(key)
    if given is None:
        raise BlockError(f"{where} has no [library] {key}")
    found = [given] if isinstance(given, str) else given
    if not isinstance(found, list) or not found or not all(isinstance(path, str) and path.strip() for path in found):
        raise BlockError(f"{where}: [library] {key} must be a path or a list of paths, not {given!r}")
    for path in found:
        if "*" in path or "$" in path:
            raise BlockError(f"{where}: [library] {key} {path} holds * or $, which exsyl.block does not expand")
    return found


def scenes(config, where="the configuration"):
    """The platform's scenes, each with the one corner row of its process."""
    try:
        corners = characterize.corners(config, where)
    except characterize.CharacterizationError as error:
        raise BlockError(str(error)) from None
    found = []
    for scene in PLATFORM_SCENES:
        rows = [corner for row, corner in zip(config["corner"], corners) if row.get("process") == scene.process]
        if not rows:
            raise BlockError(f"{where} has no [[corner]] of process {scene.process}, at which the platform's "
                             f"{scene.name} scene is timed")
        if len(rows) > 1:
            raise BlockError(f"{where} has {len(rows)} [[corner]] rows of process {scene.process} "
                             f"({', '.join(corner.name for corner in rows)}), and the platform's {scene.name} scene "
                             "is timed at one")
        found.append(replace(scene, corner=rows[0]))
    return tuple(found)


def kit_liberty(corner):
    return flow_home() / "platforms" / PLATFORM / "lib" / KIT_LIBERTY.format(corner=corner.name)


# cells of the set

def role(name):
    """The family record and drive of a cell of the set."""
    try:
        return families.member(name)
    except families.BuildError:
        pass
    try:
        families.kit_member(name)
    except families.BuildError:
        prefixes = ", ".join(f"{record.prefix}_N" for record in families.records())
        raise BlockError(f"{name} is built by no family of the library, whose cells are {prefixes}") from None
    raise BlockError(f"{name} is a kit cell, and the set lists cells of the library's families")


def kit_buffer(name):
    """The kit cell that the family record compares a clock buffer with at its drive. A drive that the record
    does not list yet takes the kit pattern at its own drive, so that the full set's RTL can name it."""
    record, drive = role(name)
    if not record.clock:
        raise BlockError(f"{name} is no clock buffer")
    if drive not in record.drives:
        return record.kit.format(drive=drive)
    kit = record.kit_cells(drive)
    if len(kit) != 1:
        raise BlockError(f"{name} is compared with {' and '.join(kit)}, and a kit clock takes one kit buffer "
                         "in its place")
    return kit[0]


def pins(master):
    """The input and output pin of one of our cells, or of a kit cell by the family that is compared with it,
    since our ports follow the kit's."""
    try:
        record, _ = families.family_of(master)
    except families.BuildError as error:
        raise BlockError(str(error)) from None
    return record.input, record.output


def plan(cells, clock="exsyl"):
    """The clock chain and the output cells of a set, each list in order of drive."""
    if clock not in ("exsyl", "kit"):
        raise BlockError(f"clock {clock!r} must be exsyl or kit")
    if len(set(cells)) != len(cells):
        raise BlockError(f"the cell list names a cell twice: {', '.join(cells)}")
    roles = {name: role(name) for name in cells}
    chain = sorted((name for name in cells if roles[name][0].clock), key=lambda name: roles[name][1])
    outputs = sorted((name for name in cells if not roles[name][0].clock),
                     key=lambda name: (roles[name][0].kind != "inverter", roles[name][1]))
    if not chain:
        raise BlockError("the set has no clock buffer to carry the clock")
    if len(outputs) > WIDTH:
        raise BlockError(f"{len(outputs)} output cells do not fit {WIDTH} counter bits")
    if clock == "kit":
        chain = [kit_buffer(name) for name in chain]
    return chain, outputs


# register transfer level

def counter_rtl(cells, clock="exsyl", command="python -m exsyl.block"):
    chain, outputs = plan(cells, clock)
    flip_flop = families.kit().FLIP_FLOP
    last = WIDTH - 1
    lines = [
        f"// generated by {command}; do not edit",
        "module counter (",
        "    input clk,",
        "    input rst_n,",
        "    input en,",
        f"    output [{last}:0] q",
        ");",
        f"    wire [{len(chain)}:0] clock_tree;",
        f"    wire [{last}:0] count;",
        f"    wire [{last}:0] count_n;",
        f"    wire [{last}:0] next = en ? count + {WIDTH}'d1 : count;",
        "",
        "    assign clock_tree[0] = clk;",
    ]
    for index, master in enumerate(chain):
        input_pin, output_pin = pins(master)
        lines.append(f"    {master} clock_{index} (.{input_pin}(clock_tree[{index}]), "
                     f".{output_pin}(clock_tree[{index + 1}]));")
    lines.append("")
    for bit in range(WIDTH):
        lines.append(f"    {flip_flop} count_{bit} (.CLK(clock_tree[{len(chain)}]), .RESET_B(rst_n), "
                     f".D(next[{bit}]), .Q(count[{bit}]), .Q_N(count_n[{bit}]));")
    lines.append("")

    # an inverting cell takes the inverted output, so that q stays the count
    for bit, master in enumerate(outputs):
        record, _ = role(master)
        source = "count_n" if record.function.startswith("!") else "count"
        lines.append(f"    {master} output_{bit} (.{record.input}({source}[{bit}]), .{record.output}(q[{bit}]));")
    for bit in range(len(outputs), WIDTH):
        lines.append(f"    assign q[{bit}] = count[{bit}];")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# views for the flow

def remedy(name, path, root):
    """What writes a cell's view at path: make cells fills build/, make views copies its LEF into lef/."""
    if path.is_relative_to(root / "build"):
        return hint(name, "make cells")
    if path.is_relative_to(root / "lef"):
        return hint(name, "make views")
    return f"no make target writes {path.parent}, which [library] of the configuration names"


def liberty_step(path, root, source=None):
    """What writes a Liberty at path: make views writes lib/, make lib build/lib and the central set's
    build/lib/central, and the characteriser writes any other folder only when it is told to."""
    if path.parent == root / "lib":
        return "make views"
    if path.parent in (root / "build" / "lib", root / "build" / "lib" / "central"):
        return "make lib"
    return f"python -m exsyl.characterize {source or 'CONFIG'} --out {path.parent}"


def read_lef(name, path, root=ROOT):
    """The MACRO names of a LEF file that a cell of the set reads."""
    if not path.is_file():
        raise BlockError(f"{name} has no LEF because {path} is missing; {remedy(name, path, root)}")
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{name}: cannot read the LEF {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BlockError(f"{name}: the LEF {path} is not text") from None
    macros = re.findall(r"^\s*MACRO\s+(\S+)\s*$", text, re.M)
    for macro in macros:
        if not re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$.*?^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S):
            raise BlockError(f"{name}: MACRO {macro} of the LEF {path} has no END {macro}")
    return set(macros)


def read_gds(name, path, root=ROOT):
    """The structure names of a GDS file that a cell of the set reads."""
    if not path.is_file():
        raise BlockError(f"{name} has no GDS because {path} is missing; {remedy(name, path, root)}")

    # klayout reads other formats too, so the stream must open with the GDSII HEADER record
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            raise BlockError(f"{name}: {path} is no GDSII stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        cause = " ".join(str(error).split()).removesuffix(" in Layout.read")
        raise BlockError(f"{name}: cannot read the GDS {path}: {cause}") from None
    return {cell.name for cell in layout.each_cell()}


def liberty_cells(path, corner, step):
    if not path.is_file():
        raise BlockError(f"the {corner} Liberty {path} is missing; run {step} first")
    try:
        library = verilog.read_library(path)
    except verilog.VerilogError as error:
        raise BlockError(f"{corner} Liberty: {error}") from None
    names = set()
    for group in library.get_groups("cell"):
        if group.args:
            names.add(str(getattr(group.args[0], "value", group.args[0])).strip())
    return names


def view_paths(config, cells, root=ROOT, source=None):
    """The LEF, GDS and Liberty files that [library] and the corners of the platform's scenes name, checked to
    hold every cell of the set."""
    where = source or "the configuration"
    lef_patterns, layout_patterns = patterns(config, "lef", where), patterns(config, "layout", where)
    libs = {scene: [root / path for path in scene.corner.libs] for scene in scenes(config, where)}
    for scene, paths in libs.items():
        if not paths:
            raise BlockError(f"{where}: corner {scene.corner.name} gives no lib, the Liberty of the set at that corner")

    # cell views, a file without {cell} read once for the whole set
    macros, structures = {}, {}
    for name in cells:
        for kind, found, given, read in (("LEF", macros, lef_patterns, read_lef),
                                         ("GDS", structures, layout_patterns, read_gds)):
            files = [root / pattern.replace("{cell}", name) for pattern in given]
            for path in files:
                if path not in found:
                    found[path] = read(name, path, root)
            if not any(name in found[path] for path in files):
                held = "MACRO" if kind == "LEF" else "structure"
                raise BlockError(f"{name} has no {held} {name} in its {kind} {' or '.join(map(str, files))}; "
                                 f"{remedy(name, files[0], root)}")
    lefs, gds = list(macros), list(structures)

    # timing views
    for scene, paths in libs.items():
        for path in paths:
            step = liberty_step(path, root, source)
            held = liberty_cells(path, scene.corner.name, step)
            for name in cells:
                if name not in held:
                    raise BlockError(f"{name} has no cell group in the {scene.corner.name} Liberty {path}; "
                                     f"{hint(name, step)}")
    return lefs, gds, libs


def cells_mk(config, cells, clock="exsyl", root=ROOT, command="python -m exsyl.block", source=None):
    chain, outputs = plan(cells, clock)
    lefs, gds, libs = view_paths(config, cells, root, source)

    def joined(paths):
        return " ".join(str(path) for path in paths)

    return "\n".join([
        f"# generated by {command}; do not edit",
        f"EXSYL_LEFS = {joined(lefs)}",
        f"EXSYL_GDS = {joined(gds)}",
        *(f"{scene.views} = {joined(paths)}" for scene, paths in libs.items()),
        f"CLOCK_BUFFERS = {' '.join(chain)}",
        f"export KEEP_CELLS = {' '.join(chain + outputs)}",
        "",
    ])


# flow

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError("FLOW_HOME does not name an OpenROAD flow scripts folder with its Makefile")
    return Path(home)


def results(folder):
    return Path(folder) / "results" / PLATFORM / "counter" / "base"


def logs(folder):
    return Path(folder) / "logs" / PLATFORM / "counter" / "base"


def run_step(folder, step, cores, log=sys.stderr, timeout=FLOW_TIMEOUT):
    folder = Path(folder).resolve()
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={COUNTER / 'config.mk'}",
               f"BLOCK_DIR={folder}", f"NUM_CORES={cores}", step]
    output = folder / f"{step}.out"
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(output, "w") as handle:
        try:
            run = subprocess.run(command, cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                 timeout=timeout)
        except FileNotFoundError:
            raise BlockError("make is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BlockError(f"flow step {step} ran past {timeout} s, see {output}") from None
    if run.returncode != 0:
        tail = output.read_text(errors="replace").splitlines()[-15:]
        raise BlockError(f"flow step {step} failed with exit code {run.returncode}, see {output} and "
                         f"{logs(folder)}:\n" + "\n".join(tail))


# masters in the netlists

def identifier(word):
    return word.strip().removeprefix("\\").strip()


def netlist_instances(path):
    """(master, name, ((pin, net), ...)) of each cell instance in a flat gate level Verilog netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the netlist {path}: {error.strerror}") from None

    # comments and yosys attributes
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    instances = []
    for statement in text.split(";"):
        match = re.fullmatch(r"\s*(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*", statement, re.S)
        if not match or match.group(1) in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        pins = tuple((pin, identifier(net)) for pin, net in
                     re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", match.group(3)))
        instances.append((match.group(1), identifier(match.group(2)), pins))
    if not instances:
        raise BlockError(f"{path} holds no cell instance")
    return instances


def synthesised_masters(path):
    found = {}
    for master, _, _ in netlist_instances(path):
        found[master] = found.get(master, 0) + 1
    return found


def openroad(script, where, environment=None, timeout=OPENROAD_TIMEOUT):
    """The output of an openroad script file; openroad goes on past an error in a script read from its input."""
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"openroad ran past {timeout} s {where}") from None
    return run


def final_masters(odb, timeout=OPENROAD_TIMEOUT):
    if not Path(odb).is_file():
        raise BlockError(f"{odb} is missing")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "masters.tcl"
        script.write_text(f"read_db {{{Path(odb).resolve()}}}\n"
                          "foreach inst [[ord::get_db_block] getInsts] {\n"
                          "  puts \"master [[$inst getMaster] getName]\"\n"
                          "}\n"
                          "puts done\n")
        run = openroad(script, f"reading {odb}", timeout=timeout)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "done" not in lines:
        raise BlockError(f"openroad could not read {odb}: {(run.stdout + run.stderr).strip()[-400:]}")
    found = {}
    for line in lines:
        if line.startswith("master "):
            master = line.split()[1]
            found[master] = found.get(master, 0) + 1
    return found


def missing_cells(masters, cells):
    return [name for name in cells if masters.get(name, 0) == 0]


def check_synthesis(path, cells):
    missing = missing_cells(synthesised_masters(path), cells)
    if missing:
        raise BlockError(f"the synthesised netlist {path} has no instance of {', '.join(missing)}")


def check_final(odb, cells):
    missing = missing_cells(final_masters(odb), cells)
    if missing:
        raise BlockError(f"{odb} has no instance of {', '.join(missing)}")


# build

def build(config_path, folder, clock="exsyl", cores=1, log=sys.stderr, steps=STEPS, root=ROOT):
    config = configuration(config_path)
    cells = listed_cells(config, config_path)
    folder = Path(folder)
    command = f"python -m exsyl.block build {config_path}" + (" --clock kit" if clock == "kit" else "")
    rtl = counter_rtl(cells, clock, command)
    views = cells_mk(config, cells, clock, root, command, config_path)
    flow_home()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "counter.v").write_text(rtl)
    (folder / "cells.mk").write_text(views)
    chain, outputs = plan(cells, clock)
    started = time.monotonic()
    for number, step in enumerate(steps, 1):
        print(f"block: {folder.name} step {number} of {len(steps)}, {step}", file=log, flush=True)
        run_step(folder, step, cores, log)
        if step == "synth":
            check_synthesis(results(folder) / "1_2_yosys.v", chain + outputs)
    if "finish" in steps:
        check_final(results(folder) / "6_final.odb", chain + outputs)
    print(f"block: {folder.name} built in {time.monotonic() - started:.0f} s", file=log, flush=True)


# comparison

ACTIVITY = 0.2
FIGURES = ("core_area_um2", "cell_area_um2", "clock_cell_area_um2", "clock_cells")


def read_cells_mk(folder):
    path = Path(folder) / "cells.mk"
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(?:export )?(\w+) = (.*)", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    return found


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None


def parse_figures(text, where="the report"):
    """Figures of report.tcl's output: areas, and per corner latency, skew and power."""
    lines = [line.strip() for line in text.splitlines()]
    if "done" not in lines:
        raise BlockError(f"{where} stops before its end")
    figures = {}
    scene = None
    edge = None
    for line in lines:
        words = line.split()
        if line.startswith("figure "):
            if len(words) != 3:
                raise BlockError(f"{where}: cannot read {line!r}")
            figures[words[1]] = number(words[2], where)
        elif line.startswith("scene "):
            scene = words[1]
        elif line in ("rise -> rise", "fall -> fall"):
            edge = line.split()[0]
        elif words[-1:] == ["latency"] and len(words) == 3 and scene and edge:
            figures[f"{scene}.{edge}.latency_min_ns"] = number(words[0], where)
            figures[f"{scene}.{edge}.latency_max_ns"] = number(words[1], where)
        elif words[-1:] == ["skew"] and len(words) == 2 and scene and edge:
            figures[f"{scene}.{edge}.skew_ns"] = number(words[0], where)
        elif words[:1] in (["Clock"], ["Total"]) and len(words) == 6 and scene:
            group = words[0].lower()
            figures[f"{scene}.{group}_power_w"] = number(words[4], where)
        elif line.startswith("worst slack "):
            figures[f"worst_{words[2]}_slack_ns"] = number(words[3], where)
    wanted = list(FIGURES) + ["worst_max_slack_ns", "worst_min_slack_ns"]
    for name in (scene.name for scene in PLATFORM_SCENES):
        for edge in ("rise", "fall"):
            wanted += [f"{name}.{edge}.latency_min_ns", f"{name}.{edge}.latency_max_ns", f"{name}.{edge}.skew_ns"]
        wanted += [f"{name}.clock_power_w", f"{name}.total_power_w"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BlockError(f"{where} has no {', '.join(missing)}")
    return figures


def measure(folder, timed, timeout=OPENROAD_TIMEOUT):
    """The figures of a build in OpenSTA at the scenes that scenes() gives, each with its kit Liberty and ours."""
    folder = Path(folder)
    views = read_cells_mk(folder)
    for scene in timed:
        if scene.views not in views:
            raise BlockError(f"{folder / 'cells.mk'} has no {scene.views}")
    environment = dict(os.environ, RESULTS=str(results(folder).resolve()), ACTIVITY=str(ACTIVITY))
    for scene in timed:
        environment[scene.variable] = " ".join([str(kit_liberty(scene.corner))] + views[scene.views])
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results(folder) / name).is_file():
            raise BlockError(f"{results(folder) / name} is missing; build the block first")
    run = openroad(COUNTER / "report.tcl", f"measuring {folder}", environment, timeout)
    (folder / "report.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BlockError(f"openroad failed measuring {folder}, see {folder / 'report.out'}")
    return parse_figures(run.stdout, str(folder / "report.out"))


ROWS = (
    ("Core area (um2)", "core_area_um2", 1, "{:.1f}"),
    ("Cell area, fill cells excluded (um2)", "cell_area_um2", 1, "{:.1f}"),
    ("Clock cells", "clock_cells", 1, "{:.0f}"),
    ("Clock cell area (um2)", "clock_cell_area_um2", 1, "{:.1f}"),
    ("Insertion delay, typ (ps)", "typ.rise.latency_max_ns", 1000, "{:.1f}"),
    ("Skew, typ (ps)", "typ.rise.skew_ns", 1000, "{:.1f}"),
    ("Insertion delay, slow (ps)", "slow.rise.latency_max_ns", 1000, "{:.1f}"),
    ("Skew, slow (ps)", "slow.rise.skew_ns", 1000, "{:.1f}"),
    ("Clock power, typ (uW)", "typ.clock_power_w", 1e6, "{:.2f}"),
    ("Total power, typ (uW)", "typ.total_power_w", 1e6, "{:.2f}"),
    ("Clock power, slow (uW)", "slow.clock_power_w", 1e6, "{:.2f}"),
    ("Total power, slow (uW)", "slow.total_power_w", 1e6, "{:.2f}"),
    ("Worst setup slack (ns)", "worst_max_slack_ns", 1, "{:.3f}"),
    ("Worst hold slack (ns)", "worst_min_slack_ns", 1, "{:.3f}"),
)


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def comparison(named):
    """The figures of named builds, a list of (title, figures), side by side."""
    rows = [[label] + [form.format(figures[key] * scale) for _, figures in named] for label, key, scale, form in ROWS]
    return table(["Figure"] + [title for title, _ in named], rows)


def main(argv=None, log=sys.stderr):
    parser = argparse.ArgumentParser(prog="python -m exsyl.block",
                                     description="The counter block of a configuration's cell set, through "
                                                 "OpenROAD flow scripts.")
    commands = parser.add_subparsers(dest="command", required=True)
    rtl = commands.add_parser("rtl", help="print the counter's RTL")
    build_command = commands.add_parser("build", help="build the block under build/block")
    for sub in (rtl, build_command):
        sub.add_argument("config", help="a signoff configuration, such as signoff/central.toml")
        sub.add_argument("--clock", choices=("exsyl", "kit"), default="exsyl",
                         help="kit puts the kit buffer of each clock buffer's drive in its place")
    build_command.add_argument("--out", help="build folder, default build/block/NAME or build/block/NAME_kit")
    build_command.add_argument("--cores", type=characterize.workers_count, default=None, help="default: the cores this process may use")
    compare = commands.add_parser("compare", help="print area, clock and power figures of built blocks side by side")
    compare.add_argument("folders", nargs="+", help="build folders, such as build/block/central")
    compare.add_argument("--config", default="signoff/central.toml",
                         help="configuration whose corners of process tt and ss the scenes are timed at")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "rtl":
            config = configuration(arguments.config)
            command = f"python -m exsyl.block rtl {arguments.config}"
            command += " --clock kit" if arguments.clock == "kit" else ""
            print(counter_rtl(listed_cells(config, arguments.config), arguments.clock, command), end="")
        elif arguments.command == "build":
            name = Path(arguments.config).stem + ("_kit" if arguments.clock == "kit" else "")
            folder = Path(arguments.out) if arguments.out else ROOT / "build" / "block" / name
            cores = arguments.cores or characterize.workers_available()
            build(arguments.config, folder, arguments.clock, cores, log)
        else:
            timed = scenes(configuration(arguments.config), arguments.config)
            named = []
            for folder in arguments.folders:
                print(f"block: measuring {folder}", file=log, flush=True)
                named.append((Path(folder).name, measure(folder, timed)))
            print(f"power with en toggling in {ACTIVITY:g} of the clock cycles and rst_n held high", file=log)
            print(comparison(named), end="")
    except (BlockError, characterize.CharacterizationError, families.BuildError) as error:
        print(f"block: {error}", file=log)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
