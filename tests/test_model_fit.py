import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VA = ROOT / "models" / "lufmuxbuf.va"
sys.path.insert(0, str(ROOT / "measure"))
import model_deck  # noqa: E402
import model_fit  # noqa: E402
from wrdata import MeasureError  # noqa: E402

FREQUENCY = np.logspace(0, 9, 451)
LOOP = {"a0": 5000.0, "fp1": 2e3, "fp2": 25e6}


# HELPERS

def loop_gain(frequency, a0, fp1, fp2, fz, fp3=None):
    s = 2j * np.pi * frequency
    gain = a0 * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))
    if fp3 is not None:
        gain = gain / (1 + s / (2 * np.pi * fp3))
    return gain


def crossover(frequency, gain):
    return frequency[np.nonzero(np.abs(gain) < 1)[0][0]]


def ramp(slope, low, high, start=1e-6, step=1e-9, end=3e-6):
    time = np.arange(0, end + step / 2, step)
    rising = slope if high > low else -slope
    out = np.clip(low + rising * (time - start), min(low, high), max(low, high))
    return time, np.where(time < start, low, out)


# LOOP FIT

@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_loop_fit_two_poles_and_zero(fz):
    expected = dict(LOOP, fz=fz)
    fit = model_fit.loop_fit(FREQUENCY, loop_gain(FREQUENCY, **expected))
    assert set(fit) == {"a0", "fp1", "fp2", "fz"}
    for name, value in expected.items():
        assert fit[name] == pytest.approx(value, rel=0.02), name


# Known miss: a two-pole form absorbs a third pole at 10x the crossover by moving fp2 and fz
# more than 10%, so those four cases fail. They are kept and listed in the README.
THIRD_POLE_MISS = pytest.mark.xfail(strict=True, reason="fp2 and fz absorb the third pole")


@pytest.mark.parametrize("name", ["a0", "fp1", pytest.param("fp2", marks=THIRD_POLE_MISS),
                                  pytest.param("fz", marks=THIRD_POLE_MISS)])
@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_loop_fit_third_pole(fz, name):
    expected = dict(LOOP, fz=fz)
    third = 10 * crossover(FREQUENCY, loop_gain(FREQUENCY, **expected))
    fit = model_fit.loop_fit(FREQUENCY, loop_gain(FREQUENCY, **expected, fp3=third))
    assert fit[name] == pytest.approx(expected[name], rel=0.10)


@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_loop_fit_third_pole_response(fz):
    # fp2 and fz absorb the third pole, but the fitted loop still follows the true one
    # up to twice the crossover, which is what sets settling
    expected = dict(LOOP, fz=fz)
    third = 10 * crossover(FREQUENCY, loop_gain(FREQUENCY, **expected))
    true = loop_gain(FREQUENCY, **expected, fp3=third)
    fitted = loop_gain(FREQUENCY, **model_fit.loop_fit(FREQUENCY, true))
    band = FREQUENCY <= 2 * crossover(FREQUENCY, true)
    assert np.max(np.abs(fitted[band] / true[band] - 1)) < 0.10
    assert crossover(FREQUENCY, fitted) == pytest.approx(crossover(FREQUENCY, true), rel=0.02)


def test_loop_fit_swapped_zero_is_caught():
    fit = model_fit.loop_fit(FREQUENCY, loop_gain(FREQUENCY, **LOOP, fz=-60e6))
    assert fit["fz"] < 0
    assert fit["fz"] != pytest.approx(60e6, rel=0.10)


def test_loop_fit_loses_the_low_frequency_gain(monkeypatch):
    # coefficients of a loop that matches near the crossover with a0 of 3 instead of 5000
    gain = loop_gain(FREQUENCY, **LOOP, fz=60e6)
    true = model_fit.rational_fit
    monkeypatch.setattr(model_fit, "rational_fit", lambda s, loop: (3.0,) + tuple(true(s, loop)[1:]))
    with pytest.raises(MeasureError, match="at 1 Hz against"):
        model_fit.loop_fit(FREQUENCY, gain)


