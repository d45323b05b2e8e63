import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "settle.py"
DECK = ROOT / "tests" / "cases" / "settle" / "rc_step.sp"
HEADER = ["time", "v(out)", "v(sel0)", "v(sel1)"]
LOW, HIGH = 0.3, 1.3


# HELPERS

def run_deck(folder, rise_tau, fall_tau):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = re.sub(r"^\.param taurise=.*$", f".param taurise={rise_tau} taufall={fall_tau}",
                  DECK.read_text(), count=1, flags=re.M)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "settle.dat").is_file()


def run_script(*arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def switching(folder, switches, end, shape=None, names=HEADER):
    # Each switch is (time, channel, tau). The old select falls 20 ns before
    # the new one rises, and out relaxes exponentially from the new rising edge.
    time = np.arange(0, end + 0.05e-9, 0.1e-9)
    levels = [LOW, HIGH]
    selects = [np.zeros_like(time), np.zeros_like(time)]
    selects[0][:] = 3.3
    out = np.full_like(time, LOW)
    previous = 0
    for edge, channel, tau in switches:
        selects[previous][time >= edge - 20e-9] = 0.0
        selects[channel][time >= edge] = 3.3
        after = time >= edge
        start = out[after][0] if np.any(after) else LOW
        out[after] = levels[channel] + (start - levels[channel]) * np.exp(-(time[after] - edge) / tau)
        previous = channel
    if shape is not None:
        out = shape(time, out)
    columns = {"time": time, "v(out)": out, "v(sel0)": selects[0], "v(sel1)": selects[1]}
    write_columns(folder / "settle.dat", names, [columns[name] for name in names])


def settling(tau, step=1.0, band=1e-3):
    return tau * math.log(step / band) * 1e9


# DECK RUNS

@pytest.mark.parametrize("rise_tau, fall_tau", [(50e-9, 20e-9), (20e-9, 50e-9)])
def test_rc_step(tmp_path, rise_tau, fall_tau):
    run_deck(tmp_path, rise_tau, fall_tau)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(rise_tau), settling(fall_tau)], rel=0.01)
    assert measured["settle_rise_ns"] == pytest.approx([settling(rise_tau)], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx([settling(fall_tau)], rel=0.01)


def test_rc_step_band_option(tmp_path):
    run_deck(tmp_path, 50e-9, 20e-9)
    measured = figures(run_script(tmp_path, "--band-mv", "2"))
    assert measured["settle_rise_ns"] == pytest.approx([settling(50e-9, band=2e-3)], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx([settling(20e-9, band=2e-3)], rel=0.01)


def test_folder_from_environment(tmp_path):
    run_deck(tmp_path, 50e-9, 20e-9)
    direct = figures(run_script(tmp_path))
    assert figures(run_script(environment={"SIGNOFF_DIR": str(tmp_path)})) == direct


def test_deck_header(tmp_path):
    run_deck(tmp_path, 50e-9, 20e-9)
    assert (tmp_path / "settle.dat").read_text().split("\n", 1)[0].split() == HEADER


# SYNTHETIC WAVEFORMS

@pytest.mark.parametrize("first_tau, second_tau", [(40e-9, 20e-9), (20e-9, 40e-9)])
def test_worst_rise_and_fall(tmp_path, first_tau, second_tau):
    switches = [(100e-9, 1, first_tau), (700e-9, 0, second_tau),
                (1300e-9, 1, second_tau), (1900e-9, 0, first_tau)]
    switching(tmp_path, switches, 2500e-9)
    measured = figures(run_script(tmp_path))
    expected = [settling(tau) for _, _, tau in switches]
    assert measured["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert measured["settle_rise_ns"] == pytest.approx([settling(40e-9)], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx([settling(40e-9)], rel=0.01)


def test_rise_only(tmp_path):
    switching(tmp_path, [(100e-9, 1, 30e-9)], 800e-9)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(30e-9)], rel=0.01)
    assert "settle_fall_ns" not in measured


def test_no_rising_edge(tmp_path):
    switching(tmp_path, [], 800e-9)
    assert_fails(run_script(tmp_path), "no rising select edge")


def test_short_window(tmp_path):
    switching(tmp_path, [(100e-9, 1, 5e-9), (160e-9, 0, 5e-9)], 800e-9)
    assert_fails(run_script(tmp_path), "shorter than 50 ns")


def test_short_record(tmp_path):
    switching(tmp_path, [(100e-9, 1, 5e-9)], 140e-9)
    assert_fails(run_script(tmp_path), "shorter than 50 ns")


def test_never_settles(tmp_path):
    def ringing(time, out):
        return out + 5e-3 * np.sin(2 * np.pi * time / 30e-9)
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9, shape=ringing)
    assert_fails(run_script(tmp_path), "never enters the band")


def test_settles_too_late(tmp_path):
    def glitch(time, out):
        return out + np.where((time > 791e-9) & (time < 792e-9), 5e-3, 0.0)
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9, shape=glitch)
    assert_fails(run_script(tmp_path), "last 10 ns")


def test_step_within_band(tmp_path):
    def flat(time, out):
        return np.full_like(out, LOW)
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9, shape=flat)
    assert_fails(run_script(tmp_path), "within the band")


@pytest.mark.parametrize("missing", ["v(out)", "v(sel0)", "v(sel1)", "time"])
def test_missing_column(tmp_path, missing):
    names = [name for name in HEADER if name != missing]
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9, names=names)
    assert_fails(run_script(tmp_path), f"column {missing} is missing")


# BROKEN INPUT

def test_missing_file(tmp_path):
    assert_fails(run_script(tmp_path), "file is missing")


def test_empty_file(tmp_path):
    (tmp_path / "settle.dat").write_text("\n")
    assert_fails(run_script(tmp_path), "file is empty")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:9] + ["garbled text here now"] + lines[9:], "not numeric"),
    (lambda lines: lines[:9] + [lines[9] + " 1.0"] + lines[10:], "fields"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: [lines[0].replace("v(sel1)", "v(sel0)")] + lines[1:], "repeated column names"),
    (lambda lines: lines[:9] + lines[11:12] + lines[9:11] + lines[12:], "time is not increasing"),
    (lambda lines: lines[:9] + [lines[9].split()[0] + " inf" * 3] + lines[10:], "nan or inf"),
])
def test_garbled_file(tmp_path, garble, message):
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9)
    path = tmp_path / "settle.dat"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert_fails(run_script(tmp_path), message)


def test_bad_band(tmp_path):
    switching(tmp_path, [(100e-9, 1, 20e-9)], 800e-9)
    assert_fails(run_script(tmp_path, "--band-mv", "0"), "must be positive")


def test_no_folder():
    assert_fails(run_script(), "SIGNOFF_DIR is not set")
