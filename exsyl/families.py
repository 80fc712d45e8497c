import importlib
import re
import sys
from dataclasses import dataclass, field
from typing import Callable

from exsyl import tech
from exsyl.stick import Stick, StickError

ROOT = tech.ROOT
CELLS = ROOT / "cells"
KINDS = ("inverter", "buffer", "clock buffer")

# the module of cells/ that names the kit cells serving around ours, and holds no family
KIT_MODULE = "kit"


class BuildError(Exception):
    pass


@dataclass(frozen=True)
class Family:
    """What the flow knows of one cell family. Cells are named prefix_DRIVE, and each drive is compared
    with the kit cells that the kit pattern gives at the kit drives listed for it. A family sized in
    ngspice by exsyl.sizing also gives its stages per drive and the sweep that chose them."""
    prefix: str
    kind: str
    label: str
    function: str
    input: str
    output: str
    inner: tuple
    kit: str
    drives: dict
    draw: Callable = field(repr=False)
    sizes: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)

    def name(self, drive):
        return f"{self.prefix}_{drive}"

    def kit_cells(self, drive):
        return tuple(self.kit.format(drive=kit_drive) for kit_drive in self.drives[drive])

    @property
    def clock(self):
        return self.kind == "clock buffer"

    @property
    def nodes(self):
        return (self.output, *self.inner)


def _import(module):
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        return importlib.import_module(module)
    except Exception as error:
        raise BuildError(f"family module {module} does not import: {type(error).__name__}: {error}") from None


def _checked(record, module):
    where = f"family module {module}"
    if not isinstance(record, Family):
        raise BuildError(f"{where}: FAMILY is {type(record).__name__}, not a Family record")
    if not re.fullmatch(r"[a-z][a-z0-9]*_[a-z][a-z0-9]*", record.prefix or ""):
        raise BuildError(f"{where}: the prefix {record.prefix!r} is not two lower-case words joined by _")
    if record.kind not in KINDS:
        raise BuildError(f"{where}: the kind {record.kind!r} is not one of {', '.join(KINDS)}")
    for key in ("label", "function", "input", "output"):
        if not isinstance(getattr(record, key), str) or not getattr(record, key):
            raise BuildError(f"{where}: {key} is {getattr(record, key)!r}, not a name")
    if not isinstance(record.inner, tuple) or not all(isinstance(node, str) and node for node in record.inner):
        raise BuildError(f"{where}: inner is {record.inner!r}, not a tuple of node names")
    if len({record.input, *record.nodes}) != 1 + len(record.nodes):
        raise BuildError(f"{where}: the input, output and inner nodes must differ")
    if not isinstance(record.kit, str) or "{drive}" not in record.kit:
        raise BuildError(f"{where}: the kit pattern {record.kit!r} has no {{drive}}")
    if not isinstance(record.drives, dict) or not record.drives:
        raise BuildError(f"{where}: drives is {record.drives!r}, not a table of drives and kit drives")
    for drive, kit_drives in record.drives.items():
        if type(drive) is not int or drive < 1:
            raise BuildError(f"{where}: drive {drive!r} is not a whole number of 1 or more")
        if (not isinstance(kit_drives, tuple) or not 1 <= len(kit_drives) <= 2
                or not all(type(kit_drive) is int and kit_drive >= 1 for kit_drive in kit_drives)):
            raise BuildError(f"{where}: drive {drive} is compared with {kit_drives!r}, not one or two kit drives")
    if not callable(record.draw):
        raise BuildError(f"{where}: draw is not a function of drive and rule table")
    return record


def records():
    """The family record of every module in cells/, in the order of the modules' names."""
    found = []
    for path in sorted(CELLS.glob("*.py")):
        if path.stem in ("__init__", KIT_MODULE):
            continue
        module = f"cells.{path.stem}"
        record = getattr(_import(module), "FAMILY", None)
        if record is None:
            raise BuildError(f"family module {module} holds no FAMILY record")
        found.append(_checked(record, module))
    prefixes = [record.prefix for record in found]
    for prefix in prefixes:
        if prefixes.count(prefix) > 1:
            raise BuildError(f"two family modules name their cells {prefix}_N")
    return tuple(found)


