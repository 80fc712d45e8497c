import os
from dataclasses import dataclass, replace
from pathlib import Path

from exsyl import configuration as configuration_files
from exsyl.configuration import ROOT, CharacterizationError, Corner

PLATFORM = "ihp-sg13g2"

# the top-level keys of a signoff configuration of kind cells, from signoff help settings
SETTINGS = {"include", "name", "vars", "kind", "kit", "limits", "patience", "library", "cell", "corner", "spec",
            "bench", "fault", "goal", "models", "rebuilt", "routed", "spice"}


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Scene:
    """A timing scene of report.tcl and the configuration row of its process. The variable carries the scene's
    Liberty files in report.tcl's environment, and with EXSYL_ before it in cells.mk."""
    name: str
    process: str
    variable: str
    corner: Corner = None

    @property
    def views(self):
        return f"EXSYL_{self.variable}"


# the platform's typical and slow scenes
PLATFORM_SCENES = (Scene("typ", "tt", "TYP_LIBS"), Scene("slow", "ss", "SLOW_LIBS"))

# The kit's Liberty of a corner is read from the platform's lib folder, not from the kit's libs.ref. The
# platform holds an older revision of the same files, and OpenSTA must time the block with the one the flow used.
KIT_LIBERTY = "sg13g2_stdcell_{corner}.lib"


# configuration

def settings(path, root=ROOT, seen=()):
    """Stops on a file, or a file that it includes, with a key that signoff does not know."""
    path = Path(path)
    if path.resolve() in seen:
        raise BlockError(f"{path} includes itself")
    try:
        text = configuration_files.read_toml(path)
    except CharacterizationError as error:
        raise BlockError(str(error)) from None
    unknown = sorted(set(text) - SETTINGS)
    if unknown:
        raise BlockError(f"{path} is not a signoff configuration of a cell library: signoff knows no key "
                         f"{', '.join(unknown)}")
    includes = text.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(included, str) for included in includes):
        raise BlockError(f"{path}: include must be a path or a list of paths, not {text['include']!r}")
    for included in includes:
        settings(root / included, root, (*seen, path.resolve()))


def configuration(path, root=ROOT):
    """A signoff configuration of a cell library in the platform's kit, with the [library] keys that a block reads."""
    settings(path, root)
    try:
        config = configuration_files.configuration(path, root)
    except CharacterizationError as error:
        raise BlockError(str(error)) from None
    if "kind" not in config:
        raise BlockError(f"{path} is not a signoff configuration: neither it nor a file it includes gives a kind")
    if config["kind"] != "cells":
        raise BlockError(f"{path} is a configuration of kind {config['kind']}, and a block is built from one of "
                         "kind cells")
    if config.get("kit") != PLATFORM:
        raise BlockError(f"{path} is for kit {config.get('kit', 'none')}, and the block's platform is {PLATFORM}")
    listed_cells(config, path)
    for key in ("layout", "lef"):
        patterns(config, key, path)
    return config


def listed_cells(config, where="the configuration"):
    cells = config["library"].get("cells")
    if cells is None:
        raise BlockError(f"{where} has no [library] cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) and name for name in cells):
        raise BlockError(f"{where}: [library] cells must be a list of cell names, not {cells!r}")
    return list(cells)


def patterns(config, key, where="the configuration"):
    """The paths that [library] layout or lef gives, with {cell} where each cell's name goes."""
    given = config["library"].get(key)
    if given is None:
        raise BlockError(f"{where} has no [library] {key}")
    found = [given] if isinstance(given, str) else given
    if not isinstance(found, list) or not found or not all(isinstance(path, str) and path.strip() for path in found):
        raise BlockError(f"{where}: [library] {key} must be a path or a list of paths, not {given!r}")
    for path in found:
        if "*" in path or "$" in path:
            raise BlockError(f"{where}: [library] {key} {path} holds * or $, which exsyl.block does not expand")
    return found


def scenes(config, where="the configuration"):
    """The platform's scenes, each with the one corner row of its process."""
    try:
        corners = configuration_files.corners(config, where)
    except CharacterizationError as error:
        raise BlockError(str(error)) from None
    found = []
    for scene in PLATFORM_SCENES:
        rows = [corner for row, corner in zip(config["corner"], corners) if row.get("process") == scene.process]
        if not rows:
            raise BlockError(f"{where} has no [[corner]] of process {scene.process}, at which the platform's "
                             f"{scene.name} scene is timed")
        if len(rows) > 1:
            raise BlockError(f"{where} has {len(rows)} [[corner]] rows of process {scene.process} "
                             f"({', '.join(corner.name for corner in rows)}), and the platform's {scene.name} scene "
                             "is timed at one")
        found.append(replace(scene, corner=rows[0]))
    return tuple(found)


def kit_liberty(corner):
    return flow_home() / "platforms" / PLATFORM / "lib" / KIT_LIBERTY.format(corner=corner.name)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError("FLOW_HOME does not name an OpenROAD flow scripts folder with its Makefile")
    return Path(home)
