import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import mode_change  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SCRIPT = ROOT / "measure" / "mode_change.py"
LEVEL = 0.8
KICK = 0.01        # V, out leaves its level by 10 mV at each lp edge
EDGES = (3e-6, 6e-6)
END = 9e-6


# SYNTHETIC RECORD

def write_record(folder, taus, first_rising=True, kick=KICK, columns=("time", "v(out)", "v(lp)"), drift=0.0,
                 onset=2e-9):
    # out leaves its level at onset from each edge, on the 1 ns ramp of lp or after it
    time = np.arange(0, END + 0.5e-9, 1e-9)
    out = np.full_like(time, LEVEL)
    mode = np.full_like(time, 0.0 if first_rising else 3.3)
    high = first_rising
    for edge, tau in zip(EDGES, taus):
        mode[time >= edge] = 3.3 if high else 0.0
        after = time >= edge + onset
        sign = 1 if high else -1
        out[after] = LEVEL + sign * kick * np.exp(-(time[after] - edge) / tau)
        high = not high
    out += drift * np.clip(time - EDGES[-1], 0, None)
    data = [time, out, mode]
    lines = [" ".join(columns)]
    lines += [" ".join(f"{column[i]:.9e}" for column in data) for i in range(len(time))]
    (folder / "mode.dat").write_text("\n".join(lines) + "\n")


def expected(tau, kick=KICK):
    return tau * math.log(kick / mode_change.BAND)


# KNOWN ANSWERS

def test_each_edge_recovers_at_its_own_time(tmp_path):
    write_record(tmp_path, (100e-9, 250e-9))
    results = mode_change.measure(str(tmp_path))
    assert [rising for rising, _, _ in results] == [True, False]
    assert results[0][1] == pytest.approx(expected(100e-9), rel=0.02)
    assert results[1][1] == pytest.approx(expected(250e-9), rel=0.02)
    assert results[0][2] == pytest.approx(KICK, rel=0.02)


def test_out_moving_before_the_next_edge_crosses(tmp_path):
    write_record(tmp_path, (100e-9, 250e-9), onset=-0.5e-9)
    results = mode_change.measure(str(tmp_path))
    assert results[0][1] == pytest.approx(expected(100e-9), rel=0.02)


@pytest.mark.parametrize("taus", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_worst_edge_in_either_order(tmp_path, taus):
    write_record(tmp_path, taus, first_rising=False)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["mode_ns"]) == pytest.approx(expected(250e-9) * 1e9, rel=0.02)
    assert float(printed["mode_rise_ns"]) == pytest.approx(expected(taus[1]) * 1e9, rel=0.02)
    assert float(printed["mode_fall_ns"]) == pytest.approx(expected(taus[0]) * 1e9, rel=0.02)


def test_out_that_stays_in_the_band_recovers_at_once(tmp_path):
    write_record(tmp_path, (100e-9, 100e-9), kick=0.5e-3)
    assert [duration for _, duration, _ in mode_change.measure(str(tmp_path))] == [0.0, 0.0]


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mode_change.measure(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_record(tmp_path, (100e-9, 100e-9), columns=("time", "v(out)", "v(sel0)"))
    with pytest.raises(MeasureError, match="v\\(lp\\)"):
        mode_change.measure(str(tmp_path))


def test_flat_lp_fails(tmp_path):
    write_record(tmp_path, (100e-9, 100e-9))
    text = (tmp_path / "mode.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    flat = [" ".join(row[:2] + ["0"]) for row in rows]
    (tmp_path / "mode.dat").write_text("\n".join([text[0]] + flat) + "\n")
    with pytest.raises(MeasureError, match="no edges"):
        mode_change.measure(str(tmp_path))


def test_out_that_never_recovers_fails(tmp_path):
    write_record(tmp_path, (100e-9, 100e-9), drift=1e6)
    with pytest.raises(MeasureError, match="never|last 10 ns"):
        mode_change.measure(str(tmp_path))


def test_garbled_line_fails(tmp_path):
    write_record(tmp_path, (100e-9, 100e-9))
    with (tmp_path / "mode.dat").open("a") as handle:
        handle.write("9.1e-06 0.8 nonsense\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "mode_ns" not in result.stdout
