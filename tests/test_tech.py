import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from exsyl import build, tech

TABLE = tech.TABLE.read_text()
PYTHON = Path(sys.executable)


def edited(tmp_path, pattern, line):
    text, count = re.subn(pattern, line, TABLE, count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "changed.rds.toml"
    path.write_text(text)
    return path


def with_rule(tmp_path, line):
    return edited(tmp_path, r"^M1_b = 0\.18$", line)


def refusal(path):
    with pytest.raises(tech.TableError) as caught:
        tech.load(path)
    message = str(caught.value)
    assert "\n" not in message and "changed.rds.toml" in message
    return message


@pytest.fixture(scope="module")
def table():
    return tech.load()


# rules part

def test_committed_table_loads(table):
    assert table.rule("M1_b") == 0.18


def test_every_committed_expression_evaluates(table):
    for classes in table.symbolic.values():
        for entry in classes.values():
            for key in ("width", "extension"):
                assert table.value(entry[key], w=0.74, l=0.13) >= 0
    assert table.size(table.pad["height"]) == 290
    assert table.size(table.pad["width"]) == 320


@pytest.mark.parametrize("line, value", [("M1_b = 0.001", 0.001), ("M1_b = 1", 1)])
def test_a_rule_just_above_zero_loads(tmp_path, line, value):
    assert tech.load(with_rule(tmp_path, line)).rule("M1_b") == value


@pytest.mark.parametrize("line, words", [
    ("M1_b = 0", ["M1_b", "is 0,", "not above zero"]),
    ("M1_b = 0.0", ["M1_b", "is 0.0,", "not above zero"]),
    ("M1_b = -0.005", ["M1_b", "-0.005", "not above zero"]),
    ("M1_b = 0.0004", ["M1_b", "0.0004", "rounds to 0 nm"]),
    ('M1_b = "0.1l"', ["M1_b", "'0.1l'", "not a number"]),
    ("M1_b = true", ["M1_b", "True", "not a number"]),
    ("M1_b = nan", ["M1_b", "nan", "not a number"]),
    ("", ["M1_b", "rules part lacks"]),
])
def test_a_bad_rule_stops_the_load(tmp_path, line, words):
    message = refusal(with_rule(tmp_path, line))
    for word in words:
        assert word in message


@pytest.mark.parametrize("line", ["M1_b = 0", "M1_b = -0.005", 'M1_b = "0.1l"', ""])
def test_a_bad_rule_stops_the_build_in_one_line(tmp_path, capsys, line):
    assert build.main([], out=tmp_path / "gds", table_path=with_rule(tmp_path, line)) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "M1_b" in error[0] and "changed.rds.toml" in error[0]
    assert not (tmp_path / "gds").exists()


# expressions at load

NDIF = r'^"Activ:n" = \{ width = "w", extension = "Cnt_c \+ Cnt_a / 2" \}$'
PAD_WIDTH = r'^width = "M1_d / via1_pad_yx\[1\]"$'


@pytest.mark.parametrize("pattern, line, words", [
    (NDIF, '"Activ:n" = { width = "w", extension = "Cnt_x + Cnt_a / 2" }',
     ["symbolic NDIF 'Activ:n' extension", "names Cnt_x", "element variable (w, l)"]),
    (NDIF, '"Activ:n" = { width = "width", extension = "Cnt_c + Cnt_a / 2" }',
     ["symbolic NDIF 'Activ:n' width", "names width"]),
    (PAD_WIDTH, 'width = "M1_x / via1_pad_yx[1]"', ["pad width", "names M1_x"]),
    (PAD_WIDTH, 'width = "M1_d / w"', ["pad width", "names w", "nor a function"]),
    (PAD_WIDTH, 'width = "M1_d / sqrt_x(2)"', ["pad width", "calls sqrt_x"]),
])
def test_an_unknown_name_stops_the_load(tmp_path, pattern, line, words):
    message = refusal(edited(tmp_path, pattern, line))
    for word in words:
        assert word in message


@pytest.mark.parametrize("pattern, line, words", [
    (PAD_WIDTH, 'width = "M1_b if True else 0"', ["pad width", "not rule arithmetic", "if/else"]),
    (PAD_WIDTH, 'width = "M1_d.real"', ["pad width", "an attribute"]),
    (PAD_WIDTH, 'width = "M1_d /"', ["pad width", "not an expression"]),
    (PAD_WIDTH, 'width = "ptie_y"', ["pad width", "ptie_y is [-0.15, 0.15], not a number"]),
    (PAD_WIDTH, 'width = "cell"', ["pad width", "cell is 'sg13g2_inv_1', not a number"]),
    (PAD_WIDTH, 'width = "M1_d / via1_pad_yx[2]"', ["pad width", "via1_pad_yx has no index 2"]),
    (PAD_WIDTH, 'width = true', ["pad width", "True, not an expression"]),
    (PAD_WIDTH, "", ["pad has no width"]),
    (NDIF, '"Activ:n" = { width = "w" }', ["symbolic NDIF 'Activ:n' has no extension"]),
    (NDIF, '"Activ:n" = "w"', ["symbolic NDIF 'Activ:n' is 'w'"]),
    (r'^"Metal1 Metal1" = "M1_b"$', '"Metal1" = "M1_b"', ["spacing 'Metal1' does not name two classes"]),
    (r'^"Metal1 Metal1" = "M1_b"$', '"Metal1 Metal1" = ["M1_b"]', ["spacing 'Metal1 Metal1'", "rules part lacks"]),
    (r"^height = 3\.78$", "height = 3.78\nw = 0.1", ["w is both a frame entry and an element variable"]),
    (r"^height = 3\.78$", "height = 3.78\nM1_b = 0.1", ["M1_b is both a rule and a frame entry"]),
    (r"^height = 3\.78$", "height = 3.78\nmax = 0.1", ["max is both a frame entry and a function"]),
])
def test_a_garbled_entry_stops_the_load(tmp_path, pattern, line, words):
    message = refusal(edited(tmp_path, pattern, line))
    for word in words:
        assert word in message


def test_an_unknown_name_stops_the_build_in_one_line(tmp_path, capsys):
    path = edited(tmp_path, NDIF, '"Activ:n" = { width = "w", extension = "Cnt_x + Cnt_a / 2" }')
    assert build.main(["exsyl_inv_1"], out=tmp_path / "gds", table_path=path) == 1
    output = capsys.readouterr()
    assert output.out == ""
    error = output.err.strip().splitlines()
    assert len(error) == 1
    for word in ("changed.rds.toml", "symbolic NDIF 'Activ:n' extension", "Cnt_x"):
        assert word in error[0]
    assert not (tmp_path / "gds").exists()


def test_an_unknown_name_stops_a_build_run_in_one_line(tmp_path):
    path = edited(tmp_path, NDIF, '"Activ:n" = { width = "w", extension = "Cnt_x + Cnt_a / 2" }')
    run = subprocess.run(
        [str(PYTHON), "-c", "import sys; from exsyl import build; "
         f"sys.exit(build.main(['exsyl_inv_1'], out={str(tmp_path / 'gds')!r}, table_path={str(path)!r}))"],
        cwd=tech.ROOT, capture_output=True, text=True, check=False)
    assert run.returncode != 0
    error = run.stderr.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("error: rule table ") and "Cnt_x" in error[0]
    assert "Traceback" not in run.stderr


# expressions at use

@pytest.mark.parametrize("expression, words", [
    ("M1_b if True else 0", ["not rule arithmetic", "if/else"]),
    ("M1_b.real", ["an attribute"]),
    ("M1_b > 0.1", ["a comparison"]),
    ("M1_b and M1_a", ["and/or"]),
    ("(lambda: M1_b)()", ["calls lambda"]),
    ("ptie_y[-1]", ["a subscript"]),
    ("ptie_y[0:1]", ["a subscript"]),
    ("M1_b ** 2", ["the operation 'M1_b ** 2'"]),
    ("M1_b // 2", ["the operation 'M1_b // 2'"]),
    ("+M1_b", ["the operation '+M1_b'"]),
    ("True", ["the constant True"]),
    ("'M1_b'", ["the constant 'M1_b'"]),
    ("__import__('os')", ["calls __import__"]),
    ("M1_b(1)", ["calls M1_b"]),
    ("max", ["the function max is not called"]),
    ("max(M1_b)", ["gives max 1 arguments"]),
    ("sqrt(M1_b, M1_a)", ["gives sqrt 2 arguments"]),
    ("min(M1_b, key=M1_a)", ["a keyword argument"]),
    ("max(*ptie_y)", ["a starred argument"]),
    ("", ["not an expression"]),
    ("M1_b +", ["not an expression"]),
])
def test_value_refuses_what_is_not_rule_arithmetic(table, expression, words):
    with pytest.raises(tech.TableError) as caught:
        table.value(expression)
    message = str(caught.value)
    assert "\n" not in message and message.startswith("sg13g2.rds.toml: ")
    for word in words:
        assert word in message


@pytest.mark.parametrize("expression, variables, words", [
    ("Cnt_x + 1", {}, ["unknown name 'Cnt_x'"]),
    ("w + 1", {}, ["unknown name 'w'"]),
    ("M1_b / (w - w)", {"w": 0.5}, ["cannot be evaluated", "division by zero"]),
    ("sqrt(-M1_b)", {}, ["cannot be evaluated"]),
    ("M1_b[0]", {}, ["M1_b is 0.18, not a list to index"]),
    ("cell", {}, ["not a number"]),
])
def test_value_refuses_what_it_cannot_evaluate(table, expression, variables, words):
    with pytest.raises(tech.TableError) as caught:
        table.value(expression, **variables)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("expression, expected", [
    ("max(M1_a, M1_b)", 0.18), ("max(M1_b, M1_a)", 0.18), ("max(M1_a, M1_b, Cnt_c)", 0.18),
    ("min(M1_a, M1_b)", 0.16), ("min(M1_b, M1_a)", 0.16),
    ("sqrt(M1_b * M1_b)", 0.18),
    ("-M1_b + 2 * (M1_a - Cnt_c / 2)", -0.18 + 2 * (0.16 - 0.07 / 2)),
    ("M1_d / via1_pad_yx[1]", 0.09 / 0.29),
    ("1e-3", 0.001),
])
def test_value_of_rule_arithmetic(table, expression, expected):
    assert math.isclose(table.value(expression), expected)


def test_value_reads_the_element_variables(table):
    assert table.value("max(w, M1_b)", w=0.3) == 0.3
    assert table.value("max(w, M1_b)", w=0.1) == 0.18
    assert table.value("l + Gat_c", l=0.13) == pytest.approx(0.31)


def test_reads_names_whole_words(table):
    assert table.reads("max(w, M1_b)") == {"w", "M1_b"}
    assert table.reads("tie_width + 2 * Cnt_a") == {"tie_width", "Cnt_a"}
    with pytest.raises(tech.TableError, match="is not rule arithmetic"):
        table.reads("M1_b if True else 0")


# every part at load

def written(tmp_path, text):
    path = tmp_path / "changed.rds.toml"
    path.write_text(text)
    return path


def without_pad(tmp_path, line):
    """The table with its pad part taken out and line put before the first part."""
    text, count = re.subn(r'^\[pad\]\nheight = "via1_pad_yx\[1\]"\nwidth = "M1_d / via1_pad_yx\[1\]"\n', "", TABLE,
                          flags=re.M)
    assert count == 1
    return written(tmp_path, f"{line}\n{text}")


def assert_refused(path, words):
    message = refusal(path)
    for word in words:
        assert word in message, message


def test_a_part_that_is_not_a_table_stops_the_load(tmp_path):
    assert_refused(without_pad(tmp_path, "pad = 3"), ["part pad is 3, not a table"])


def test_a_part_that_exsyl_does_not_read_stops_the_load(tmp_path):
    assert_refused(written(tmp_path, f"grid = 0.005\n{TABLE}"), ["part grid is not one that exsyl reads"])


def test_a_binary_table_stops_the_load(tmp_path):
    path = tmp_path / "changed.rds.toml"
    path.write_bytes(b"\xff\xfe\x00[layers]\x00")
    assert_refused(path, ["cannot be read"])


METAL1 = r"^Metal1 = \[8, 0\]$"


@pytest.mark.parametrize("pattern, line", [
    (METAL1, "Metal1 = [8, 255]"),
    (METAL1, "Metal1 = [255, 0]"),
    (r"^Activ = \[1, 0\]$", "Activ = [0, 0]"),
])
def test_a_layer_at_the_ends_of_the_gds_range_loads(tmp_path, pattern, line):
    tech.load(edited(tmp_path, pattern, line))


def test_a_layer_that_nothing_draws_may_be_left_out(tmp_path):
    assert "nSD" not in tech.load(edited(tmp_path, r"^nSD = \[7, 0\]$", "")).layers


@pytest.mark.parametrize("pattern, line, words", [
    (METAL1, "Metal1 = [8, -1]", ["layer Metal1 is [8, -1], outside the GDS range of 0 to 255"]),
    (METAL1, "Metal1 = [8, 256]", ["layer Metal1 is [8, 256], outside"]),
    (METAL1, "Metal1 = [-1, 0]", ["layer Metal1 is [-1, 0], outside"]),
    (METAL1, "Metal1 = [8]", ["layer Metal1 is [8], not a GDS layer and datatype of two whole numbers"]),
    (METAL1, "Metal1 = [8, 0, 0]", ["layer Metal1", "not a GDS layer and datatype"]),
    (METAL1, "Metal1 = [8, 0.5]", ["layer Metal1", "not a GDS layer and datatype"]),
    (METAL1, "Metal1 = [8, true]", ["layer Metal1", "not a GDS layer and datatype"]),
    (METAL1, 'Metal1 = "8/0"', ["layer Metal1 is '8/0'"]),
    (r'^"Metal1\.pin" = \[8, 2\]$', '"Metal1.pin" = [8, 0]', ["layers Metal1 and Metal1.pin are both 8/0"]),
    (METAL1, "Metal1 = [8, 0]\ngate = [99, 0]", ["layer gate is the channel that the deck derives"]),
    (METAL1, 'Metal1 = [8, 0]\n"Metal1:x" = [99, 0]', ["layer 'Metal1:x' holds a colon"]),
    (r"^Metal2 = \[10, 0\]$", "", ["symbolic ALU2 names Metal2, which the layers part lacks"]),
    (r"^prBoundary = \[189, 4\]$", "", ["the layers part lacks prBoundary, which the row frame"]),
    (r'^"Metal1\.text" = \[8, 25\]$', "", ["the layers part lacks Metal1.text"]),
])
def test_a_bad_layer_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


ALU1 = r'^Metal1 = \{ width = "M1_a", extension = "0" \}$'
CONT_DIF_N = r'^"Cont:diff" = \{ width = "Cnt_a", extension = "0" \}$'


SYMBOLIC_FOO = '[symbolic.FOO]\nMetal1 = { width = "M1_a", extension = "0" }\n\n[symbolic.NWELL]'


@pytest.mark.parametrize("pattern, line, words", [
    (r"^\[symbolic\.NWELL\]$", SYMBOLIC_FOO, ["symbolic FOO is not a symbolic layer of the sticks (NDIF,"]),
    (r"^\[symbolic\.ALU2\]\nMetal2 = .*$", "", ["the symbolic part lacks ALU2"]),
    (r"^NWell = \{ width = \"NW_a\", extension = \"0\" \}$", "", ["symbolic NWELL makes no class"]),
    (ALU1, 'Metal9 = { width = "M1_a", extension = "0" }', ["symbolic ALU1 names Metal9, which the layers part lacks"]),
    (ALU1, '"Metal9:strap" = { width = "M1_a", extension = "0" }', ["names Metal9:strap, on Metal9, which"]),
    (ALU1, '"Metal1:" = { width = "M1_a", extension = "0" }',
     ["symbolic ALU1 names 'Metal1:', which is not a layer with an optional role after one colon"]),
    (ALU1, '"Metal1:a:b" = { width = "M1_a", extension = "0" }', ["'Metal1:a:b', which is not a layer"]),
    (ALU1, 'Metal1 = { width = "M1_a", extension = "0", widht = "M1_b" }',
     ["symbolic ALU1 'Metal1' has widht, which is neither width nor extension"]),
    (CONT_DIF_N, '"Cont:diff" = { width = "Cnt_a", extension = "0" }\nVia1 = { width = "V1_a", extension = "0" }',
     ["symbolic CONT_DIF_N makes 2 classes on a cut layer"]),
    (CONT_DIF_N, "", ["symbolic CONT_DIF_N makes 0 classes on a cut layer"]),
])
def test_a_bad_symbolic_layer_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


@pytest.mark.parametrize("width, extension, words", [
    ("Cnt_a - 1", "0", ["symbolic CONT_DIF_N 'Cont:diff' width 'Cnt_a - 1' comes to -0.84 um, not above zero"]),
    ("0", "0", ["width '0' comes to 0 um, not above zero"]),
    ("Cnt_a - 0.16", "0", ["width 'Cnt_a - 0.16' comes to 0 um"]),
    ("Cnt_a", "-0.005", ["extension '-0.005' comes to -0.005 um, not zero or more"]),
    ("Cnt_a", "Cnt_c - 0.075", ["extension 'Cnt_c - 0.075'", "not zero or more"]),
    ("Cnt_a / (Cnt_c - Cnt_d)", "0", ["width 'Cnt_a / (Cnt_c - Cnt_d)' cannot be evaluated"]),
])
def test_a_symbolic_size_out_of_range_stops_the_load(tmp_path, width, extension, words):
    line = f'"Cont:diff" = {{ width = "{width}", extension = "{extension}" }}'
    assert_refused(edited(tmp_path, CONT_DIF_N, line), words)


@pytest.mark.parametrize("width, extension", [
    ("0.001", "0"), ("Cnt_a", "Cnt_c - 0.07"), ("Cnt_a", "0.001"),
    # an expression of the element's size is judged where an element gives it, in exsyl.primitives
    ("w - 1", "0"), ("Cnt_a", "l - 1"),
])
def test_a_symbolic_size_just_inside_its_range_loads(tmp_path, width, extension):
    line = f'"Cont:diff" = {{ width = "{width}", extension = "{extension}" }}'
    tech.load(edited(tmp_path, CONT_DIF_N, line))


@pytest.mark.parametrize("pattern, line, words", [
    (PAD_WIDTH, 'width = "0 * M1_d"', ["pad width '0 * M1_d' comes to 0 um, not above zero"]),
    (PAD_WIDTH, 'width = "M1_d - 1"', ["pad width 'M1_d - 1' comes to -0.91 um"]),
    (PAD_WIDTH, 'width = "M1_d / via1_pad_yx[1]"\ndepth = "M1_d"', ["pad depth is not an entry that exsyl reads"]),
])
def test_a_bad_pad_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


M1_SPACING = r'^"Metal1 Metal1" = "M1_b"$'
PSD_ENCLOSURE = r'^"pSD:pmos Activ:p" = "pSD_c"$'


@pytest.mark.parametrize("pattern, line, words", [
    (M1_SPACING, '"Metal9 Metal1" = "M1_b"', ["spacing 'Metal9 Metal1' names Metal9, which the layers part lacks"]),
    (M1_SPACING, '"Metal1 Metal9" = "M1_b"', ["spacing 'Metal1 Metal9' names Metal9, which the layers part lacks"]),
    (M1_SPACING, '"Metal1:rial Metal1" = "M1_b"',
     ["spacing 'Metal1:rial Metal1' names Metal1:rial, which no symbolic entry and no frame shape makes"]),
    (M1_SPACING, '"Metal1 Metal1:" = "M1_b"', ["names 'Metal1:', which is not a layer"]),
    (M1_SPACING, '"Metal1 Metal1" = "M1_b - 1"',
     ["spacing 'Metal1 Metal1' is 'M1_b - 1', where a spacing entry takes a bare rule name only"]),
    (M1_SPACING, '"Metal1 Metal1" = "max(M1_b, M1_e)"', ["bare rule name only"]),
    (M1_SPACING, '"Metal1 Metal1" = " M1_b"', ["bare rule name only"]),
    (M1_SPACING, '"Metal1 Metal1" = "Foo_x"', ["spacing 'Metal1 Metal1' names rule Foo_x, which the rules part lacks"]),
    (M1_SPACING, '"Metal1 Metal1" = 0.18', ["spacing 'Metal1 Metal1' names rule 0.18"]),
    (PSD_ENCLOSURE, '"pSD:pmox Activ:p" = "pSD_c"', ["enclosure 'pSD:pmox Activ:p' names pSD:pmox, which no"]),
    (PSD_ENCLOSURE, '"pSD:pmos Activ:p" = "pSD_c + 0"', ["enclosure entry takes a bare rule name only"]),
    (PSD_ENCLOSURE, '"pSD:pmos Activ:p" = "Foo_x"', ["enclosure 'pSD:pmos Activ:p' names rule Foo_x"]),
])
def test_a_bad_spacing_or_enclosure_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


def test_a_spacing_key_matches_a_role_of_its_class(tmp_path):
    # Metal1 names every Metal1 class and pSD the two of the frame, so a key without a role is no unknown class
    table = tech.load(edited(tmp_path, M1_SPACING, '"Metal1 Metal1" = "M1_b"\n"pSD Metal1" = "M1_b"'))
    assert table.spacing["pSD Metal1"] == "M1_b"


def frame_line(key):
    match = re.search(rf"^{key} = .*$", TABLE, flags=re.M)
    assert match
    return re.escape(match.group(0))


@pytest.mark.parametrize("key, value, words", [
    ("nmos_finger_max", "0", ["frame nmos_finger_max is 0, below 0.3 um, the narrowest finger that holds a contact"]),
    ("pmos_finger_max", "0.295", ["frame pmos_finger_max is 0.295, below 0.3 um"]),
    ("site", "0", ["frame site is 0, not above zero"]),
    ("site", "-0.48", ["frame site is -0.48, not above zero"]),
    ("site", "0.482", ["frame site is 0.482, not a whole number of 5 nm steps"]),
    ("site", '"0.48"', ["frame site is '0.48', not a number in um"]),
    ("site", "true", ["frame site is True, not a number"]),
    ("site", "nan", ["frame site is nan, not a number"]),
    ("track_x", "0", ["frame track_x is 0, not above zero"]),
    ("track_y", "0", ["frame track_y is 0, not above zero"]),
    ("height", "0", ["frame height is 0, not above zero"]),
    ("rail_width", "-0.44", ["frame rail_width is -0.44, not above zero"]),
    ("rail_width", "0.005", ["frame rail_width is 0.005, not a whole number of 10 nm steps"]),
    ("rail_width", "3.78", ["frame rail_width 3.78 is not below height 3.78, so the two rails meet"]),
    ("tie_cont", "-0.16", ["frame tie_cont is -0.16, not above zero"]),
    ("tie_cont", "0", ["frame tie_cont is 0, not above zero"]),
    ("tie_cont_pitch", "0.16", ["frame tie_cont_pitch 0.16 is not above tie_cont 0.16, so the tie cuts meet"]),
    ("tie_cont_pitch", "0", ["frame tie_cont_pitch is 0, not above zero"]),
    ("tie_cont_x", "0", ["frame tie_cont_x is 0, not above zero"]),
    ("tie_width", "-0.3", ["frame tie_width is -0.3, not above zero"]),
    ("grid", "-0.005", ["frame grid is -0.005, not above zero"]),
    ("grid", "0", ["frame grid is 0, not above zero"]),
    ("grid", "0.0005", ["frame grid is 0.0005, not a whole number of nm"]),
    ("grid", '"0.005"', ["frame grid is '0.005', not a number"]),
    ("nwell_overhang", "-0.005", ["frame nwell_overhang is -0.005, below zero"]),
    ("via1_metal2_endcap", "-0.05", ["frame via1_metal2_endcap is -0.05, below zero"]),
    ("ptie_y", "[0.15, -0.15]", ["frame ptie_y is [0.15, -0.15], not a rising range of y"]),
    ("ptie_y", "[0.15, 0.15]", ["frame ptie_y is [0.15, 0.15], not a rising range"]),
    ("ntie_y", "[3.63]", ["frame ntie_y is [3.63], not two numbers in um"]),
    ("nwell_y", '["1.75", 4.17]', ["frame nwell_y", "not two numbers in um"]),
    ("psd_pmos_y", "[1.76, 3.601]", ["frame psd_pmos_y is [1.76, 3.601], not a whole number of 5 nm steps"]),
    ("via1_pad_yx", "[0.21, 0]", ["frame via1_pad_yx is [0.21, 0], not above zero"]),
    ("via1_pad_xx", "[0.295, 0.21]", ["frame via1_pad_xx is [0.295, 0.21], not a whole number of 10 nm steps"]),
    ("via1_pad_xx", "0.29", ["frame via1_pad_xx is 0.29, not two numbers"]),
    ("cell", "3", ["frame cell is 3, not a cell name"]),
    ("cell", '""', ["frame cell is '', not a cell name"]),
])
def test_a_bad_frame_entry_stops_the_load(tmp_path, key, value, words):
    assert_refused(edited(tmp_path, frame_line(key), f"{key} = {value}"), words)


@pytest.mark.parametrize("key, value", [
    ("site", "0.005"), ("track_x", "0.005"), ("track_y", "0.005"), ("height", "0.45"),
    ("rail_width", "0.01"), ("rail_width", "3.77"), ("tie_cont", "0.01"), ("tie_cont_pitch", "0.165"),
    ("tie_cont_x", "0.005"), ("grid", "0.001"), ("nwell_overhang", "0"), ("psd_overhang", "0"),
    ("via1_metal2_endcap", "0"), ("ptie_y", "[-0.15, -0.145]"), ("nmos_finger_max", "0.3"),
    ("pmos_finger_max", "0.3"), ("nmos_finger_max", "0.3001"),
])
def test_a_frame_entry_just_inside_its_limit_loads(tmp_path, key, value):
    loaded = tech.load(edited(tmp_path, frame_line(key), f"{key} = {value}"))
    assert loaded.frame[key] == tomllib.loads(f"value = {value}")["value"]


@pytest.mark.parametrize("pattern, line, words", [
    (frame_line("height"), "", ["the frame part has no height"]),
    (frame_line("via1_metal2_endcap"), "", ["the frame part has no via1_metal2_endcap"]),
    (frame_line("height"), "height = 3.78\nheigth = 3.78", ["frame heigth is not an entry that exsyl reads"]),
])
def test_a_missing_or_unknown_frame_entry_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


@pytest.mark.parametrize("pattern, line, words", [
    (r"^M1_b = 0\.18$", "M1_b = 0.18\nFoo_x = 0.1",
     ["rule Foo_x is read by no entry, and tech/read_deck.py writes only the rules that the entries read"]),
    (ALU1, 'Metal1 = { width = "Foo_x", extension = "0" }', ["symbolic ALU1 'Metal1' width names Foo_x"]),
    (PAD_WIDTH, 'width = "Foo_x / via1_pad_yx[1]"', ["pad width names Foo_x"]),
    (r"^Cnt_d = 0\.07$", "", ["the rules part lacks Cnt_d, which the layout code reads by name"]),
])
def test_an_unknown_or_missing_rule_stops_the_load(tmp_path, pattern, line, words):
    assert_refused(edited(tmp_path, pattern, line), words)


def test_a_made_up_rule_that_an_entry_reads_stops_the_load(tmp_path):
    text = TABLE.replace('Metal1 = { width = "M1_a", extension = "0" }',
                         'Metal1 = { width = "max(M1_a, Foo_x)", extension = "0" }', 1)
    text, count = re.subn(r"^M1_b = 0\.18$", "M1_b = 0.18\nFoo_x = 0.16", text, count=1, flags=re.M)
    assert count == 1
    assert_refused(written(tmp_path, text), ["rule Foo_x is not a rule of the kit's deck"])


def test_the_lowered_metal1_spacing_of_the_fault_still_loads(tmp_path):
    table = tech.load(edited(tmp_path, r"^M1_b = 0\.18$", "M1_b = 0.12"))
    assert table.rule("M1_b") == 0.12


def deck_copy(tmp_path, text):
    values = tmp_path / "kit" / tech.DECK_VALUES
    values.parent.mkdir(parents=True)
    if text is not None:
        values.write_text(text)
    return tmp_path / "kit"


@pytest.mark.parametrize("text, words", [
    (None, "the kit's rule values"),
    ("{not json", "cannot be read"),
    ('{"rules": {}}', "hold no drc_rules object"),
    ('{"drc_rules": {"M1_a": 0.16}}', "is not a rule of the kit's deck"),
])
def test_a_missing_or_garbled_deck_stops_the_load(tmp_path, monkeypatch, text, words):
    monkeypatch.setenv("PDK_ROOT", str(deck_copy(tmp_path, text)))
    with pytest.raises(tech.TableError, match=re.escape(words)):
        tech.load()


def test_a_load_without_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TableError, match="PDK_ROOT is not set"):
        tech.load()


