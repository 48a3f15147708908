# The layout script's own checks of two rules of the kit's layout rules (SG13G2 Layout
# Rules): TM2.bR, the space beside wide TopMetal2, and LU.b, the reach of substrate ties.
# Each test builds a copy of layout/core.py in a folder of its own, as it is or with a
# deliberate test bug from tests/cases/ applied to the copy.
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
RULE = re.compile(r"^(spacing|TM2\.bR|LU\.b): ")


def build(folder, patch=None):
    os.makedirs(os.path.join(folder, "layout"))
    shutil.copy(os.path.join(ROOT, "layout", "core.py"), os.path.join(folder, "layout", "core.py"))
    if patch:
        subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", os.path.join(CASES, patch)],
                       cwd=folder, check=True, capture_output=True)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    run = subprocess.run(["klayout", "-zz", "-r", "layout/core.py"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    lines = run.stdout.splitlines()
    assert any(line.startswith("quosix_core ") and "written to" in line for line in lines), run.stdout + run.stderr
    return run.returncode, [line for line in lines if RULE.match(line)]


def centre(line):
    x0, y0, x1, y1 = (float(v) for v in re.search(r"at \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)$", line).groups())
    return round((x0 + x1) / 2, 2), round((y0 + y1) / 2, 2)


def test_core_as_drawn_meets_both_rules(tmp_path):
    code, problems = build(str(tmp_path))
    assert problems == []
    assert code == 0


def test_buses_3_um_apart_break_tm2_br(tmp_path):
    code, problems = build(str(tmp_path), "layout_bus_space_3um.patch")
    assert code == 1
    assert all(line.startswith("TM2.bR: ") and " 3.00 um " in line for line in problems)
    # the middle of each of the three gaps between the four buses
    assert sorted(centre(line) for line in problems) == [(252.57, 79.5), (271.8, 70.5), (299.43, 61.5)]


def test_quads_without_their_tie_strip_break_lu_b(tmp_path):
    code, problems = build(str(tmp_path), "layout_no_quad_tie.patch")
    assert code == 1
    assert len(problems) == 12
    assert all(line.startswith("LU.b: ") for line in problems)
    # the two middle switch stripes of each of the six quads, across the active's height
    centres = sorted(centre(line) for line in problems)
    assert {y for _, y in centres} == {44.5}
    assert [x for x, _ in centres[:3]] == [147.82, 150.15, 194.65]
