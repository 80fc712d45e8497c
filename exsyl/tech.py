import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "sg13g2.rds.toml"
NM = 1000

FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt}


class TableError(Exception):
    pass


def nm(um):
    return int(round(um * NM))


@dataclass
class Table:
    layers: dict
    symbolic: dict
    spacing: dict
    enclosure: dict
    frame: dict
    pad: dict
    rules: dict
    path: Path

    @property
    def grid(self):
        return nm(self.frame["grid"])

    def value(self, expression, **variables):
        """Evaluate an expression of rule names, frame names and element variables, in um."""
        names = {**self.frame, **self.rules, **variables, **FUNCTIONS}
        for word in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", str(expression)):
            if word not in names:
                raise TableError(f"{self.path.name}: unknown name {word!r} in {expression!r}")
        return float(eval(str(expression), {"__builtins__": {}}, names))

    def rule(self, name):
        if name not in self.rules:
            raise TableError(f"{self.path.name}: rule {name!r} is not in the rules part")
        return self.rules[name]

    def snap_up(self, value_nm, step=None):
        step = step or self.grid
        return -(-int(math.ceil(value_nm - 1e-6)) // step) * step

    def size(self, expression, **variables):
        """A centred size in nm, rounded up to two grid steps so both halves stay on grid."""
        return self.snap_up(self.value(expression, **variables) * NM, 2 * self.grid)

    def length(self, expression, **variables):
        return self.snap_up(self.value(expression, **variables) * NM)

    def gds(self, layer):
        if layer not in self.layers:
            raise TableError(f"{self.path.name}: layer {layer!r} is not in the layers part")
        return tuple(self.layers[layer])


def load(path=TABLE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"rule table {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"rule table {path} cannot be read: {error}") from None
    parts = ("layers", "symbolic", "spacing", "enclosure", "frame", "pad", "rules")
    missing = [part for part in parts if part not in data]
    if missing:
        raise TableError(f"rule table {path} has no part {', '.join(missing)}")
    for name, value in data["rules"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"rule table {path}: rule {name} is {value!r}, not a number in um")
        if value < 0:
            raise TableError(f"rule table {path}: rule {name} is {value}, below zero")
    for part in ("spacing", "enclosure"):
        for pair, name in data[part].items():
            if name not in data["rules"]:
                raise TableError(f"rule table {path}: {part} {pair!r} names rule {name}, which the rules part lacks")
    return Table(**{part: data[part] for part in parts}, path=path)
