import gdstk
import pytest

from exsyl import build, primitives, tech
from exsyl.stick import Stick


@pytest.fixture(scope="module")
def table():
    return tech.load()


def point_stick():
    stick = Stick("primitive_case", {})
    stick.column("c")
    stick.row("r")
    return stick


def sizes(shapes):
    return sorted((s.cls, s.left + s.right, s.bottom + s.top) for s in shapes)


def test_via(table):
    stick = point_stick()
    via = stick.add("VIA12", "X", ("c", "r"))
    assert sizes(primitives.shapes(via, stick, table)) == [("Metal1", 210, 290), ("Metal2", 200, 290), ("Via1", 190, 190)]


@pytest.mark.parametrize("width, cuts", [(0.30, 1), (0.74, 2), (1.12, 3), (1.24, 3), (0.975, 2), (0.98, 3)])
def test_contact_cuts_in_a_finger(table, width, cuts):
    stick = point_stick()
    contact = stick.add("CONT_DIF_N", "X", ("c", "r"), width=width)
    found = [s for s in primitives.shapes(contact, stick, table) if s.cls == "Cont:diff"]
    assert len(found) == cuts
    activ = [s for s in primitives.shapes(contact, stick, table) if s.cls == "Activ:n"][0]
    assert min(s.bottom for s in found) + 70 <= round(width * 1000) // 2
    assert activ.bottom <= round(width * 1000) // 2


def test_finger_too_narrow_for_a_contact(table):
    stick = point_stick()
    contact = stick.add("CONT_DIF_N", "X", ("c", "r"), width=0.29)
    with pytest.raises(primitives.PrimitiveError, match="holds no contact"):
        primitives.shapes(contact, stick, table)


def test_mos_finger(table):
    stick = point_stick()
    finger = stick.add("PTRANS", "A", ("c", "r"), width=1.12, length=0.13)
    assert sizes(primitives.shapes(finger, stick, table)) == [("GatPoly", 130, 1120 + 2 * 180), ("gate:p", 130, 1120)]


def test_transistor_needs_its_size(table):
    stick = point_stick()
    finger = stick.add("NTRANS", "A", ("c", "r"), width=0.74)
    with pytest.raises(primitives.PrimitiveError, match="width and length"):
        primitives.shapes(finger, stick, table)


def test_ties_and_layers_in_gds(table, tmp_path):
    built = build.build("exsyl_inv_1", table, out=tmp_path)
    cuts = [r for r in built.rects if r.layer == "Cont" and r.y0 + r.y1 in (0, 2 * 3780)]
    assert sorted({r.x0 for r in cuts}) == [160, 640, 1120]
    cell = gdstk.read_gds(str(tmp_path / "exsyl_inv_1.gds")).cells[0]
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert {(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (14, 0), (31, 0), (189, 4)} <= layers
    assert sorted(label.text for label in cell.labels) == ["A", "VDD", "VSS", "Y"]
    assert all((label.layer, label.texttype) == (8, 25) for label in cell.labels)
