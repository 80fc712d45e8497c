import math
from dataclasses import dataclass

import gdstk

from exsyl.geometry import Rect
from exsyl.tech import CUT_LAYERS, nm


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
    x_entry: str = ""
    y_entry: str = ""
    trunk: bool = False

    def meets(self, x, y):
        """Whether this is a channel trunk whose two ends land on one point once placed."""
        return self.trunk and x[self.c0] == x[self.c1] and y[self.r0] == y[self.r1]

    @property
    def layer(self):
        return self.cls.split(":")[0]

    def rect(self, x, y):
        return (x[self.c0] - self.left, y[self.r0] - self.bottom,
                x[self.c1] + self.right, y[self.r1] + self.top)

    def checked_rect(self, x, y):
        """The rectangle to draw, refused in one line with the entry that sizes it when the placement
        leaves it empty. The compactor reads rect instead, since a shape may be empty in a pass before the
        last one."""
        x0, y0, x1, y1 = self.rect(x, y)
        if x1 > x0 and y1 > y0:
            return x0, y0, x1, y1
        axis, entry = ("x", self.x_entry) if x1 <= x0 else ("y", self.y_entry)
        size = f"{(x1 - x0) / 1000:g} by {(y1 - y0) / 1000:g} um at ({x0 / 1000:g}, {y0 / 1000:g})"
        raise PrimitiveError(f"{self.source}: its {self.cls} shape comes to {size}, with no size in {axis}, "
                             f"which is {entry or 'set by its grid lines'}")


def cut_count(table, width_um):
    if width_um is None:
        return 1
    cut, space, enclosure = table.rule("Cnt_a"), table.rule("Cnt_b"), table.rule("Cnt_c")
    count = math.floor((width_um - 2 * enclosure + space) / (cut + space) + 1e-9)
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


def _entry(element, cls, entry, key):
    return f"symbolic {element.kind} {cls!r} {key} {str(entry[key])!r}"


def _across(table, element, cls, entry, variables=True):
    """The width of a class across an element in nm, refused when its entry comes to zero or less."""
    given = _variables(element) if variables else {}
    value = table.value(entry["width"], **given)
    if value <= 0:
        raise PrimitiveError(f"{_label(element)}: {_entry(element, cls, entry, 'width')} comes to {value:g} um, "
                             f"not above zero")
    return table.size(entry["width"], **given)


def _extension(table, element, cls, entry):
    """How far a class runs past an element's end points in nm, refused when its entry comes below zero."""
    value = table.value(entry["extension"], **_variables(element))
    if value < 0:
        raise PrimitiveError(f"{_label(element)}: {_entry(element, cls, entry, 'extension')} comes to "
                             f"{value:g} um, below zero")
    return table.length(entry["extension"], **_variables(element))