def test_loop_fit_nan():
    gain = loop_gain(FREQUENCY, **LOOP, fz=60e6)
    gain[100] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        model_fit.loop_fit(FREQUENCY, gain)


def test_loop_fit_decreasing_frequency():
    gain = loop_gain(FREQUENCY, **LOOP, fz=60e6)
    with pytest.raises(MeasureError, match="increasing"):
        model_fit.loop_fit(FREQUENCY[::-1], gain[::-1])


def test_loop_fit_flat_response():
    with pytest.raises(MeasureError, match="never falls through 1"):
        model_fit.loop_fit(FREQUENCY, np.full(len(FREQUENCY), 1000.0 + 0j))


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY[:5], loop_gain(FREQUENCY[:5], **LOOP, fz=60e6), "fewer than"),
    (FREQUENCY, loop_gain(FREQUENCY, **LOOP, fz=60e6)[:-1], "points"),
    (FREQUENCY, -loop_gain(FREQUENCY, **LOOP, fz=60e6), "not negative feedback"),
    (FREQUENCY, loop_gain(FREQUENCY, **LOOP, fz=60e6) / 1e5, "not above 1"),
    (FREQUENCY, 1000 / (1 + 2j * FREQUENCY / 1e6 - (FREQUENCY / 1e5) ** 2), "complex"),
    (FREQUENCY, "garbled", "not numeric"),
])
def test_loop_fit_bad_input(frequency, gain, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.loop_fit(frequency, gain)


# SLEW RATE

@pytest.mark.parametrize("low, high", [(0.3, 1.3), (1.3, 0.3)])
def test_slew_rate_ramp(low, high):
    time, out = ramp(8e6, low, high)
    measured = model_fit.slew_rate(time, out, 0.5e-6, 2.9e-6)
    assert measured == pytest.approx(8e6, rel=0.01)
    assert not measured == pytest.approx(16e6, rel=0.01)
    assert not measured == pytest.approx(4e6, rel=0.01)


def test_slew_rate_ignores_samples_outside_the_window():
    time, out = ramp(8e6, 0.3, 1.3)
    out = np.where(time > 2.95e-6, 0.0, out)
    assert model_fit.slew_rate(time, out, 0.5e-6, 2.9e-6) == pytest.approx(8e6, rel=0.01)


def test_slew_rate_step_too_small():
    time, out = ramp(8e6, 0.3, 1.3)
    with pytest.raises(MeasureError, match="under 100 mV"):
        model_fit.slew_rate(time, out, 0.5e-6, 1.01e-6)


@pytest.mark.parametrize("window", [(0.5e-6, 4e-6), (2e-6, 1e-6), (-1e-6, 2e-6)])
def test_slew_rate_window_outside(window):
    time, out = ramp(8e6, 0.3, 1.3)
    with pytest.raises(MeasureError, match="not inside the record"):
        model_fit.slew_rate(time, out, *window)


def test_slew_rate_garbled():
    time, out = ramp(8e6, 0.3, 1.3)
    with pytest.raises(MeasureError, match="not increasing"):
        model_fit.slew_rate(time[::-1], out, 0.5e-6, 2.9e-6)
    with pytest.raises(MeasureError, match="points"):
        model_fit.slew_rate(time, out[:-1], 0.5e-6, 2.9e-6)
    out[1500] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        model_fit.slew_rate(time, out, 0.5e-6, 2.9e-6)


# OFFSET, ON-RESISTANCE AND CAPACITANCE

def test_offset_exact():
    a0, vos, vin = 5000.0, 2.5e-3, 0.8
    vout = (vin + vos) * a0 / (1 + a0)
    assert model_fit.offset(vin, vout, a0) == pytest.approx(vos, abs=1e-12)
    ends = model_fit.offset([0.3, 1.3], [(0.3 + vos) * a0 / (1 + a0), (1.3 + vos) * a0 / (1 + a0)], a0)
    assert ends == pytest.approx([vos, vos], abs=1e-12)


@pytest.mark.parametrize("vin, vout, a0, message", [
    (0.8, 0.8, 1.0, "not above 1"),
    (0.8, 0.8, math.nan, "not finite"),
    (0.8, math.nan, 5000, "not finite"),
    ([0.3, 1.3], [0.3], 5000, "different shapes"),
    ("garbled", 0.8, 5000, "not numeric"),
])
def test_offset_bad_input(vin, vout, a0, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.offset(vin, vout, a0)


def test_ron_fit_exact():
    vin = np.linspace(0.3, 1.3, 6)
    ron = 420.0 + 350.0 * vin - 90.0 * vin**2
    assert model_fit.ron_fit(vin, ron) == pytest.approx((420.0, 350.0, -90.0), rel=1e-9)


@pytest.mark.parametrize("vin, ron, message", [
    ([0.3, 1.3], [500.0, 600.0], "fewer than 3"),
    ([0.3, 0.8, 1.3], [500.0, 0.0, 600.0], "not positive"),
    ([0.3, 0.8, 1.3], [500.0, -5.0, 600.0], "not positive"),
    ([0.3, 0.8, 1.3], [500.0, math.nan, 600.0], "nan"),
    ([0.3, 0.3, 1.3], [500.0, 500.0, 600.0], "distinct"),
    ([0.3, 0.8, 1.3, 1.5], [500.0, 550.0, 600.0], "points"),
])
def test_ron_fit_bad_input(vin, ron, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.ron_fit(vin, ron)


def test_kick_charges_exact():
    charges = model_fit.kick_charges([0.3, 0.8, 1.3], [-0.35, -0.2, -0.125], 140e-15)
    assert charges["qkick_low"] == pytest.approx(-49e-15, rel=1e-9)
    assert charges["qkick_mid"] == pytest.approx(-28e-15, rel=1e-9)
    assert charges["qkick_high"] == pytest.approx(-17.5e-15, rel=1e-9)


@pytest.mark.parametrize("vin, steps, cbus, message", [
    ([1.3, 0.8, 0.3], [-0.125, -0.2, -0.35], 140e-15, "expected"),
    ([0.3, 1.3], [-0.35, -0.125], 140e-15, "fewer than 3"),
    ([0.3, 0.8, 1.3, 1.5], [-0.35, -0.2, -0.125], 140e-15, "points"),
    ([0.3, 0.8, 1.3], [-0.35, math.nan, -0.125], 140e-15, "nan"),
    ([0.3, 0.8, 1.3], [-0.35, -0.2, 1.1], 140e-15, "not a kick"),
    ([0.3, 0.8, 1.3], [-0.35, -0.2, -0.125], -140e-15, "not positive"),
    ([0.3, 0.8, 1.3], [-0.35, -0.2, -0.125], "abc", "not a number"),
])
def test_kick_charges_bad_input(vin, steps, cbus, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.kick_charges(vin, steps, cbus)


def test_capacitance_exact():
    frequency = np.logspace(3, 6, 7)
    admittance = 1e-9 + 2j * np.pi * frequency * 140e-15
    assert model_fit.capacitance(frequency, admittance) == pytest.approx(140e-15, rel=1e-9)


@pytest.mark.parametrize("frequency, admittance, message", [
    ([1e3, 1e4], [-2j * np.pi * 1e3 * 1e-13, -2j * np.pi * 1e4 * 1e-13], "not positive"),
    ([0.0, 1e4], [1j, 1j], "not positive"),
    ([1e3, 1e4], [1j], "points"),
    ([1e3, 1e4], [1j, complex(math.nan, 1)], "nan"),
    ([], [], "fewer than 1"),
])
def test_capacitance_bad_input(frequency, admittance, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.capacitance(frequency, admittance)


# SECOND STAGE

SECOND = {"a0": 30000.0, "fp1": 400.0, "fz": -100e6}


@pytest.mark.parametrize("tp2", [2e-9, 4.4e-9, 15e-9])
def test_closed_loop_lag_exact(tp2):
    gain = loop_gain(FREQUENCY, fp2=1 / (2 * math.pi * tp2), **SECOND)
    assert model_fit.closed_loop_lag(FREQUENCY, gain, **SECOND) == pytest.approx(tp2, rel=1e-3)


def test_closed_loop_lag_follows_the_closed_loop():
    # a third pole well beyond the crossover adds its time constant to the fitted tp2
    tp2, tp3 = 4e-9, 1 / (2 * math.pi * 150e6)
    gain = loop_gain(FREQUENCY, fp2=1 / (2 * math.pi * tp2), fp3=150e6, **SECOND)
    assert model_fit.closed_loop_lag(FREQUENCY, gain, **SECOND) == pytest.approx(tp2 + tp3, rel=0.05)


@pytest.mark.parametrize("change, message", [
    ({"a0": 1.0}, "out of range"),
    ({"fp1": -400.0}, "out of range"),
    ({"fz": 0.0}, "out of range"),
    ({"fz": float("nan")}, "not finite"),
])
def test_closed_loop_lag_bad_loop_parameters(change, message):
    gain = loop_gain(FREQUENCY, fp2=36e6, **SECOND)
    with pytest.raises(MeasureError, match=message):
        model_fit.closed_loop_lag(FREQUENCY, gain, **dict(SECOND, **change))


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY[::-1], loop_gain(FREQUENCY, fp2=36e6, **SECOND), "increasing"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "nan"),
    (FREQUENCY[:5], loop_gain(FREQUENCY[:5], fp2=36e6, **SECOND), "fewer than"),
    (FREQUENCY, -loop_gain(FREQUENCY, fp2=36e6, **SECOND), "negative real part"),
])
def test_closed_loop_lag_garbled(frequency, gain, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.closed_loop_lag(frequency, gain, **SECOND)


def scaled_loop(frequency, lag, ratio=-0.35):
    s = 2j * np.pi * frequency
    return SECOND["a0"] * (1 + s * ratio * lag) / ((1 + s / (2 * np.pi * SECOND["fp1"])) * (1 + s * lag))


@pytest.mark.parametrize("lag", [1e-9, 4.4e-9, 13e-9])
def test_scaled_closed_loop_lag_exact(lag):
    gain = scaled_loop(FREQUENCY, lag)
    assert model_fit.scaled_closed_loop_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], -0.35) == pytest.approx(
        lag, rel=1e-4)


def test_scaled_closed_loop_lag_zero_of_the_other_sign():
    # the same loop read with a left-half-plane zero needs a longer lag to match its phase
    gain = scaled_loop(FREQUENCY, 4.4e-9)
    assert model_fit.scaled_closed_loop_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], 0.35) > 6e-9


