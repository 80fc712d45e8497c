import re

import pytest

from exsyl import build, tech

TABLE = tech.TABLE.read_text()


def with_rule(tmp_path, line):
    text, count = re.subn(r"^M1_b = 0\.18$", line, TABLE, flags=re.M)
    assert count == 1
    path = tmp_path / "changed.rds.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    assert tech.load().rule("M1_b") == 0.18


def test_zero_is_a_value(tmp_path):
    assert tech.load(with_rule(tmp_path, "M1_b = 0")).rule("M1_b") == 0


@pytest.mark.parametrize("line, words", [
    ("M1_b = -0.005", ["changed.rds.toml", "M1_b", "-0.005", "below zero"]),
    ('M1_b = "0.1l"', ["changed.rds.toml", "M1_b", "'0.1l'", "not a number"]),
    ("M1_b = true", ["changed.rds.toml", "M1_b", "True", "not a number"]),
    ("M1_b = nan", ["changed.rds.toml", "M1_b", "nan", "not a number"]),
    ("", ["changed.rds.toml", "M1_b", "rules part lacks"]),
])
def test_a_bad_rule_stops_the_load(tmp_path, line, words):
    with pytest.raises(tech.TableError) as caught:
        tech.load(with_rule(tmp_path, line))
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("line", ["M1_b = -0.005", 'M1_b = "0.1l"', ""])
def test_a_bad_rule_stops_the_build_in_one_line(tmp_path, capsys, line):
    assert build.main([], out=tmp_path / "gds", table_path=with_rule(tmp_path, line)) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "M1_b" in error[0] and "changed.rds.toml" in error[0]
    assert not (tmp_path / "gds").exists()
