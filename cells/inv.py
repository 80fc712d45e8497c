import math

from exsyl.families import Family
from exsyl.route import Terminal, route
from exsyl.stick import Stage, Stick

NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12
LENGTH = 0.13
PORTS = (("A", "input"), ("Y", "output"), ("VDD", "power"), ("VSS", "ground"))


def snap(width, table):
    """A finger width in um rounded up to the drawing grid, two kit grid steps, so that both halves of a
    finger centred on its row stay on the kit's grid."""
    step = 2 * table.grid
    return math.ceil(round(width * 1000, 6) / step) * step / 1000


def fingers(drive, table):
    """Fingers of one stage at a drive, each snapped to the drawing grid before the stick and the CDL see it."""
    nmos_limit, pmos_limit = table.frame["nmos_finger_max"], table.frame["pmos_finger_max"]
    count = max(math.ceil(NMOS_WIDTH * drive / nmos_limit - 1e-9), math.ceil(PMOS_WIDTH * drive / pmos_limit - 1e-9))
    return count, snap(NMOS_WIDTH * drive / count, table), snap(PMOS_WIDTH * drive / count, table)


def frame(stick, table):
    stick.column("left", fixed=0)
    stick.row("vss", fixed=0)
    stick.row("n")
    stick.row("p")
    stick.row("vdd", fixed=table.frame["height"])


def stage(stick, table, name, input_net, output_net, count, nmos_width, pmos_width, shared=None, drain_first=False,
          start=None):
    """One inverting stage of count fingers that share diffusion; shared names a source column to start on,
    and start is the finger count that the family stepped from, if it stepped."""
    stick.stages.append(Stage(name, count, nmos_width, pmos_width, start or count))
    terminals = []
    diffusions = []
    strap = table.frame["via1_pad_yx"][0]
    for index in range(count + 1):
        drain = (index % 2 == 1) != drain_first
        if index == 0 and shared:
            column = shared
        else:
            column = stick.column(f"{name}_diffusion_{index}", pin=output_net if drain and output_net in stick.ports else False)
            if drain:
                stick.add("CONT_DIF_N", output_net, (column, "n"), width=nmos_width, metal=strap)
                stick.add("CONT_DIF_P", output_net, (column, "p"), width=pmos_width, metal=strap)
                terminals += [Terminal(output_net, column, "n", "metal"), Terminal(output_net, column, "p", "metal")]
            else:
                stick.add("CONT_DIF_N", "VSS", (column, "n"), width=nmos_width)
                stick.add("CONT_DIF_P", "VDD", (column, "p"), width=pmos_width)
                stick.wire("ALU1", "VSS", (column, "vss"), (column, "n"))
                stick.wire("ALU1", "VDD", (column, "p"), (column, "vdd"))
        diffusions.append(column)
        if index < count:
            gate = stick.column(f"{name}_gate_{index}")
            stick.add("NTRANS", input_net, (gate, "n"), width=nmos_width, length=LENGTH)
            stick.add("PTRANS", input_net, (gate, "p"), width=pmos_width, length=LENGTH)
            terminals += [Terminal(input_net, gate, "n", "poly"), Terminal(input_net, gate, "p", "poly")]
    stick.wire("NDIF", None, (diffusions[0], "n"), (diffusions[-1], "n"), width=nmos_width)
    stick.wire("PDIF", None, (diffusions[0], "p"), (diffusions[-1], "p"), width=pmos_width)
    return terminals, diffusions


def single_stage(name, table, count, nmos_width, pmos_width):
    stick = Stick(name, PORTS)
    frame(stick, table)
    terminals, _ = stage(stick, table, "stage", "A", "Y", count, nmos_width, pmos_width)
    stick.column("right")
    stick.add("FRAME", None, ("left", "vss"), ("right", "vdd"), frame=True)
    return route(stick, table, terminals, "n", "p")


def inverter(drive, table):
    return single_stage(FAMILY.name(drive), table, *fingers(drive, table))


FAMILY = Family(
    prefix="exsyl_inv",
    kind="inverter",
    label="Inverter",
    function="!A",
    input="A",
    output="Y",
    inner=(),
    kit="sg13g2_inv_{drive}",
    drives={1: (1,), 3: (2, 4), 6: (4, 8), 12: (8, 16)},
    draw=inverter,
)
