import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from exsyl import characterize, decks, kit_tables, runs
from exsyl.configuration import CharacterizationError
from exsyl.decks import Point

ROOT = characterize.ROOT
NETLISTS = characterize.NETLISTS
CONFIG = "signoff/kitref.toml"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FANOUTS = (1, 4, 8, 16, 32, 64)

# share levels at which a driver's output edge is sampled; the first and last stand for 0 and 1
LEVELS = (0.005, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.995)
DRIVER_SLEW = 0.0966


@dataclass(frozen=True)
class Candidate:
    name: str
    points: tuple



def driver():
    """The kit cell whose output edge the study takes, read when needed so that a broken cells/kit.py
    stops the command in one line."""
    return kit_tables.kit().DRIVER


def sampled(times, volts, vdd, rising):
    """[time, share] at each level, time in units of the 20% to 80% span and 0 at the first level."""
    if not volts:
        raise CharacterizationError("the driver's output has no samples in its window")
    shares = [volts_at / vdd if rising else 1 - volts_at / vdd for volts_at in volts]
    start = min(range(len(shares)), key=shares.__getitem__)
    crossings = []
    for level in LEVELS:
        for index in range(start, len(shares) - 1):
            if shares[index] < level <= shares[index + 1]:
                fraction = (level - shares[index]) / (shares[index + 1] - shares[index])
                crossings.append(times[index] + fraction * (times[index + 1] - times[index]))
                break
        else:
            raise CharacterizationError(f"the driver's output never reaches {level:.1%} of the swing")
    span = crossings[LEVELS.index(0.8)] - crossings[LEVELS.index(0.2)]
    points = [[round((time - crossings[0]) / span, 4), level] for time, level in zip(crossings, LEVELS)]
    points[0][1], points[-1][1] = 0, 1
    return tuple(tuple(point) for point in points)


def kit_cells(config, names, netlists=NETLISTS, config_path=CONFIG):
    """The named kit cells of the configuration, read from the netlists that config_path's extraction writes."""
    return characterize.cells(config, netlists, names, step=characterize.extraction(config_path, netlists))


