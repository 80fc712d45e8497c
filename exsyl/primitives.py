import math
from dataclasses import dataclass

import gdstk

from exsyl.geometry import Rect
from exsyl.tech import nm


CUT_LAYERS = {"Cont": "Cnt_b", "Via1": "V1_b"}


class PrimitiveError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    """A shape whose edges hang off grid lines: x from column c0 less left to column c1 plus right."""
    cls: str
    net: str | None
    c0: int
    c1: int
    r0: int
    r1: int
    left: int
    right: int
    bottom: int
    top: int
    source: str
    frame: bool = False
    drawn: bool = True

    @property
    def layer(self):
        return self.cls.split(":")[0]

    def rect(self, x, y):
        return (x[self.c0] - self.left, y[self.r0] - self.bottom,
                x[self.c1] + self.right, y[self.r1] + self.top)


def cut_count(table, width_um):
    if width_um is None:
        return 1
    rules = table.rules
    count = math.floor((width_um - 2 * rules["Cnt_c"] + rules["Cnt_b"]) / (rules["Cnt_a"] + rules["Cnt_b"]) + 1e-9)
    if count < 1:
        raise PrimitiveError(f"a finger of {width_um} um holds no contact")
    return count


def cut_offsets(cut, space, count):
    span = count * cut + (count - 1) * space
    return [-span // 2 + cut // 2 + index * (cut + space) for index in range(count)], span


def _classes(table, kind):
    if kind not in table.symbolic:
        raise PrimitiveError(f"symbolic layer {kind} is not in the table")
    return table.symbolic[kind]


def _variables(element):
    return {"w": element.width if element.width is not None else 0.0,
            "l": element.length if element.length is not None else 0.0}


def _label(element):
    where = " ".join(f"{column},{row}" for column, row in element.points)
    return f"{element.kind} {element.net or ''} at {where}".replace("  ", " ")


def wire_shapes(element, stick, table):
    shapes = []
    source = _label(element)
    for cls, entry in _classes(table, element.kind).items():
        if element.width is not None and "w" not in table.reads(entry["width"]):
            across = max(table.size(entry["width"]), table.snap_up(nm(element.width), 2 * table.grid))
        else:
            across = table.size(entry["width"], **_variables(element))
        extension = table.length(entry["extension"], **_variables(element))
        for (ca, ra), (cb, rb) in zip(element.points, element.points[1:]):
            c0, c1 = sorted((stick.column_index(ca), stick.column_index(cb)))
            r0, r1 = sorted((stick.row_index(ra), stick.row_index(rb)))
            if r0 == r1:
                shapes.append(Shape(cls, element.net, c0, c1, r0, r1, extension, extension,
                                    across // 2, across // 2, source))
            else:
                shapes.append(Shape(cls, element.net, c0, c1, r0, r1, across // 2, across // 2,
                                    extension, extension, source))
    return shapes


def contact_shapes(element, stick, table):
    if len(element.points) != 1:
        raise PrimitiveError(f"{_label(element)}: a contact sits on one grid point")
    column, row = element.points[0]
    c, r = stick.column_index(column), stick.row_index(row)
    source = _label(element)
    count = cut_count(table, element.width) if element.kind.startswith("CONT_DIF") else 1
    classes = _classes(table, element.kind)
    cuts = [cls for cls in classes if cls.split(":")[0] in CUT_LAYERS]
    if len(cuts) != 1:
        raise PrimitiveError(f"symbolic layer {element.kind} must make one cut layer, not {len(cuts)}")
    cut = table.size(classes[cuts[0]]["width"])
    space = nm(table.rules[CUT_LAYERS[cuts[0].split(":")[0]]])
    offsets, span = cut_offsets(cut, space, count)
    shapes = []
    for cls, entry in _classes(table, element.kind).items():
        across = table.size(entry["width"], **_variables(element))
        extension = table.length(entry["extension"], **_variables(element))
        if cls in cuts:
            half = across // 2
            for offset in offsets:
                shapes.append(Shape(cls, element.net, c, c, r, r, half, half, half - offset, half + offset, source))
            continue
        along = span // 2 + extension if cls.split(":")[0] != "Activ" else max(span // 2 + extension, across // 2)
        if cls == "Metal1" and element.metal is not None:
            across = max(across, table.snap_up(nm(element.metal), 2 * table.grid))
        if cls == "Metal1" and element.pad:
            across = max(across, table.size(table.pad["width"]))
            along = max(along, table.size(table.pad["height"]) // 2)
        shapes.append(Shape(cls, element.net, c, c, r, r, across // 2, across // 2, along, along, source))
    return shapes


def transistor_shapes(element, stick, table):
    if element.width is None or element.length is None:
        raise PrimitiveError(f"{_label(element)}: a transistor needs its width and length")
    column, row = element.points[0]
    c, r = stick.column_index(column), stick.row_index(row)
    if nm(element.width) % (2 * table.grid):
        raise PrimitiveError(f"{_label(element)}: a width of {element.width} um is off the drawing grid of "
                             f"{2 * table.grid / 1000} um, so the family's sizing must snap it")
    half_width = nm(element.width) // 2
    shapes = []
    for cls, entry in _classes(table, element.kind).items():
        across = table.size(entry["width"], **_variables(element))
        extension = table.length(entry["extension"], **_variables(element))
        shapes.append(Shape(cls, element.net, c, c, r, r, across // 2, across // 2,
                            half_width + extension, half_width + extension, _label(element)))
    return shapes


def frame_shapes(element, stick, table):
    frame = table.frame
    (left, bottom), (right, top) = element.points
    c0, c1 = stick.column_index(left), stick.column_index(right)
    r0, r1 = stick.row_index(bottom), stick.row_index(top)
    height = nm(frame["height"])
    rail = nm(frame["rail_width"]) // 2
    well, implant = nm(frame["nwell_overhang"]), nm(frame["psd_overhang"])
    cut = nm(frame["tie_cont"]) // 2

    def band(cls, net, row, y_range, overhang=0, drawn=True):
        base = 0 if row == r0 else height
        low, high = nm(y_range[0]) - base, nm(y_range[1]) - base
        return Shape(cls, net, c0, c1, row, row, overhang, overhang, -low, high, "frame", True, drawn)

    return [
        band("Metal1:rail", "VSS", r0, (-rail / 1000, rail / 1000)),
        band("Metal1:rail", "VDD", r1, ((height - rail) / 1000, (height + rail) / 1000)),
        band("Metal1.pin", "VSS", r0, (-rail / 1000, rail / 1000)),
        band("Metal1.pin", "VDD", r1, ((height - rail) / 1000, (height + rail) / 1000)),
        band("Activ:ptie", "VSS", r0, frame["ptie_y"]),
        band("Activ:ntie", "VDD", r1, frame["ntie_y"]),
        band("Cont:tie", "VSS", r0, (-cut / 1000, cut / 1000), drawn=False),
        band("Cont:tie", "VDD", r1, ((height - cut) / 1000, (height + cut) / 1000), drawn=False),
        band("pSD:tie", None, r0, frame["psd_tie_y"], implant),
        band("pSD:pmos", None, r1, frame["psd_pmos_y"], implant),
        band("NWell", None, r1, frame["nwell_y"], well),
        Shape("prBoundary", None, c0, c1, r0, r1, 0, 0, 0, 0, "frame", True),
    ]


def shapes(element, stick, table):
    if element.kind == "FRAME":
        found = frame_shapes(element, stick, table)
    elif element.kind.startswith(("CONT_", "VIA")):
        found = contact_shapes(element, stick, table)
    elif element.kind.endswith("TRANS"):
        found = transistor_shapes(element, stick, table)
    else:
        found = wire_shapes(element, stick, table)
    if element.pin:
        found += [Shape("Metal1.pin", element.pin, s.c0, s.c1, s.r0, s.r1, s.left, s.right, s.bottom, s.top, s.source)
                  for s in found if s.cls == "Metal1"]
    return found


def tie_cuts(table, width):
    frame = table.frame
    size, first, pitch = nm(frame["tie_cont"]), nm(frame["tie_cont_x"]), nm(frame["tie_cont_pitch"])
    height = nm(frame["height"])
    cuts = []
    x = first
    while x + size + first <= width:
        for net, centre in (("VSS", 0), ("VDD", height)):
            cuts.append(Rect("Cont", net, x, centre - size // 2, x + size, centre + size // 2))
        x += pitch
    return cuts


def draw(built, table):
    library = gdstk.Library("exsyl", unit=1e-6, precision=1e-9)
    cell = library.new_cell(built.name)
    for rect in sorted(built.rects, key=lambda r: (r.layer, r.x0, r.y0, r.x1, r.y1)):
        layer, datatype = table.gds(rect.layer)
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                 layer=layer, datatype=datatype))
    text_layer, text_type = table.gds("Metal1.text")
    for port, (x, y) in built.labels.items():
        cell.add(gdstk.Label(port, (x / 1000, y / 1000), layer=text_layer, texttype=text_type))
    return library
