import math
import re
from dataclasses import dataclass, field

from exsyl.configuration import CharacterizationError


# ngspice caps its step at the print step, so this bounds the step between edges too
STEP_LEAST = 1e-12
STEP_MOST = 2e-12

# the output settles within this share of the swing before the next edge starts
SETTLED = 0.01


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    slew: float
    load: float


@dataclass
class Thresholds:
    delay: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0
    header: dict = field(default_factory=dict)


# input edge

def edge(shape, slew, thresholds):
    """Times relative to the 50% crossing, scaled so that the lower to upper time is the slew."""
    times, shares = shape
    lower, middle, upper = (interpolate(mark, shares, times)
                            for mark in (thresholds.lower, thresholds.delay, thresholds.upper))
    scale = slew * thresholds.derate / (upper - lower)
    return tuple((time - middle) * scale for time in times), shares


def interpolate(value, xs, ys):
    for index in range(len(xs) - 1):
        if xs[index] <= value <= xs[index + 1]:
            span = xs[index + 1] - xs[index]
            return ys[index] + (ys[index + 1] - ys[index]) * (value - xs[index]) / span
    raise CharacterizationError(f"{value} lies outside {xs[0]} to {xs[-1]}")


def source(shape, slew, thresholds, rise_at, fall_at, vdd):
    """PWL points of an input that rises with its 50% crossing at rise_at and falls at fall_at."""
    times, shares = edge(shape, slew, thresholds)
    points = [(0.0, 0.0)]
    points += [(rise_at + time, vdd * share) for time, share in zip(times, shares)]
    points += [(fall_at + time, vdd * (1 - share)) for time, share in zip(times, shares)]
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# decks

@dataclass(frozen=True)
class Timing:
    lead: float
    tail: float
    rise_at: float
    fall_at: float
    stop: float
    step: float

    @property
    def windows(self):
        """(start, end) of the two edges' windows; the second ends two steps before the stop."""
        return ((self.rise_at - self.lead, self.fall_at - self.lead),
                (self.fall_at - self.lead, self.stop - 2 * self.step))


def timing(shape, slew, load, drive, thresholds):
    times, _ = edge(shape, slew, thresholds)
    lead, tail = -times[0], times[-1]

    # a generous settling time, checked by the deck itself before each edge
    settle = 1e-9 + 2.5e4 * load / drive
    rise_at = lead + 0.1e-9
    fall_at = rise_at + tail + settle + lead
    stop = fall_at + tail + settle
    step = min(max(slew / 50, STEP_LEAST), STEP_MOST)

    # ngspice can stop with "timestep too small" when the end falls just off its step grid
    stop = step * math.ceil(stop / step + 5)
    return Timing(lead, tail, rise_at, fall_at, stop, step)


def header(cell, corner):
    nodes = {"VDD": "vdd", "VSS": "vss", cell.input: "a"}
    return "\n".join([
        f"{cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp:g}",
        f".include {cell.netlist.resolve()}",
        f"Vvdd vdd 0 {corner.vdd:g}",
        "Vvss vss 0 0",
        f"Xcell {' '.join(nodes.get(port, 'out') for port in cell.ports)} {cell.name}",
    ])


