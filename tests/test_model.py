import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VA = ROOT / "models" / "lufmuxbuf.va"
OSDI = ROOT / "build" / "models" / "lufmuxbuf.osdi"
sys.path.insert(0, str(ROOT / "measure"))
import model_deck  # noqa: E402
import model_fit  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

NODES = ["in0", "in1", "in2", "in3", "sel0", "sel1", "sel2", "sel3", "en", "lp", "ibias", "out", "vdd", "0"]
FOLLOWER = {"a0": 5000.0, "fp1": 2e3, "fp2": 25e6, "fz": 60e6, "fp3": 40e6, "sr_rise": 5e6, "sr_fall": 3e6,
            "ron0": 100.0, "ron1": 0.0, "ron2": 0.0, "cbus": 100e-15}
LOOP_NAMES = ("a0", "fp1", "fp2", "fz", "fp3")
SUPPLY = """Vdd vdd 0 3.3
Ven en 0 3.3
Vlp lp 0 0
Vibias ibias 0 1.2
"""


# HELPERS

@pytest.fixture(scope="module")
def osdi():
    assert OSDI.is_file(), f"{OSDI} is missing, run make model"
    assert OSDI.stat().st_mtime >= VA.stat().st_mtime, f"{OSDI} is older than {VA}, run make model"
    return OSDI


def selects(selected):
    return "".join(f"Vsel{index} sel{index} 0 {3.3 if index in selected else 0}\n" for index in range(4))


def deck(osdi, title, sources, parameters, analysis, card=None):
    card = card or model_deck.model_card(parameters, VA)
    return (f"{title}\n{SUPPLY}{sources}{model_deck.instance_line(NODES)}\n{card}\n"
            f".control\npre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}.endc\n.end\n")


