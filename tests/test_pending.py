import subprocess
import sys

import pytest

from exsyl import families, pending, tech

ROOT = tech.ROOT


def rows(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("row, key, found", [
    ("exsyl:liberty:exsyl_clkbuf_2/*", "exsyl:liberty:exsyl_clkbuf_2/*", True),
    ("exsyl:liberty:*", "exsyl:liberty:exsyl_clkbuf_2/*", True),
    ("exsyl:liberty", "exsyl:liberty:exsyl_clkbuf_2/*", True),
    ("*:liberty:exsyl_clkbuf_2/*", "exsyl:liberty:exsyl_clkbuf_2/*", True),
    ("central:liberty:exsyl_clkbuf_2/*", "exsyl:liberty:exsyl_clkbuf_2/*", False),
    ("exsyl:arcs:exsyl_clkbuf_2/*", "exsyl:liberty:exsyl_clkbuf_2/*", False),
    ("exsyl:liberty:exsyl_clkbuf_8/*", "exsyl:liberty:exsyl_clkbuf_2/*", False),
    ("exsyl:liberty:exsyl_clkbuf_?/*", "exsyl:liberty:exsyl_clkbuf_2/*", False),
])
def test_a_row_covers_its_own_key_and_what_its_star_stands_for(tmp_path, row, key, found):
    assert pending.covered(key, rows(tmp_path, f"{row}    not drawn yet")) is found


def test_undrawn_cells_are_left_out_only_with_their_rows(tmp_path):
    assert "exsyl_clkbuf_2" not in families.cells()
    path = rows(tmp_path, "library:study:upset_exsyl_clkbuf_2    not drawn yet")
    names = ["exsyl_clkbuf_2", "exsyl_inv_1", "sg13g2_inv_1"]
    assert pending.drawn(names, "library:study:upset_{cell}", path) == (["exsyl_inv_1", "sg13g2_inv_1"],
                                                                        ["exsyl_clkbuf_2"])
    with pytest.raises(pending.PendingError, match="^exsyl_clkbuf_8 is not drawn yet, and .* holds no row that covers "
                                                   "library:study:upset_exsyl_clkbuf_8$"):
        pending.drawn(["exsyl_clkbuf_8", *names], "library:study:upset_{cell}", path)


def test_a_missing_or_garbled_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="none is missing, and a cell not drawn yet"):
        pending.covered("exsyl:lvs:exsyl_clkbuf_2", tmp_path / "none")
    with pytest.raises(pending.PendingError, match="is not a key"):
        pending.covered("exsyl:lvs:exsyl_clkbuf_2", rows(tmp_path, "exsyl_lvs    no check in the key"))


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "exsyl.pending", *arguments], cwd=ROOT, capture_output=True,
                          text=True)


def test_the_command_prints_the_drawn_cells_of_a_configuration():
    done = command("signoff/exsyl.toml")
    assert (done.returncode, done.stderr) == (0, "")
    printed = done.stdout.split()
    assert printed and set(printed) <= set(families.cells())
    assert "exsyl_clkbuf_2" not in printed


@pytest.mark.parametrize("name, line", [
    ("exsyl", "{config} lists no cell that is drawn"),
    ("undrawn", "exsyl_clkbuf_2 is not drawn yet, and signoff/pending holds no row that covers undrawn:lvs:exsyl_clkbuf_2"),
])
def test_a_configuration_of_no_drawn_cell_fails(tmp_path, name, line):
    config = tmp_path / "undrawn.toml"
    config.write_text(f'include = "signoff/central.toml"\nname = "{name}"\n\n[library]\ncells = ["exsyl_clkbuf_2"]\n')
    done = command(str(config))
    assert done.returncode == 1
    assert done.stderr == f"error: {line.format(config=config)}\n"
