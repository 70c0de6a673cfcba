import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hebrailamp import layout_rules as rules

# Kit layer numbers, written out here so that a wrong number in the product fails
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0)}

# One N+ area 2 um from its tie, with Metal1 on the contact.
BASE = {
    ACTIV: [(0, 0, 1, 1), (2, 0, 3, 1)],
    PSD: [(1.9, -0.1, 3.1, 1.1)],
    CONT: [(2.42, 0.42, 2.58, 0.58)],
    METALS["metal1"]: [(2.35, 0.35, 2.65, 0.65)],
}


def write(tmp_path, extra=None, base=BASE, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for shapes in (base, extra or {}):
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / "layout.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)], CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def joined(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# LU.b
def test_base_is_clean(tmp_path):
    figures = rules.measure(write(tmp_path), "core")
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(2.0, abs=0.002)
    assert figures["violations"] == 0


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_farthest_corner_on_the_diagonal(tmp_path, reach, violations):
    # The far corner lies at 3-4-5 from the tie's corner, so square or octagon sizing reads it short.
    far_x, far_y = 101 + 0.6 * reach, 1 + 0.8 * reach
    area = {ACTIV: [(102, 2, far_x, far_y)]}
    figures = rules.measure(write(tmp_path, joined(tie(100, 0), area)), "core")
    assert figures["lu_b_areas"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.003)
    assert figures["lu_b_violations"] == violations
    assert figures["violations"] == violations


def test_area_in_nwell_needs_no_tie(tmp_path):
    ntap = {ACTIV: [(200, 0, 205, 5)], NWELL: [(198, -2, 207, 7)]}
    figures = rules.measure(write(tmp_path, ntap), "core")
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(2.0, abs=0.002)
    assert figures["violations"] == 0


@pytest.mark.parametrize(
    "near",
    [
        joined(tie(302, 0), {NWELL: [(301.5, -1, 304, 2)]}),
        {ACTIV: [(302, 0, 303, 1)], PSD: [(301.9, -0.1, 303.1, 1.1)]},
    ],
    ids=["p_plus_in_nwell", "no_contact"],
)
def test_not_a_tie(tmp_path, near):
    area = {ACTIV: [(300, 0, 301, 1)]}
    figures = rules.measure(write(tmp_path, joined(area, near)), "core")
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(298.0, abs=0.002)
    assert figures["lu_b_violations"] == 1


def test_no_tie_anywhere(tmp_path, capsys):
    untied = {ACTIV: [(0, 0, 1, 1)], METALS["metal1"]: [(0, 0, 1, 0.3)]}
    assert rules.main([str(write(tmp_path, base=untied)), "--cell", "core"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "lu_b_ties = 0" in lines
    assert "lu_b_worst_um = inf" in lines
    assert "lu_b_violations = 1" in lines
    assert lines[-1] == "layout rules FAIL"


# WIDE-METAL SPACING
# rule, metal, wide line, neighbour, run, least space, wide-line limit, run limit
WIDE = [
    ("metal1_wide", "metal1", 0.5, 0.2, 2.0, 0.22, 0.3, 1.0),
    ("metal3_wide", "metal3", 0.5, 0.2, 2.0, 0.24, 0.39, 1.0),
    ("metal4_wide10", "metal4", 10.5, 0.5, 12.0, 0.6, 10.0, 10.0),
    ("topmetal2_wide", "topmetal2", 5.5, 2.0, 52.0, 5.0, 5.0, 50.0),
]


def pair(metal, wide, neighbour, run, space, x=100.0):
    """A wide line and its neighbour facing it over exactly the run."""
    return {
        METALS[metal]: [
            (x, -1, x + wide, run + 1),
            (x + wide + space, 0, x + wide + space + neighbour, run),
        ]
    }


def others_quiet(figures, metal):
    return all(figures[f"{rule.name}_space_cases"] == 0 for rule in rules.WIDE_RULES if rule.metal != metal)


@pytest.mark.parametrize("rule, metal, wide, neighbour, run, space, width_limit, run_limit", WIDE)
@pytest.mark.parametrize("offset, violations", [(-0.005, 1), (0.005, 0)], ids=["below", "above"])
def test_wide_space(tmp_path, rule, metal, wide, neighbour, run, space, width_limit, run_limit, offset, violations):
    layout = write(tmp_path, pair(metal, wide, neighbour, run, space + offset))
    figures = rules.measure(layout, "core")
    assert figures[f"{rule}_space_min_um"] == pytest.approx(space + offset, abs=0.0005)
    assert figures[f"{rule}_space_violations"] == violations
    assert figures["violations"] == violations
    assert others_quiet(figures, metal)


@pytest.mark.parametrize("rule, metal, wide, neighbour, run, space, width_limit, run_limit", WIDE)
def test_two_wide_lines(tmp_path, rule, metal, wide, neighbour, run, space, width_limit, run_limit):
    figures = rules.measure(write(tmp_path, pair(metal, wide, wide, run, space - 0.005)), "core")
    assert figures[f"{rule}_space_min_um"] == pytest.approx(space - 0.005, abs=0.0005)
    assert figures[f"{rule}_space_violations"] == 1


@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
def test_each_middle_metal_on_its_own_layer(tmp_path, metal):
    figures = rules.measure(write(tmp_path, pair(metal, 0.5, 0.2, 2.0, 0.235)), "core")
    assert figures[f"{metal}_wide_space_violations"] == 1
    assert figures["violations"] == 1
    assert others_quiet(figures, metal)


@pytest.mark.parametrize("rule, metal, wide, neighbour, run, space, width_limit, run_limit", WIDE)
def test_short_run_does_not_apply(tmp_path, rule, metal, wide, neighbour, run, space, width_limit, run_limit):
    layout = write(tmp_path, pair(metal, wide, neighbour, run_limit - 0.01, space - 0.005))
    figures = rules.measure(layout, "core")
    assert figures[f"{rule}_space_cases"] == 0
    assert f"{rule}_space_min_um" not in figures
    assert figures[f"{rule}_space_violations"] == 0


@pytest.mark.parametrize("rule, metal, wide, neighbour, run, space, width_limit, run_limit", WIDE)
def test_line_at_width_limit_does_not_trigger(tmp_path, rule, metal, wide, neighbour, run, space, width_limit, run_limit):
    layout = write(tmp_path, pair(metal, width_limit, neighbour, run, space - 0.005))
    figures = rules.measure(layout, "core")
    assert figures[f"{rule}_space_cases"] == 0
    assert figures[f"{rule}_space_violations"] == 0


# FILES THAT CANNOT BE CHECKED
def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds"), "--cell", "core"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout rules FAIL"


def test_garbled_file(tmp_path, capsys):
    path = write(tmp_path)
    path.write_bytes(path.read_bytes()[:100])
    assert rules.main([str(path), "--cell", "core"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout rules FAIL"


def test_missing_cell(tmp_path, capsys):
    assert rules.main([str(write(tmp_path)), "--cell", "nocell"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout rules FAIL"


def test_missing_activ(tmp_path, capsys):
    metal_only = {METALS["metal1"]: [(0, 0, 1, 0.3)]}
    assert rules.main([str(write(tmp_path, base=metal_only)), "--cell", "core"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout rules FAIL"


def test_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "hebrailamp.layout_rules", str(write(tmp_path)), "--cell", "core"],
        cwd=Path(__file__).parents[1],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "lu_b_areas = 1" in lines
    assert "violations = 0" in lines
    assert lines[-1] == "layout rules PASS"
