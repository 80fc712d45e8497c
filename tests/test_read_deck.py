import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "sg13g2.rds.toml"

spec = importlib.util.spec_from_file_location("read_deck", ROOT / "tech" / "read_deck.py")
read_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_deck)
DeckError = read_deck.DeckError


def committed():
    return TABLE.read_bytes().decode("utf-8")


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.fixture
def decks(tmp_path):
    kit = read_deck.decks_folder()
    copy = tmp_path / "rule_decks"
    copy.mkdir()
    for name in (read_deck.JSON_NAME, read_deck.MAXIMAL_NAME):
        shutil.copy(kit / name, copy / name)
    for folder in read_deck.RULE_FOLDERS:
        shutil.copytree(kit / folder, copy / folder)
    return copy


def rewrite(path, old, new):
    path.write_text(edited(path.read_text(encoding="utf-8"), old, new), encoding="utf-8")


# committed table

def test_committed_table_regenerates():
    assert read_deck.generate(committed()) == committed()


def test_check_accepts_committed_table():
    assert read_deck.main(["--check"]) == 0


# rule names

def test_made_up_rule_stops():
    text = edited(committed(), '"Metal1 Metal1" = "M1_b"', '"Metal1 Metal1" = "max(M1_b, Zq_z)"')
    with pytest.raises(DeckError, match=r"Zq_z is not in .*sg13g2_tech_default\.json"):
        read_deck.generate(text)


def test_variables_frame_names_and_functions_are_not_rules():
    names = read_deck.rule_names(read_deck.split_table(committed()))
    assert not {"w", "l", "max", "min", "sqrt", "tie_width", "via1_pad_yx", "via1_metal2_endcap"} & set(names)
    assert {"M1_b", "M1_d", "Cnt_c"} <= set(names)


def test_rule_read_by_no_file_stops(decks):
    rewrite(decks / "feol" / "5_8_gatpoly.drc", "drc_rules['Gat_b']", "drc_rules['Gat_q']")
    with pytest.raises(DeckError, match=r"Gat_b is read by no file .*sg13g2_maximal\.drc has no output Gat\.b"):
        read_deck.generate(committed(), decks)


# maximal deck values

def test_maximal_only_rule_with_equal_value_is_accepted(decks):
    checks = read_deck.find_checks(decks, ["Cnt_f"], read_deck.load_rules(decks))
    assert checks["Cnt_f"] and all(place.startswith("sg13g2_maximal.drc:") for place in checks["Cnt_f"])


def test_value_written_with_trailing_zero_is_accepted(decks):
    checks = read_deck.find_checks(decks, ["pSD_i"], read_deck.load_rules(decks))
    assert checks["pSD_i"][0].startswith("sg13g2_maximal.drc:")


def test_json_value_above_maximal_stops(decks):
    rewrite(decks / read_deck.JSON_NAME, '"Cnt_f": 0.11', '"Cnt_f": 0.12')
    with pytest.raises(DeckError, match=r"Cnt_f is 0\.12 in .*json but .*sg13g2_maximal\.drc:\d+ outputs Cnt\.f = 0\.11"):
        read_deck.generate(committed(), decks)


def test_maximal_value_above_json_stops(decks):
    rewrite(decks / read_deck.MAXIMAL_NAME, "GatPoly = 0.11\")", "GatPoly = 0.12\")")
    with pytest.raises(DeckError, match=r"Cnt_f is 0\.11 in .*json but .*sg13g2_maximal\.drc:\d+ outputs Cnt\.f = 0\.12"):
        read_deck.generate(committed(), decks)


def test_maximal_output_without_value_stops(decks):
    rewrite(decks / read_deck.MAXIMAL_NAME, "GatPoly = 0.11\")", "GatPoly\")")
    with pytest.raises(DeckError, match=r"Cnt_f: .*sg13g2_maximal\.drc:\d+ outputs Cnt\.f with no value"):
        read_deck.generate(committed(), decks)


# rule read by a feol file

def test_feol_rule_is_accepted_without_maximal_output(decks):
    assert "Gat.b" not in read_deck.deck_outputs(decks)
    checks = read_deck.find_checks(decks, ["Gat_b"], read_deck.load_rules(decks))
    assert checks["Gat_b"] == ["feol/5_8_gatpoly.drc"]


# missing or garbled input

def test_missing_json_stops(decks):
    (decks / read_deck.JSON_NAME).unlink()
    with pytest.raises(DeckError, match=r"sg13g2_tech_default\.json are missing"):
        read_deck.generate(committed(), decks)


def test_garbled_json_stops(decks):
    (decks / read_deck.JSON_NAME).write_text("drc_rules = nothing\n")
    with pytest.raises(DeckError, match=r"sg13g2_tech_default\.json are not JSON"):
        read_deck.generate(committed(), decks)


def test_json_without_drc_rules_stops(decks):
    (decks / read_deck.JSON_NAME).write_text('{"rules": {"M1_b": 0.18}}')
    with pytest.raises(DeckError, match=r"sg13g2_tech_default\.json hold no drc_rules"):
        read_deck.generate(committed(), decks)