# the cases of the fault draw, through the build

BUILD_CASES = {
    "nmos_finger_max of 0": (frame_line("nmos_finger_max"), "nmos_finger_max = 0", "nmos_finger_max"),
    "site of 0": (frame_line("site"), "site = 0", "frame site"),
    "track_x of 0": (frame_line("track_x"), "track_x = 0", "frame track_x"),
    "rail_width negative": (frame_line("rail_width"), "rail_width = -0.44", "frame rail_width"),
    "tie_cont negative": (frame_line("tie_cont"), "tie_cont = -0.16", "frame tie_cont"),
    "symbolic width Cnt_a - 1": (CONT_DIF_N, '"Cont:diff" = { width = "Cnt_a - 1", extension = "0" }',
                                 "symbolic CONT_DIF_N 'Cont:diff' width"),
    "height deleted": (frame_line("height"), "", "no height"),
    "grid negative": (frame_line("grid"), "grid = -0.005", "frame grid"),
    "unknown rule Foo_x": (r"^M1_b = 0\.18$", "M1_b = 0.18\nFoo_x = 0.1", "rule Foo_x"),
    "spacing Metal9 Metal1": (M1_SPACING, '"Metal9 Metal1" = "M1_b"', "Metal9"),
    "symbolic FOO": (r"^\[symbolic\.NWELL\]$", SYMBOLIC_FOO, "symbolic FOO"),
    "layer 8, -1": (METAL1, "Metal1 = [8, -1]", "layer Metal1"),
    "spacing expression": (M1_SPACING, '"Metal1 Metal1" = "M1_b - 1"', "bare rule name only"),
}


@pytest.mark.parametrize("case", BUILD_CASES)
def test_a_fault_draw_table_stops_the_build_in_one_line(tmp_path, capsys, case):
    pattern, line, entry = BUILD_CASES[case]
    assert build.main(["exsyl_inv_1"], out=tmp_path / "gds", table_path=edited(tmp_path, pattern, line)) == 1
    output = capsys.readouterr()
    error = output.err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("error: rule table ") and "changed.rds.toml" in error[0]
    assert entry in error[0]
    assert not (tmp_path / "gds").exists()
