import re

from cells.inv import fingers, frame, snap, stage
from exsyl import compact
from exsyl.families import BuildError, Family
from exsyl.route import route
from exsyl.stick import Stick

PORTS = (("A", "input"), ("X", "output"), ("VDD", "power"), ("VSS", "ground"))
INTERNAL = "net1"
STAGES = ("first", "second")


def two_stages(name, table, first, second, start=(None, None)):
    """A buffer from two inverting stages, each given as (fingers, NMOS width, PMOS width) per finger."""
    stick = Stick(name, PORTS)
    frame(stick, table)
    count, nmos_width, pmos_width = first
    terminals, columns = stage(stick, table, "first", "A", INTERNAL, count, nmos_width, pmos_width,
                               drain_first=count % 2 == 1, start=start[0])
    count, nmos_width, pmos_width = second
    more, _ = stage(stick, table, "second", INTERNAL, "X", count, nmos_width, pmos_width, shared=columns[-1],
                    start=start[1])
    stick.column("right")
    stick.add("FRAME", None, ("left", "vss"), ("right", "vdd"), frame=True)
    return route(stick, table, terminals + more, "n", "p")


def _bound_stage(overflow):
    for column in overflow.columns():
        match = re.fullmatch(rf"({'|'.join(STAGES)})_(gate|diffusion)_\d+", column)
        if match:
            return STAGES.index(match.group(1))
    return None


def settled(name, table, first, second):
    """Two stages that fit the frame. While Y compaction overflows, the stage that binds takes one finger
    more at the same total width, until a finger would be narrower than the floor that holds a contact."""
    stages = [first, second]
    totals = [(count * nmos, count * pmos) for count, nmos, pmos in stages]
    starts = [count for count, _, _ in stages]
    floor = round(table.rule("Cnt_a") + 2 * table.rule("Cnt_c"), 6)
    while True:
        stick = two_stages(name, table, *stages, start=starts)
        try:
            compact.compact(stick, table)
            return stick
        except compact.FrameOverflow as overflow:
            bound = _bound_stage(overflow)
            if bound is None:
                raise BuildError(str(overflow)) from None
            count = stages[bound][0] + 1
            nmos, pmos = (snap(total / count, table) for total in totals[bound])
            if min(nmos, pmos) < floor:
                before = f"{count - 1} finger{'s' if count > 2 else ''}"
                raise BuildError(f"{name}: the {STAGES[bound]} stage overflows the frame at {before}, "
                                 f"and {count} fingers of {nmos:g}/{pmos:g} um fall under {floor:g} um "
                                 f"(Cnt_a plus twice Cnt_c), the least finger that holds a contact. "
                                 f"{overflow}") from None
            stages[bound] = (count, nmos, pmos)


def buffer(drive, table):
    """Output stage of the kit's P/N ratio at drive times inverter 1, first stage about a third of it."""
    return settled(FAMILY.name(drive), table, fingers(max(1, round(drive / 3)), table), fingers(drive, table))


FAMILY = Family(
    prefix="exsyl_buf",
    kind="buffer",
    label="Buffer",
    function="A",
    input="A",
    output="X",
    inner=(INTERNAL,),
    kit="sg13g2_buf_{drive}",
    drives={3: (2, 4), 6: (4, 8), 12: (8, 16)},
    draw=buffer,
)