@pytest.mark.parametrize("a0, fp1, ratio, message", [
    (1.0, 400.0, -0.35, "out of range"),
    (30000.0, 0.0, -0.35, "out of range"),
    (30000.0, 400.0, 1.0, "out of range"),
    (30000.0, 400.0, "zero", "not a number"),
])
def test_scaled_closed_loop_lag_bad(a0, fp1, ratio, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.scaled_closed_loop_lag(FREQUENCY, scaled_loop(FREQUENCY, 4.4e-9), a0, fp1, ratio)


def test_scaled_closed_loop_lag_out_of_range():
    # a loop with no second stage at all puts the lag at the bottom of the scan
    gain = scaled_loop(FREQUENCY, 1e-15)
    with pytest.raises(MeasureError, match="end of its range"):
        model_fit.scaled_closed_loop_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], -0.35)


def test_scaled_closed_loop_lag_garbled():
    with pytest.raises(MeasureError, match="nan"):
        model_fit.scaled_closed_loop_lag(FREQUENCY, np.full(len(FREQUENCY), np.nan), SECOND["a0"], SECOND["fp1"],
                                         -0.35)


def law(rest, currents, t0, tm6):
    return t0 + tm6 * (np.sqrt(rest / np.asarray(currents)) - 1)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_second_stage_law_exact(order):
    currents = np.array([100e-6, 80e-6, 60e-6, 40e-6, 20e-6])[order]
    tm6 = model_fit.second_stage_law(60e-6, 4.4e-9, currents, law(60e-6, currents, 4.4e-9, 15e-9))
    assert tm6 == pytest.approx(15e-9, rel=1e-9)