def transient_deck(cell, corner, point, shape, thresholds, step=None, record=None):
    vdd = corner.vdd
    plan = timing(shape, point.slew * 1e-9, point.load * 1e-12, cell.drive, thresholds)
    first, second = ("fall", "rise") if cell.inverting else ("rise", "fall")
    middle, lower, upper = (vdd * share for share in (thresholds.delay, thresholds.lower, thresholds.upper))
    lines = [header(cell, corner),
             f"Va a 0 pwl({source(shape, point.slew * 1e-9, thresholds, plan.rise_at, plan.fall_at, vdd)})",
             f"Cload out 0 {point.load:.6g}p",
             f".tran {step or plan.step:.3e} {plan.stop:.6e}"]
    for number, (input_edge, output_edge, (start, end)) in enumerate(
            (("rise", first, plan.windows[0]), ("fall", second, plan.windows[1])), start=1):
        low, high = (lower, upper) if output_edge == "rise" else (upper, lower)
        lines += [
            f".meas tran delay{number} trig v(a) val={middle:.6g} {input_edge}=1 targ v(out) val={middle:.6g} {output_edge}=1",
            f".meas tran slew{number} trig v(out) val={low:.6g} {output_edge}=1 targ v(out) val={high:.6g} {output_edge}=1",
            f".meas tran supply{number} integ i(vvdd) from={start:.6e} to={end:.6e}",
            f".meas tran ground{number} integ i(vvss) from={start:.6e} to={end:.6e}",
            f".meas tran input{number} integ i(va) from={start:.6e} to={end:.6e}",
            f".meas tran settled{number} find v(out) at={end:.6e}",
        ]
    if record:
        lines += [".control", "run", f"wrdata {record} v(out)", ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n", plan


def leakage_deck(cell, corner):
    vdd = corner.vdd
    lines = [header(cell, corner), "Va a 0 0", ".control"]
    for state, volts in (("low", 0), ("high", vdd)):
        lines += [f"alter va dc = {volts:g}", "op",
                  f"let power = -i(vvdd) * {vdd:g} - i(va) * {volts:g}",
                  f"echo leakage_{state} = $&power",
                  f"echo level_{state} = $&v(out)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, names, where):
    """{name: value} for each measure; a failed, missing, doubled or garbled one stops."""
    values = {}
    for line in text.splitlines():
        failed = re.match(r"\s*\.?meas\s+\w+\s+(\w+)\s.*\bfailed!", line, re.I) or \
            re.match(r"\s*error:\s*measure\s+(\w+)", line, re.I)
        if failed and failed.group(1).lower() in names:
            raise CharacterizationError(f"{where}: measure {failed.group(1).lower()} found no crossing")
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise CharacterizationError(f"{where}: measure {name} printed {word!r}, not a number")
        if name in values:
            raise CharacterizationError(f"{where}: measure {name} is printed twice")
        values[name] = float(word)
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterizationError(f"{where}: ngspice printed no {', '.join(missing)}")
    return values


TRANSIENT = ("delay1", "slew1", "supply1", "ground1", "input1", "settled1",
             "delay2", "slew2", "supply2", "ground2", "input2", "settled2")
LEAKAGE = ("leakage_low", "level_low", "leakage_high", "level_high")


def check_levels(cell, vdd, values, where, names):
    """Each named level must sit within SETTLED of the rail that the function gives."""
    for name, high in names:
        expected = vdd if high else 0.0

        # a relative margin of 1e-9 keeps an output exactly on the limit from failing by rounding
        if abs(values[name] - expected) > SETTLED * vdd * (1 + 1e-9):
            raise CharacterizationError(f"{where}: the output is {values[name]:.4g} V at {name}, "
                                        f"not within {SETTLED:.0%} of {expected:g} V")


@dataclass(frozen=True)
class Edges:
    """One transient's figures, by output edge: delays and slews in ns, energy in pJ, charge over swing in pF."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float
    rise_energy: float
    fall_energy: float
    rise_capacitance: float
    fall_capacitance: float
    rise_window: float
    fall_window: float


def figures(cell, corner, point, values, plan, where):
    vdd = corner.vdd
    high_first = not cell.inverting
    check_levels(cell, vdd, values, where, (("settled1", high_first), ("settled2", not high_first)))
    for name in ("slew1", "slew2"):
        if values[name] <= 0:
            raise CharacterizationError(f"{where}: measure {name} printed {values[name]:g}, not a positive time")
    load_share = 0.5 * point.load * 1e-12 * vdd ** 2

    # the energy of an edge is VDD times the mean of the charge drawn from VDD and returned to VSS
    energy = [vdd * (-values[f"supply{number}"] + values[f"ground{number}"]) / 2 - load_share
              for number in (1, 2)]
    windows = [end - start for start, end in plan.windows]
    capacitance = (-values["input1"] / vdd, values["input2"] / vdd)

    # the output rises on the first edge, where the input rises, unless the cell inverts
    rise = 0 if high_first else 1
    fall = 1 - rise
    delays = (values["delay1"] * 1e9, values["delay2"] * 1e9)
    slews = (values["slew1"] * 1e9, values["slew2"] * 1e9)
    return Edges(delays[rise], delays[fall], slews[rise], slews[fall], energy[rise] * 1e12, energy[fall] * 1e12,
                 capacitance[0] * 1e12, capacitance[1] * 1e12, windows[rise], windows[fall])
