import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402

THERMAL_V = 0.02585
LENGTHS_UM = [0.5, 1.0, 2.0]
BIASES_V = [0.3, 0.6, 1.2]  # shared by vds and vsb, so a swapped pair still looks up
LEAKAGE_A = 1e-12
WIDTH_UM = 10.0


# EKV SYNTHETIC LAW
def slope(vsb):
    return 1.4 - 0.1 * vsb


def threshold(l_um, vds, vsb):
    return 0.45 + 0.05 / l_um - 0.04 * vds + 0.15 * vsb


def specific_current(l_um, vds, vsb):
    return 2 * slope(vsb) * THERMAL_V**2 * 250e-6 / l_um * (1 + 0.3 * vds)


def device(l_um, vds, vsb, q):
    n = slope(vsb)
    channel = specific_current(l_um, vds, vsb) * q**2
    gm = specific_current(l_um, vds, vsb) * q * (1 - math.exp(-q)) / (n * THERMAL_V)
    vgs = threshold(l_um, vds, vsb) + 2 * n * THERMAL_V * math.log(math.expm1(q))
    return {
        "vgs_v": vgs,
        "id_per_um_a": channel + LEAKAGE_A,
        "gm_per_um_s": gm,
        "gm_id_per_v": gm / (channel + LEAKAGE_A),
        "vdsat_v": 2 * THERMAL_V * math.sqrt(q**2 + 4),
    }


def write_table(folder, name="sg13_hv_nmos_tt_27.csv"):
    rows = []
    for l_um in LENGTHS_UM:
        for vds in BIASES_V:
            for vsb in BIASES_V:
                n = slope(vsb)
                vth = threshold(l_um, vds, vsb)
                for vgs in np.arange(0, 2.0001, 0.01):
                    q = math.log1p(math.exp((vgs - vth) / (2 * n * THERMAL_V)))
                    point = device(l_um, vds, vsb, q)
                    current = point["id_per_um_a"]
                    gds = current * 0.3 / (1 + 0.3 * vds) / l_um
                    cgg = 1e-15 * l_um * (1 + q / (1 + q))
                    rows.append([
                        l_um, WIDTH_UM, 1, vgs, vds, vsb,
                        current, point["gm_per_um_s"], 0.2 * point["gm_per_um_s"], gds,
                        point["gm_id_per_v"], point["gm_per_um_s"] / gds, cgg,
                        point["gm_per_um_s"] / (2 * math.pi * cgg), vth, point["vdsat_v"],
                    ])
    path = Path(folder) / name
    np.savetxt(path, np.array(rows), delimiter=",", header=",".join(gmid.COLUMNS), comments="",
               fmt="%.12g")
    return path


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    write_table(folder)
    return gmid.load(folder, "sg13_hv_nmos", "tt", 27)


# LOOKUP AGAINST THE CLOSED FORM
CASES = [(l_um, vds, vsb, q) for l_um in LENGTHS_UM for vds in BIASES_V for vsb in BIASES_V
         for q in (0.5, 2.0, 6.0)]


@pytest.mark.parametrize("l_um, vds, vsb, q", CASES)
def test_lookup_matches_closed_form(table, l_um, vds, vsb, q):
    expected = device(l_um, vds, vsb, q)
    gm_id = expected["gm_id_per_v"]
    assert gmid.lookup(table, "id_per_um", l_um, vds, vsb, gm_id=gm_id) == pytest.approx(
        expected["id_per_um_a"], rel=0.01)
    assert gmid.lookup(table, "vgs", l_um, vds, vsb, gm_id=gm_id) == pytest.approx(
        expected["vgs_v"], abs=2e-3)
    assert gmid.lookup(table, "vdsat_v", l_um, vds, vsb, gm_id=gm_id) == pytest.approx(
        expected["vdsat_v"], rel=0.01)


