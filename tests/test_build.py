from cells import inv
from exsyl import build, route, tech
from exsyl.stick import Stick


def unrouted(table):
    stick = Stick("exsyl_unrouted_1", dict(inv.PORTS))
    inv.frame(stick, table)
    return route.route(stick, table, [], "n", "p")


def too_tall(table):
    return inv.single_stage("exsyl_tall_1", table, 1, 0.74, 1.30)


def families(table):
    return {"exsyl_inv_1": lambda table: inv.inverter(1, table), "exsyl_tall_1": too_tall,
            "exsyl_unrouted_1": unrouted, "exsyl_inv_3": lambda table: inv.inverter(3, table)}


def test_every_cell_is_built_and_each_failure_is_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(build, "cells", lambda: families(None))
    assert build.main([], out=tmp_path) == 1
    output = capsys.readouterr()
    errors = output.err.strip().splitlines()
    assert len(errors) == 3
    assert errors[0].startswith("error: exsyl_tall_1 does not fit its frame")
    assert errors[1].startswith("error: exsyl_unrouted_1: ") and "input A drives no gate" in errors[1]
    assert errors[2] == "error: 2 of 4 cells failed"
    assert "Traceback" not in output.err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["exsyl_inv_1.gds", "exsyl_inv_3.gds"]
    assert [line.split(":")[0] for line in output.out.splitlines()] == ["exsyl_inv_1", "exsyl_inv_3"]


def test_an_unknown_cell_is_one_line_and_the_rest_are_built(tmp_path, capsys):
    assert build.main(["nosuch_1", "exsyl_inv_1"], out=tmp_path) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0].startswith("error: nosuch_1: no cell nosuch_1")
    assert errors[1] == "error: 1 of 2 cells failed"
    assert (tmp_path / "exsyl_inv_1.gds").is_file()


def test_a_clean_build_exits_0(tmp_path, capsys):
    assert build.main(["exsyl_inv_1"], out=tmp_path) == 0
    assert "every pad holds its cuts" in capsys.readouterr().out


def test_a_clock_buffer_finger_past_the_frame_is_one_line(tmp_path, capsys, monkeypatch):
    from cells import clkbuf

    monkeypatch.setitem(clkbuf.SIZES, 4, ((2, 0.37, 0.71), (5, 0.59, 1.25)))
    assert build.main(["exsyl_clkbuf_4"], out=tmp_path) == 1
    errors = capsys.readouterr().err.strip().splitlines()
    assert errors[0] == "error: exsyl_clkbuf_4: a finger of 0.59/1.25 um does not fit the frame"
