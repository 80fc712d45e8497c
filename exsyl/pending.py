import argparse
import re
import sys
from pathlib import Path

from exsyl import families, release
from exsyl.configuration import CharacterizationError, configuration

PENDING = release.PENDING


class PendingError(Exception):
    pass


def covers(row, key):
    """Whether a pending row covers a key as signoff reads them. A * stands for any text in the name and the
    item, and a row without an item covers every item of its check."""
    def matches(pattern, text):
        return re.fullmatch(".*".join(re.escape(part) for part in pattern.split("*")), text, re.S) is not None

    row_name, row_check, *row_item = row.split(":", 2)
    name, check, item = key.split(":", 2)
    return matches(row_name, name) and row_check == check and (not row_item or matches(row_item[0], item))


def covered(key, path=PENDING):
    """Whether a row of the pending list covers the key."""
    if not Path(path).is_file():
        raise PendingError(f"{release.shown(path)} is missing, and a cell not drawn yet is left out only while "
                           f"its row stands there")
    try:
        found = release.rows(path)
    except release.ReleaseError as error:
        raise PendingError(str(error)) from None
    return any(covers(row, key) for row, _ in found)


def drawn(names, key, path=PENDING):
    """The cells of names that the families draw or that are no cells of ours, and the cells of ours that are
    not drawn yet. Such a cell is left out only while the row that key gives it stands, so that nothing is
    left out unseen."""
    try:
        drawn_now = families.cells()
    except families.BuildError as error:
        raise PendingError(str(error)) from None
    kept, left = [], []
    for name in names:
        if not families.ours(name) or name in drawn_now:
            kept.append(name)
            continue
        row = key.format(cell=name)
        if not covered(row, path):
            raise PendingError(f"{name} is not drawn yet, and {release.shown(path)} holds no row that covers {row}")
        left.append(name)
    return kept, left


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.pending",
                                     description="Prints the cells of a configuration that the families draw.")
    parser.add_argument("config", help="a signoff configuration, such as signoff/exsyl.toml")
    arguments = parser.parse_args(argv)
    try:
        config = configuration(arguments.config)
        kept, _ = drawn(config["library"].get("cells", []), config["name"] + ":lvs:{cell}")
    except (PendingError, CharacterizationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not kept:
        print(f"error: {arguments.config} lists no cell that is drawn", file=sys.stderr)
        return 1
    print(" ".join(kept))
    return 0


if __name__ == "__main__":
    sys.exit(main())
