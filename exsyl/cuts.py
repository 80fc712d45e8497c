from dataclasses import dataclass
from pathlib import Path

import gdstk

from exsyl.tech import nm

# pad layer and its enclosure rule for each contact kind that cuts Cont
PADS = {
    "CONT_DIF_N": ("Activ", "Cnt_c"),
    "CONT_DIF_P": ("Activ", "Cnt_c"),
    "CONT_BODY_N": ("Activ", "Cnt_c"),
    "CONT_BODY_P": ("Activ", "Cnt_c"),
    "CONT_POLY": ("GatPoly", "Cnt_d"),
}


class CutError(Exception):
    pass


@dataclass(frozen=True)
class Pad:
    """A contact's pad: the window in nm whose Cont cuts it owns, and how many cuts it allows."""
    where: str
    box: tuple
    allowed: int

    def holds(self, cut):
        return (self.box[0] <= cut[0] and self.box[1] <= cut[1]
                and cut[2] <= self.box[2] and cut[3] <= self.box[3])


def allowed(length, cut, space, enclosure):
    """Cuts of size cut at spacing space that fit in a row along a pad of this length, all in nm."""
    room = length - 2 * enclosure
    if room < cut:
        return 0
    return (room - cut) // (cut + space) + 1


def _across(table, kind, layer):
    classes = table.symbolic.get(kind, {})
    entries = [entry for cls, entry in classes.items() if cls.split(":")[0] == layer]
    if len(entries) != 1:
        raise CutError(f"symbolic layer {kind} has {len(entries)} {layer} pads in {table.path.name}, expected one")
    return table.size(entries[0]["width"])


def contact_pads(stick, placement, table):
    """The pad of each contact of the stick that cuts Cont, at its compacted place."""
    cut, space = nm(table.rule("Cnt_a")), nm(table.rule("Cnt_b"))
    pads = []
    for element in stick.elements:
        if not element.kind.startswith("CONT_"):
            continue
        if element.kind not in PADS:
            raise CutError(f"no pad is known for contact kind {element.kind}")
        layer, rule = PADS[element.kind]
        enclosure = nm(table.rule(rule))
        across = _across(table, element.kind, layer)
        along = across
        if element.kind.startswith("CONT_DIF"):
            if element.width is None:
                raise CutError(f"{element.kind} {element.net} has no finger width")
            along = max(along, nm(element.width))
        (column, row), = element.points
        x, y = placement.x.at(column), placement.y.at(row)
        count = allowed(along, cut, space, enclosure) * allowed(across, cut, space, enclosure)
        where = f"{element.kind} {element.net} at {column},{row}"
        pads.append(Pad(where, (x - across // 2, y - along // 2, x + across // 2, y + along // 2), count))
    return pads


def tie_pads(table, width):
    """One pad for each tie strip. The strip runs on through the row, so it allows as many cuts in each
    site as Cnt_a and Cnt_b leave room for where the site repeats."""
    frame = table.frame
    cut, space, enclosure = nm(table.rule("Cnt_a")), nm(table.rule("Cnt_b")), nm(table.rule("Cnt_c"))
    site = nm(frame["site"])
    if width % site:
        raise CutError(f"a cell width of {width} nm is not a whole number of {site} nm sites")
    pads = []
    for name, key in (("VSS tie strip", "ptie_y"), ("VDD tie strip", "ntie_y")):
        bottom, top = (nm(value) for value in frame[key])
        rows = allowed(top - bottom, cut, space, enclosure)
        pads.append(Pad(name, (0, bottom, width, top), (width // site) * (site // (cut + space)) * rows))
    return pads


def gds_cuts(path, cell, layer):
    """The rectangles of one layer in a cell of a GDS file, in nm."""
    path = Path(path)
    if not path.is_file():
        raise CutError(f"GDS file {path} is missing")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise CutError(f"GDS file {path} cannot be read: {error}") from None
    found = [item for item in library.cells if item.name == cell]
    if len(found) != 1:
        raise CutError(f"GDS file {path} has {len(found)} cells named {cell}, expected one")
    rects = []
    for polygon in found[0].get_polygons(layer=layer[0], datatype=layer[1]):
        points = [(nm(x), nm(y)) for x, y in polygon.points]
        xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise CutError(f"a Cont shape of {path.name} is not a rectangle: {points}")
        rects.append((xs[0], ys[0], xs[1], ys[1]))
    return sorted(rects)


def check(stick, placement, table, path):
    """Each contact and tie strip of the built cell holds the cuts that its pad allows; one line per fault."""
    pads = contact_pads(stick, placement, table) + tie_pads(table, placement.width)
    cuts = gds_cuts(path, stick.name, table.gds("Cont"))
    held = {pad: [] for pad in pads}
    problems = []
    for cut in cuts:
        owners = [pad for pad in pads if pad.holds(cut)]
        if len(owners) != 1:
            what = "lies in no pad" if not owners else f"lies in {len(owners)} pads"
            problems.append(f"Cont cut {[value / 1000 for value in cut]} um {what}")
            continue
        held[owners[0]].append(cut)
    for pad, inside in held.items():
        if len(inside) != pad.allowed:
            size = f"{(pad.box[2] - pad.box[0]) / 1000:.3f} by {(pad.box[3] - pad.box[1]) / 1000:.3f} um"
            plural = "" if len(inside) == 1 else "s"
            problems.append(f"{pad.where} has {len(inside)} Cont cut{plural}, but its pad of {size} allows {pad.allowed}")
    return problems
