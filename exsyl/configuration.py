import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# process of the typical corner's row
TYPICAL_PROCESS = "tt"


class CharacterizationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    libs: tuple = ()

    @property
    def process(self):
        return self.section.removeprefix("mos_")


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharacterizationError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise CharacterizationError(f"{path} is not text: byte {error.start} is not UTF-8") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterizationError(f"{path} is not valid TOML: {error}") from None


def configuration(path, root=ROOT, seen=()):
    """The configuration with its included files, corners merged by name."""
    if Path(path).resolve() in seen:
        raise CharacterizationError(f"{path} includes itself")
    seen = (*seen, Path(path).resolve())
    text = read_toml(path)
    for table in ("library", "models"):
        if not isinstance(text.get(table, {}), dict):
            raise CharacterizationError(f"{path}: [{table}] must be a table")
    merged = {"corner": [], "library": {}, "models": {}}
    includes = text.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = configuration(root / included, root, seen)
        merge_corners(merged["corner"], inner["corner"], path)
        merged["library"].update(inner["library"])
        merged["models"].update(inner["models"])
        for key in ("kind", "kit"):
            if key in inner:
                merged[key] = inner[key]
    for key in ("kind", "kit", "name"):
        if key in text:
            merged[key] = text[key]
    merged["library"].update(text.get("library", {}))
    merged["models"].update(text.get("models", {}))
    merge_corners(merged["corner"], text.get("corner", []), path)
    merged.setdefault("name", Path(path).stem)
    check_library(merged["library"], path)
    return merged


def check_library(library, path):
    cells_listed = library.get("cells", [])
    if not isinstance(cells_listed, list) or not all(isinstance(name, str) for name in cells_listed):
        raise CharacterizationError(f"{path}: [library] cells must be a list of cell names, "
                                    f"not {type(cells_listed).__name__} {cells_listed!r}")
    lefs = library.get("lef", [])
    if not isinstance(lefs, (str, list)) or not all(isinstance(pattern, str) for pattern in
                                                     ([lefs] if isinstance(lefs, str) else lefs)):
        raise CharacterizationError(f"{path}: [library] lef must be a path pattern or a list of them, "
                                    f"not {type(lefs).__name__} {lefs!r}")


def merge_corners(known_corners, rows, path):
    for row in rows:
        known = next((corner for corner in known_corners if corner.get("name") == row.get("name")), None)
        if known is None:
            known_corners.append(dict(row))
            continue
        for key, value in row.items():
            if key in known and known[key] != value:
                raise CharacterizationError(f"{path}: corner {row.get('name')} sets {key} twice")
            known[key] = value


def corners(config, path="the configuration"):
    found = []
    for row in config["corner"]:
        try:
            libs = row.get("lib", ())
            found.append(Corner(row["name"], f"mos_{row['process']}", float(row["vdd"]), float(row["temp"]),
                                (libs,) if isinstance(libs, str) else tuple(libs)))
        except (KeyError, TypeError, ValueError):
            raise CharacterizationError(f"{path}: corner {row.get('name', '?')} needs a name, process, vdd and temp") from None
        if not found[-1].vdd > 0 or not math.isfinite(found[-1].vdd):
            raise CharacterizationError(f"{path}: corner {found[-1].name} has vdd {found[-1].vdd:g} V, not a supply above zero")
    if not found:
        raise CharacterizationError(f"{path} has no [[corner]]")
    return tuple(found)


def corner_of(corner_list, process, path="the configuration"):
    """The one corner of a process, such as tt for the typical corner."""
    found = [corner for corner in corner_list if corner.process == process]
    if not found:
        raise CharacterizationError(f"{path} has no corner of process {process}")
    if len(found) > 1:
        raise CharacterizationError(f"{path} has {len(found)} corners of process {process}, "
                                    f"{' and '.join(corner.name for corner in found)}, where one is needed")
    return found[0]


def liberty_file(corner):
    """The file name of a corner's Liberty, from the one lib of its row."""
    if len(corner.libs) != 1:
        raise CharacterizationError(f"corner {corner.name} must name exactly one lib, not {len(corner.libs)}")
    lib = corner.libs[0]
    if not isinstance(lib, str) or "*" in lib or not Path(lib).name.endswith(".lib") or Path(lib).name == ".lib":
        raise CharacterizationError(f"corner {corner.name} names lib {lib!r}, not one .lib file")
    return Path(lib).name


def waveform(config, path="the configuration"):
    """The rising input edge as (times, shares); a straight ramp where none is set."""
    points = config["models"].get("waveform")
    if points is None:
        return (0.0, 1.0), (0.0, 1.0)
    try:
        times, shares = zip(*((float(time), float(share)) for time, share in points))
    except (TypeError, ValueError):
        raise CharacterizationError(f"{path}: [models] waveform must be a list of [time, share] pairs") from None
    rising = all(later > earlier for earlier, later in zip(times, times[1:])) and \
        all(later > earlier for earlier, later in zip(shares, shares[1:]))
    if len(times) < 2 or not rising or (shares[0], shares[-1]) != (0, 1):
        raise CharacterizationError(f"{path}: [models] waveform must rise in time and share, from share 0 to share 1")
    return times, shares