def recorded(path, where):
    """(times, volts) of the output that the deck's wrdata line writes, one time and one voltage a line."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacterizationError(f"{where}: ngspice wrote no {Path(path).name}") from None
    times, volts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            times.append(float(words[0]))
            volts.append(float(words[1]))
        except ValueError:
            raise CharacterizationError(f"{where}: line {number} of {Path(path).name} is not a time and a voltage: "
                                        f"{line.strip()!r}") from None
    if not times:
        raise CharacterizationError(f"{where}: {Path(path).name} holds no samples")
    return times, volts


def driver_edge(runner, corner, load_pf, rising, thresholds, netlists=NETLISTS, config_path=CONFIG):
    """The output edge of the kit inverter, driven by a straight ramp, into a capacitor."""
    cell, = kit_cells({"library": {"cells": [driver()], "lef": []}}, [driver()], netlists, config_path)
    ramp = (0.0, 1.0), (0.0, 1.0)
    deck, plan = decks.transient_deck(cell, corner, Point(driver(), corner.name, DRIVER_SLEW, load_pf),
                                             ramp, thresholds, step=1e-13, record="edge.txt")
    where = f"{driver()} edge into {load_pf:g} pF"
    times, volts = runner.ngspice(deck, where, lambda output, folder: recorded(folder / "edge.txt", where))

    # the input rises first, so the inverter's output falls in the first window and rises in the second
    middle = (plan.rise_at + plan.fall_at) / 2
    keep = [index for index, time in enumerate(times) if (time >= middle) == rising]
    return sampled([times[index] for index in keep], [volts[index] for index in keep], corner.vdd, rising)


def candidates(corner, folder, netlists=NETLISTS, config_path=CONFIG):
    text = kit_tables.kit_liberty(corner.name)
    thresholds = kit_tables.kit_thresholds(text)
    pin_name = characterize.record_of(driver())[0].input
    found_pin = re.search(rf"pin\s*\(\s*{re.escape(pin_name)}\s*\)\s*{{[^}}]*?\bcapacitance\s*:\s*([\d.eE+-]+)",
                          kit_tables.kit_cell_text(text, driver()))
    if not found_pin:
        raise CharacterizationError(f"the kit's Liberty gives no capacitance for pin {pin_name} of {driver()}")
    pin = float(found_pin.group(1))
    runner = runs.Runner(folder, 1)
    runner.prepare()
    found = [Candidate("straight ramp", ((0, 0), (1, 1)))]
    for fanout in FANOUTS:
        found.append(Candidate(f"{driver()} rising output, fanout {fanout}",
                               driver_edge(runner, corner, fanout * pin, True, thresholds, netlists, config_path)))
    found.append(Candidate(f"{driver()} falling output, fanout 4",
                           driver_edge(runner, corner, 4 * pin, False, thresholds, netlists, config_path)))
    return found


def kit_grid(cell, corner, slews, loads):
    kit_slews, kit_loads = kit_tables.kit_index(kit_tables.kit_liberty(corner.name), cell.name)
    return [(slew, load) for slew in kit_slews for load in kit_loads]


def errors(results):
    """{(cell, corner, table): [percent error of each kit point]}."""
    found = {}
    for result in results:
        text = kit_tables.kit_liberty(result.corner.name)
        for table in TABLES:
            slews, loads, rows = kit_tables.kit_table(text, result.cell.name, table)
            found[(result.cell.name, result.corner.name, table)] = [
                100 * (getattr(result.grid[(slew, load)], table) - kit) / kit
                for slew, row in zip(slews, rows) for load, kit in zip(loads, row)]
    return found


def study(config_path, folder, workers, log=sys.stderr, netlists=NETLISTS):
    config = characterize.configuration(config_path)
    corner_list = characterize.corners(config, config_path)
    cells_found = kit_cells(config, kit_tables.kit().EDGE_CELLS, netlists, config_path)
    typical = characterize.corner_of(corner_list, characterize.TYPICAL_PROCESS, config_path)
    shapes = candidates(typical, Path(folder) / "driver", netlists, config_path)
    rows = []
    for number, candidate in enumerate(shapes):
        shape = tuple(point[0] for point in candidate.points), tuple(point[1] for point in candidate.points)
        results = characterize.characterise(cells_found, corner_list, shape, Path(folder) / f"candidate_{number}",
                                            workers, log, kit_grid)
        rows.append((candidate, errors(results)))
    return corner_list, rows


def median_of(found, corner=None):
    values = [abs(value) for (cell, where, table), errors_list in found.items() if corner in (None, where)
              for value in errors_list]
    return statistics.median(values)


def least(rows):
    """The candidate with the least median error over both cells and corners."""
    return min(rows, key=lambda row: median_of(row[1]))[0]


def main(argv=None, out=sys.stdout, log=sys.stderr):
    parser = argparse.ArgumentParser(prog="python -m exsyl.edge",
                                     description="Compares input edge shapes by the kit cells' error against the kit's tables.")
    parser.add_argument("config", nargs="?", default=CONFIG)
    parser.add_argument("--folder", default=str(ROOT / "build" / "edge"))
    parser.add_argument("--workers", type=runs.workers_count, default=None)
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the kit's CELL.spice from make kitref")
    arguments = parser.parse_args(argv)
    try:
        workers = arguments.workers or runs.workers_available()
        corner_list, rows = study(arguments.config, arguments.folder, workers, log, Path(arguments.netlists))
    except CharacterizationError as error:
        print(f"edge: {error}", file=log)
        return 1
    names = [corner.name for corner in corner_list]
    print(f"{'shape':40} " + " ".join(f"{name:>18}" for name in names) + f" {'both':>8}", file=out)
    for candidate, found in rows:
        print(f"{candidate.name:40} " + " ".join(f"{median_of(found, name):17.2f}%" for name in names)
              + f" {median_of(found):7.2f}%", file=out)
    for candidate, found in rows:
        print(f"\n{candidate.name}", file=out)
        for (cell, corner, table), values in found.items():
            print(f"  {cell:14} {corner:16} {table:16} median {statistics.median(values):+6.2f}%  "
                  f"|median| {statistics.median(map(abs, values)):5.2f}%  least {min(values):+6.2f}%  "
                  f"greatest {max(values):+6.2f}%", file=out)
    best = least(rows)
    print(f"\nleast median error: {best.name}", file=out)
    print("waveform = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in best.points) + "]", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
