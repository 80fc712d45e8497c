import ast
import functools
import math
import operator
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "sg13g2.rds.toml"
NM = 1000

FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt}
ARGUMENTS = {"max": (2, None), "min": (2, None), "sqrt": (1, 1)}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

# the device width and length of an element, as exsyl.primitives passes them to the symbolic part
ELEMENT_VARIABLES = ("w", "l")

REFUSED = {ast.IfExp: "an if/else", ast.Compare: "a comparison", ast.BoolOp: "and/or", ast.Attribute: "an attribute",
           ast.Subscript: "a subscript", ast.Lambda: "a lambda", ast.NamedExpr: "an assignment",
           ast.Starred: "a starred argument"}


class TableError(Exception):
    pass


def nm(um):
    return int(round(um * NM))


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _refusal(node):
    if isinstance(node, (ast.BinOp, ast.UnaryOp)):
        return f"the operation {ast.unparse(node)!r}"
    if isinstance(node, ast.Constant):
        return f"the constant {node.value!r}"
    return REFUSED.get(type(node), f"a {type(node).__name__} node")


def _terms(node):
    """The names an expression reads, each with its index into a frame list or None; TableError for the rest."""
    if isinstance(node, ast.Constant) and _number(node.value):
        return []
    if isinstance(node, ast.Name):
        if node.id in FUNCTIONS:
            raise TableError(f"the function {node.id} is not called")
        return [(node.id, None)]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return _terms(node.left) + _terms(node.right)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return _terms(node.operand)
    if isinstance(node, ast.Call):
        if not isinstance(node.func, ast.Name) or node.func.id not in FUNCTIONS:
            raise TableError(f"it calls {ast.unparse(node.func)}, not one of {', '.join(FUNCTIONS)}")
        if node.keywords:
            raise TableError(f"it gives {node.func.id} a keyword argument")
        terms = [term for argument in node.args for term in _terms(argument)]
        least, most = ARGUMENTS[node.func.id]
        if len(node.args) < least or (most is not None and len(node.args) > most):
            raise TableError(f"it gives {node.func.id} {len(node.args)} arguments")
        return terms
    # the pad part reads one number of a frame list, such as via1_pad_yx[1], and nothing else may index
    if (isinstance(node, ast.Subscript) and isinstance(node.value, ast.Name) and isinstance(node.slice, ast.Constant)
            and type(node.slice.value) is int and node.value.id not in FUNCTIONS):
        return [(node.value.id, node.slice.value)]
    raise TableError(f"it holds {_refusal(node)}")


@functools.lru_cache(maxsize=None)
def _parse(text):
    """The syntax tree of a rule expression and the names it reads; anything but rule arithmetic is refused."""
    try:
        tree = ast.parse(text.strip(), mode="eval").body
    except (SyntaxError, ValueError):
        raise TableError(f"{text!r} is not an expression") from None
    try:
        return tree, tuple(_terms(tree))
    except TableError as error:
        raise TableError(f"{text!r} is not rule arithmetic, {error}") from None


def _evaluate(node, names):
    if isinstance(node, ast.Constant):
        return node.value
    if isinstance(node, ast.Name):
        return names[node.id]
    if isinstance(node, ast.Subscript):
        return names[node.value.id][node.slice.value]
    if isinstance(node, ast.BinOp):
        return OPERATORS[type(node.op)](_evaluate(node.left, names), _evaluate(node.right, names))
    if isinstance(node, ast.UnaryOp):
        return -_evaluate(node.operand, names)
    return FUNCTIONS[node.func.id](*(_evaluate(argument, names) for argument in node.args))