@pytest.mark.parametrize("rest, t0, currents, lags, message", [
    (60e-6, 4e-9, [80e-6, 60e-6, 40e-6], [6e-9, 4e-9, 2e-9], "does not slow"),
    (60e-6, 4e-9, [90e-6, 80e-6, 70e-6], [1e-9, 2e-9, 3e-9], "both sides"),
    (60e-6, 4e-9, [80e-6, 60e-6, -40e-6], [2e-9, 4e-9, 8e-9], "not positive"),
    (0.0, 4e-9, [80e-6, 60e-6, 40e-6], [2e-9, 4e-9, 8e-9], "not positive"),
    (60e-6, -4e-9, [80e-6, 60e-6, 40e-6], [2e-9, 4e-9, 8e-9], "at rest"),
    (60e-6, 4e-9, [80e-6, 40e-6], [2e-9, 8e-9], "fewer than"),
    (60e-6, 4e-9, [80e-6, 60e-6, 40e-6], [2e-9, 4e-9], "points"),
    (60e-6, 4e-9, [80e-6, 60e-6, 40e-6], [2e-9, float("nan"), 8e-9], "nan"),
    ("rest", 4e-9, [80e-6, 60e-6, 40e-6], [2e-9, 4e-9, 8e-9], "not a number"),
])
def test_second_stage_law_bad(rest, t0, currents, lags, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.second_stage_law(rest, t0, currents, lags)


def slew_record(inner, load=2.2e-12, rest=60e-6, slope=10e6):
    # out rises from 0.3 to 1.3 V at 1 us and falls back at 2.5 us. M6 gives the load and the
    # inner capacitance their current, so it carries rest - (load + inner) * dV/dt.
    time = np.arange(0, 4e-6 + 0.25e-9, 0.5e-9)
    out = np.interp(time, [0, 1e-6, 1e-6 + 1 / slope, 2.5e-6, 2.5e-6 + 1 / slope, 4e-6],
                    [0.3, 0.3, 1.3, 1.3, 0.3, 0.3])
    derivative = np.gradient(out, time)
    return time, out, rest - (load + inner) * derivative, load * derivative


WINDOWS = {"rise": (1.0e-6, 2.5e-6), "fall": (2.5e-6, 4.0e-6)}
REST = (0.8e-6, 0.95e-6)


@pytest.mark.parametrize("inner", [1e-12, 2e-12])
def test_inner_capacitance_exact(inner):
    resting, found = model_fit.inner_capacitance(*slew_record(inner), REST, WINDOWS)
    assert resting == pytest.approx(60e-6, rel=1e-9)
    assert found["rise"] == pytest.approx(inner, rel=1e-3)
    assert found["fall"] == pytest.approx(inner, rel=1e-3)


def test_inner_capacitance_sink_that_rises_with_the_output():
    # M6 taking more current while out rises means the sign of the current is swapped
    time, out, sink, delivered = slew_record(2e-12)
    with pytest.raises(MeasureError, match="gives no current"):
        model_fit.inner_capacitance(time, out, 120e-6 - sink, delivered, REST, WINDOWS)


@pytest.mark.parametrize("change, message", [
    ({"sink": -1}, "not positive"),
    ({"rest": (3.9e-6, 4.1e-6)}, "rest window"),
    ({"windows": {"rise": (0.1e-6, 0.9e-6)}}, "under"),
    ({"windows": {"rise": (3.5e-6, 4.5e-6)}}, "not inside"),
    ({"short": True}, "points"),
    ({"nan": True}, "nan"),
])
def test_inner_capacitance_bad(change, message):
    time, out, sink, delivered = slew_record(2e-12)
    if change.get("sink"):
        sink = sink * change["sink"]
    if change.get("short"):
        delivered = delivered[:-1]
    if change.get("nan"):
        out = out.copy()
        out[100] = np.nan
    with pytest.raises(MeasureError, match=message):
        model_fit.inner_capacitance(time, out, sink, delivered, change.get("rest", REST),
                                    change.get("windows", WINDOWS))


# ZERO OF THE NULLING RESISTOR

def test_nulling_zero_exact():
    # Rz gm6 of 2 puts the zero at gm6/(2 pi Cc), and of 3 at half that
    assert model_fit.nulling_zero(700e-6, 2 / 700e-6, 1.8e-12) == pytest.approx(700e-6 / (2 * math.pi * 1.8e-12))
    assert model_fit.nulling_zero(700e-6, 3 / 700e-6, 1.8e-12) == pytest.approx(700e-6 / (4 * math.pi * 1.8e-12))
    assert model_fit.nulling_zero(700e-6, 2 / 700e-6, 3.6e-12) == pytest.approx(700e-6 / (4 * math.pi * 1.8e-12))


def test_nulling_zero_right_half_plane():
    # below Rz gm6 = 1 the zero is in the right half plane, negative by the model's sign
    assert model_fit.nulling_zero(700e-6, 0.5 / 700e-6, 1.8e-12) == pytest.approx(-700e-6 / (math.pi * 1.8e-12))


@pytest.mark.parametrize("gm6, rz, cc, message", [
    (0.0, 3000.0, 1.8e-12, "not positive"),
    (-700e-6, 3000.0, 1.8e-12, "not positive"),
    (700e-6, -3000.0, 1.8e-12, "not positive"),
    (700e-6, 3000.0, 0.0, "not positive"),
    (700e-6, 1 / 700e-6, 1.8e-12, "infinite frequency"),
    (math.nan, 3000.0, 1.8e-12, "gm6 is not finite"),
    (700e-6, math.inf, 1.8e-12, "Rz is not finite"),
    ("gm", 3000.0, 1.8e-12, "gm6 is not a number"),
    (700e-6, 3000.0, None, "Cc is not a number"),
])
def test_nulling_zero_bad(gm6, rz, cc, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.nulling_zero(gm6, rz, cc)


# FIRST-STAGE MIRROR

MIRROR_REST = (0.3e-6, 0.45e-6)
MIRROR_WINDOW = (0.45e-6, 1.5e-6)


@functools.lru_cache
def mirror_record(tmirror, step=0.1e-9):
    """The pair half cut to 2 % for 20 ns, back, then to 5 % for good, and the mirror by the law, in fine steps."""
    time = np.arange(0, 1.5e-6 + step / 2, step)
    target = np.where((time >= 0.5e-6) & (time < 0.52e-6), 0.02, 1.0)
    target = np.where(time >= 1.0e-6, 0.05, target)

    def speed(carried, level):
        return np.sqrt(carried) * (level - carried) / tmirror

    carried = np.empty_like(time)
    carried[0] = 1.0
    inner = step / 4
    for index in range(1, len(time)):
        level, value = target[index - 1], carried[index - 1]
        for _ in range(4):
            first = speed(value, level)
            second = speed(value + inner / 2 * first, level)
            third = speed(value + inner / 2 * second, level)
            fourth = speed(value + inner * third, level)
            value += inner / 6 * (first + 2 * second + 2 * third + fourth)
        carried[index] = value
    return time, 2.5e-6 * target, 1.3e-6 * carried


def test_mirror_doublet_known_points():
    tmirror = 4e-9
    frequency = np.array([1.0, 1 / (2 * np.pi * tmirror), 1e13])
    doublet = model_fit.mirror_doublet(frequency, tmirror)
    assert doublet[0] == pytest.approx(1.0, abs=1e-6)
    assert doublet[1] == pytest.approx((1 + 0.5j) / (1 + 1j), rel=1e-12)
    assert doublet[2] == pytest.approx(0.5, rel=1e-3)
    # a lag, as a right-half-plane zero below its pole is
    assert np.angle(doublet[1]) < 0


@pytest.mark.parametrize("frequency, tmirror, message", [
    ([1e6], 0.0, "not positive"),
    ([1e6], -3e-9, "not positive"),
    ([1e6], math.nan, "not finite"),
    ([1e6, math.nan], 3e-9, "nan"),
    ([], 3e-9, "fewer than 1"),
])
def test_mirror_doublet_bad_input(frequency, tmirror, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.mirror_doublet(frequency, tmirror)


@pytest.mark.parametrize("tmirror", [2e-9, 5e-9])
def test_mirror_time_constant_exact(tmirror):
    found = model_fit.mirror_time_constant(*mirror_record(tmirror), MIRROR_REST, MIRROR_WINDOW)
    assert found == pytest.approx(tmirror, rel=0.05)


def test_mirror_time_constant_swapped_currents():
    time, feed, carried = mirror_record(5e-9)
    with pytest.raises(MeasureError, match="does not follow"):
        model_fit.mirror_time_constant(time, carried, feed, MIRROR_REST, MIRROR_WINDOW)


def test_mirror_that_never_leaves_its_linear_range():
    time, feed, carried = mirror_record(5e-9)
    with pytest.raises(MeasureError, match="linear range"):
        model_fit.mirror_time_constant(time, feed, carried, MIRROR_REST, (0.45e-6, 0.5e-6))


@pytest.mark.parametrize("change, message", [
    ({"rest": (1.4e-6, 1.6e-6)}, "rest window"),
    ({"window": (0.45e-6, 2e-6)}, "fit window"),
    ({"window": (0.45e-6, 0.4505e-6)}, "holds"),
    ({"feed": -1}, "not positive"),
    ({"mirror": -1}, "not positive"),
    ({"short": True}, "points"),
    ({"nan": True}, "nan"),
    ({"time": True}, "not increasing"),
])
def test_mirror_time_constant_bad(change, message):
    time, feed, carried = mirror_record(5e-9)
    if change.get("feed"):
        feed = feed * change["feed"]
    if change.get("mirror"):
        carried = carried.copy()
        carried[6000:6100] *= change["mirror"]
    if change.get("short"):
        carried = carried[:-1]
    if change.get("nan"):
        carried = carried.copy()
        carried[100] = np.nan
    if change.get("time"):
        time = time.copy()
        time[200] = time[199]
    with pytest.raises(MeasureError, match=message):
        model_fit.mirror_time_constant(time, feed, carried, change.get("rest", MIRROR_REST),
                                       change.get("window", MIRROR_WINDOW))


# SETTLING AGREEMENT

@pytest.mark.parametrize("model, transistor, expected", [
    ({"rise": 230.0, "fall": 190.0}, {"rise": 200.0, "fall": 200.0}, 15.0),
    ({"rise": 195.0, "fall": 260.0}, {"rise": 200.0, "fall": 200.0}, 30.0),
    ({"fall": 150.0, "rise": 210.0}, {"rise": 200.0, "fall": 200.0}, 25.0),
])
def test_settle_error_worst_direction(model, transistor, expected):
    assert model_fit.settle_error_pct(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor, message", [
    ({"rise": 200.0}, {"rise": 200.0, "fall": 200.0}, "model has"),
    ({"rise": 200.0}, {"rise": 200.0}, "fall is missing"),
    ({"rise": 200.0, "fall": 200.0, "other": 1.0}, {"rise": 200.0, "fall": 200.0, "other": 1.0}, "unknown"),
    ({"rise": 200.0, "fall": 0.0}, {"rise": 200.0, "fall": 200.0}, "not positive"),
    ({"rise": 200.0, "fall": 200.0}, {"rise": -200.0, "fall": 200.0}, "not positive"),
    ({"rise": 200.0, "fall": math.nan}, {"rise": 200.0, "fall": 200.0}, "not finite"),
])
def test_settle_error_bad_input(model, transistor, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.settle_error_pct(model, transistor)


# DECK LINES

PARAMETERS = {"a0": 5000, "fp1": 2e3, "fp2": 25e6, "fz": -60e6, "cbus": 1.234567891e-13}


def test_declared_parameters():
    names = model_deck.declared_parameters(VA)
    assert {"a0", "fp1", "fp2", "fz", "sr_rise", "sr_fall", "vos", "ron0", "ron1", "ron2",
            "ileak_low", "ileak_high", "cbus", "qkick_low", "qkick_mid", "qkick_high", "iq", "rbias", "vlogic",
            "a0_lp", "fp1_lp", "fp2_lp", "fz_lp", "sr_rise_lp", "sr_fall_lp", "vos_lp", "iq_lp",
            "im6", "cmiller", "tm6", "im6_lp", "cmiller_lp", "tm6_lp", "tmirror", "tmirror_lp"} == set(names)


def test_declared_parameters_none(tmp_path):
    path = tmp_path / "empty.va"
    path.write_text("module empty(a);\n// parameter real hidden = 1;\nendmodule\n")
    with pytest.raises(MeasureError, match="no parameter"):
        model_deck.declared_parameters(path)
    with pytest.raises(MeasureError, match="missing"):
        model_deck.declared_parameters(tmp_path / "absent.va")


def test_model_card():
    card = model_deck.model_card(PARAMETERS, VA)
    fields = card.split()
    assert fields[:3] == [".model", "lufmuxbuf_model", "lufmuxbuf_va"]
    values = dict(field.split("=") for field in fields[3:])
    assert set(values) == set(PARAMETERS)
    assert float(values["cbus"]) == PARAMETERS["cbus"]
    assert float(values["fz"]) == -60e6


@pytest.mark.parametrize("parameters, message", [
    ({"fp3": 1e8}, "fp3 is not declared"),
    ({"a0": math.inf}, "not finite"),
    ({"a0": math.nan}, "not finite"),
    ({"a0": "5000"}, "not a number"),
    ({"a0": True}, "not a number"),
])
def test_model_card_bad(parameters, message):
    with pytest.raises(MeasureError, match=message):
        model_deck.model_card(parameters, VA)


def test_instance_line():
    line = model_deck.instance_line(list(model_deck.PORTS[:-1]) + ["0"])
    assert line.split() == ["N1", *model_deck.PORTS[:-1], "0", "lufmuxbuf_model"]
    with pytest.raises(MeasureError, match="13 nodes"):
        model_deck.instance_line(model_deck.PORTS[:-1])
    with pytest.raises(MeasureError, match="start with N"):
        model_deck.instance_line(model_deck.PORTS, name="X1")


UNRECOGNIZED = "Warning: Model issue on line 17 : .model lufmuxbuf_model lufmuxbuf_va a0=5000.0 fp3 ...\n" \
    "  unrecognized parameter (fp3) - ignored\n"


@pytest.mark.parametrize("text", [
    UNRECOGNIZED,
    "Error: parameter fp2: value=-1e+07 is out of bounds\n",
    "Error on line 3 :\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-22: trouble with node out\n",
    "Error: no such vector v(bus)\n",
    "warning, singular matrix:  check node bus\n",
    "Unknown model type lufmuxbuf_va - ignored\n",
])
def test_check_log_raises(text):
    with pytest.raises(MeasureError):
        model_deck.check_log("Circuit: model\n" + text + "Note: Simulation executed from .control section\n")


def test_check_log_clean():
    model_deck.check_log("Circuit: model\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 31\n")
