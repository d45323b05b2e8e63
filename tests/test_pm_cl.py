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
SCRIPT = ROOT / "measure" / "pm_cl.py"
DECK = ROOT / "tests" / "cases" / "pm_cl" / "two_pole.sp"
HEADER = ["frequency", "v(out)", "v(out)", "v(xdut.bus)", "v(xdut.bus)", "error", "error"]
TYPICAL = {"a0": 1e4, "f1": 1e3, "f2": 20e6}


# HELPERS

def two_pole(frequency, a0, f1, f2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def expected_margins(a0, f1, f2):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, a0, f1, f2)) > 1 else (low, middle)
    ugf = np.sqrt(low * high)

    # two poles keep the phase above -180 deg, so angle() needs no unwrap
    phase = np.degrees(np.angle(two_pole(ugf, a0, f1, f2)))
    return {"pm_deg": 180 + phase, "ugf_mhz": ugf / 1e6}


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")


def write_closed_loop(folder, frequency, loop, error_sign=1):
    # The bus rolls off behind the source resistance, as in the IP, so the script must divide by it.
    bus = 1 / (1 + 1j * frequency / 300e6)
    out = bus * loop / (1 + loop)
    error = error_sign * bus / (1 + loop)
    pairs = [part for values in (out, bus, error) for part in (values.real, values.imag)]
    write_columns(folder / "pm_cl.dat", HEADER, [frequency, *pairs])


def typical_loop(folder, **changes):
    frequency = np.logspace(0, 10, 501)
    parameters = {**TYPICAL, **changes}
    write_closed_loop(folder, frequency, two_pole(frequency, **parameters))
    return expected_margins(**parameters)


def run_script(*arguments, environment=None):
    return post_scripts.run(SCRIPT, *arguments, environment=environment)


def figures(result):
    values = dict(post_scripts.printed(result))
    assert set(values) == {"pm_deg", "ugf_mhz"}
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def run_deck(folder, parameters):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    line = ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items())
    text = re.sub(r"^\.param a0=.*$", line, DECK.read_text(), count=1, flags=re.M)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "pm_cl.dat").is_file()


# KNOWN LOOPS

def test_two_pole_file(tmp_path):
    expected = typical_loop(tmp_path)
    assert expected["pm_deg"] == pytest.approx(65.5, abs=0.5)
    measured = figures(run_script(tmp_path))
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.2)
    assert measured["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.005)


# A factor of 2 in gain or in the second pole moves the margin by 10 deg or more and the crossover
# by 6% or more, far outside the tolerances, so each loop must be read back as its own.
@pytest.mark.parametrize("changes", [{}, {"a0": 2e4}, {"f2": 10e6}, {"f2": 40e6}])
def test_two_pole_deck(tmp_path, changes):
    parameters = {**TYPICAL, **changes}
    expected = expected_margins(**parameters)
    if changes:
        typical = expected_margins(**TYPICAL)
        assert abs(expected["pm_deg"] - typical["pm_deg"]) > 10
        assert abs(expected["ugf_mhz"] / typical["ugf_mhz"] - 1) > 0.06

    run_deck(tmp_path, parameters)
    measured = figures(run_script(tmp_path))
    assert measured["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.2)
    assert measured["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.005)


def test_folder_from_environment(tmp_path):
    typical_loop(tmp_path)
    direct = figures(run_script(tmp_path))
    assert figures(run_script(environment={"SIGNOFF_DIR": str(tmp_path)})) == direct


@pytest.mark.parametrize("first, second", [(-150, -120), (-120, -150)])
def test_worst_of_two_crossings(tmp_path, first, second):
    # unity crossings at log f = 24/7 and 16/3 with a gain peak between them
    log_frequency = np.linspace(0, 9, 901)
    magnitude_db = np.interp(log_frequency, [0, 4, 5, 6, 9], [60, -10, 10, -20, -60])
    phase = np.interp(log_frequency, [0, 3, 4, 5, 6, 9], [-1, first, first, second, second, -250])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    write_closed_loop(tmp_path, 10 ** log_frequency, loop)
    measured = figures(run_script(tmp_path))
    assert measured["pm_deg"] == pytest.approx(30, abs=0.01)
    crossing = 24 / 7 if first < second else 16 / 3
    assert measured["ugf_mhz"] == pytest.approx(10 ** crossing / 1e6, rel=1e-3)


# WRONG SIGNS

def test_error_with_swapped_sign(tmp_path):
    frequency = np.logspace(0, 10, 501)
    write_closed_loop(tmp_path, frequency, two_pole(frequency, **TYPICAL), error_sign=-1)
    assert_fails(run_script(tmp_path), "error is not v(xdut.bus) - v(out)")


def test_positive_feedback(tmp_path):
    frequency = np.logspace(0, 10, 501)
    write_closed_loop(tmp_path, frequency, -two_pole(frequency, **TYPICAL))
    assert_fails(run_script(tmp_path), "not negative feedback")


def test_out_and_bus_swapped(tmp_path):
    typical_loop(tmp_path)
    path = tmp_path / "pm_cl.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(out)", "v(tmp)").replace("v(xdut.bus)", "v(out)")
                               .replace("v(tmp)", "v(xdut.bus)")] + lines[1:]) + "\n")
    assert_fails(run_script(tmp_path), "error is not")


# BROKEN INPUT

def test_missing_file(tmp_path):
    assert_fails(run_script(tmp_path), "file is missing")


def test_empty_file(tmp_path):
    (tmp_path / "pm_cl.dat").write_text("")
    assert_fails(run_script(tmp_path), "file is empty")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:5] + ["garbled text here"] + lines[5:], "fields"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x")] + lines[6:], "not numeric"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: [lines[0].replace("error", "other")] + lines[1:], "column error is missing"),
    (lambda lines: [lines[0].replace("v(xdut.bus)", "v(bus)")] + lines[1:], "column v(xdut.bus) is missing"),
    (lambda lines: [lines[0].replace("frequency", "time")] + lines[1:], "first column must be frequency"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan" * 6] + lines[6:], "nan"),
    (lambda lines: lines[:5] + lines[4:], "not positive and increasing"),
])
def test_garbled_file(tmp_path, garble, message):
    typical_loop(tmp_path)
    path = tmp_path / "pm_cl.dat"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert_fails(run_script(tmp_path), message)


def test_undriven_input(tmp_path):
    frequency = np.logspace(0, 10, 501)
    zero = np.zeros_like(frequency)
    write_columns(tmp_path / "pm_cl.dat", HEADER, [frequency, *[zero] * 6])
    assert_fails(run_script(tmp_path), "not driven")


def test_no_folder():
    assert_fails(run_script(), "SIGNOFF_DIR is not set")


def test_folder_does_not_exist(tmp_path):
    assert_fails(run_script(tmp_path / "absent"), "not a folder")
