import dataclasses
import random
import re
import sys
import types

import pytest

from exsyl import build, lef, tech
from exsyl.geometry import Built, Rect

WIDTH = 1440
HEIGHT = 3780
CENTRE = (480, 1680)
PADS = {"Via1_YX": (210, 290), "Via1_XX": (290, 210)}


@pytest.fixture(scope="module")
def table():
    return tech.load()


def centred(size, centre=CENTRE):
    (width, height), (x, y) = size, centre
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cell(pins, signal_metal=None, ports=None, extra=(), name="exsyl_test_1"):
    """A 1.44 by 3.78 cell with both rails and signal pins given as {port: [boxes]}."""
    ports = ports or {"VDD": "power", **{port: "input" for port in pins}, "VSS": "ground"}
    rects = [
        Rect("Metal1", "VDD", 0, 3560, WIDTH, 4000),
        Rect("Metal1.pin", "VDD", 0, 3560, WIDTH, 4000),
        Rect("Metal1", "VSS", 0, -220, WIDTH, 220),
        Rect("Metal1.pin", "VSS", 0, -220, WIDTH, 220),
    ]
    for port, boxes in pins.items():
        metal = (signal_metal or {}).get(port, [(100, 700, 1300, 2300)])
        rects += [Rect("Metal1", port, *box) for box in metal]
        rects += [Rect("Metal1.pin", port, *box) for box in boxes]
    return Built(name, WIDTH, HEIGHT, rects + list(extra), ports)


def shortened(box, side):
    x0, y0, x1, y1 = box
    return {"left": (x0 + 5, y0, x1, y1), "right": (x0, y0, x1 - 5, y1),
            "bottom": (x0, y0 + 5, x1, y1), "top": (x0, y0, x1, y1 - 5)}[side]


# pad on a crossing

@pytest.mark.parametrize("via", PADS)
def test_exact_pad_passes(table, via):
    built = cell({"A": [centred(PADS[via])]})
    assert lef.check_pins(built, table) == [("A", 480, 1680, via)]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("via", PADS)
def test_pin_short_by_one_grid_step_fails(table, via, side):
    built = cell({"A": [shortened(centred(PADS[via]), side)]})
    with pytest.raises(lef.PinError, match=r"exsyl_test_1: pin A holds no Via1_YX .* or Via1_XX"):
        lef.check_pins(built, table)


@pytest.mark.parametrize("shift", [(5, 0), (-5, 0), (0, 5), (0, -5)])
@pytest.mark.parametrize("via", PADS)
def test_pin_off_crossing_fails(table, via, shift):
    x0, y0, x1, y1 = centred(PADS[via])
    dx, dy = shift
    built = cell({"A": [(x0 + dx, y0 + dy, x1 + dx, y1 + dy)]})
    with pytest.raises(lef.PinError, match="pin A holds no"):
        lef.check_pins(built, table)


def test_pad_held_by_union_of_two_pins_passes(table):
    x0, y0, x1, y1 = centred(PADS["Via1_YX"])
    halves = [(x0, y0, 480, y1), (480, y0, x1, y1)]
    for half in halves:
        with pytest.raises(lef.PinError):
            lef.check_pins(cell({"A": [half]}), table)
    assert lef.check_pins(cell({"A": halves}), table) == [("A", 480, 1680, "Via1_YX")]


def test_pad_inside_bounding_box_but_not_union_fails(table):
    x0, y0, x1, y1 = centred(PADS["Via1_YX"])
    corners = [(x0, y0, 480, 1680), (480, 1680, x1, y1)]
    with pytest.raises(lef.PinError, match="pin A holds no"):
        lef.check_pins(cell({"A": corners}), table)


def test_first_crossing_is_lowest_row_then_leftmost(table):
    upper_left = centred(PADS["Via1_YX"], (480, 1680))
    lower_right = centred(PADS["Via1_YX"], (960, 1260))
    right = centred(PADS["Via1_YX"], (960, 1680))
    for pins in ([upper_left, lower_right], [lower_right, upper_left]):
        assert lef.check_pins(cell({"A": pins}), table) == [("A", 960, 1260, "Via1_YX")]
    for pins in ([upper_left, right], [right, upper_left]):
        assert lef.check_pins(cell({"A": pins}), table) == [("A", 480, 1680, "Via1_YX")]