def kit():
    """The module of cells/ that names the kit cells used around ours: the struck node's load, the
    driver of the input edge, the counter's flip-flop and the cell whose index sets the load grid."""
    return _import(f"cells.{KIT_MODULE}")


def member(name):
    """The family and drive of one of our cell names, drawn or not."""
    for record in records():
        match = re.fullmatch(rf"{re.escape(record.prefix)}_(\d+)", name)
        if match:
            return record, int(match.group(1))
    raise BuildError(f"{name} is a cell of no family; the families name {', '.join(r.prefix + '_N' for r in records())}")


def kit_member(name):
    """The first family whose kit pattern gives this kit cell, and the kit cell's drive."""
    for record in records():
        pattern = re.escape(record.kit).replace(re.escape("{drive}"), r"(\d+)")
        match = re.fullmatch(pattern, name)
        if match:
            return record, int(match.group(1))
    raise BuildError(f"{name} is no kit cell that a family is compared with")


def family_of(name):
    """The family and drive of one of our cells or of a kit cell that a family is compared with."""
    try:
        return member(name)
    except BuildError:
        pass
    try:
        return kit_member(name)
    except BuildError:
        raise BuildError(f"{name} is neither a cell of a family nor a kit cell that a family is compared with") from None


def ours(name):
    """Whether a cell name is one of ours by its family prefix, drawn or not."""
    try:
        member(name)
    except BuildError:
        return False
    return True


def kit_cells(name):
    """The kit cells that one of our drawn cells is compared with."""
    record, drive = member(name)
    if drive not in record.drives:
        raise BuildError(f"{name} is not a drive of its family's record, which holds "
                         f"{', '.join(map(str, sorted(record.drives)))}")
    return record.kit_cells(drive)


def cells():
    """Every cell that the family records draw, with the function that returns its stick."""
    found = {}
    for record in records():
        for drive in sorted(record.drives):
            found[record.name(drive)] = lambda table, record=record, drive=drive: record.draw(drive, table)
    return found


def hint(name, step):
    """What a user does about a missing view of a cell: run the step, unless no family draws the cell yet."""
    if ours(name):
        drawn = cells()
        if name not in drawn:
            return f"{name} is not drawn yet, the families draw {', '.join(sorted(drawn))}"
    return f"run {step} first"


def _checked_stick(name, draw, table):
    # a fault of the family's own code becomes one line with the cell's name, since a family is written
    # apart from the flow that calls it
    try:
        drawn = draw(table)
    except (StickError, tech.TableError, BuildError):
        raise
    except Exception as error:
        raise BuildError(f"{name}: its family failed with {type(error).__name__}: {error}") from None
    if not isinstance(drawn, Stick):
        raise BuildError(f"{name}: its family returned {type(drawn).__name__}, not a stick")
    if drawn.name != name:
        raise BuildError(f"{name}: its family drew a cell named {drawn.name}")
    return drawn.check()


def stick(name, table=None):
    """The checked stick of a cell that the families draw."""
    table = table or tech.load()
    if not isinstance(name, str) or not name.strip():
        raise BuildError(f"the cell name {name!r} is empty")
    families = cells()
    if name not in families:
        raise BuildError(f"{name} is drawn by no family; the families build {', '.join(sorted(families))}")
    return _checked_stick(name, families[name], table)


def any_drive(record, drive, table=None):
    """The checked stick of any drive that a family can draw, a library cell or not."""
    return _checked_stick(record.name(drive), lambda table: record.draw(drive, table), table or tech.load())


def cause(name, error):
    """One line that names the cell once, with every problem of the error."""
    causes = [line.removeprefix(f"{name}: ") for line in str(error).splitlines()] or [type(error).__name__]
    text = "; ".join(causes)
    if not name.strip():
        return text
    return text if re.match(rf"{re.escape(name)}\b", text) else f"{name}: {text}"


def report(name, error):
    print(f"error: {cause(name, error)}", file=sys.stderr)
