import importlib.util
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
SCRIPT = ROOT / "measure" / "tian.py"
DECK = ROOT / "tests" / "cases" / "tian" / "two_pole.sp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

spec = importlib.util.spec_from_file_location("tian", SCRIPT)
tian = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tian)


# HELPERS

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(text):
    line = next(line for line in text.splitlines() if line.startswith(".param a0="))
    return {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def with_parameters(text, parameters):
    line = ".param " + " ".join(f"{name}={value}" for name, value in parameters.items())
    return re.sub(r"^\.param a0=.*$", line, text, count=1, flags=re.M)


def ideal_loop(frequency, a0, f1, f2, ro, rl, cl):
    load = 1 / (1 / rl + 2j * np.pi * frequency * cl)
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2)) * load / (load + ro)


def expected_margins(parameters):
    def magnitude(frequency):
        return abs(ideal_loop(frequency, **parameters))

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = np.sqrt(low * high)

    # phase of this loop stays above -270 deg, so one unwrap from 0 is exact
    phase = np.degrees(np.angle(ideal_loop(ugf, **parameters)))
    if phase > 0:
        phase -= 360
    gain_db = 20 * np.log10(magnitude(1.0))
    return {"gain_db": gain_db, "ugf_mhz": ugf / 1e6, "pm_deg": 180 + phase}


def run_deck(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "tian_v.dat").is_file() and (folder / "tian_i.dat").is_file()


def run_script(*arguments, environment=None):
    return post_scripts.run(SCRIPT, *arguments, environment=environment)


def figures(result):
    return dict(post_scripts.printed(result))


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_loop(folder, frequency, loop):
    # A unilateral amplifier with gain 2T, unit output resistance and unit load
    # has a true loop gain of exactly T, and its probe readings follow in closed form.
    amplifier = 2 * loop
    feedback = -1 / (amplifier + 2)
    out = (amplifier + 1) / (amplifier + 2)
    shorted = 1 / (amplifier + 2)

    def pair(values):
        return [values.real, values.imag]

    write_columns(folder / "tian_v.dat", ["frequency", "v(out)", "v(out)", "v(fb)", "v(fb)"],
                  [frequency, *pair(out), *pair(feedback)])
    write_columns(folder / "tian_i.dat",
                  ["frequency", "v(out)", "v(out)", "v(fb)", "v(fb)", "i(vprobe)", "i(vprobe)"],
                  [frequency, *pair(shorted), *pair(shorted), *pair(shorted)])


def shaped_loop(breakpoints_db, breakpoints_phase):
    log_frequency = np.linspace(0, 9, 901)
    magnitude_db = np.interp(log_frequency, *zip(*breakpoints_db))
    phase = np.radians(np.interp(log_frequency, *zip(*breakpoints_phase)))
    return 10 ** log_frequency, 10 ** (magnitude_db / 20) * np.exp(1j * phase)


def simple_loop():
    frequency = np.logspace(0, 9, 451)
    return frequency, ideal_loop(frequency, 2000, 1e3, 1.6e6, 1e4, 1e4, 1e-12)


# DECK RUNS

TEMPLATE = DECK.read_text()
SECOND_LOOP = {"a0": "4000", "f1": "300", "f2": "0.5meg", "ro": "2k", "rl": "6k", "cl": "3p"}


