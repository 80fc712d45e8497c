from exsyl import tech

ROOT = tech.ROOT

# the datasheet module is split in the datasheet issue, so it alone may stand over the bound for now
LONGEST = 600
EXCEPTED = {"datasheet.py"}


def test_no_module_is_over_six_hundred_lines():
    found = {path.name: len(path.read_text().splitlines()) for path in (ROOT / "exsyl").glob("*.py")}
    assert found, "no module under exsyl/"
    over = {name: count for name, count in found.items() if count > LONGEST and name not in EXCEPTED}
    assert not over, over