@pytest.mark.parametrize("l_um, vds, vsb, q", CASES)
def test_width_and_reverse_lookup(table, l_um, vds, vsb, q):
    expected = device(l_um, vds, vsb, q)
    width = gmid.width_for(table, 10e-6, expected["gm_id_per_v"], l_um, vds, vsb)
    assert width == pytest.approx(10e-6 / expected["id_per_um_a"], rel=0.01)
    assert gmid.gm_id_at(table, l_um, vds, vsb, id_per_um=expected["id_per_um_a"]) == pytest.approx(
        expected["gm_id_per_v"], rel=0.005)


def test_swapped_axes_give_other_answers(table):
    gm_id = 15.0
    reference = gmid.width_for(table, 10e-6, gm_id, 1.0, 0.3, 1.2)
    swapped = gmid.width_for(table, 10e-6, gm_id, 1.0, 1.2, 0.3)
    longer = gmid.width_for(table, 10e-6, gm_id, 2.0, 0.3, 1.2)
    assert abs(swapped / reference - 1) > 0.05
    assert longer / reference == pytest.approx(2.0, rel=0.01)


def test_strong_inversion_branch_is_used(table):
    # Leakage pulls gm/id down near vgs = 0, so 10 /V also occurs deep below threshold.
    low_end = gmid.curve(table, 1.0, 0.6, 0.3)["gm_id_per_v"][0]
    assert low_end < 10.0
    vgs = gmid.lookup(table, "vgs", 1.0, 0.6, 0.3, gm_id=10.0)
    assert vgs > threshold(1.0, 0.6, 0.3)


# REFUSED LOOKUPS
def test_unswept_bias_raises(table):
    with pytest.raises(ValueError, match="l_um"):
        gmid.lookup(table, "vgs", 0.7, 0.6, 0.3, gm_id=10.0)
    with pytest.raises(ValueError, match="vds_v"):
        gmid.lookup(table, "vgs", 1.0, 0.5, 0.3, gm_id=10.0)
    with pytest.raises(ValueError, match="vsb_v"):
        gmid.lookup(table, "vgs", 1.0, 0.6, 0.0, gm_id=10.0)


def test_out_of_range_raises(table):
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(table, "vgs", 1.0, 0.6, 0.3, gm_id=40.0)
    with pytest.raises(ValueError, match="outside"):
        gmid.gm_id_at(table, 1.0, 0.6, 0.3, id_per_um=1.0)


def test_unknown_quantity_raises(table):
    with pytest.raises(KeyError):
        gmid.lookup(table, "gain", 1.0, 0.6, 0.3, gm_id=10.0)


def test_one_target_required(table):
    with pytest.raises(TypeError):
        gmid.lookup(table, "vgs", 1.0, 0.6, 0.3)
    with pytest.raises(TypeError):
        gmid.lookup(table, "vgs", 1.0, 0.6, 0.3, gm_id=10.0, id_per_um=1e-6)


# BROKEN TABLES
def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_empty_file_raises(tmp_path):
    (tmp_path / "sg13_hv_nmos_tt_27.csv").write_text("")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_header_only_raises(tmp_path):
    (tmp_path / "sg13_hv_nmos_tt_27.csv").write_text(",".join(gmid.COLUMNS) + "\n")
    with pytest.raises(gmid.TableError, match="no data"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_text_cell_raises(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    cells[6] = "abc"
    lines[5] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="line 6"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_nan_cell_raises(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    cells[10] = "nan"
    lines[5] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="non-finite"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_missing_column_raises(tmp_path):
    path = write_table(tmp_path)
    drop = gmid.COLUMNS.index("vdsat_v")
    lines = [",".join(c for i, c in enumerate(line.split(",")) if i != drop)
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="vdsat_v"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)


def test_short_row_raises(tmp_path):
    path = write_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = ",".join(lines[3].split(",")[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="line 4"):
        gmid.load(tmp_path, "sg13_hv_nmos", "tt", 27)
