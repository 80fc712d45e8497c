import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ROOT / "signoff"
FIRST = "central.toml"

# NAME:CHECK or NAME:CHECK:ITEM, where signoff allows * in NAME and ITEM and early/ before NAME
KEY = re.compile(r"[\w*./-]+:\w+(:\S+)?")


class ReleaseError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


# open rows

def rows(path):
    """The (key, reason) rows of a pending list, in the file's order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReleaseError(f"{shown(path)}: no such file, and a release needs its list of open items") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReleaseError(f"{shown(path)}: cannot be read ({error})") from None

    # comment lines are skipped because signoff's own reader skips them too
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key = words[0]
        if not KEY.fullmatch(key):
            raise ReleaseError(f"{shown(path)} line {number}: '{key}' is not a key of the form NAME:CHECK[:ITEM]")
        if len(words) < 2:
            raise ReleaseError(f"{shown(path)} line {number}: the row {key} has no reason")
        found.append((key, words[1].strip()))
    return found


def refusal(path, found):
    """The lines that list the standing rows, grouped by the first part of the key."""
    groups = {}
    for key, reason in found:
        groups.setdefault(key.split(":", 1)[0], []).append((key, reason))
    width = max(len(key) for key, _ in found)
    lines = [f"release: {shown(path)} holds {counted(len(found))}, and a release needs the list empty"]
    for name, members in groups.items():
        lines.append(f"{name}: {counted(len(members))}")
        lines.extend(f"    {key:<{width}}  {reason}" for key, reason in members)
    return lines


def counted(number):
    return f"{number} row" if number == 1 else f"{number} rows"


# configurations

def configurations(folder=CONFIGS):
    """Every configuration of a folder, central.toml first and then the others by name."""
    found = sorted((path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml")),
                   key=lambda path: (path.name != FIRST, path.name))
    if not found:
        raise ReleaseError(f"{shown(folder)}: holds no signoff configuration")
    return found


def verdict(command, config, out):
    """Run signoff on one configuration, echo its output, and return its exit code and last line."""
    last = ""
    try:
        with subprocess.Popen([command, "run", "--release", str(shown(config))], cwd=ROOT,
                              stdout=subprocess.PIPE, text=True, errors="replace") as process:
            for line in process.stdout:
                out.write(line)
                out.flush()
                last = line.rstrip()
    except OSError as error:
        raise ReleaseError(f"{command}: cannot be started ({error.strerror})") from None
    return process.returncode, last


def signed_off(code, last):
    return code == 0 and last.split()[:2] == ["SIGNOFF", "PASS"]


def release(pending, configs, out=None, log=None):
    out, log = out or sys.stdout, log or sys.stderr
    found = rows(pending)
    if found:
        print("\n".join(refusal(pending, found)), file=log)
        return 1

    configs = [Path(config).resolve() for config in configs] if configs else configurations()
    for config in configs:
        if not config.is_file():
            raise ReleaseError(f"{shown(config)}: no such configuration")
    command = shutil.which("signoff")
    if command is None:
        raise ReleaseError("signoff: no such command on PATH, so no configuration can be signed off")

    # each run is whole and takes minutes, so the first that is not signed off ends the release
    for config in configs:
        print(f"release: signoff run --release {shown(config)}", file=out, flush=True)
        code, last = verdict(command, config, out)
        if not signed_off(code, last):
            ending = last or "no output"
            print(f"release: {shown(config)} is not signed off, exit {code} after '{ending}'", file=log)
            return 1
    print(f"release: {len(configs)} configurations signed off with {shown(pending)} empty", file=out)
    return 0


def main(argv=None, out=None, log=None):
    parser = argparse.ArgumentParser(prog="python -m exsyl.release",
                                     description="Refuse while signoff/pending holds a row, then run "
                                                 "signoff run --release on each configuration.")
    parser.add_argument("--pending", type=Path, default=PENDING, help="list of open items, default signoff/pending")
    parser.add_argument("--configs", type=Path, nargs="+",
                        help="configurations in their order, default every signoff/*.toml but the limits files")
    arguments = parser.parse_args(argv)
    try:
        return release(arguments.pending, arguments.configs, out, log)
    except ReleaseError as error:
        print(f"release: {error}", file=log or sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