def wire_shapes(element, stick, table):
    shapes = []
    source = _label(element)
    for cls, entry in _classes(table, element.kind).items():
        if element.width is not None and "w" not in table.reads(entry["width"]):
            across = max(_across(table, element, cls, entry, variables=False),
                         table.snap_up(nm(element.width), 2 * table.grid))
        else:
            across = _across(table, element, cls, entry)
        extension = _extension(table, element, cls, entry)
        width = _entry(element, cls, entry, "width")
        length = f"the distance of its {{}} plus {_entry(element, cls, entry, 'extension')} at each end"
        for (ca, ra), (cb, rb) in zip(element.points, element.points[1:]):
            c0, c1 = sorted((stick.column_index(ca), stick.column_index(cb)))
            r0, r1 = sorted((stick.row_index(ra), stick.row_index(rb)))
            if r0 == r1:
                shapes.append(Shape(cls, element.net, c0, c1, r0, r1, extension, extension,
                                    across // 2, across // 2, source, x_entry=length.format("columns"), y_entry=width,
                                    trunk=element.trunk))
            else:
                shapes.append(Shape(cls, element.net, c0, c1, r0, r1, across // 2, across // 2,
                                    extension, extension, source, x_entry=width, y_entry=length.format("rows"),
                                    trunk=element.trunk))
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
    cut = _across(table, element, cuts[0], classes[cuts[0]], variables=False)
    space = nm(table.rule(CUT_LAYERS[cuts[0].split(":")[0]]))
    offsets, span = cut_offsets(cut, space, count)
    shapes = []
    for cls, entry in classes.items():
        across = _across(table, element, cls, entry)
        extension = _extension(table, element, cls, entry)
        width = _entry(element, cls, entry, "width")
        if cls in cuts:
            half = across // 2
            for offset in offsets:
                shapes.append(Shape(cls, element.net, c, c, r, r, half, half, half - offset, half + offset, source,
                                    x_entry=width, y_entry=width))
            continue
        along = span // 2 + extension if cls.split(":")[0] != "Activ" else max(span // 2 + extension, across // 2)
        if cls == "Metal1" and element.metal is not None:
            across = max(across, table.snap_up(nm(element.metal), 2 * table.grid))
        if cls == "Metal1" and element.pad:
            across = max(across, table.size(table.pad["width"]))
            along = max(along, table.size(table.pad["height"]) // 2)
        length = f"its row of cuts plus {_entry(element, cls, entry, 'extension')} at each end"
        shapes.append(Shape(cls, element.net, c, c, r, r, across // 2, across // 2, along, along, source,
                            x_entry=width, y_entry=length))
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
        across = _across(table, element, cls, entry)
        extension = _extension(table, element, cls, entry)
        length = f"the device width plus {_entry(element, cls, entry, 'extension')} at each end"
        shapes.append(Shape(cls, element.net, c, c, r, r, across // 2, across // 2,
                            half_width + extension, half_width + extension, _label(element),
                            x_entry=_entry(element, cls, entry, "width"), y_entry=length))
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

    def band(cls, net, row, y_range, key, overhang=0, overhang_key=None, drawn=True):
        base = 0 if row == r0 else height
        low, high = nm(y_range[0]) - base, nm(y_range[1]) - base
        across = f"the cell's width plus frame {overhang_key} at each side" if overhang_key else "the cell's width"
        return Shape(cls, net, c0, c1, row, row, overhang, overhang, -low, high, "frame", True, drawn,
                     x_entry=across, y_entry=f"frame {key}")

    rails = {"VSS": (r0, (-rail / 1000, rail / 1000)), "VDD": (r1, ((height - rail) / 1000, (height + rail) / 1000))}
    return [
        *(band(cls, net, row, y_range, "rail_width") for cls in ("Metal1:rail", "Metal1.pin")
          for net, (row, y_range) in rails.items()),
        band("Activ:ptie", "VSS", r0, frame["ptie_y"], "ptie_y"),
        band("Activ:ntie", "VDD", r1, frame["ntie_y"], "ntie_y"),
        band("Cont:tie", "VSS", r0, (-cut / 1000, cut / 1000), "tie_cont", drawn=False),
        band("Cont:tie", "VDD", r1, ((height - cut) / 1000, (height + cut) / 1000), "tie_cont", drawn=False),
        band("pSD:tie", None, r0, frame["psd_tie_y"], "psd_tie_y", implant, "psd_overhang"),
        band("pSD:pmos", None, r1, frame["psd_pmos_y"], "psd_pmos_y", implant, "psd_overhang"),
        band("NWell", None, r1, frame["nwell_y"], "nwell_y", well, "nwell_overhang"),
        Shape("prBoundary", None, c0, c1, r0, r1, 0, 0, 0, 0, "frame", True,
              x_entry="the cell's width", y_entry="frame height"),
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
        found += [Shape("Metal1.pin", element.pin, s.c0, s.c1, s.r0, s.r1, s.left, s.right, s.bottom, s.top, s.source,
                        x_entry=s.x_entry, y_entry=s.y_entry)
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
