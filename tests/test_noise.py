import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import noise  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SCRIPT = ROOT / "measure" / "noise.py"
DENSITY = 10e-9                    # V/rtHz, flat from 1 kHz to 100 MHz
FREQUENCY = np.logspace(3, 8, 101)
TOTAL = DENSITY * np.sqrt(FREQUENCY[-1] - FREQUENCY[0])
RESISTOR, RPPD = 0.6 * TOTAL, 0.8 * TOTAL


# HELPERS

def raw(path, plot, names, rows):
    lines = [f"Title: probe", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, rppd=RPPD, total=TOTAL, referred=20e-9, spectrum_names=None):
    folder.mkdir(exist_ok=True)
    names = spectrum_names or ["frequency", "inoise_spectrum", "onoise_spectrum"]
    rows = [[f, referred, DENSITY] for f in FREQUENCY]
    raw(folder / noise.SPECTRUM_FILE, "Noise Spectral Density Curves", names, rows)
    # a device vector whose value is not the sum of its sources, as ngspice writes for OSDI devices
    sources = {"v(onoise_total)": total,
               "v(onoise_total_rs0)": RESISTOR, "v(onoise_total_rs0_thermal)": RESISTOR,
               "v(onoise_total_rs0_1overf)": 0.0,
               "v(onoise_total_n.xdut.xcore.x3.nr1)": 7 * rppd,
               "v(onoise_total_n.xdut.xcore.x3.nr1_body thermal noise)": rppd,
               "v(onoise_total_n.xdut.xcore.x3.nr1_body 1/f noise)": 0.0}
    raw(folder / noise.TOTAL_FILE, "Integrated Noise", list(sources), [list(sources.values())])
    return folder


# KNOWN ANSWER

def test_flat_spectrum(tmp_path):
    result = noise.measure(str(write_run(tmp_path / "run")))
    assert result["total_v"] == pytest.approx(100e-6, rel=1e-3)
    assert result["density"] == pytest.approx(20e-9, rel=1e-6)
    assert [name for name, _ in result["shares"]] == ["n.xdut.xcore.x3.nr1", "rs0"]
    assert [share for _, share in result["shares"]] == pytest.approx([0.64, 0.36], abs=1e-6)
    assert result["rppd_share"] == pytest.approx(0.64, abs=1e-6)


def test_command_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(write_run(tmp_path / "run"))],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "noise_uv = 99.9995" in result.stdout
    assert "noise_in_nv = 20" in result.stdout
    assert "contributor 1: xdut.xcore.x3 64.0%" in result.stdout


# FAILURES

def test_zero_rppd_noise_fails(tmp_path):
    with pytest.raises(MeasureError, match="exactly zero"):
        noise.measure(str(write_run(tmp_path / "run", rppd=0.0)))


def test_total_off_the_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="disagree"):
        noise.measure(str(write_run(tmp_path / "run", total=2 * TOTAL)))


def test_missing_spectrum_vector_fails(tmp_path):
    folder = write_run(tmp_path / "run", spectrum_names=["frequency", "inoise_spectrum", "output"])
    with pytest.raises(MeasureError, match="no vector onoise_spectrum"):
        noise.measure(str(folder))


def test_truncated_file_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / noise.SPECTRUM_FILE
    path.write_text(path.read_text()[:-200])
    with pytest.raises(MeasureError, match="values, expected"):
        noise.measure(str(folder))


def test_missing_file_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / noise.TOTAL_FILE).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "file is missing" in result.stderr
