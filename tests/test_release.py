import os
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from exsyl import release

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EACH_KIND = CASES / "release_each_kind.txt"
EMPTY = CASES / "release_empty.txt"
BLANK = CASES / "release_blank.txt"
GARBLED = CASES / "release_garbled.txt"
BAD_KEYS = CASES / "release_bad_keys.txt"
PENDING = ROOT / "signoff" / "pending"
NAMES = ("central", "exsyl", "kitref")


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line.strip()]


def kind(key):
    return ":".join(key.split(":")[:2])


# stand-in signoff

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Puts a signoff script first on PATH that records its folder and arguments, and ends as the test says."""
    record = tmp_path / "record.txt"

    def install(endings=None):
        endings = endings or {}
        branches = []
        for name in NAMES:
            output, code = endings.get(name, ([f"SIGNOFF PASS {name}: 15 passed"], 0))
            printed = "".join(f"printf '%s\\n' {shlex.quote(line)}; " for line in output)
            branches.append(f"  */{name}.toml) {printed}exit {code};;\n")
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "signoff"
        script.write_text("#!/bin/sh\n"
                          f"printf '%s %s\\n' \"$PWD\" \"$*\" >> {shlex.quote(str(record))}\n"
                          "echo 'lock         passed'\n"
                          'case "$3" in\n' + "".join(branches) +
                          "  *) echo 'SIGNOFF ERROR unknown configuration'; exit 2;;\nesac\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return record
    return install


@pytest.fixture
def configs(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    paths = []
    for name in NAMES:
        path = folder / f"{name}.toml"
        path.write_text(f'include = "signoff/{name}.limits.toml"\n')
        paths.append(path)
    return paths


def started(record):
    """The configurations the stand-in was started on, in order."""
    if not record.exists():
        return []
    runs = []
    for line in record.read_text().splitlines():
        folder, command, option, config = line.split()
        assert (folder, command, option) == (str(ROOT), "run", "--release")
        runs.append(Path(config).stem)
    return runs


def gate(capsys, *arguments):
    code = release.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


# reading the list

def test_real_list_is_read():
    assert len(release.rows(PENDING)) == len(lines_of(PENDING))


def test_case_holds_every_kind_of_the_real_list():
    real = {kind(key) for key, _ in release.rows(PENDING)}
    case = {kind(key) for key, _ in release.rows(EACH_KIND)}
    assert real <= case, f"kinds of signoff/pending missing from {EACH_KIND.name}: {sorted(real - case)}"


def test_rows_keep_key_and_whole_reason():
    found = release.rows(EACH_KIND)
    assert found[0] == ("exsyl:drc:exsyl_inv_6", "exsyl_inv_6 is not drawn yet")
    assert ("library:view:datasheet:exsyl_inv_6", "the datasheet of exsyl_inv_6 is not built") in found
    assert len(found) == len(lines_of(EACH_KIND))


def test_blank_and_comment_lines_are_no_rows():
    assert release.rows(BLANK) == []
    assert release.rows(EMPTY) == []


# refusal

def test_each_kind_refuses_and_never_starts_signoff(capsys, stand_in, configs):
    record = stand_in()
    code, out, err = gate(capsys, "--pending", EACH_KIND, "--configs", *configs)
    lines = err.splitlines()
    assert code == 1
    assert lines[0] == f"release: {release.shown(EACH_KIND)} holds 22 rows, and a release needs the list empty"
    assert "exsyl: 11 rows" in lines
    assert "library: 11 rows" in lines
    assert lines.index("exsyl: 11 rows") < lines.index("library: 11 rows")
    for key, _ in release.rows(EACH_KIND):
        assert any(line.split()[0] == key for line in lines[1:])
    assert out == ""
    assert started(record) == []


@pytest.mark.parametrize("row", lines_of(EACH_KIND), ids=lambda row: row.split()[0])
def test_one_row_refuses(capsys, stand_in, configs, tmp_path, row):
    record = stand_in()
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    code, out, err = gate(capsys, "--pending", pending, "--configs", *configs)
    key = row.split()[0]
    assert code == 1
    assert err.splitlines()[0] == f"release: {pending} holds 1 row, and a release needs the list empty"
    assert err.splitlines()[1] == f"{key.split(':')[0]}: 1 row"
    assert started(record) == []


def test_real_list_refuses_while_it_holds_rows(capsys, stand_in):
    record = stand_in()
    rows = release.rows(PENDING)
    code, out, err = gate(capsys, "--pending", PENDING)
    if rows:
        assert code == 1
        assert err.splitlines()[0] == f"release: signoff/pending holds {len(rows)} rows, and a release needs the list empty"
        assert started(record) == []
    else:
        assert started(record) == list(NAMES)


# sign-off runs

def test_empty_list_runs_each_configuration_in_order(capsys, stand_in, configs):
    record = stand_in()
    code, out, err = gate(capsys, "--pending", EMPTY, "--configs", *configs)
    assert code == 0, err
    assert started(record) == list(NAMES)
    for config in configs:
        assert f"release: signoff run --release {config}" in out
    assert out.count("SIGNOFF PASS") == 3
    assert out.splitlines()[-1] == f"release: 3 configurations signed off with {release.shown(EMPTY)} empty"


def test_configurations_run_in_the_order_given(capsys, stand_in, configs):
    record = stand_in()
    code, _, err = gate(capsys, "--pending", EMPTY, "--configs", *reversed(configs))
    assert code == 0, err
    assert started(record) == list(reversed(NAMES))


def test_comment_only_list_runs(capsys, stand_in, configs):
    record = stand_in()
    code, _, err = gate(capsys, "--pending", BLANK, "--configs", *configs)
    assert code == 0, err
    assert started(record) == list(NAMES)


def test_default_configurations_run_from_the_root(capsys, stand_in):
    record = stand_in()
    code, out, err = gate(capsys, "--pending", EMPTY)
    assert code == 0, err
    assert [line.split()[-1] for line in record.read_text().splitlines()] == [
        "signoff/central.toml", "signoff/exsyl.toml", "signoff/kitref.toml"]
    assert started(record) == list(NAMES)


def test_configurations_put_central_first(tmp_path):
    for name in ("zeta", "kitref", "central", "alpha", "exsyl"):
        (tmp_path / f"{name}.toml").write_text("")
    (tmp_path / "central.limits.toml").write_text("")
    (tmp_path / "exsyl.limits.toml").write_text("")
    (tmp_path / "pending").write_text("")
    found = [path.stem for path in release.configurations(tmp_path)]
    assert found == ["central", "alpha", "exsyl", "kitref", "zeta"]


def test_configurations_without_central_are_sorted(tmp_path):
    for name in ("kitref", "exsyl"):
        (tmp_path / f"{name}.toml").write_text("")
    assert [path.stem for path in release.configurations(tmp_path)] == ["exsyl", "kitref"]


def test_real_configurations():
    assert [path.name for path in release.configurations()] == ["central.toml", "exsyl.toml", "kitref.toml"]


def test_folder_without_configurations_fails(tmp_path):
    (tmp_path / "central.limits.toml").write_text("")
    with pytest.raises(release.ReleaseError, match="holds no signoff configuration"):
        release.configurations(tmp_path)


ENDINGS = {
    "open": (["SIGNOFF OPEN {name} (not signed off): 10 passed; open: drc"], 0),
    "fail": (["SIGNOFF FAIL {name} (not signed off): 9 passed; failed: lvs"], 1),
    "error": (["SIGNOFF ERROR {name}: the configuration can't be read"], 2),
    "partial": (["SIGNOFF PARTIAL {name} (not signed off): 3 passed; not run: arcs"], 0),
    "pass_with_exit_1": (["SIGNOFF PASS {name}: 15 passed"], 1),
    "pass_before_last_line": (["SIGNOFF PASS {name}: 15 passed", "SIGNOFF OPEN {name} (not signed off)"], 0),
    "pass_not_at_start": (["note: SIGNOFF PASS {name}"], 0),
    "no_verdict": ([], 0),
}


@pytest.mark.parametrize("ending", ENDINGS)
@pytest.mark.parametrize("failing", NAMES)
def test_unsigned_run_stops_the_gate(capsys, stand_in, configs, failing, ending):
    output, code = ENDINGS[ending]
    record = stand_in({failing: ([line.format(name=failing) for line in output], code)})
    exit_code, out, err = gate(capsys, "--pending", EMPTY, "--configs", *configs)
    assert exit_code == 1
    assert started(record) == list(NAMES[:NAMES.index(failing) + 1])
    lines = err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"release: {configs[NAMES.index(failing)]} is not signed off, exit {code} after")
    assert "signed off with" not in out


# inputs that fail

def test_line_without_reason_fails_with_its_number(capsys, stand_in, configs):
    record = stand_in()
    code, out, err = gate(capsys, "--pending", GARBLED, "--configs", *configs)
    assert code == 1
    assert err == f"release: {release.shown(GARBLED)} line 3: the row library:later:guard_ring has no reason\n"
    assert started(record) == []


@pytest.mark.parametrize("line", lines_of(BAD_KEYS), ids=lambda line: line.split()[0])
def test_bad_key_fails_with_its_number(capsys, stand_in, configs, tmp_path, line):
    record = stand_in()
    pending = tmp_path / "pending"
    pending.write_text("library:later:clock_mux   clock multiplexers follow the first release\n" + line + "\n")
    code, out, err = gate(capsys, "--pending", pending, "--configs", *configs)
    assert code == 1
    assert err == f"release: {pending} line 2: '{line.split()[0]}' is not a key of the form NAME:CHECK[:ITEM]\n"
    assert started(record) == []


def test_missing_pending_file_fails(capsys, stand_in, configs, tmp_path):
    record = stand_in()
    code, out, err = gate(capsys, "--pending", tmp_path / "pending", "--configs", *configs)
    assert code == 1
    assert err == f"release: {tmp_path / 'pending'}: no such file, and a release needs its list of open items\n"
    assert started(record) == []


def test_unreadable_pending_file_fails(capsys, stand_in, configs, tmp_path):
    record = stand_in()
    pending = tmp_path / "pending"
    pending.write_bytes(b"library:later:clock_mux   clock \xff multiplexers\n")
    code, out, err = gate(capsys, "--pending", pending, "--configs", *configs)
    assert code == 1
    assert err.startswith(f"release: {pending}: cannot be read")
    assert len(err.splitlines()) == 1
    assert started(record) == []


def test_pending_folder_fails(capsys, stand_in, configs, tmp_path):
    stand_in()
    code, out, err = gate(capsys, "--pending", tmp_path, "--configs", *configs)
    assert code == 1
    assert err.startswith(f"release: {tmp_path}: cannot be read")


def test_missing_signoff_command_fails(capsys, configs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = gate(capsys, "--pending", EMPTY, "--configs", *configs)
    assert code == 1
    assert err == "release: signoff: no such command on PATH, so no configuration can be signed off\n"
    assert out == ""


def test_missing_configuration_fails_before_any_run(capsys, stand_in, configs):
    record = stand_in()
    configs[2].unlink()
    code, out, err = gate(capsys, "--pending", EMPTY, "--configs", *configs)
    assert code == 1
    assert err == f"release: {configs[2]}: no such configuration\n"
    assert started(record) == []


def test_module_fails_in_one_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "exsyl.release", "--pending", str(tmp_path / "pending")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [
        f"release: {tmp_path / 'pending'}: no such file, and a release needs its list of open items"]
    assert "Traceback" not in run.stderr
