import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402
import size_lufmuxbuf as sizing  # noqa: E402

THERMAL_V = 0.02585
SLOPE = 1.3
THRESHOLD_V = 0.5
BODY = 0.25  # threshold rise per volt of vsb, linear so that vsb interpolation is exact
CURRENT_FACTOR = 200e-6
LENGTHS_UM = [1.0, 2.0]
VDS_V = [0.3, 0.6, 1.2]
VSB_V = [0.0, 0.8, 1.6]


# SYNTHETIC EKV TABLES
def specific_current(l_um):
    return 2 * SLOPE * THERMAL_V**2 * CURRENT_FACTOR / l_um


def vgs_for(density, l_um, vsb):
    q = math.sqrt(density / specific_current(l_um))
    return THRESHOLD_V + BODY * vsb + 2 * SLOPE * THERMAL_V * math.log(math.expm1(q))


def vdsat_for(density, l_um):
    q = math.sqrt(density / specific_current(l_um))
    return 2 * THERMAL_V * math.sqrt(q**2 + 4)


def write_tables(folder, corner):
    rows = []
    for l_um in LENGTHS_UM:
        for vds in VDS_V:
            for vsb in VSB_V:
                vth = THRESHOLD_V + BODY * vsb
                for vgs in np.arange(0, 2.0001, 0.01):
                    q = math.log1p(math.exp((vgs - vth) / (2 * SLOPE * THERMAL_V)))
                    current = specific_current(l_um) * q**2
                    gm = specific_current(l_um) * q * (1 - math.exp(-q)) / (SLOPE * THERMAL_V)
                    gds = current * 0.05 / l_um
                    cgg = 1e-15 * l_um
                    rows.append([
                        l_um, 10.0, 1, vgs, vds, vsb, current, gm, 0.2 * gm, gds, gm / current,
                        gm / gds, cgg, gm / (2 * math.pi * cgg), vth, 2 * THERMAL_V * math.sqrt(q**2 + 4),
                    ])
    for model in (sizing.NMOS, sizing.PMOS):
        path = gmid.table_path(folder, model, corner.process, corner.temp)
        np.savetxt(path, np.array(rows), delimiter=",", header=",".join(gmid.COLUMNS), comments="",
                   fmt="%.12g")


def device(name, w_um, l_um):
    model, current = sizing.BUDGETS[name]
    return sizing.Device(name, model, w_um, l_um, 1, current, "test")


# TAIL HEADROOM
def test_tail_headroom_known_answer(tmp_path):
    corner = sizing.SS_COLD
    write_tables(tmp_path, corner)
    devices = {
        "XM1": device("XM1", 50.0, 1.0),
        "XM3": device("XM3", 20.0, 2.0),
        "XMT": device("XMT", 20.0, 2.0),
    }
    vin = 1.3

    # V_S = vin + vth0 + BODY * (vdd - V_S) + overdrive, solved in closed form
    overdrive = vgs_for(10e-6 / 50.0, 1.0, 0.0) - THRESHOLD_V
    source = (vin + THRESHOLD_V + BODY * corner.vdd + overdrive) / (1 + BODY)
    expected = corner.vdd - source - vdsat_for(20e-6 / 20.0, 2.0) - sizing.MARGIN_V

    margin, _ = sizing.tail_headroom(sizing.Kit(tmp_path), devices, corner, vin)
    assert margin == pytest.approx(expected, abs=3e-3)
    assert 0 < corner.vdd - source < VSB_V[-1]

    # the answer must tell a dropped, doubled or reversed body effect apart
    wrong = [
        vin + THRESHOLD_V + overdrive,
        (vin + THRESHOLD_V + 2 * BODY * corner.vdd + overdrive) / (1 + 2 * BODY),
        (vin + THRESHOLD_V - BODY * corner.vdd + overdrive) / (1 - BODY),
    ]
    for other in wrong:
        assert abs(other - source) > 0.03


