from cells.buf import INTERNAL, settled
from exsyl.families import Family
from exsyl.stick import StickError

# The PMOS widths per finger come from the sweep of python -m exsyl.sizing, which sets them for equal
# output slews and then equal delays at the bench point; change them only by running that sweep again.
SIZES = {
    4: ((2, 0.37, 0.71), (5, 0.59, 1.08)),
}

# sweep of exsyl.sizing for each drive: PMOS widths per finger of the output stage and of the first
# stage, from their starting points, over a fixed count of rounds
SWEEPS = {
    4: {"first": (2, 0.37, 0.56), "second": (5, 0.59, 1.12),
        "second_pmos": tuple(round(0.96 + 0.02 * step, 2) for step in range(15)),
        "first_pmos": tuple(round(0.56 + 0.03 * step, 2) for step in range(15)),
        "rounds": 3},
}


def clock_buffer(drive, table):
    first, second = SIZES[drive]
    for count, nmos_width, pmos_width in (first, second):
        if nmos_width > table.frame["nmos_finger_max"] or pmos_width > table.frame["pmos_finger_max"]:
            raise StickError(f"{FAMILY.name(drive)}: a finger of {nmos_width}/{pmos_width} um does not fit the frame")
    return settled(FAMILY.name(drive), table, first, second)


FAMILY = Family(
    prefix="exsyl_clkbuf",
    kind="clock buffer",
    label="Clock buffer",
    function="A",
    input="A",
    output="X",
    inner=(INTERNAL,),
    kit="sg13g2_buf_{drive}",
    drives={drive: (drive,) for drive in SIZES},
    draw=clock_buffer,
    sizes=SIZES,
    sweeps=SWEEPS,
)