def _misfit(name, index, names):
    """Why a term cannot be read from names, or None when it can."""
    value = names[name]
    if index is None:
        return None if _number(value) else f"{name} is {value!r}, not a number"
    if not isinstance(value, list):
        return f"{name} is {value!r}, not a list to index"
    if not 0 <= index < len(value):
        return f"{name} has no index {index}"
    return None if _number(value[index]) else f"{name}[{index}] is {value[index]!r}, not a number"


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
        text = str(expression)
        try:
            tree, terms = _parse(text)
        except TableError as error:
            raise TableError(f"{self.path.name}: {error}") from None
        names = {**self.frame, **self.rules, **variables}
        for name, index in terms:
            if name not in names:
                raise TableError(f"{self.path.name}: unknown name {name!r} in {text!r}")
            misfit = _misfit(name, index, names)
            if misfit:
                raise TableError(f"{self.path.name}: {misfit} in {text!r}")
        try:
            result = _evaluate(tree, names)
        except (ZeroDivisionError, ValueError, OverflowError) as error:
            raise TableError(f"{self.path.name}: {text!r} cannot be evaluated, {error}") from None
        if not math.isfinite(result):
            raise TableError(f"{self.path.name}: {text!r} comes to {result}, not a number")
        return float(result)

    def reads(self, expression):
        """The names that an expression reads."""
        try:
            return {name for name, _ in _parse(str(expression))[1]}
        except TableError as error:
            raise TableError(f"{self.path.name}: {error}") from None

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


def _check_rules(path, rules):
    for name, value in rules.items():
        if not _number(value):
            raise TableError(f"rule table {path}: rule {name} is {value!r}, not a number in um")
        if value <= 0:
            raise TableError(f"rule table {path}: rule {name} is {value}, not above zero")
        if nm(value) < 1:
            raise TableError(f"rule table {path}: rule {name} is {value}, which rounds to 0 nm")


def _check_pairs(path, data):
    for part in ("spacing", "enclosure"):
        for pair, name in data[part].items():
            if len(pair.split()) != 2:
                raise TableError(f"rule table {path}: {part} {pair!r} does not name two classes")
            if not isinstance(name, str) or name not in data["rules"]:
                raise TableError(f"rule table {path}: {part} {pair!r} names rule {name}, which the rules part lacks")


def _expressions(path, data):
    """Each expression of the symbolic and pad parts, with the entry that holds it and its element variables."""
    found = []
    for kind, classes in data["symbolic"].items():
        if not isinstance(classes, dict):
            raise TableError(f"rule table {path}: symbolic {kind} is {classes!r}, not a table of classes")
        for cls, entry in classes.items():
            if not isinstance(entry, dict):
                raise TableError(f"rule table {path}: symbolic {kind} {cls!r} is {entry!r}, not a width and an extension")
            for key in ("width", "extension"):
                if key not in entry:
                    raise TableError(f"rule table {path}: symbolic {kind} {cls!r} has no {key}")
                found.append((f"symbolic {kind} {cls!r} {key}", entry[key], ELEMENT_VARIABLES))
    for key in ("height", "width"):
        if key not in data["pad"]:
            raise TableError(f"rule table {path}: pad has no {key}")
    for key, expression in data["pad"].items():
        found.append((f"pad {key}", expression, ()))
    return found


def _check_expressions(path, data):
    groups = {"a rule": data["rules"], "a frame entry": data["frame"], "an element variable": ELEMENT_VARIABLES,
              "a function": FUNCTIONS}
    taken = {}
    for group, names in groups.items():
        for name in names:
            if name in taken:
                raise TableError(f"rule table {path}: {name} is both {taken[name]} and {group}")
            taken[name] = group
    for where, expression, variables in _expressions(path, data):
        if not isinstance(expression, (str, int, float)) or isinstance(expression, bool):
            raise TableError(f"rule table {path}: {where} is {expression!r}, not an expression")
        try:
            _, terms = _parse(str(expression))
        except TableError as error:
            raise TableError(f"rule table {path}: {where}: {error}") from None
        names = {**data["frame"], **data["rules"], **{name: 1.0 for name in variables}}
        for name, index in terms:
            if name not in names:
                allowed = ", an element variable (" + ", ".join(variables) + ")" if variables else ""
                raise TableError(f"rule table {path}: {where} names {name}, which is neither a rule, a frame entry"
                                 f"{allowed} nor a function ({', '.join(FUNCTIONS)})")
            misfit = _misfit(name, index, names)
            if misfit:
                raise TableError(f"rule table {path}: {where}: {misfit}")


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
    _check_rules(path, data["rules"])
    _check_pairs(path, data)
    _check_expressions(path, data)
    return Table(**{part: data[part] for part in parts}, path=path)