def test_via1_yx_is_taken_before_via1_xx_on_one_crossing(table):
    both = centred((290, 290))
    assert lef.check_pins(cell({"A": [both]}), table) == [("A", 480, 1680, "Via1_YX")]


def test_one_pad_per_signal_pin_in_port_order(table):
    built = cell({"B": [centred(PADS["Via1_XX"], (960, 2100))], "A": [centred(PADS["Via1_YX"])]},
                 signal_metal={"B": [(800, 1950, 1200, 2300)], "A": [(200, 1300, 700, 1900)]})
    assert lef.check_pins(built, table) == [("B", 960, 2100, "Via1_XX"), ("A", 480, 1680, "Via1_YX")]


# missing and stray pins

def test_port_without_pin_fails(table):
    built = cell({"A": [centred(PADS["Via1_YX"])]})
    built.ports["B"] = "output"
    built.rects.append(Rect("Metal1", "B", 900, 1300, 1100, 2100))
    with pytest.raises(lef.PinError, match="exsyl_test_1: pin B has no Metal1.pin rect"):
        lef.check_pins(built, table)


def test_power_port_without_pin_fails(table):
    built = cell({"A": [centred(PADS["Via1_YX"])]})
    built.rects = [rect for rect in built.rects if not (rect.layer == "Metal1.pin" and rect.net == "VDD")]
    with pytest.raises(lef.PinError, match="exsyl_test_1: pin VDD has no Metal1.pin rect"):
        lef.check_pins(built, table)


@pytest.mark.parametrize("net", ["B", None])
def test_pin_of_no_port_fails(table, net):
    stray = Rect("Metal1.pin", net, 900, 1300, 1100, 2100)
    built = cell({"A": [centred(PADS["Via1_YX"])]}, extra=[Rect("Metal1", net, 900, 1300, 1100, 2100), stray])
    with pytest.raises(lef.PinError, match=rf"exsyl_test_1: Metal1.pin rect .* belongs to {net!r}, which is no port"):
        lef.check_pins(built, table)


def test_pin_off_its_metal_fails(table):
    built = cell({"A": [centred(PADS["Via1_YX"])]}, signal_metal={"A": [(380, 1300, 700, 2100)]})
    with pytest.raises(lef.PinError, match="exsyl_test_1: pin A is not covered by Metal1 of net A"):
        lef.check_pins(built, table)


def test_unknown_port_kind_fails(table):
    built = cell({"A": [centred(PADS["Via1_YX"])]})
    built.ports["A"] = "clock"
    with pytest.raises(lef.PinError, match="port A has kind 'clock'"):
        lef.check_pins(built, table)


def test_garbled_coordinate_fails(table):
    built = cell({"A": [(375.5, 1535, 585, 1825)]})
    with pytest.raises(ValueError, match="not a whole number of nm"):
        lef.check_pins(built, table)


@pytest.mark.parametrize("key, value", [("track_x", None), ("track_y", 0), ("via1_pad_yx", [0.21]),
                                        ("via1_pad_xx", "0.29 0.21")])
def test_missing_or_garbled_frame_entry_fails(table, key, value):
    frame = dict(table.frame)
    if value is None:
        del frame[key]
    else:
        frame[key] = value
    with pytest.raises(tech.TableError, match=key):
        lef.check_pins(cell({"A": [centred(PADS["Via1_YX"])]}), dataclasses.replace(table, frame=frame))


# lef text

def inverter():
    ports = {"VDD": "power", "Y": "output", "A": "input", "VSS": "ground"}
    extra = [
        Rect("Metal1", "Y", 855, 610, 1085, 3175),
        Rect("Metal1.pin", "Y", 855, 1535, 1085, 1825),
        Rect("Metal1", "VDD", 330, 2235, 590, 4000),
        Rect("Metal1", "VSS", 330, -220, 590, 1210),
        Rect("Metal1", "net1", 1200, 600, 1300, 900),
        Rect("Metal1", None, 1200, 2500, 1300, 2800),
        Rect("Activ", "Y", 900, 300, 1200, 1000),
    ]
    built = cell({"A": [centred(PADS["Via1_YX"])]}, signal_metal={"A": [(310, 1520, 625, 1850)]},
                 ports=ports, extra=extra, name="exsyl_inv_1")
    return built


