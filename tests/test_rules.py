import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "rules.py"
LINE = re.compile(r"(\S+) (\S+) worst (?:none|(\d+\.\d{3}) um) violations (\d+)")

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(path, shapes, cell="TOP"):
    layout = db.Layout()
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(*arguments):
    run = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                         capture_output=True, text=True, timeout=300)
    results = {}
    for line in run.stdout.splitlines():
        match = LINE.fullmatch(line)
        assert match, line
        cell, rule, worst, count = match.groups()
        results[cell, rule] = (None if worst is None else float(worst), int(count))
    return run.returncode, results, run.stderr


# Latch-up

def strip_from_tie(path, far_end, cell, extra=()):
    # Tie of 1 um square at the origin, N+ strip whose far end is far_end from it
    return draw(path, [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.5, -0.5, 1.5, 1.5)),
                       (ACTIV, (10, 0, 1 + far_end, 1)), (NSD, (9.5, -0.5, 1.5 + far_end, 1.5)),
                       *extra], cell)


def test_tie_at_19u5_passes(tmp_path):
    # N+ inside an n-well is a well tap and needs no substrate tie
    well_tap = [(ACTIV, (60, 0, 62, 1)), (NWELL, (58, -2, 64, 3))]
    path = strip_from_tie(tmp_path / "near.gds", 19.5, "near", well_tap)
    status, results, _ = check("--rule", "LU.b", path)
    assert status == 0
    assert results["near", "LU.b"] == (19.5, 0)


def test_tie_at_20u5_fails(tmp_path):
    status, results, _ = check("--rule", "LU.b", strip_from_tie(tmp_path / "far.gds", 20.5, "far"))
    assert status == 1
    assert results["far", "LU.b"] == (20.5, 1)


def test_tie_distance_is_euclidean(tmp_path):
    # The far corner of the N+ sits 20.5 um from the tie corner at 22.5 degrees,
    # where an octagon sized by 20 um would still reach it.
    path = draw(tmp_path / "slant.gds", [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1.5, -1.5, 0, 0)),
                                          (ACTIV, (17.939, 6.845, 18.939, 7.845))])
    status, results, _ = check("--rule", "LU.b", path)
    worst, count = results["TOP", "LU.b"]
    assert status == 1
    assert count == 1
    assert worst == pytest.approx(math.hypot(18.939, 7.845), abs=0.002)


# Wide-metal spacing

SPACING_RULES = [
    # rule, layer, spacing, wider than, run above, narrow line width
    ("M1.e", (8, 0), 0.22, 0.3, 1.0, 0.16),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0, 0.16),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0, 0.2),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0, 0.2),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0, 0.2),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0, 0.2),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0, 0.2),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0, 0.2),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0, 0.2),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0, 0.2),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0, 2.0),
]


def lines(layer, widths, gaps, length):
    # Lines side by side from x = 0, each gaps[i] from the one before
    shapes = []
    x = 0.0
    for index, width in enumerate(widths):
        if index:
            x += gaps[index - 1]
        shapes.append((layer, (x, 0, x + width, length)))
        x += width
    return shapes


@pytest.mark.parametrize("rule, layer, space, wide, run, narrow", SPACING_RULES)
def test_spacing_just_inside_and_outside(tmp_path, rule, layer, space, wide, run, narrow):
    wide = wide + 0.01
    paths = {}
    for name, gap in (("inside", space - 0.01), ("outside", space + 0.01)):
        for side, widths in (("left", [wide, narrow]), ("right", [narrow, wide])):
            cell = f"{name}_{side}"
            paths[cell] = draw(tmp_path / f"{cell}.gds", lines(layer, widths, [gap], run + 1), cell)

    status, results, _ = check("--rule", rule, *paths.values())
    assert status == 1
    for side in ("left", "right"):
        assert results[f"inside_{side}", rule] == (round(space - 0.01, 3), 1)
        assert results[f"outside_{side}", rule] == (round(space + 0.01, 3), 0)

    status, _, _ = check("--rule", rule, paths["outside_left"], paths["outside_right"])
    assert status == 0


@pytest.mark.parametrize("gaps", [(0.20, 0.22), (0.22, 0.20)])
def test_two_violations_report_the_smaller(tmp_path, gaps):
    path = draw(tmp_path / "two.gds", lines((10, 0), [0.2, 1.0, 0.2], gaps, 5))
    status, results, _ = check("--rule", "M2.e", path)
    assert status == 1
    assert results["TOP", "M2.e"] == (0.2, 2)


def test_two_wide_lines_count_once(tmp_path):
    path = draw(tmp_path / "wide.gds", lines((8, 0), [1.0, 1.0], [0.2], 5))
    status, results, _ = check("--rule", "M1.e", path)
    assert status == 1
    assert results["TOP", "M1.e"] == (0.2, 1)


def test_line_at_width_or_run_limit_is_not_wide(tmp_path):
    at_width = draw(tmp_path / "width.gds", lines((8, 0), [0.3, 0.16], [0.2], 5), "width")
    at_run = draw(tmp_path / "run.gds", [((8, 0), (0, 0, 1, 5)), ((8, 0), (1.2, 4, 1.36, 6))], "run")
    status, results, _ = check("--rule", "M1.e", at_width, at_run)
    assert status == 0
    assert results["width", "M1.e"] == (None, 0)
    assert results["run", "M1.e"] == (None, 0)


# Bad input

def test_missing_file_fails(tmp_path):
    good = draw(tmp_path / "good.gds", [((8, 0), (0, 0, 1, 1))])
    status, results, errors = check(good, tmp_path / "missing.gds")
    assert status == 2
    assert "missing.gds" in errors
    assert all(count == 0 for _, count in results.values())


def test_garbled_file_fails(tmp_path):
    good = draw(tmp_path / "good.gds", [((8, 0), (i, 0, i + 0.5, 5)) for i in range(40)])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:600])
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")

    for path in (cut, text):
        status, results, errors = check(path)
        assert status == 2
        assert results == {}
        assert path.name in errors


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, results, errors = check(path)
    assert status == 2
    assert results == {}
    assert "top cells" in errors


def test_unknown_rule_fails(tmp_path):
    path = draw(tmp_path / "good.gds", [((8, 0), (0, 0, 1, 1))])
    status, results, errors = check("--rule", "M6.e", path)
    assert status != 0
    assert results == {}
    assert "M6.e" in errors