# CIRCUIT PARSER
def write_circuits(folder, amp_lines, rzbias_lines=(), bias_lines=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in (("lufmuxbuf_amp.spice", amp_lines), ("lufmuxbuf_rzbias.spice", rzbias_lines),
                        ("lufmuxbuf_bias.spice", bias_lines)):
        body = [f".subckt {name.split('.')[0]} a b c vdd vss", *lines, ".ends"]
        (folder / name).write_text("\n".join(body) + "\n")


LOAD = "XM7 n7 pb vdd vdd sg13_hv_pmos w=60u l=2u ng=12   ; load"
CASCODE = "XM7C out pcas n7 vdd sg13_hv_pmos w=30u l=1u ng=6"


@pytest.mark.parametrize("order", [[LOAD, CASCODE], [CASCODE, LOAD]])
def test_parser_picks_named_device(tmp_path, order):
    write_circuits(tmp_path, order)
    devices = sizing.read_devices(tmp_path, names=["XM7", "XM7C"])
    assert devices["XM7"].w_um == pytest.approx(60.0)
    assert devices["XM7"].l_um == pytest.approx(2.0)
    assert devices["XM7C"].w_um == pytest.approx(30.0)
    assert devices["XM7C"].l_um == pytest.approx(1.0)


def test_parser_reads_continuation_lines(tmp_path):
    write_circuits(tmp_path, ["XM7 n7 pb vdd vdd sg13_hv_pmos", "+ w=0.045m l = 2u"])
    assert sizing.read_devices(tmp_path, names=["XM7"])["XM7"].w_um == pytest.approx(45.0)


def test_missing_device_fails(tmp_path):
    write_circuits(tmp_path, [LOAD])
    with pytest.raises(sizing.CircuitError, match="XM7C"):
        sizing.read_devices(tmp_path, names=["XM7", "XM7C"])


def test_missing_circuit_file_fails(tmp_path):
    write_circuits(tmp_path, [LOAD, CASCODE])
    (tmp_path / "lufmuxbuf_rzbias.spice").unlink()
    with pytest.raises(FileNotFoundError, match="lufmuxbuf_rzbias"):
        sizing.read_devices(tmp_path, names=["XM7"])


def test_garbled_width_fails(tmp_path):
    write_circuits(tmp_path, ["XM7 n7 pb vdd vdd sg13_hv_pmos w=six l=2u"])
    with pytest.raises(sizing.CircuitError, match="six"):
        sizing.read_devices(tmp_path, names=["XM7"])


def test_duplicate_device_fails(tmp_path):
    write_circuits(tmp_path, [LOAD], bias_lines=[LOAD])
    with pytest.raises(sizing.CircuitError, match="more than once"):
        sizing.read_devices(tmp_path, names=["XM7"])


def test_wrong_model_fails(tmp_path):
    write_circuits(tmp_path, ["XM7 n7 pb vdd vdd sg13_hv_nmos w=60u l=2u"])
    with pytest.raises(sizing.CircuitError, match="expected sg13_hv_pmos"):
        sizing.read_devices(tmp_path, names=["XM7"])


# EXIT STATUS
def full_circuits(folder):
    lines = [f"{name} d g s b {model} w=10u l=1u" for name, (model, _) in sizing.BUDGETS.items()]
    write_circuits(folder, lines)


def test_main_fails_without_circuits(tmp_path):
    assert sizing.main(["--tables", str(tmp_path), "--circuits", str(tmp_path / "none")]) == 1


def test_main_fails_without_tables(tmp_path):
    full_circuits(tmp_path / "circuits")
    assert sizing.main(["--tables", str(tmp_path / "none"), "--circuits", str(tmp_path / "circuits"),
                        "--work", str(tmp_path / "work")]) == 1


def test_main_fails_on_garbled_table(tmp_path, capsys):
    full_circuits(tmp_path / "circuits")
    for corner in sizing.CORNERS:
        write_tables(tmp_path, corner)
    path = gmid.table_path(tmp_path, sizing.NMOS, "ss", 125)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",", ",abc", 1)
    path.write_text("\n".join(lines) + "\n")
    assert sizing.main(["--tables", str(tmp_path), "--circuits", str(tmp_path / "circuits"),
                        "--work", str(tmp_path / "work")]) == 1
    assert "sg13_hv_nmos_ss_125.csv line 4" in capsys.readouterr().err
