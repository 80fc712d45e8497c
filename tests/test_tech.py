import math
import re
import subprocess
import sys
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
