import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL, POLY = (1, 0), (14, 0), (31, 0), (5, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


# HELPERS

def write_gds(path, boxes, cell="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def latchup_case(tmp_path, boxes, name="latchup.gds"):
    """Latch-up layouts carry one Metal1 square, which the script needs to run."""
    return run(write_gds(tmp_path / name, boxes + [(METAL1, 500, 500, 501, 501)]))


def metal_case(tmp_path, boxes, name="metal.gds"):
    """Metal layouts carry one lone tie, so they have Activ and no N+."""
    return run(write_gds(tmp_path / name, boxes + tie(-200, -200, -199, -199)))


# LU.B

def test_tie_19_um_away_passes(tmp_path):
    result = latchup_case(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(19, 0, 20, 1))
    values = figures(result)
    assert result.returncode == 0, result.stderr
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_tie_21_um_away_fails(tmp_path):
    result = latchup_case(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(21, 0, 22, 1))
    values = figures(result)
    assert result.returncode == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("near, far", [(15, 18), (18, 15)])
def test_worst_of_two_areas_in_either_order(tmp_path, near, far):
    boxes = [(ACTIV, 0, 0, 1, 1)] + tie(near, 0, near + 1, 1) + [(ACTIV, 0, 60, 1, 61)] + tie(far, 60, far + 1, 61)
    values = figures(latchup_case(tmp_path, boxes))
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(18.0, abs=0.01)


def test_far_end_of_a_long_area_counts(tmp_path):
    result = latchup_case(tmp_path, [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1))
    values = figures(result)
    assert result.returncode == 1
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(31.0, abs=0.01)


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    result = latchup_case(tmp_path, [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)])
    values = figures(result)
    assert result.returncode == 0, result.stderr
    assert values["lu_b_violations"] == 0


def test_nplus_without_any_tie_fails(tmp_path):
    result = latchup_case(tmp_path, [(ACTIV, 0, 0, 1, 1), (ACTIV, 0.5, 0.5, 2, 2), (ACTIV, 10, 0, 11, 1)])
    values = figures(result)
    assert result.returncode == 1
    assert values["lu_b_violations"] == 2
    assert values["lu_b_worst_um"] == float("inf")


# WIDE-METAL SPACING

@pytest.mark.parametrize("layer, rule, gap, violations", [
    (METAL2, "m2_e", 0.25, 0), (METAL2, "m2_e", 0.23, 1), (METAL2, "m2_e", 0.21, 1),
    (METAL1, "m1_e", 0.23, 0), (METAL1, "m1_e", 0.21, 1),
])
def test_metal_beside_a_1_um_line(tmp_path, layer, rule, gap, violations):
    result = metal_case(tmp_path, [(layer, 0, 0, 1, 5), (layer, 1 + gap, 0, 1.2 + gap, 5)])
    values = figures(result)
    assert result.returncode == (1 if violations else 0)
    assert values[f"{rule}_violations"] == violations
    assert values[f"{rule}_min_gap_um"] == pytest.approx(gap, abs=0.001)


def test_two_wide_lines_count_once(tmp_path):
    values = figures(metal_case(tmp_path, [(METAL2, 0, 0, 1, 5), (METAL2, 1.22, 0, 2.22, 5)]))
    assert values["m2_e_violations"] == 1
    assert values["m2_e_min_gap_um"] == pytest.approx(0.22, abs=0.001)


@pytest.mark.parametrize("width, violations", [(0.5, 1), (0.3, 0)])
def test_metal1_width_must_pass_0_3_um(tmp_path, width, violations):
    values = figures(metal_case(tmp_path, [(METAL1, 0, 0, width, 5), (METAL1, width + 0.2, 0, width + 0.4, 5)]))
    assert values["m1_e_violations"] == violations


def test_run_of_0_9_um_is_not_checked(tmp_path):
    values = figures(metal_case(tmp_path, [(METAL2, 0, 0, 1, 5), (METAL2, 1.21, 4.1, 1.41, 8)]))
    assert values["m2_e_violations"] == 0


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.65, 0)])
def test_metal3_plates_over_10_um(tmp_path, gap, violations):
    values = figures(metal_case(tmp_path, [(METAL3, 0, 0, 12, 15), (METAL3, 12 + gap, 0, 24 + gap, 15)]))
    assert values["m3_f_violations"] == violations


@pytest.mark.parametrize("gap, violations", [(4.9, 1), (5.1, 0)])
def test_topmetal2_over_50_um(tmp_path, gap, violations):
    values = figures(metal_case(tmp_path, [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + gap, 0, 12 + gap, 60)]))
    assert values["tm2_br_violations"] == violations


@pytest.mark.parametrize("left, right", [(0.21, 0.15), (0.15, 0.21)])
def test_smallest_gap_in_either_order(tmp_path, left, right):
    boxes = [(METAL4, 0, 0, 1, 5), (METAL4, -left - 0.2, 0, -left, 5), (METAL4, 1 + right, 0, 1.2 + right, 5)]
    values = figures(metal_case(tmp_path, boxes))
    assert values["m4_e_violations"] == 2
    assert values["m4_e_min_gap_um"] == pytest.approx(0.15, abs=0.001)


# INPUTS THAT MUST FAIL

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [(ACTIV, 0, 0, 1, 1)] + tie(5, 0, 6, 1) + [(METAL1, 0, 0, 1, 1)])
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:-40])
    result = run(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", [(METAL1, 0, 0, 1, 1)] + tie(5, 0, 6, 1))
    result = run(path, "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell nocell" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    result = run(write_gds(tmp_path / "poly.gds", [(POLY, 0, 0, 1, 1), (METAL1, 0, 0, 1, 1)]))
    assert result.returncode == 2
    assert "no Activ" in result.stderr


def test_layout_without_metal_fails(tmp_path):
    result = run(write_gds(tmp_path / "tie.gds", tie(0, 0, 1, 1)))
    assert result.returncode == 2
    assert "no shapes on Metal1" in result.stderr
