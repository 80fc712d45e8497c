import argparse
import re
import shutil
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from exsyl import block, characterize, decks, families, kit_tables, runs, spef
from exsyl.families import hint

ROOT = characterize.ROOT
PORT = "clk"
CHAIN = "clock_0"
FLOP_CLOCK = "CLK"
NETLISTS = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "clock_tree"

# the instance prefix of the buffers that the flow's clock tree synthesis inserts
CTS_PREFIX = "clkbuf_"

# ngspice's largest time step; a quarter of it moved no delay by more than 0.1 ps
STEP = 1e-12

# quiet time before the rising edge begins
LEAD = 0.1e-9

# the steps that write a clock buffer's extracted netlist and an exsyl cell's Liberty
OUR_EXTRACT = "signoff extract signoff/central.toml"
KIT_EXTRACT = "signoff extract signoff/kitref.toml"
LIBERTY_STEP = "make views"


class ClockTreeError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ClockTreeError(f"cannot read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise ClockTreeError(f"the {what} {path} is not text: byte {error.start} is not UTF-8") from None


# netlist

@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: tuple

    def net(self, pin):
        for name, net in self.pins:
            if name == pin:
                return net
        raise ClockTreeError(f"instance {self.name} ({self.master}) has no pin {pin} connected")


def read_netlist(path):
    """The instances of a flat gate level Verilog netlist."""
    try:
        return [Instance(name, master, pins) for master, name, pins in block.netlist_instances(path)]
    except block.BlockError as error:
        raise ClockTreeError(str(error)) from None


@dataclass(frozen=True)
class Tree:
    nets: tuple
    buffers: tuple
    flops: tuple


def trace(instances, buffers, port=PORT):
    """The clock network from the port through the chain and the CTS buffers to the flip-flops."""
    pins = {master: buffer_pins(master) for master in buffers}
    flip_flop = families.kit().FLIP_FLOP
    loads = defaultdict(list)
    for instance in instances:
        for pin, net in instance.pins:
            loads[net].append((instance, pin))
    if not loads[port]:
        raise ClockTreeError(f"port {port} drives no instance")
    nets, chain, flops = [], [], []
    pending = [port]
    while pending:
        net = pending.pop(0)
        if net in nets:
            raise ClockTreeError(f"clock net {net} is reached twice")
        nets.append(net)
        for instance, pin in loads[net]:
            input_pin, output_pin = pins.get(instance.master, (None, None))
            if pin == input_pin:
                chain.append(instance)
                pending.append(instance.net(output_pin))
            elif pin == output_pin:
                continue
            elif instance.master == flip_flop and pin == FLOP_CLOCK:
                flops.append(instance)
            else:
                raise ClockTreeError(f"clock net {net} reaches {instance.name}/{pin} ({instance.master}), "
                                     f"which is neither an input of {' or '.join(buffers)} nor a "
                                     f"{flip_flop} {FLOP_CLOCK} pin")
    if not chain or chain[0].name != CHAIN:
        raise ClockTreeError(f"port {port} does not drive the chain instance {CHAIN} first")
    stray = [instance.name for instance in chain[1:]
             if not (re.fullmatch(r"clock_\d+", instance.name) or instance.name.startswith(CTS_PREFIX))]
    if stray:
        raise ClockTreeError(f"the clock network holds buffers {', '.join(stray)}, which are neither "
                             f"chain instances clock_N nor CTS buffers {CTS_PREFIX}*")
    if len(flops) != block.WIDTH:
        raise ClockTreeError(f"the clock network reaches {len(flops)} flip-flops, not {block.WIDTH}")
    return Tree(tuple(nets), tuple(chain), tuple(sorted(flops, key=lambda flop: flop.name)))


def buffer_pins(master):
    try:
        return block.pins(master)
    except block.BlockError as error:
        raise ClockTreeError(f"clock buffer {master}: {error}") from None


# build

@dataclass(frozen=True)
class Build:
    name: str
    folder: Path
    tree: Tree
    nets: dict
    period: float
    slew: float
    exsyl_libs: dict


def sdc_value(text, pattern, what, path):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ClockTreeError(f"{path} gives the {what} {len(found)} times, not once")
    return float(found[0])


def read_build(folder):
    folder = Path(folder)
    results = block.results(folder)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise ClockTreeError(f"{results / name} is missing; build the block first")
    try:
        views = block.read_cells_mk(folder)
    except block.BlockError as error:
        raise ClockTreeError(str(error)) from None
    for key in ["CLOCK_BUFFERS"] + [scene.views for scene in block.PLATFORM_SCENES]:
        if not views.get(key):
            raise ClockTreeError(f"{folder / 'cells.mk'} has no {key}")
    tree = trace(read_netlist(results / "6_final.v"), tuple(views["CLOCK_BUFFERS"]))
    nets = spef.read(results / "6_final.spef")
    missing = [net for net in tree.nets if net not in nets]
    if missing:
        raise ClockTreeError(f"{results / '6_final.spef'} has no clock net {', '.join(missing)}")
    sdc = read_text(results / "6_final.sdc", "constraints")
    period = sdc_value(sdc, rf"^create_clock\b.*-period\s+(\S+).*get_ports\s+{{?{PORT}}}?", "clock period",
                       results / "6_final.sdc") * 1e-9
    slew = sdc_value(sdc, rf"^set_input_transition\s+(\S+)\s+\[get_ports\s+{{?{PORT}}}?\]", "clock slew",
                     results / "6_final.sdc") * 1e-9
    exsyl_libs = {scene.process: views[scene.views] for scene in block.PLATFORM_SCENES}
    return Build(folder.name, folder, tree, nets, period, slew, exsyl_libs)


# liberty

def pin_group(liberty, cell, pin, where):
    try:
        text = kit_tables.kit_cell_text(liberty, cell)
    except characterize.CharacterizationError:
        raise ClockTreeError(f"{where} has no cell {cell}") from None
    start = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{", text)
    if not start:
        raise ClockTreeError(f"{where}: cell {cell} has no pin {pin}")
    depth = 1
    for index in range(start.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start.end():index]
    raise ClockTreeError(f"{where}: pin {pin} of {cell} has no end")


def pin_capacitance(liberty, cell, pin, where):
    """(rise, fall) capacitance of an input pin in farads, each the plain capacitance where not given."""
    group = pin_group(liberty, cell, pin, where)
    values = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        match = re.search(rf"^\s*{name}\s*:\s*({spef.NUMBER.pattern})\s*;", group, re.M)
        if match:
            values[name] = float(match.group(1))
    if "capacitance" not in values:
        raise ClockTreeError(f"{where}: pin {pin} of {cell} has no capacitance")
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", liberty)
    if not unit or unit.group(2).lower() not in ("pf", "ff"):
        raise ClockTreeError(f"{where} gives no capacitive_load_unit in pF or fF")
    scale = float(unit.group(1)) * (1e-12 if unit.group(2).lower() == "pf" else 1e-15)
    return (values.get("rise_capacitance", values["capacitance"]) * scale,
            values.get("fall_capacitance", values["capacitance"]) * scale)


class Libraries:
    """The Liberty files that OpenSTA reads at one corner, the kit's first."""

    def __init__(self, corner, exsyl_libs):
        try:
            paths = [block.kit_liberty(corner)] + [Path(path) for path in exsyl_libs]
        except block.BlockError as error:
            raise ClockTreeError(str(error)) from None
        self.texts = [(path, read_text(path, "Liberty")) for path in paths]

    def capacitance(self, cell, pin):
        for path, text in self.texts:
            if re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text):
                return pin_capacitance(text, cell, pin, str(path))
        missing = f"no Liberty of {', '.join(str(path) for path, _ in self.texts)} has cell {cell}"
        if families.ours(cell):
            missing += f"; {hint(cell, LIBERTY_STEP)}"
        raise ClockTreeError(missing)

    def thresholds(self):
        try:
            return kit_tables.kit_thresholds(self.texts[0][1])
        except characterize.CharacterizationError as error:
            raise ClockTreeError(f"{self.texts[0][0]}: {error}") from None


# deck

def node_names(build):
    """A SPICE node for each SPEF node of the clock nets."""
    nodes = {}
    for net_name in build.tree.nets:
        net = build.nets[net_name]
        names = [connection.name for connection in net.connections]
        names += [node for a, b, _ in net.resistors for node in (a, b)]
        names += [node for node, _ in net.capacitors]
        for name in names:
            nodes.setdefault(name, "n_" + re.sub(r"\W", "_", name).lower())
    if len(set(nodes.values())) != len(nodes):
        raise ClockTreeError(f"{build.name}: two SPEF nodes of the clock nets share one SPICE name")
    nodes[PORT] = PORT
    return nodes


def joined(net):
    """Fails unless every node of the net hangs on its driver through resistors."""
    links = defaultdict(set)
    for a, b, _ in net.resistors:
        links[a].add(b)
        links[b].add(a)
    reached = {net.driver}
    pending = [net.driver]
    while pending:
        for other in links[pending.pop()] - reached:
            reached.add(other)
            pending.append(other)
    nodes = {connection.name for connection in net.connections} | {node for node, _ in net.capacitors}
    floating = sorted(nodes - reached)
    if floating:
        raise ClockTreeError(f"net {net.name}: {', '.join(floating)} not joined to the driver {net.driver}")


@dataclass(frozen=True)
class Timing:
    rise_at: float
    fall_at: float
    stop: float


def timing(build, shape, thresholds):
    times, _ = decks.edge(shape, build.slew, thresholds)
    rise_at = LEAD - times[0]
    fall_at = rise_at + build.period / 2
    return Timing(rise_at, fall_at, fall_at + build.period / 2)


def deck(build, corner, libraries, shape, netlists=NETLISTS):
    thresholds = libraries.thresholds()
    nodes = node_names(build)
    plan = timing(build, shape, thresholds)
    masters = sorted({buffer.master for buffer in build.tree.buffers})
    ports = {}
    for master in masters:
        path = Path(netlists) / f"{master}.spice"
        if not path.is_file():
            step = OUR_EXTRACT if families.ours(master) else KIT_EXTRACT
            raise ClockTreeError(f"{master}: the extracted netlist {path} is missing; {hint(master, step)}")
        try:
            ports[master] = characterize.subcircuit_ports(path, master)
        except characterize.CharacterizationError as error:
            raise ClockTreeError(str(error)) from None
    middle = corner.vdd * thresholds.delay
    pwl = decks.source(shape, build.slew, thresholds, plan.rise_at, plan.fall_at, corner.vdd)
    lines = [f"clock tree of counter in {build.name} at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".temp {corner.temp:g}"]
    lines += [f".include {(Path(netlists) / f'{master}.spice').resolve()}" for master in masters]
    lines += [f"Vvdd vdd 0 {corner.vdd:g}", "Vvss vss 0 0", f"Vclock {PORT} 0 pwl({pwl})"]

    # wires
    count = 0
    for net_name in build.tree.nets:
        net = build.nets[net_name]
        joined(net)
        lines += ["", f"* net {net_name}"]
        for a, b, ohms in net.resistors:
            count += 1
            lines.append(f"R{count} {nodes[a]} {nodes[b]} {ohms:.6g}")
        for node, farads in net.capacitors:
            if farads > 0:
                count += 1
                lines.append(f"C{count} {nodes[node]} 0 {farads:.6e}")

    # buffers
    for buffer in build.tree.buffers:
        wiring = {"VDD": "vdd", "VSS": "vss"}
        for pin in buffer_pins(buffer.master):
            node = f"{buffer.name}:{pin}"
            if node not in nodes:
                raise ClockTreeError(f"{build.name}: the SPEF has no node {node}")
            wiring[pin] = nodes[node]
        name = re.sub(r"\W", "_", buffer.name)
        lines += ["", f"* {buffer.name}",
                  f"X{name} {' '.join(wiring[port] for port in ports[buffer.master])} {buffer.master}"]

    # flip-flop clock pins as the rise capacitance, which the measured rising edge sees
    flip_flop = families.kit().FLIP_FLOP
    rise, _ = libraries.capacitance(flip_flop, FLOP_CLOCK)
    lines += ["", f"* {flip_flop} {FLOP_CLOCK} pins, {rise * 1e15:.6g} fF each"]
    for flop in build.tree.flops:
        node = f"{flop.name}:{FLOP_CLOCK}"
        if node not in nodes:
            raise ClockTreeError(f"{build.name}: the SPEF has no node {node}")
        count += 1
        lines.append(f"C{count} {nodes[node]} 0 {rise:.6e}")

    # measures
    lines += ["", f".tran {STEP:.3e} {plan.stop:.6e} 0 {STEP:.3e}"]
    for index, flop in enumerate(build.tree.flops):
        node = nodes[f"{flop.name}:{FLOP_CLOCK}"]
        for edge in ("rise", "fall"):
            lines.append(f".meas tran {edge}{index} trig v({PORT}) val={middle:.6g} {edge}=1 "
                         f"targ v({node}) val={middle:.6g} {edge}=1")
    lines.append(f".meas tran supply integ i(vvdd) from=0 to={plan.stop:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# simulation

@dataclass(frozen=True)
class Simulated:
    build: str
    corner: str
    rise: dict
    fall: dict
    power: float


def spread(delays):
    """(insertion delay, skew, latest pin, earliest pin) of delays by pin."""
    if not delays:
        raise ClockTreeError("no delay to take the insertion delay and skew of")
    latest = max(delays, key=delays.get)
    earliest = min(delays, key=delays.get)
    return delays[latest], delays[latest] - delays[earliest], latest, earliest


def measured(build, corner, text):
    names = tuple(f"{edge}{index}" for index in range(len(build.tree.flops)) for edge in ("rise", "fall"))
    values = decks.parse(text, names + ("supply",), f"{build.name} at {corner.name}")
    found = {"rise": {}, "fall": {}}
    for index, flop in enumerate(build.tree.flops):
        for edge in found:
            delay = values[f"{edge}{index}"]
            if delay <= 0:
                raise ClockTreeError(f"{build.name} at {corner.name}: the {edge} delay to {flop.name} is "
                                     f"{delay:g} s, not positive")
            found[edge][flop.name] = delay

    # the supply delivers current out of its positive node, which ngspice counts as negative
    power = -values["supply"] * corner.vdd / build.period
    if power <= 0:
        raise ClockTreeError(f"{build.name} at {corner.name}: the clock buffers draw {power:g} W, not a positive power")
    return Simulated(build.name, corner.name, found["rise"], found["fall"], power)


# no progress lines for a handful of runs
class Runner(runs.Runner):
    def report(self):
        self.done += 1


def simulate(builds, scenes, shape, folder=FOLDER / "runs", workers=None, log=sys.stderr):
    """A Simulated for each build at the corner of each scene, in the order of builds and then scenes."""
    jobs = []
    for build in builds:
        for scene in scenes:
            libraries = Libraries(scene.corner, build.exsyl_libs[scene.process])
            text = deck(build, scene.corner, libraries, shape)
            jobs.append((build, scene.corner, text))
    runner = Runner(folder, min(len(jobs), workers or runs.workers_available()), log)

    def run(build, corner, text):
        where = f"{build.name} at {corner.name}"
        return runner.ngspice(text, where, lambda output, _: measured(build, corner, output))

    return runner.run([(run, job) for job in jobs])


# power

def clock_power(build, corner, libraries):
    """C V^2 f over the nets that clock cells drive, each with its sink pins' Liberty capacitance."""
    masters = {instance.name: instance.master for instance in build.tree.buffers + build.tree.flops}
    total = 0.0
    for net_name in build.tree.nets:
        net = build.nets[net_name]
        if net.driver == PORT:
            continue
        rise, fall = 0.0, 0.0
        for connection in net.connections:
            instance, _, pin = connection.name.rpartition(":")
            if connection.direction == "I":
                if instance not in masters:
                    raise ClockTreeError(f"{build.name}: net {net_name} drives {connection.name}, "
                                         f"which is not in the clock network")
                pin_rise, pin_fall = libraries.capacitance(masters[instance], pin)
                rise += pin_rise
                fall += pin_fall

        # OpenSTA loads a driver with the larger of its rising and falling pin sums
        total += (net.total + max(rise, fall)) * corner.vdd ** 2 / build.period
    return total


def switching_power(text, where="the report"):
    """The Clock row's switching power in watts of each scene of report.tcl's output."""
    found = {}
    scene = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["scene"] and len(words) == 2:
            scene = words[1]
        elif words[:1] == ["Clock"] and len(words) == 6 and scene:
            if scene in found:
                raise ClockTreeError(f"{where}: scene {scene} has two Clock rows")
            if not spef.NUMBER.fullmatch(words[2]):
                raise ClockTreeError(f"{where}: cannot read the Clock row {line.strip()!r}")
            found[scene] = float(words[2])
    missing = [scene.name for scene in block.PLATFORM_SCENES if scene.name not in found]
    if missing:
        raise ClockTreeError(f"{where} has no Clock power row in scene {', '.join(missing)}")
    return found


# opensta

def opensta(build, scenes, folder=FOLDER / "sta"):
    """OpenSTA's figures and Clock switching power by scene, from exsyl.block.measure run on a copy of the build.

    The copy holds cells.mk and a link to the build's results. It keeps build/block as it is, because measure
    writes report.out into the folder that it is given.
    """
    copy = Path(folder) / build.name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    shutil.copyfile(build.folder / "cells.mk", copy / "cells.mk")
    (copy / "results").symlink_to((build.folder / "results").resolve(), target_is_directory=True)
    try:
        figures = block.measure(copy, scenes)
    except block.BlockError as error:
        raise ClockTreeError(str(error)) from None
    text = read_text(copy / "report.out", "OpenSTA report")
    return figures, switching_power(text, str(copy / "report.out"))


# command

def main(argv=None, out=sys.stdout, log=sys.stderr):
    parser = argparse.ArgumentParser(prog="python -m exsyl.clock_tree",
                                     description="Checks OpenSTA's clock insertion delay and skew of built counter "
                                                 "blocks in ngspice, and its clock switching power by hand.")
    parser.add_argument("folders", nargs="+", help="build folders, such as build/block/central")
    parser.add_argument("--config", default="signoff/central.toml", help="configuration that gives the corners")
    parser.add_argument("--straight", action="store_true",
                        help="drive the clock port with a straight ramp, not the configuration's waveform")
    parser.add_argument("--workers", type=runs.workers_count, default=None, help="default: the cores this process may use")
    arguments = parser.parse_args(argv)
    try:
        config = characterize.configuration(arguments.config)
        scenes = block.scenes(config, arguments.config)
        shape = ((0.0, 1.0), (0.0, 1.0)) if arguments.straight else characterize.waveform(config, arguments.config)
        builds = [read_build(folder) for folder in arguments.folders]
        names = [build.name for build in builds]
        if len(set(names)) != len(names):
            raise ClockTreeError(f"build folders must differ in name, not {' '.join(names)}")
        print(f"clock_tree: {len(builds) * len(scenes)} ngspice runs in {FOLDER / 'runs'}", file=log, flush=True)
        simulated = simulate(builds, scenes, shape, workers=arguments.workers, log=log)
        timing_rows, power_rows, supply_rows = [], [], []
        for build in builds:
            print(f"clock_tree: measuring {build.folder} in OpenSTA", file=log, flush=True)
            figures, reported = opensta(build, scenes)
            for scene in scenes:
                corner, kind = scene.corner, scene.name
                run = next(run for run in simulated if (run.build, run.corner) == (build.name, corner.name))
                insertion, skew, _, _ = spread(run.rise)
                sta_insertion = figures[f"{kind}.rise.latency_max_ns"] * 1e-9
                sta_skew = figures[f"{kind}.rise.skew_ns"] * 1e-9
                timing_rows.append([build.name, corner.name, f"{insertion * 1e12:.1f}", f"{sta_insertion * 1e12:.1f}",
                                    f"{(insertion / sta_insertion - 1) * 100:+.1f}", f"{skew * 1e12:.2f}",
                                    f"{sta_skew * 1e12:.2f}", f"{(skew - sta_skew) * 1e12:+.2f}"])
                hand = clock_power(build, corner, Libraries(corner, build.exsyl_libs[scene.process]))
                power_rows.append([build.name, corner.name, f"{hand * 1e6:.3f}", f"{reported[kind] * 1e6:.3f}",
                                   f"{(hand / reported[kind] - 1) * 100:+.2f}"])
                total = figures[f"{kind}.clock_power_w"]
                supply_rows.append([build.name, corner.name, f"{run.power * 1e6:.2f}", f"{total * 1e6:.2f}",
                                    f"{(run.power / total - 1) * 100:+.1f}"])
    except (ClockTreeError, spef.SpefError, characterize.CharacterizationError, block.BlockError,
            families.BuildError) as error:
        print(f"clock_tree: {error}", file=log)
        return 1
    ramp = "a straight ramp" if arguments.straight else "the [models] waveform of " + arguments.config
    print(f"Rising edges from port {PORT} to each flip-flop {FLOP_CLOCK} pin, 50% to 50%, the port driven by "
          f"{ramp}.\n", file=out)
    print(block.table(["Build", "Corner", "Insertion, ngspice (ps)", "Insertion, OpenSTA (ps)", "Difference (%)",
                 "Skew, ngspice (ps)", "Skew, OpenSTA (ps)", "Difference (ps)"], timing_rows), file=out)
    print(block.table(["Build", "Corner", "Clock switching, hand (uW)", "Clock switching, OpenSTA (uW)",
                 "Difference (%)"], power_rows), file=out)
    print(block.table(["Build", "Corner", "Clock cells, ngspice supply (uW)", "Clock cells, OpenSTA (uW)",
                 "Difference (%)"], supply_rows), end="", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
