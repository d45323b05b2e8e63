import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_scripts  # noqa: E402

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
    return post_scripts.run(SCRIPT, *arguments, environment=environment)


def figures(result):
    values = {}
    for name, value in post_scripts.printed(result):
        values.setdefault(name, []).append(value)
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


def switching(folder, switches, end, shape=None, names=HEADER, gap=20e-9, first_high=True):
    # Each switch is (time, channel, tau). The old select falls a gap before the new one
    # rises, and out relaxes exponentially from the new rising edge. With first_high
    # false no select is high at the start, so the first switch has no break.
    time = np.arange(0, end + 0.05e-9, 0.1e-9)
    levels = [LOW, HIGH]
    selects = [np.zeros_like(time), np.zeros_like(time)]
    if first_high:
        selects[0][:] = 3.3
    out = np.full_like(time, LOW)
    previous = 0
    for edge, channel, tau in switches:
        selects[previous][time >= edge - gap] = 0.0
        selects[channel][time >= edge] = 3.3
        after = time >= edge
        start = out[after][0] if np.any(after) else LOW
        out[after] = levels[channel] + (start - levels[channel]) * np.exp(-(time[after] - edge) / tau)
        previous = channel
    if shape is not None:
        out = shape(time, out)
    columns = {"time": time, "v(out)": out, "v(sel0)": selects[0], "v(sel1)": selects[1]}
    write_columns(folder / "settle.dat", names, [columns[name] for name in names])


def settling(tau, step=1.0, band=1e-3, gap=0.0):
    return (gap + tau * math.log(step / band)) * 1e9


BREAK = 20e-9


# DECK RUNS

@pytest.mark.parametrize("rise_tau, fall_tau", [(50e-9, 20e-9), (20e-9, 50e-9)])
def test_rc_step(tmp_path, rise_tau, fall_tau):
    run_deck(tmp_path, rise_tau, fall_tau)
    measured = figures(run_script(tmp_path))
    expected = [settling(rise_tau, gap=BREAK), settling(fall_tau, gap=BREAK)]
    assert measured["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert measured["settle_rise_ns"] == pytest.approx(expected[:1], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx(expected[1:], rel=0.01)


def test_rc_step_band_option(tmp_path):
    run_deck(tmp_path, 50e-9, 20e-9)
    measured = figures(run_script(tmp_path, "--band-mv", "2"))
    assert measured["settle_rise_ns"] == pytest.approx([settling(50e-9, band=2e-3, gap=BREAK)], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx([settling(20e-9, band=2e-3, gap=BREAK)], rel=0.01)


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
    expected = [settling(tau, gap=BREAK) for _, _, tau in switches]
    assert measured["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert measured["settle_rise_ns"] == pytest.approx([settling(40e-9, gap=BREAK)], rel=0.01)
    assert measured["settle_fall_ns"] == pytest.approx([settling(40e-9, gap=BREAK)], rel=0.01)


def test_rise_only(tmp_path):
    switching(tmp_path, [(100e-9, 1, 30e-9)], 800e-9)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(30e-9, gap=BREAK)], rel=0.01)
    assert "settle_fall_ns" not in measured


@pytest.mark.parametrize("channel, gap", [(1, 20e-9), (1, 200e-9), (0, 20e-9), (0, 200e-9)])
def test_timed_from_the_break(tmp_path, channel, gap):
    # sel1 starts high when channel 0 is the new one, so each direction has its own break
    levels = [LOW, HIGH]
    time = np.arange(0, 1000e-9 + 0.05e-9, 0.1e-9)
    edge, tau = 400e-9, 30e-9
    new = np.where(time >= edge, 3.3, 0.0)
    old = np.where(time >= edge - gap, 0.0, 3.3)
    start, final = levels[1 - channel], levels[channel]
    out = np.where(time >= edge, final + (start - final) * np.exp(-(time - edge) / tau), start)
    selects = [new, old] if channel == 0 else [old, new]
    write_columns(tmp_path / "settle.dat", HEADER, [time, out, *selects])
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(tau, gap=gap)], rel=0.01)
    direction = "settle_rise_ns" if channel == 1 else "settle_fall_ns"
    assert measured[direction] == pytest.approx([settling(tau, gap=gap)], rel=0.01)


