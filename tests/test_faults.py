import re
from pathlib import Path

from exsyl import build, compact, tech

ROOT = Path(__file__).resolve().parent.parent
CENTRAL_DRAWN = ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6"]


def lowered_table(tmp_path):
    text = (ROOT / "tech" / "sg13g2.rds.toml").read_text()
    patch = (ROOT / "tests" / "faults" / "metal1_spacing_lowered.patch").read_text()
    assert "-M1_b = 0.18" in patch and "+M1_b = 0.12" in patch
    path = tmp_path / "lowered.rds.toml"
    path.write_text(re.sub(r"^M1_b = 0\.18$", "M1_b = 0.12", text, flags=re.M))
    return tech.load(path)


def m1_b_lines(placement):
    found = []
    for axis in (placement.x, placement.y):
        for line, (kind, constraint) in zip(axis.lines, axis.binding):
            if constraint is not None and constraint.rule == "M1_b":
                found.append((axis.name, line.name, kind))
    return found


def test_where_m1_b_binds_in_the_central_set(tmp_path):
    table, lowered = tech.load(), lowered_table(tmp_path)
    report = {}
    for name in CENTRAL_DRAWN:
        placement = compact.compact(build.stick(name, table), table)
        moved = compact.compact(build.stick(name, lowered), lowered)
        report[name] = (m1_b_lines(placement),
                        placement.x.position != moved.x.position or placement.y.position != moved.y.position)
    print(report)

    # in the inverters M1_b sets lines that are then aligned to their pin tracks, so the lowered rule moves
    # nothing there; in exsyl_buf_6 it sets the first-stage drain column, which moves
    assert report["exsyl_inv_1"] == ([("column", "stage_diffusion_1", "aligned"), ("row", "track_0", "aligned")], False)
    assert report["exsyl_inv_3"] == ([("column", "stage_diffusion_1", "aligned"), ("row", "track_0", "aligned")], False)
    assert report["exsyl_buf_6"] == ([("column", "first_diffusion_1", "rule"), ("row", "track_0", "aligned")], True)