def test_non_numeric_value_stops(decks):
    rewrite(decks / read_deck.JSON_NAME, '"M1_b": 0.18', '"M1_b": "0.18"')
    with pytest.raises(DeckError, match=r"M1_b in .*sg13g2_tech_default\.json is '0\.18', not a number"):
        read_deck.generate(committed(), decks)


def test_missing_maximal_deck_stops(decks):
    (decks / read_deck.MAXIMAL_NAME).unlink()
    with pytest.raises(DeckError, match=r"sg13g2_maximal\.drc is missing"):
        read_deck.generate(committed(), decks)


def test_missing_feol_folder_stops(decks):
    shutil.rmtree(decks / "feol")
    with pytest.raises(DeckError, match=r"feol is missing"):
        read_deck.generate(committed(), decks)


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        read_deck.generate(committed())


def test_missing_decks_folder_stops(tmp_path, capsys):
    assert read_deck.main(["--check", "--decks", str(tmp_path / "nokit")]) == 1
    assert "nokit is missing" in capsys.readouterr().err


# planted fault metal1_spacing_lowered

def test_m1_b_is_kit_value():
    assert tomllib.loads(committed())["rules"]["M1_b"] == 0.18


def test_lowered_m1_b_is_restored(tmp_path, capsys):
    copy = tmp_path / "sg13g2.rds.toml"
    copy.write_text(edited(committed(), "M1_b = 0.18\n", "M1_b = 0.12\n"), encoding="utf-8")

    assert read_deck.main(["--check", "--table", str(copy)]) == 1
    assert "table has   M1_b = 0.12" in capsys.readouterr().err

    assert read_deck.main(["--table", str(copy)]) == 0
    assert copy.read_bytes() == TABLE.read_bytes()


# cited line numbers

def line_of(text, start):
    [number] = [index + 1 for index, line in enumerate(text.splitlines()) if line.startswith(start)]
    return number


def test_each_cited_maximal_line_holds_its_output():
    decks = read_deck.decks_folder()
    names = read_deck.rule_names(read_deck.split_table(committed()))
    checks = read_deck.find_checks(decks, names, read_deck.load_rules(decks))
    lines = (decks / read_deck.MAXIMAL_NAME).read_text(encoding="utf-8").splitlines()

    cited = [(name, place) for name, places in checks.items() for place in places
             if place.startswith(read_deck.MAXIMAL_NAME)]
    assert {"Cnt_f", "pSD_i"} <= {name for name, _ in cited}
    for name, place in cited:
        line = int(place.rpartition(":")[2])
        assert f'output("{read_deck.output_name(name)}"' in lines[line - 1], place


def test_a_value_mismatch_cites_the_line_of_the_output(decks):
    rewrite(decks / read_deck.JSON_NAME, '"Cnt_f": 0.11', '"Cnt_f": 0.12')
    with pytest.raises(DeckError) as error:
        read_deck.generate(committed(), decks)
    line = int(re.search(r"sg13g2_maximal\.drc:(\d+) outputs Cnt\.f", str(error.value)).group(1))
    text = (decks / read_deck.MAXIMAL_NAME).read_text(encoding="utf-8")
    assert line == line_of(text, 'end.().output("Cnt.f"')


@pytest.mark.parametrize("edits, expected", [
    ([("M1_b = 0.18\n", "M1_b = 0.12\n")],
     [("M1_b = ", "table has   M1_b = 0.12"), ("M1_b = ", "deck gives  M1_b = 0.18")]),
    ([("M1_b = 0.18\nM1_c1 = 0.05\n", "M1_b = 0.12\nM1_c1 = 0.04\n")],
     [("M1_b = ", "table has   M1_b = 0.12"), ("M1_c1 = ", "table has   M1_c1 = 0.04"),
      ("M1_b = ", "deck gives  M1_b = 0.18"), ("M1_b = ", "deck gives  M1_c1 = 0.05")]),
    ([("M1_b = 0.18\n", "M1_b = 0.18\nZq_z = 1\n")], [("Zq_z = ", "table has   Zq_z = 1")]),
    ([("M1_c1 = 0.05\n", "")], [("M1_d = ", "deck gives  M1_c1 = 0.05")]),
    ([(read_deck.GENERATED + "\n", "# rules\n")],
     [("# rules", "table has   # rules"), ("# rules", f"deck gives  {read_deck.GENERATED}")]),
    ([("Act_b = 0.21\n", "Act_b = 0.21\nZq_z = 1\n"), ("M1_b = 0.18\n", "M1_b = 0.12\n")],
     [("Zq_z = ", "table has   Zq_z = 1"), ("M1_b = ", "table has   M1_b = 0.12"),
      ("M1_b = ", "deck gives  M1_b = 0.18")]),
])
def test_check_cites_the_table_line_of_each_difference(tmp_path, capsys, edits, expected):
    text = committed()
    for old, new in edits:
        text = edited(text, old, new)
    copy = tmp_path / "sg13g2.rds.toml"
    copy.write_text(text, encoding="utf-8")

    assert read_deck.main(["--check", "--table", str(copy)]) == 1

    found = capsys.readouterr().err.splitlines()[1:]
    assert found == [f"{copy}:{line_of(text, cited)}: {words}" for cited, words in expected]