def test_kick_in_the_gap_counts(tmp_path):
    # the opening switch kicks out by 30 mV at the break, which dies away in 40 ns
    def kick(time, out):
        after = (time >= 80e-9) & (time < 100e-9)
        return out + np.where(after, 30e-3 * np.exp(-(time - 80e-9) / 40e-9), 0.0)
    switching(tmp_path, [(100e-9, 1, 30e-9)], 800e-9, shape=kick)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(30e-9, gap=BREAK)], rel=0.01)


def test_kick_after_the_new_edge_counts(tmp_path):
    # a kick that outlasts the step sets the time, counted from the break
    def kick(time, out):
        return out - np.where(time >= 100e-9, 50e-3 * np.exp(-(time - 100e-9) / 100e-9), 0.0)
    switching(tmp_path, [(100e-9, 1, 10e-9)], 1500e-9, shape=kick)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([20 + 100 * math.log(50)], rel=0.01)


def test_first_select_from_its_own_edge(tmp_path):
    switching(tmp_path, [(300e-9, 1, 30e-9)], 1000e-9, first_high=False)
    measured = figures(run_script(tmp_path))
    assert measured["settle_ns"] == pytest.approx([settling(30e-9)], rel=0.01)
    assert measured["settle_rise_ns"] == pytest.approx([settling(30e-9)], rel=0.01)


def test_first_select_falling(tmp_path):
    def from_top(time, out):
        return np.where(time < 300e-9, 3.3, LOW + (3.3 - LOW) * np.exp(-(time - 300e-9) / 30e-9))
    switching(tmp_path, [(300e-9, 0, 30e-9)], 1000e-9, shape=from_top, first_high=False)
    measured = figures(run_script(tmp_path))
    assert measured["settle_fall_ns"] == pytest.approx([settling(30e-9, step=3.0)], rel=0.01)
    assert "settle_rise_ns" not in measured


def test_no_rising_edge(tmp_path):
    switching(tmp_path, [], 800e-9)
    assert_fails(run_script(tmp_path), "no rising select edge")


def test_short_window(tmp_path):
    # the window runs from the break at 80 ns to the next break at 105 ns
    switching(tmp_path, [(100e-9, 1, 5e-9), (125e-9, 0, 5e-9)], 800e-9)
    assert_fails(run_script(tmp_path), "shorter than 50 ns")


def test_short_record(tmp_path):
    switching(tmp_path, [(100e-9, 1, 5e-9)], 125e-9)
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


# EN EDGE

def en_rising(folder, edge, tau, end, names=("time", "v(out)", "v(en)")):
    # sel0 is high throughout, en rises at edge and out overshoots before it settles at LOW
    time = np.arange(0, end + 0.05e-9, 0.1e-9)
    en = np.where(time >= edge, 3.3, 0.0)
    after = np.clip(time - edge, 0, None) / tau
    out = np.where(time >= edge, LOW * (1 - np.exp(-after)) + 0.5 * after * np.exp(-after), 0.0)
    columns = {"time": time, "v(out)": out, "v(en)": en, "v(sel0)": np.full_like(time, 3.3)}
    write_columns(folder / "settle.dat", names, [columns[name] for name in names])


def test_timed_from_the_en_edge(tmp_path):
    en_rising(tmp_path, 200e-9, 30e-9, 1500e-9)
    measured = figures(run_script(tmp_path, "--edge", "v(en)"))
    assert len(measured["settle_ns"]) == 1
    # out - LOW = (0.5 t/tau - LOW) exp(-t/tau) falls to 1 mV at t = 8.25 tau
    assert measured["settle_ns"][0] == pytest.approx(8.249 * 30, rel=0.01)


def test_en_edge_column_missing(tmp_path):
    en_rising(tmp_path, 200e-9, 30e-9, 1500e-9, names=("time", "v(out)", "v(sel0)"))
    assert_fails(run_script(tmp_path, "--edge", "v(en)"), "column v(en) is missing")


def test_select_high_throughout_has_no_edge(tmp_path):
    en_rising(tmp_path, 200e-9, 30e-9, 1500e-9, names=("time", "v(out)", "v(sel0)"))
    assert_fails(run_script(tmp_path, "--edge", "v(sel0)"), "no rising select edge")
