import pytest

from cells import buf, inv
from exsyl import compact, cuts, families, layout, lef, primitives, tech
from exsyl.route import RouteError, Terminal, Trunk, assign_tracks, route
from exsyl.stick import Stick


@pytest.fixture(scope="module")
def table():
    return tech.load()


def channel_stick(table, ports):
    stick = Stick("route_case", tuple(ports.items()))
    inv.frame(stick, table)
    return stick


def test_inverter_channel(table):
    stick = families.stick("exsyl_inv_1", table)
    kinds = {(element.kind, element.net, element.points) for element in stick.elements}
    assert ("POLY", "A", (("stage_gate_0", "n"), ("stage_gate_0", "p"))) in kinds
    assert ("ALU1", "Y", (("stage_diffusion_1", "n"), ("stage_diffusion_1", "p"))) in kinds
    pad = [element for element in stick.elements if element.kind == "CONT_POLY"]
    assert [(element.net, element.pin, element.points) for element in pad] == [("A", "A", (("pad_A", "track_0"),))]


def test_input_pad_on_a_track(table):
    placement = compact.compact(families.stick("exsyl_inv_1", table), table)
    assert placement.y.at("track_0") % 420 == 0
    assert placement.x.at("pad_A") % 480 == 0


def trunk_rows(stick):
    rows = {}
    for element in stick.elements:
        columns, lines = element.columns, element.rows
        if len(set(lines)) == 1 and len(set(columns)) > 1:
            rows[element.net] = lines[0]
    return rows


def crossing_case(table, terminals):
    stick = channel_stick(table, {})
    for column in ("c1", "c2", "c3", "c4"):
        stick.column(column)
    return route(stick, table, terminals, "n", "p")


@pytest.mark.parametrize("upper, lower", [("P", "Q"), ("Q", "P")])
@pytest.mark.parametrize("reverse", [False, True])
def test_branches_that_would_cross_get_ordered_tracks(table, upper, lower, reverse):
    terminals = [Terminal(upper, "c1", "p", "poly"), Terminal(upper, "c3", "p", "poly"),
                 Terminal(lower, "c2", "n", "poly"), Terminal(lower, "c4", "n", "poly")]
    stick = crossing_case(table, terminals[::-1] if reverse else terminals)
    rows = trunk_rows(stick)
    assert rows == {upper: "track_0", lower: "track_1"}
    assert stick.row_index("track_1") < stick.row_index("track_0") < stick.row_index("p")


def test_constraint_cycle(table):
    terminals = [Terminal("P", "c1", "p", "poly"), Terminal("P", "c3", "n", "poly"),
                 Terminal("Q", "c2", "n", "poly"), Terminal("Q", "c4", "p", "poly")]
    with pytest.raises(RouteError, match="nets [PQ] and [PQ] must each lie above the other"):
        crossing_case(table, terminals)


def test_too_few_tracks(table):
    stick = channel_stick(table, {})
    for column in ("c1", "c2", "c3", "c4"):
        stick.column(column)
    terminals = [Terminal("P", "c1", "p", "poly"), Terminal("P", "c3", "p", "poly"),
                 Terminal("Q", "c2", "n", "poly"), Terminal("Q", "c4", "n", "poly")]
    with pytest.raises(RouteError, match="1 tracks hold no room for nets Q"):
        route(stick, table, terminals, "n", "p", max_tracks=1)


def test_trunk_across_a_straight_gate(table):
    terminals = [Terminal("P", "c1", "p", "poly"), Terminal("P", "c3", "p", "poly"),
                 Terminal("R", "c2", "n", "poly"), Terminal("R", "c2", "p", "poly")]
    with pytest.raises(RouteError, match="poly trunk of P crosses the poly of R at column c2"):
        crossing_case(table, terminals)


def test_layers_do_not_clash(table):
    terminals = [Terminal("P", "c1", "p", "poly"), Terminal("P", "c3", "p", "poly"),
                 Terminal("Q", "c2", "n", "metal"), Terminal("Q", "c4", "n", "metal")]
    assert trunk_rows(crossing_case(table, terminals)) == {"P": "track_0", "Q": "track_0"}


def test_input_without_gate(table):
    stick = channel_stick(table, {"A": "input", "Y": "output"})
    stick.column("one")
    terminals = [Terminal("Y", "one", "n", "metal"), Terminal("Y", "one", "p", "metal")]
    with pytest.raises(RouteError, match="input A drives no gate"):
        route(stick, table, terminals, "n", "p")


def test_output_without_drain(table):
    stick = channel_stick(table, {"A": "input", "Y": "output"})
    stick.column("one")
    terminals = [Terminal("A", "one", "n", "poly"), Terminal("A", "one", "p", "poly")]
    with pytest.raises(RouteError, match="output Y has no drain terminal"):
        route(stick, table, terminals, "n", "p")


# track assignment

# a metal span left of the outer trunk puts the inner one first in the left-edge order
@pytest.mark.parametrize("spans", [{"poly": (2, 3)}, {"poly": (2, 3), "metal": (0, 1)}],
                         ids=["outer_placed_first", "inner_placed_first"])
def test_a_span_inside_another_needs_its_own_track(spans):
    outer, inner = Trunk("P", spans={"poly": (1, 4)}), Trunk("Q", spans=spans)
    assert assign_tracks([outer, inner], {}) == 2
    assert outer.track != inner.track


@pytest.mark.parametrize("right, tracks", [((2, 3), 2), ((3, 4), 1)], ids=["meeting", "neighbouring"])
def test_spans_that_meet_at_one_column_clash(right, tracks):
    left, other = Trunk("P", spans={"poly": (1, 2)}), Trunk("Q", spans={"poly": right})
    assert assign_tracks([other, left], {}) == tracks