def run(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return log


def follower_loop(frequency, a0, fp1, fp2, fz, fp3):
    s = 2j * np.pi * frequency
    mirror = (1 + s / (4 * np.pi * fp3)) / (1 + s / (2 * np.pi * fp3))
    return a0 * mirror * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


# COMPILE

def test_compiles(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    result = subprocess.run(["openvaf", "-o", str(tmp_path / "lufmuxbuf.osdi"), str(VA)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "lufmuxbuf.osdi").is_file()


# SMALL SIGNAL

@pytest.mark.parametrize("fp3", [15e6, 40e6])
@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_closed_loop_ac(tmp_path, osdi, fz, fp3):
    # the mirror's doublet below and above fp2
    parameters = dict(FOLLOWER, fz=fz, fp3=fp3, vos=2e-3)
    sources = selects({0}) + "Vin0 in0 0 dc 0.8 ac 1\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\n"
    analysis = "ac dec 20 1k 100meg\nwrdata ac.dat v(out)\n"
    log = run(tmp_path, deck(osdi, "closed-loop response of the model", sources, parameters, analysis))
    model_deck.check_log(log)

    names, data = wrdata.read(tmp_path / "ac.dat")
    assert names == ["frequency", "v(out)", "v(out)"]
    frequency, out = data[:, 0], data[:, 1] + 1j * data[:, 2]
    loop = follower_loop(frequency, **{name: parameters[name] for name in LOOP_NAMES})
    channel = 1 / (1 + 2j * np.pi * frequency * parameters["ron0"] * parameters["cbus"])
    expected = loop / (1 + loop) * channel
    for target in (1e3, 1e6, 10e6, 30e6, 100e6):
        index = np.argmin(np.abs(frequency - target))
        assert abs(out[index] / expected[index] - 1) < 0.01, f"{frequency[index]:g} Hz"


# LARGE SIGNAL

def test_slew(tmp_path, osdi):
    sources = (selects({0}) + "Vin0 in0 0 pwl(0 0.3 1u 0.3 1.001u 1.3 3u 1.3 3.001u 0.3)\n"
               "Vin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\nCload out 0 2.22p\n")
    analysis = "tran 1n 5u 0 1n\nwrdata tran.dat v(out)\n"
    log = run(tmp_path, deck(osdi, "large step on the model", sources, FOLLOWER, analysis))
    model_deck.check_log(log)

    names, data = wrdata.read(tmp_path / "tran.dat")
    assert names == ["time", "v(out)"]
    time, out = data[:, 0], data[:, 1]
    assert np.max(np.diff(time)) <= 1.001e-9
    assert model_fit.slew_rate(time, out, 1e-6, 3e-6) == pytest.approx(FOLLOWER["sr_rise"], rel=0.05)
    assert model_fit.slew_rate(time, out, 3e-6, 5e-6) == pytest.approx(FOLLOWER["sr_fall"], rel=0.05)


# CHANNELS

def test_on_resistance(tmp_path, osdi):
    # channels 0 and 1 both closed, 1 mV across the pair, so the current gives their sum
    parameters = dict(FOLLOWER, ron0=420.0, ron1=350.0, ron2=-90.0)
    sources = (selects({0, 1}) + "Vcommon common 0 0.8\nVplus in0 common 0.5m\nVminus common in1 0.5m\n"
               "Vin2 in2 0 0.3\nVin3 in3 0 0.3\n")
    analysis = "dc Vcommon 0.3 1.3 0.1\nwrdata dc.dat i(vplus)\n"
    log = run(tmp_path, deck(osdi, "on-resistance of two closed channels", sources, parameters, analysis))
    model_deck.check_log(log)

    names, data = wrdata.read(tmp_path / "dc.dat")
    assert names == ["v-sweep", "i(vplus)"]
    common, current = data[:, 0], data[:, 1]
    assert np.all(current < 0)
    pair = 1e-3 / -current

    def ron(v):
        return parameters["ron0"] + parameters["ron1"] * v + parameters["ron2"] * v * v

    assert pair == pytest.approx(ron(common + 0.5e-3) + ron(common - 0.5e-3), rel=1e-4)
    fitted = model_fit.ron_fit(common, pair / 2)
    assert fitted == pytest.approx((420.0, 350.0, -90.0), rel=1e-3)


# ENABLE AND SUPPLY

def test_enable(tmp_path, osdi):
    # en rises at 0.5 us with channel 0 already selected
    parameters = dict(FOLLOWER, iq=110e-6)
    sources = (selects({0}) + "Vin0 in0 0 0.8\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\nCload out 0 2.22p\n")
    text = deck(osdi, "enable on the model", sources, parameters,
                "tran 1n 2u 0 1n\nwrdata en.dat v(out) i(vdd)\n")
    text = text.replace("Ven en 0 3.3", "Ven en 0 pwl(0 0 0.5u 0 0.501u 3.3)")
    log = run(tmp_path, text)
    model_deck.check_log(log)

    names, data = wrdata.read(tmp_path / "en.dat")
    assert names == ["time", "v(out)", "i(vdd)"]
    time, out, supply = data[:, 0], data[:, 1], data[:, 2]
    low, high = time < 0.45e-6, time > 1.5e-6
    assert np.max(np.abs(out[low])) < 1e-6
    assert np.max(np.abs(supply[low])) < 1e-12
    assert out[high] == pytest.approx(0.8 * 5000 / 5001, abs=1e-4)
    assert -supply[high] == pytest.approx(110e-6, rel=1e-6)


# LOW-POWER MODE

LOW_POWER = {"a0_lp": 2000.0, "fp1_lp": 1e3, "fp2_lp": 8e6, "fz_lp": -60e6, "fp3_lp": 12e6, "sr_rise_lp": 1e6,
             "sr_fall_lp": 2e6, "vos_lp": -3e-3, "iq_lp": 30e-6}


@pytest.mark.parametrize("lp", [0.0, 3.3])
def test_low_power_mode(tmp_path, osdi, lp):
    # each mode takes its own set, with unequal values in the two sets and a zero of the other sign
    parameters = dict(FOLLOWER, vos=2e-3, iq=110e-6, **LOW_POWER)
    suffix = "_lp" if lp else ""
    mode = {name: parameters[name + suffix] for name in LOOP_NAMES + ("vos", "iq")}
    sources = selects({0}) + "Vin0 in0 0 dc 0.8 ac 1\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\n"
    text = deck(osdi, "low-power mode of the model", sources, parameters,
                "op\nprint v(out) i(vdd)\nac dec 20 1k 100meg\nwrdata ac.dat v(out)\n")
    log = run(tmp_path, text.replace("Vlp lp 0 0", f"Vlp lp 0 {lp}"))
    model_deck.check_log(log)

    out = float(re.search(r"^v\(out\)\s*=\s*(\S+)", log, flags=re.M).group(1))
    supply = float(re.search(r"^i\(vdd\)\s*=\s*(\S+)", log, flags=re.M).group(1))
    assert out == pytest.approx((0.8 + mode["vos"]) * mode["a0"] / (1 + mode["a0"]), abs=1e-5)
    assert -supply == pytest.approx(mode["iq"], rel=1e-6)

    names, data = wrdata.read(tmp_path / "ac.dat")
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
    loop = follower_loop(frequency, **{name: mode[name] for name in LOOP_NAMES})
    channel = 1 / (1 + 2j * np.pi * frequency * parameters["ron0"] * parameters["cbus"])
    expected = loop / (1 + loop) * channel
    for target in (1e6, 10e6, 30e6):
        index = np.argmin(np.abs(frequency - target))
        assert abs(response[index] / expected[index] - 1) < 0.01, f"{frequency[index]:g} Hz"


# SECOND STAGE

SECOND = {"im6": 60e-6, "cmiller": 2e-12, "tm6": 10e-9, "tzm6": -3e-9}


def second_stage(fp2, fz, tm6, tzm6, im6, load):
    # the model's laws with their two smooth floors, at a DC output current and no slope
    share = (im6 - load) / im6
    share = 0.5 * (share + np.sqrt(share * share + 0.01))
    tp2 = 1 / (2 * np.pi * fp2)
    lag = tp2 + tm6 * (1 / np.sqrt(share) - 1)
    lead = 1 / (2 * np.pi * fz) + tzm6 * (1 / np.sqrt(share) - 1)
    return 1 / (2 * np.pi * 0.5 * (lag + np.sqrt(lag * lag + 0.01 * tp2 * tp2))), 1 / (2 * np.pi * lead)


@pytest.mark.parametrize("load", [-30e-6, 0.0, 30e-6])
def test_second_pole_follows_the_m6_current(tmp_path, osdi, load):
    # a current drawn from out leaves M6 less, so the second pole falls, and one pushed in raises it
    parameters = dict(FOLLOWER, **SECOND)
    sources = (selects({0}) + "Vin0 in0 0 dc 0.8 ac 1\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\n"
               f"Iload out 0 {load}\n")
    analysis = "ac dec 20 1k 100meg\nwrdata ac.dat v(out)\n"
    log = run(tmp_path, deck(osdi, "second pole under a load current", sources, parameters, analysis))
    model_deck.check_log(log)

    names, data = wrdata.read(tmp_path / "ac.dat")
    frequency, out = data[:, 0], data[:, 1] + 1j * data[:, 2]
    fp2, fz = second_stage(parameters["fp2"], parameters["fz"], SECOND["tm6"], SECOND["tzm6"], SECOND["im6"], load)
    assert fp2 == pytest.approx({-30e-6: 35.0e6, 0.0: 25.0e6, 30e-6: 15.23e6}[load], rel=0.005)
    # the zero moves by its own law, as the nulling resistor does not follow M6
    assert fz == pytest.approx({-30e-6: 49.67e6, 0.0: 59.92e6, 30e-6: 111.2e6}[load], rel=0.005)
    loop = follower_loop(frequency, parameters["a0"], parameters["fp1"], fp2, fz, parameters["fp3"])
    channel = 1 / (1 + 2j * np.pi * frequency * parameters["ron0"] * parameters["cbus"])
    expected = loop / (1 + loop) * channel
    for target in (1e6, 10e6, 30e6):
        index = np.argmin(np.abs(frequency - target))
        assert abs(out[index] / expected[index] - 1) < 0.01, f"{frequency[index]:g} Hz"


def test_rise_rings_and_fall_lands(tmp_path, osdi):
    # With equal slew rates the rise takes M6's current away and ends with a larger overshoot than
    # the fall, which gives M6 more current. Without tm6 the two ends are alike. The mirror is
    # moved out of the way and the zero is held, since both also differ between the two ends.
    ends = {}
    for growth in (0.0, 10e-9):
        parameters = dict(FOLLOWER, sr_fall=5e6, fp3=1e9, **dict(SECOND, tm6=growth, tzm6=0.0))
        sources = (selects({0}) + "Vin0 in0 0 pwl(0 0.3 1u 0.3 1.001u 1.3 3u 1.3 3.001u 0.3)\n"
                   "Vin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\nCload out 0 2.22p\n")
        folder = tmp_path / f"tm6_{growth:g}"
        folder.mkdir()
        log = run(folder, deck(osdi, "rise and fall ends", sources, parameters,
                               "tran 1n 5u 0 1n\nwrdata tran.dat v(out)\n"))
        model_deck.check_log(log)
        _, data = wrdata.read(folder / "tran.dat")
        time, out = data[:, 0], data[:, 1]
        rise = np.max(out[(time > 1e-6) & (time < 3e-6)]) - out[np.argmin(np.abs(time - 2.9e-6))]
        fall = out[np.argmin(np.abs(time - 4.9e-6))] - np.min(out[time > 3e-6])
        ends[growth] = (rise, fall)
    assert ends[0.0][0] == pytest.approx(ends[0.0][1], rel=0.05)
    assert ends[10e-9][0] > 1.5 * ends[0.0][0]
    assert ends[10e-9][1] < 0.7 * ends[0.0][1]


# PARAMETER CHECKS

def test_misspelled_parameter_is_caught(tmp_path, osdi):
    sources = selects({0}) + "Vin0 in0 0 0.8\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\n"
    card = model_deck.model_card(FOLLOWER, VA) + " fp4=1e8"
    log = run(tmp_path, deck(osdi, "misspelled parameter", sources, FOLLOWER, "op\nprint v(out)\n", card))
    assert "unrecognized" in log
    with pytest.raises(MeasureError, match="unrecognized"):
        model_deck.check_log(log)


def test_parameter_out_of_range_stops(tmp_path, osdi):
    sources = selects({0}) + "Vin0 in0 0 0.8\nVin1 in1 0 0.3\nVin2 in2 0 0.3\nVin3 in3 0 0.3\n"
    text = deck(osdi, "negative pole", sources, dict(FOLLOWER, fp2=-25e6), "op\nprint v(out)\n")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(MeasureError):
        model_deck.check_log(result.stdout + result.stderr)