@pytest.mark.parametrize("changes, margin", [({}, 60), (SECOND_LOOP, 40)])
def test_two_pole_follower(tmp_path, changes, margin):
    text = TEMPLATE
    if changes:
        text = with_parameters(text, changes)
    expected = expected_margins(deck_parameters(text))
    assert abs(expected["pm_deg"] - margin) < 1.5

    run_deck(tmp_path, text)
    measured = figures(run_script(tmp_path))
    assert abs(measured["pm_deg"] - expected["pm_deg"]) < 1.0
    assert abs(measured["gain_db"] - expected["gain_db"]) < 0.2
    assert measured["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.02)


def test_single_injection_misses_loading(tmp_path):
    run_deck(tmp_path, TEMPLATE)
    columns, data = tian.read_wrdata(tmp_path / "tian_v.dat")
    out = tian.complex_column("tian_v.dat", columns, data, "v(out)")
    feedback = tian.complex_column("tian_v.dat", columns, data, "v(fb)")
    columns, data = tian.read_wrdata(tmp_path / "tian_i.dat")
    probe = tian.complex_column("tian_i.dat", columns, data, "i(vprobe)")

    true_db = expected_margins(deck_parameters(TEMPLATE))["gain_db"]
    voltage_db = 20 * np.log10(abs(-out[0] / feedback[0]))
    current_db = 20 * np.log10(abs((1 - probe[0]) / probe[0]))
    assert abs(voltage_db - true_db) > 3
    assert abs(current_db - true_db) > 3


def test_folder_from_environment(tmp_path):
    run_deck(tmp_path, TEMPLATE)
    direct = figures(run_script(tmp_path))
    from_environment = figures(run_script(environment={"SIGNOFF_DIR": str(tmp_path)}))
    assert direct == from_environment


# SYNTHETIC LOOPS

def test_synthetic_matches_ideal(tmp_path):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    measured = figures(run_script(tmp_path))
    expected = expected_margins({"a0": 2000, "f1": 1e3, "f2": 1.6e6, "ro": 1e4, "rl": 1e4, "cl": 1e-12})
    assert abs(measured["pm_deg"] - expected["pm_deg"]) < 0.5
    assert abs(measured["gain_db"] - expected["gain_db"]) < 0.05


@pytest.mark.parametrize("phases, worst_crossing", [
    ([(0, -1), (3, -150), (4, -150), (5, -120), (6, -120), (9, -250)], 0),
    ([(0, -1), (3, -120), (4, -120), (5, -150), (6, -150), (9, -250)], 1),
])
def test_worst_of_two_crossings(tmp_path, phases, worst_crossing):
    # unity crossings at log f = 24/7 and 16/3, a gain peak between them
    frequency, loop = shaped_loop([(0, 60), (4, -10), (5, 10), (6, -20), (9, -60)], phases)
    write_loop(tmp_path, frequency, loop)
    measured = figures(run_script(tmp_path))
    crossing = [24 / 7, 16 / 3][worst_crossing]
    assert measured["pm_deg"] == pytest.approx(30, abs=0.01)
    assert measured["ugf_mhz"] == pytest.approx(10 ** crossing / 1e6, rel=1e-3)
    assert measured["gain_db"] == pytest.approx(60, abs=0.01)


def test_never_crosses_unity(tmp_path):
    frequency, loop = shaped_loop([(0, 60), (9, 5)], [(0, -1), (9, -170)])
    write_loop(tmp_path, frequency, loop)
    assert_fails(run_script(tmp_path), "never falls through 1")


def test_gain_below_one(tmp_path):
    frequency, loop = shaped_loop([(0, -3), (9, -60)], [(0, -1), (9, -170)])
    write_loop(tmp_path, frequency, loop)
    assert_fails(run_script(tmp_path), "below 1")


def test_positive_feedback(tmp_path):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, -loop)
    assert_fails(run_script(tmp_path), "not negative feedback")


def test_swapped_probe(tmp_path):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    columns, data = tian.read_wrdata(tmp_path / "tian_v.dat")
    write_columns(tmp_path / "tian_v.dat", ["frequency", "v(out)", "v(out)", "v(fb)", "v(fb)"],
                  [data[:, 0], data[:, 3], data[:, 4], data[:, 1], data[:, 2]])
    assert_fails(run_script(tmp_path), "Vprobe is not 'out fb'")


def test_voltage_probe_left_on(tmp_path):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    columns, data = tian.read_wrdata(tmp_path / "tian_i.dat")
    data[:, 1] += 1.0
    write_columns(tmp_path / "tian_i.dat",
                  ["frequency", "v(out)", "v(out)", "v(fb)", "v(fb)", "i(vprobe)", "i(vprobe)"], data.T)
    assert_fails(run_script(tmp_path), "not at ac 0")


# BROKEN INPUT

@pytest.mark.parametrize("name", ["tian_v.dat", "tian_i.dat"])
def test_missing_file(tmp_path, name):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    (tmp_path / name).unlink()
    assert_fails(run_script(tmp_path), "file is missing")


@pytest.mark.parametrize("name", ["tian_v.dat", "tian_i.dat"])
def test_empty_file(tmp_path, name):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    (tmp_path / name).write_text("")
    assert_fails(run_script(tmp_path), "file is empty")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:5] + ["garbled text here"] + lines[5:], "fields"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x")] + lines[6:], "not numeric"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: lines[:1], "fewer than two"),
    (lambda lines: [lines[0].replace("v(fb)", "v(x)")] + lines[1:], "column v(fb) is missing"),
    (lambda lines: [lines[0].replace("frequency", "time")] + lines[1:], "first column must be frequency"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan" * 4] + lines[6:], "nan"),
])
def test_garbled_file(tmp_path, garble, message):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    path = tmp_path / "tian_v.dat"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert_fails(run_script(tmp_path), message)


def test_different_frequency_points(tmp_path):
    frequency, loop = simple_loop()
    write_loop(tmp_path, frequency, loop)
    path = tmp_path / "tian_i.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert_fails(run_script(tmp_path), "different frequency points")


def test_no_folder():
    assert_fails(run_script(), "SIGNOFF_DIR is not set")


def test_folder_does_not_exist(tmp_path):
    assert_fails(run_script(tmp_path / "absent"), "not a folder")