@pytest.mark.parametrize("span, shared", [((3, 5), False), ((1, 3), False), ((4, 6), True), ((0, 2), True)],
                         ids=["trunk_starts_at_pad", "trunk_ends_at_pad", "trunk_starts_past_pad",
                              "trunk_ends_before_pad"])
def test_a_pad_clashes_with_a_trunk_that_reaches_its_column(span, shared):
    pad = Trunk("A", spans={"poly": (3, 4)}, points=[3])
    trunk = Trunk("Y", spans={"metal": span})
    assign_tracks([pad, trunk], {})
    assert (pad.track == trunk.track) is shared


# stage-output contact

def contacts(stick):
    return [(element.net, element.points) for element in stick.elements if element.kind == "CONT_POLY"]


def drains(net, column):
    return [Terminal(net, column, "n", "metal"), Terminal(net, column, "p", "metal")]


def gates(net, column):
    return [Terminal(net, column, "n", "poly"), Terminal(net, column, "p", "poly")]


@pytest.mark.parametrize("metal, poly", [("c1", "c3"), ("c3", "c1")], ids=["drains_left", "drains_right"])
def test_the_contact_takes_the_column_next_to_the_first(table, metal, poly):
    stick = channel_stick(table, {})
    for column in ("c1", "c2", "c3"):
        stick.column(column)
    route(stick, table, drains("X", metal) + gates("X", poly), "n", "p")
    assert contacts(stick) == [("X", (("c2", "track_0"),))]


@pytest.mark.parametrize("metal, poly, contact", [("c1", "c5", "c4"), ("c5", "c1", "c2")],
                         ids=["drains_left", "drains_right"])
def test_the_contact_lies_past_the_gate_of_another_net(table, metal, poly, contact):
    stick = channel_stick(table, {})
    for column in ("c1", "c2", "c3", "c4", "c5"):
        stick.column(column)
    route(stick, table, drains("X", metal) + gates("R", "c3") + gates("X", poly), "n", "p")
    assert contacts(stick) == [("X", ((contact, "track_0"),))]


@pytest.mark.parametrize("metal, poly", [("c1", "c3"), ("c3", "c1")], ids=["drains_left", "drains_right"])
def test_no_free_column_past_the_gate_of_another_net(table, metal, poly):
    stick = channel_stick(table, {})
    for column in ("c1", "c2", "c3"):
        stick.column(column)
    with pytest.raises(RouteError, match="no free column between c2 and c"):
        route(stick, table, drains("X", metal) + gates("R", "c2") + gates("X", poly), "n", "p")


# a narrow one-finger first stage, as a small clock buffer may have

@pytest.fixture(scope="module")
def narrow(table, tmp_path_factory):
    stick = buf.settled("exsyl_buf_narrow", table, (1, 0.37, 0.71), (3, 0.49, 0.90))
    placement = compact.compact(stick, table)
    cell = layout.realize(placement, stick, table)
    path = tmp_path_factory.mktemp("narrow") / "exsyl_buf_narrow.gds"
    primitives.draw(cell, table).write_gds(str(path))
    return stick, placement, cell, path


def test_a_narrow_one_finger_stage_keeps_its_finger(narrow):
    stick, _, cell, _ = narrow
    assert [(stage.name, stage.count, stage.start) for stage in stick.stages] == [("first", 1, 1), ("second", 3, 3)]
    assert (cell.height, cell.width % 480) == (3780, 0)


def test_a_narrow_one_finger_stage_crosses_the_input_gate_on_metal(narrow):
    stick, *_ = narrow
    assert sorted(net for net, _ in contacts(stick)) == ["A", "net1"]
    column = dict(contacts(stick))["net1"][0][0]
    assert stick.column_index(column) > stick.column_index("first_gate_0")
    poly = [element for element in stick.elements if element.kind == "POLY" and element.net == "net1"
            and element.trunk]
    assert poly and all(stick.column_index(point[0]) >= stick.column_index(column)
                        for element in poly for point in element.points)


def test_a_narrow_one_finger_stage_holds_its_cuts_and_pins(narrow, table):
    stick, placement, cell, path = narrow
    assert cuts.check(stick, placement, table, path) == []
    assert [port for port, *_ in lef.check_pins(cell, table)] == ["A", "X"]


def test_the_input_pad_sits_on_its_gate_without_a_trunk(narrow):
    # A's pad lands on the column of A's one gate, so the poly trunk between them has no length
    stick, placement, cell, _ = narrow
    assert placement.x.at("pad_A") == placement.x.at("first_gate_0")
    trunks = [shape for shape in placement.shapes if shape.trunk and shape.net == "A"]
    assert trunks and all(shape.meets(placement.x.position, placement.y.position) for shape in trunks)
    assert all(rect.x1 > rect.x0 and rect.y1 > rect.y0 for rect in cell.rects)


@pytest.mark.parametrize("trunk", [True, False], ids=["trunk", "other_wire"])
def test_only_a_trunk_of_no_length_is_dropped(trunk):
    shape = primitives.Shape("GatPoly", "A", 1, 2, 3, 3, 0, 0, 65, 65, "POLY A", trunk=trunk)
    x, y = [0, 480, 480], [0, 0, 0, 1200]
    assert shape.meets(x, y) is trunk
    with pytest.raises(primitives.PrimitiveError, match="with no size in x"):
        shape.checked_rect(x, y)
    assert not shape.meets([0, 480, 960], y)