def sections(text):
    pins = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))
    obs = re.findall(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    return pins, obs


def rects_in(body):
    return re.findall(r"^ +RECT (.*) ;$", body, re.M)


def test_header_and_size(table):
    text = lef.write_lef(inverter(), table)
    lines = text.splitlines()
    assert lines[0] == "# generated by python -m exsyl.lef exsyl_inv_1; do not edit"
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "  SIZE 1.44 BY 3.78 ;" in lines
    assert "  FOREIGN exsyl_inv_1 0 0 ;" in lines
    assert "  SITE CoreSite ;" in lines
    assert lines[-2:] == ["", "END LIBRARY"]


def test_pins_in_port_order_with_direction_and_use(table):
    text = lef.write_lef(inverter(), table)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["VDD", "Y", "A", "VSS"]
    pins, _ = sections(text)
    expected = {"VDD": ("INOUT", "POWER", True), "Y": ("OUTPUT", "SIGNAL", False),
                "A": ("INPUT", "SIGNAL", False), "VSS": ("INOUT", "GROUND", True)}
    for port, (direction, use, abutment) in expected.items():
        body = pins[port]
        assert f"    DIRECTION {direction} ;\n    USE {use} ;\n" in body
        assert ("    SHAPE ABUTMENT ;" in body) == abutment
        assert "      LAYER Metal1 ;" in body


def test_port_rects_are_the_metal1_of_the_net(table):
    built = inverter()
    pins, _ = sections(lef.write_lef(built, table))
    assert rects_in(pins["VSS"]) == ["0 -0.22 1.44 0.22", "0.33 -0.22 0.59 1.21"]
    assert rects_in(pins["VDD"]) == ["0.33 2.235 0.59 4", "0 3.56 1.44 4"]
    assert rects_in(pins["Y"]) == ["0.855 0.61 1.085 3.175"]
    for port in built.ports:
        expected = {(r.x0, r.y0, r.x1, r.y1) for r in built.on("Metal1", port)}
        written = {tuple(tech.nm(float(value)) for value in rect.split()) for rect in rects_in(pins[port])}
        assert written == expected


def test_internal_metal1_goes_to_obs(table):
    _, obs = sections(lef.write_lef(inverter(), table))
    assert len(obs) == 1
    assert obs[0].startswith("    LAYER Metal1 ;\n")
    assert rects_in(obs[0]) == ["1.2 0.6 1.3 0.9", "1.2 2.5 1.3 2.8"]


def test_no_obs_without_internal_metal1(table):
    built = inverter()
    built.rects = [rect for rect in built.rects if rect.layer != "Metal1" or rect.net in built.ports]
    text = lef.write_lef(built, table)
    assert "OBS" not in text


def test_output_does_not_depend_on_rect_order(table):
    built = inverter()
    text = lef.write_lef(built, table)
    for seed in range(5):
        random.Random(seed).shuffle(built.rects)
        assert lef.write_lef(built, table) == text


@pytest.mark.parametrize("value, written", [(0, "0"), (1440, "1.44"), (3780, "3.78"), (2235, "2.235"),
                                            (5, "0.005"), (-220, "-0.22"), (-5, "-0.005"), (4000, "4")])
def test_numbers_in_um(value, written):
    assert lef._um(value) == written


def test_unknown_port_kind_fails_in_lef(table):
    built = inverter()
    built.ports["A"] = "clock"
    with pytest.raises(ValueError, match="port A has kind 'clock'"):
        lef.write_lef(built, table)


def test_port_without_metal1_fails_in_lef(table):
    built = inverter()
    built.rects = [rect for rect in built.rects if not (rect.layer == "Metal1" and rect.net == "Y")]
    with pytest.raises(ValueError, match="exsyl_inv_1: port Y has no Metal1 rect"):
        lef.write_lef(built, table)


def test_garbled_coordinate_fails_in_lef(table):
    built = inverter()
    built.rects.append(Rect("Metal1", "net1", 0, 0, 100.5, 100))
    with pytest.raises(ValueError, match="not a whole number of nm"):
        lef.write_lef(built, table)


def test_klayout_reads_the_macro(table, tmp_path):
    import klayout.db as kdb

    path = tmp_path / "exsyl_inv_1.lef"
    path.write_text(lef.write_lef(inverter(), table))
    layout = kdb.Layout()
    layout.read(str(path))
    macro = layout.cell("exsyl_inv_1")
    assert macro is not None
    counts = {layout.get_info(index).name: macro.shapes(index).size() for index in layout.layer_indexes()}
    assert counts["Metal1.PIN"] == 6
    assert counts["Metal1.OBS"] == 2


# command

def fake_builder(monkeypatch, built):
    module = types.ModuleType("exsyl.build")
    module.build = lambda name, table=None: built
    module.cells = lambda: {built.name: None}
    module.FAILURES = build.FAILURES
    monkeypatch.setitem(sys.modules, "exsyl.build", module)


def test_command_writes_lef(monkeypatch, table, tmp_path, capsys):
    built = inverter()
    fake_builder(monkeypatch, built)
    assert lef.main(["exsyl_inv_1", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "exsyl_inv_1.lef").read_text() == lef.write_lef(built, table)
    assert "exsyl_inv_1 A Via1_YX at (0.48, 1.68)" in capsys.readouterr().out


def test_command_fails_on_pin_error(monkeypatch, tmp_path, capsys):
    built = inverter()
    built.rects = [rect for rect in built.rects if not (rect.layer == "Metal1.pin" and rect.net == "A")]
    fake_builder(monkeypatch, built)
    assert lef.main(["exsyl_inv_1", "--out", str(tmp_path)]) == 1
    assert "pin A has no Metal1.pin rect" in capsys.readouterr().err
    assert not (tmp_path / "exsyl_inv_1.lef").exists()


def test_command_fails_on_wrong_cell_name(monkeypatch, tmp_path):
    fake_builder(monkeypatch, inverter())
    assert lef.main(["exsyl_nand2_1", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


def test_command_fails_without_builder(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "exsyl.build", None)
    assert lef.main(["exsyl_inv_1", "--out", str(tmp_path)]) == 1
    assert "exsyl.build is missing" in capsys.readouterr().err


def test_command_writes_every_cell_by_default(monkeypatch, table, tmp_path):
    fake_builder(monkeypatch, inverter())
    assert lef.main(["--out", str(tmp_path)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["exsyl_inv_1.lef"]


def test_command_reports_a_failed_build_in_one_line(tmp_path, capsys):
    assert lef.main(["nosuch_1", "exsyl_inv_1", "--out", str(tmp_path)]) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert len(errors) == 1 and errors[0].startswith("exsyl.lef: nosuch_1 is drawn by no family")
    assert [path.name for path in tmp_path.iterdir()] == ["exsyl_inv_1.lef"]


def test_abstract_gives_the_lef_and_one_line_per_pad(table):
    built = inverter()
    text, pads = lef.abstract(built, table)
    assert text == lef.write_lef(built, table)
    assert pads == ["exsyl_inv_1 Y Via1_YX at (0.96, 1.68)", "exsyl_inv_1 A Via1_YX at (0.48, 1.68)"]


def test_abstract_refuses_a_pin_off_its_crossing(table):
    x0, y0, x1, y1 = centred(PADS["Via1_YX"])
    with pytest.raises(lef.PinError, match="exsyl_test_1: pin A holds no"):
        lef.abstract(cell({"A": [(x0 + 5, y0, x1 + 5, y1)]}), table)


def test_command_removes_the_abstract_of_a_cell_failing_the_pin_rule(monkeypatch, tmp_path):
    built = inverter()
    built.rects = [rect for rect in built.rects if not (rect.layer == "Metal1.pin" and rect.net == "A")]
    fake_builder(monkeypatch, built)
    (tmp_path / "exsyl_inv_1.lef").write_text("old")
    assert lef.main(["exsyl_inv_1", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


def test_command_removes_the_abstract_of_a_cell_that_does_not_build(tmp_path, table):
    for name in ("nosuch_1", "exsyl_inv_1"):
        (tmp_path / f"{name}.lef").write_text("old")
    assert lef.main(["nosuch_1", "exsyl_inv_1", "--out", str(tmp_path)]) == 1
    assert [path.name for path in tmp_path.iterdir()] == ["exsyl_inv_1.lef"]
    assert (tmp_path / "exsyl_inv_1.lef").read_text() == lef.write_lef(build.build("exsyl_inv_1", table), table)
