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
import output_stage  # noqa: E402
from wrdata import MeasureError  # noqa: E402

FREQUENCY = np.logspace(0, 9, 451)
LOOP = {"a0": 5000.0, "fp1": 2e3, "fp2": 25e6}


# HELPERS

def loop_gain(frequency, a0, fp1, fp2, fz, fp3=None, doublet=None):
    s = 2j * np.pi * frequency
    gain = a0 * (1 + s / (2 * np.pi * fz)) / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))
    if fp3 is not None:
        gain = gain / (1 + s / (2 * np.pi * fp3))
    if doublet is not None:
        gain = gain * (1 + s / (4 * np.pi * doublet)) / (1 + s / (2 * np.pi * doublet))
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


# A two-pole fit absorbs a third pole at 10x the crossover by moving fp2 and fz more than 10%.
# The three-pole fit with that pole held takes it out.
@pytest.mark.parametrize("name", ["a0", "fp1", "fp2", "fz"])
@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_loop_fit_third_pole(fz, name):
    expected = dict(LOOP, fz=fz)
    third = 10 * crossover(FREQUENCY, loop_gain(FREQUENCY, **expected))
    fit = model_fit.three_pole_loop_fit(FREQUENCY, loop_gain(FREQUENCY, **expected, fp3=third), third,
                                        zero_ratio=math.inf)
    assert fit[name] == pytest.approx(expected[name], rel=0.10)


@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_two_pole_fit_moves_with_a_third_pole(fz):
    # the two-pole fit of the same loop, kept to show what the third pole does to it
    expected = dict(LOOP, fz=fz)
    third = 10 * crossover(FREQUENCY, loop_gain(FREQUENCY, **expected))
    fit = model_fit.loop_fit(FREQUENCY, loop_gain(FREQUENCY, **expected, fp3=third))
    assert fit["fp2"] != pytest.approx(expected["fp2"], rel=0.10)
    assert fit["fz"] != pytest.approx(expected["fz"], rel=0.10)


# Known miss: the mirror's doublet held at a plain third pole leaves about half of that pole's lag to
# fp2 and fz.
PLAIN_POLE_MISS = pytest.mark.xfail(strict=True, reason="the doublet form does not hold a plain third pole")


@pytest.mark.parametrize("fz, name", [
    (60e6, "a0"), (60e6, "fp1"), pytest.param(60e6, "fp2", marks=PLAIN_POLE_MISS),
    pytest.param(60e6, "fz", marks=PLAIN_POLE_MISS),
    (-60e6, "a0"), (-60e6, "fp1"), pytest.param(-60e6, "fp2", marks=PLAIN_POLE_MISS),
    pytest.param(-60e6, "fz", marks=PLAIN_POLE_MISS),
])
def test_doublet_fit_of_a_plain_third_pole(fz, name):
    expected = dict(LOOP, fz=fz)
    third = 10 * crossover(FREQUENCY, loop_gain(FREQUENCY, **expected))
    fit = model_fit.three_pole_loop_fit(FREQUENCY, loop_gain(FREQUENCY, **expected, fp3=third), third)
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


# THREE-POLE LOOP FIT

MIRROR = {"a0": 30000.0, "fp1": 400.0, "fp2": 45e6}


@pytest.mark.parametrize("fp3", [30e6, 65e6])
@pytest.mark.parametrize("fz", [150e6, -150e6])
def test_three_pole_fit_exact(fz, fp3):
    # the mirror's pole below and above fp2, and a zero on either side
    gain = loop_gain(FREQUENCY, **MIRROR, fz=fz, doublet=fp3)
    fit = model_fit.three_pole_loop_fit(FREQUENCY, gain, fp3)
    assert set(fit) == {"a0", "fp1", "fp2", "fz", "fp3"}
    for name, value in dict(MIRROR, fz=fz, fp3=fp3).items():
        assert fit[name] == pytest.approx(value, rel=1e-3), name


def test_three_pole_fit_third_pole_held_high():
    # a doublet held at twice its frequency leaves lag that fp2 takes up
    gain = loop_gain(FREQUENCY, **MIRROR, fz=-150e6, doublet=65e6)
    fit = model_fit.three_pole_loop_fit(FREQUENCY, gain, 130e6)
    assert fit["fp2"] < 0.9 * MIRROR["fp2"]


def test_three_pole_fit_third_pole_held_low():
    # at half its frequency the fit cancels the held doublet's zero with fp2
    gain = loop_gain(FREQUENCY, **MIRROR, fz=-150e6, doublet=65e6)
    with pytest.raises(MeasureError, match="fitted fp2 .* cancels"):
        model_fit.three_pole_loop_fit(FREQUENCY, gain, 32.5e6)


def test_three_pole_fit_follows_the_loop_form():
    fit = dict(MIRROR, fz=-150e6, fp3=65e6)
    gain = loop_gain(FREQUENCY, **MIRROR, fz=-150e6, doublet=65e6)
    assert model_fit.loop_form(FREQUENCY, **fit) == pytest.approx(gain, rel=1e-12)


@pytest.mark.parametrize("fz", [60e6, -60e6])
def test_three_pole_fit_without_a_third_pole(fz):
    # fp3 comes from the mirror on its own, so a loop without it is still fitted, with fp2 and fz
    # moved, and the fitted loop follows the true one up to twice the crossover
    gain = loop_gain(FREQUENCY, **LOOP, fz=fz)
    fit = model_fit.three_pole_loop_fit(FREQUENCY, gain, 40e6)
    band = FREQUENCY <= 2 * crossover(FREQUENCY, gain)
    assert np.max(np.abs(model_fit.loop_form(FREQUENCY[band], **fit) / gain[band] - 1)) < 0.05


def test_three_pole_fit_cancelled_doublet():
    # here the fit puts its zero on the held pole, which takes the doublet out, and stops
    with pytest.raises(MeasureError, match="fitted fz .* no third pole that the fit can separate"):
        model_fit.three_pole_loop_fit(FREQUENCY, loop_gain(FREQUENCY, **LOOP, fz=60e6), 30e6)


DOUBLET = loop_gain(FREQUENCY, **MIRROR, fz=-150e6, doublet=65e6)


@pytest.mark.parametrize("frequency, gain, fp3, ratio, message", [
    (FREQUENCY[:5], DOUBLET[:5], 65e6, 2.0, "fewer than"),
    (FREQUENCY, DOUBLET[:-1], 65e6, 2.0, "points"),
    (FREQUENCY[::-1], DOUBLET, 65e6, 2.0, "increasing"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1e4), 65e6, 2.0, "nan"),
    (FREQUENCY, "garbled", 65e6, 2.0, "not numeric"),
    (FREQUENCY, -DOUBLET, 65e6, 2.0, "not negative feedback"),
    (FREQUENCY, DOUBLET, 0.0, 2.0, "fp3 0 Hz is not positive"),
    (FREQUENCY, DOUBLET, math.nan, 2.0, "fp3 is not finite"),
    (FREQUENCY, DOUBLET, 65e6, 1.0, "not above 1"),
    (FREQUENCY, DOUBLET, 65e6, "two", "not a number"),
])
def test_three_pole_fit_bad_input(frequency, gain, fp3, ratio, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.three_pole_loop_fit(frequency, gain, fp3, zero_ratio=ratio)


# MIRROR POLE

MIRROR_FREQUENCY = np.logspace(0, 10, 501)


def mirror_node(frequency, fp3, gain=-0.9, tail=0.38, extra=None):
    # inn at 1 V, the tail at its share, the mirror node one pole behind the drive of its side
    inn = np.ones(len(frequency), dtype=complex)
    tail = np.full(len(frequency), tail, dtype=complex)
    mirror = gain * (inn - tail) / (1 + 1j * frequency / fp3)
    if extra is not None:
        mirror = mirror / (1 + 1j * frequency / extra)
    return inn, tail, mirror


@pytest.mark.parametrize("fp3", [30e6, 65e6])
def test_mirror_pole_exact(fp3):
    found = model_fit.mirror_pole(MIRROR_FREQUENCY, *mirror_node(MIRROR_FREQUENCY, fp3), 12e6)
    assert found == pytest.approx(fp3, rel=1e-6)


def test_mirror_pole_takes_the_drive_less_the_tail():
    # the same node read against inn alone would be the same pole, but a tail that moves with
    # frequency must come out of the drive
    inn, tail, mirror = mirror_node(MIRROR_FREQUENCY, 65e6)
    tail = tail * (1 + 1j * MIRROR_FREQUENCY / 40e6)
    mirror = -0.9 * (inn - tail) / (1 + 1j * MIRROR_FREQUENCY / 65e6)
    assert model_fit.mirror_pole(MIRROR_FREQUENCY, inn, tail, mirror, 12e6) == pytest.approx(65e6, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    ({"extra": 65e6}, "does not follow one pole"),
    ({"fp3": 1e15}, "does not fall"),
    ({"crossover": -12e6}, "not positive"),
    ({"crossover": 9.5e9}, "mirror band holds"),
    ({"short": True}, "points"),
    ({"nan": True}, "nan"),
    ({"zero": True}, "drive is zero"),
])
def test_mirror_pole_bad(change, message):
    inn, tail, mirror = mirror_node(MIRROR_FREQUENCY, change.get("fp3", 65e6), extra=change.get("extra"))
    if change.get("short"):
        mirror = mirror[:-1]
    if change.get("nan"):
        mirror = mirror.copy()
        mirror[250] = np.nan
    if change.get("zero"):
        tail = inn.copy()
    with pytest.raises(MeasureError, match=message):
        model_fit.mirror_pole(MIRROR_FREQUENCY, inn, tail, mirror, change.get("crossover", 12e6))


# ZERO OF THE NULLING RESISTOR

def test_nulling_zero_exact():
    # Rz gm6 of 2 puts the zero at gm6/(2 pi Cc)
    assert model_fit.nulling_zero(700e-6, 2 / 700e-6, 1.8e-12) == pytest.approx(700e-6 / (2 * math.pi * 1.8e-12))
    assert model_fit.nulling_zero(700e-6, 3 / 700e-6, 1.8e-12) == pytest.approx(700e-6 / (4 * math.pi * 1.8e-12))


def test_nulling_zero_right_half_plane():
    # below Rz gm6 = 1 the zero crosses into the right half plane, negative by the model's sign
    assert model_fit.nulling_zero(700e-6, 0.5 / 700e-6, 1.8e-12) == pytest.approx(-700e-6 / (math.pi * 1.8e-12))


@pytest.mark.parametrize("gm6, rz, cc, message", [
    (0.0, 3000.0, 1.8e-12, "not positive"),
    (700e-6, -3000.0, 1.8e-12, "not positive"),
    (700e-6, 3000.0, 0.0, "not positive"),
    (700e-6, 1 / 700e-6, 1.8e-12, "infinite frequency"),
    (math.nan, 3000.0, 1.8e-12, "not finite"),
    ("gm", 3000.0, 1.8e-12, "not a number"),
])
def test_nulling_zero_bad(gm6, rz, cc, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.nulling_zero(gm6, rz, cc)


CORE = ".subckt lufmuxbuf_core inp inn out ibias en lp vdd vss\n{body}\n.ends lufmuxbuf_core\n"
FLAT_PARTS = """X0 vss n1 out vss sg13_hv_nmos w=12u l=2u
X1 out n1 vss vss sg13_hv_nmos w=12u l=2u
X2 n1 rzg x vss sg13_hv_nmos w=14u l=1u
X3 x out cap_cmim w=34.6u l=34.6u
X4 nr rzg rzg vss sg13_hv_nmos w=4u l=1u
X5 n1 nm vss vss sg13_hv_nmos w=12u l=2u"""


def test_nulling_parts_flat():
    parts = output_stage.nulling_parts(CORE.format(body=FLAT_PARTS))
    assert parts == {"sink": ["x0", "x1"], "capacitor": ["x3"], "resistor": ["x2"]}


def test_nulling_parts_either_terminal_order():
    body = FLAT_PARTS.replace("X2 n1 rzg x", "X2 x rzg n1").replace("X3 x out", "X3 out x")
    assert output_stage.nulling_parts(CORE.format(body=body))["resistor"] == ["x2"]
    assert output_stage.nulling_parts(CORE.format(body=body))["capacitor"] == ["x3"]


def test_nulling_parts_hierarchical():
    # the schematic's own file order: the core, then the amplifier below it
    text = "".join((ROOT / "circuits" / f"lufmuxbuf_{name}.spice").read_text()
                   for name in ("core", "amp", "rzbias", "bias"))
    parts = output_stage.nulling_parts(text)
    assert parts == {"sink": ["xamp.xm6"], "capacitor": ["xamp.xcc"], "resistor": ["xamp.xmz"]}


@pytest.mark.parametrize("body, message", [
    (FLAT_PARTS.replace("X3 x out cap_cmim", "X3 x out2 cap_cmim"), "reaches 0 nets"),
    (FLAT_PARTS + "\nX6 y out cap_cmim w=5u l=5u", "reaches 2 nets"),
    (FLAT_PARTS.replace("X2 n1 rzg x", "X2 n1 rzg y"), "no sg13_hv_nmos joins the Miller capacitor"),
    (FLAT_PARTS.replace("X3 x out cap_cmim", "X3 x out vss cap_cmim"), "has 3 nodes"),
])
def test_nulling_parts_garbled(body, message):
    with pytest.raises(MeasureError, match=message):
        output_stage.nulling_parts(CORE.format(body=body))


def test_operating_vectors():
    assert output_stage.operating_vectors("xcore", ["x2", "xamp.xmz"], "gds") == [
        "@n.xcore.x2.nsg13_hv_nmos[gds]", "@n.xcore.xamp.xmz.nsg13_hv_nmos[gds]"]
    assert output_stage.capacitance_vectors("xcore", ["x83"]) == ["@c.xcore.x83.c1[capacitance]"]
    with pytest.raises(MeasureError, match="no devices"):
        output_stage.operating_vectors("xcore", [], "gm")
    with pytest.raises(MeasureError, match="no capacitors"):
        output_stage.capacitance_vectors("xcore", [])


MIRROR_PARTS = FLAT_PARTS + """
X6 nm nm vss vss sg13_hv_nmos w=12u l=2u
X7 vss enb n1 vss sg13_hv_nmos w=0.5u l=0.45u
X8 nm inn tail vdd sg13_hv_pmos w=8u l=1u
X9 tail inp n1 vdd sg13_hv_pmos w=8u l=1u
X10 tail pb vdd vdd sg13_hv_pmos w=5u l=2u"""


def test_mirror_nets_flat():
    # the power-down device on n1 has no diode on its gate, so it is not the mirror
    assert output_stage.mirror_nets(CORE.format(body=MIRROR_PARTS)) == {"mirror": "nm", "tail": "tail"}


def test_mirror_nets_either_terminal_order():
    body = MIRROR_PARTS.replace("X6 nm nm vss", "X6 vss nm nm").replace("X8 nm inn tail", "X8 tail inn nm")
    assert output_stage.mirror_nets(CORE.format(body=body)) == {"mirror": "nm", "tail": "tail"}


def test_mirror_nets_hierarchical():
    text = "".join((ROOT / "circuits" / f"lufmuxbuf_{name}.spice").read_text()
                   for name in ("core", "amp", "rzbias", "bias"))
    assert output_stage.mirror_nets(text) == {"mirror": "xamp.nm", "tail": "xamp.tail"}


@pytest.mark.parametrize("body, message", [
    (MIRROR_PARTS.replace("X6 nm nm vss", "X6 nm vdd vss"), "0 diode nodes"),
    (MIRROR_PARTS + "\nX11 n1 nm2 vss vss sg13_hv_nmos w=12u l=2u\nX12 nm2 nm2 vss vss sg13_hv_nmos w=1u l=2u",
     "2 diode nodes"),
    (MIRROR_PARTS.replace("X8 nm inn tail", "X8 nm inp tail"), "reach 0 tails"),
    (MIRROR_PARTS + "\nX11 nm inn tail2 vdd sg13_hv_pmos w=8u l=1u", "reach 2 tails"),
])
def test_mirror_nets_garbled(body, message):
    with pytest.raises(MeasureError, match=message):
        output_stage.mirror_nets(CORE.format(body=body))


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
MIRROR_POLE = 70e6  # the first stage's doublet, held in every second-stage fit


@pytest.mark.parametrize("tp2", [2e-9, 4.4e-9, 15e-9])
def test_closed_loop_lag_exact(tp2):
    gain = loop_gain(FREQUENCY, fp2=1 / (2 * math.pi * tp2), doublet=MIRROR_POLE, **SECOND)
    assert model_fit.closed_loop_lag(FREQUENCY, gain, **SECOND, fp3=MIRROR_POLE) == pytest.approx(tp2, rel=1e-3)


@pytest.mark.parametrize("held", [MIRROR_POLE / 2, MIRROR_POLE * 2])
def test_closed_loop_lag_holds_the_third_pole(held):
    # a doublet held at half or twice its frequency leaves its lag to tp2
    tp2 = 4.4e-9
    gain = loop_gain(FREQUENCY, fp2=1 / (2 * math.pi * tp2), doublet=MIRROR_POLE, **SECOND)
    fitted = model_fit.closed_loop_lag(FREQUENCY, gain, **SECOND, fp3=held)
    assert (fitted < tp2 * 0.95) if held < MIRROR_POLE else (fitted > tp2 * 1.02)


def test_closed_loop_lag_follows_the_closed_loop():
    # a plain pole well beyond the crossover adds its time constant to the fitted tp2
    tp2, tp3 = 4e-9, 1 / (2 * math.pi * 150e6)
    gain = loop_gain(FREQUENCY, fp2=1 / (2 * math.pi * tp2), fp3=150e6, doublet=MIRROR_POLE, **SECOND)
    assert model_fit.closed_loop_lag(FREQUENCY, gain, **SECOND, fp3=MIRROR_POLE) == pytest.approx(tp2 + tp3,
                                                                                                   rel=0.05)


@pytest.mark.parametrize("change, message", [
    ({"a0": 1.0}, "out of range"),
    ({"fp1": -400.0}, "out of range"),
    ({"fz": 0.0}, "out of range"),
    ({"fz": float("nan")}, "not finite"),
    ({"fp3": 0.0}, "fp3 0 Hz is not positive"),
    ({"fp3": float("inf")}, "fp3 is not finite"),
    ({"fp3": "high"}, "fp3 is not a number"),
])
def test_closed_loop_lag_bad_loop_parameters(change, message):
    gain = loop_gain(FREQUENCY, fp2=36e6, doublet=MIRROR_POLE, **SECOND)
    with pytest.raises(MeasureError, match=message):
        model_fit.closed_loop_lag(FREQUENCY, gain, **{**SECOND, "fp3": MIRROR_POLE, **change})


@pytest.mark.parametrize("frequency, gain, message", [
    (FREQUENCY[::-1], loop_gain(FREQUENCY, fp2=36e6, **SECOND), "increasing"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "nan"),
    (FREQUENCY[:5], loop_gain(FREQUENCY[:5], fp2=36e6, **SECOND), "fewer than"),
    (FREQUENCY, -loop_gain(FREQUENCY, fp2=36e6, **SECOND), "negative real part"),
])
def test_closed_loop_lag_garbled(frequency, gain, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.closed_loop_lag(frequency, gain, **SECOND, fp3=MIRROR_POLE)


def held_zero_loop(frequency, lag, tz):
    s = 2j * np.pi * frequency
    mirror = (1 + s / (4 * np.pi * MIRROR_POLE)) / (1 + s / (2 * np.pi * MIRROR_POLE))
    return SECOND["a0"] * mirror * (1 + s * tz) / ((1 + s / (2 * np.pi * SECOND["fp1"])) * (1 + s * lag))


@pytest.mark.parametrize("lag, tz", [(1e-9, -0.4e-9), (4.4e-9, -1.6e-9), (13e-9, -5e-9), (4.4e-9, 0.0),
                                     (4.4e-9, 2e-9)])
def test_held_zero_lag_exact(lag, tz):
    gain = held_zero_loop(FREQUENCY, lag, tz)
    fitted = model_fit.held_zero_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], tz, MIRROR_POLE)
    assert fitted == pytest.approx(lag, rel=1e-3)


def test_held_zero_lag_zero_of_the_other_sign():
    # the same loop read with its right-half-plane zero in the left half plane needs a longer lag
    gain = held_zero_loop(FREQUENCY, 4.4e-9, -1.6e-9)
    assert model_fit.held_zero_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], 1.6e-9, MIRROR_POLE) > 6e-9


def test_held_zero_lag_agrees_with_closed_loop_lag():
    gain = held_zero_loop(FREQUENCY, 4.4e-9, -1.6e-9)
    fz = 1 / (2 * math.pi * -1.6e-9)
    assert model_fit.held_zero_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], -1.6e-9, MIRROR_POLE) == \
        pytest.approx(model_fit.closed_loop_lag(FREQUENCY, gain, SECOND["a0"], SECOND["fp1"], fz, MIRROR_POLE))


@pytest.mark.parametrize("a0, fp1, tz, fp3, message", [
    (1.0, 400.0, -1.6e-9, MIRROR_POLE, "out of range"),
    (30000.0, 0.0, -1.6e-9, MIRROR_POLE, "out of range"),
    (30000.0, 400.0, "zero", MIRROR_POLE, "not a number"),
    (30000.0, 400.0, float("inf"), MIRROR_POLE, "not finite"),
    (30000.0, 400.0, -1.6e-9, -MIRROR_POLE, "not positive"),
    (30000.0, 400.0, -1.6e-9, float("nan"), "fp3 is not finite"),
])
def test_held_zero_lag_bad(a0, fp1, tz, fp3, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.held_zero_lag(FREQUENCY, held_zero_loop(FREQUENCY, 4.4e-9, -1.6e-9), a0, fp1, tz, fp3)


def test_held_zero_lag_garbled():
    with pytest.raises(MeasureError, match="nan"):
        model_fit.held_zero_lag(FREQUENCY, np.full(len(FREQUENCY), np.nan), SECOND["a0"], SECOND["fp1"],
                                -1.6e-9, MIRROR_POLE)


def test_zero_growth_exact():
    # 1.8 pF over 720 uS: the zero's time constant falls by 2.5 ns as gm6 halves
    assert model_fit.zero_growth(720e-6, 1.8e-12) == pytest.approx(-2.5e-9, rel=1e-9)


@pytest.mark.parametrize("gm6, cc, message", [
    (0.0, 1.8e-12, "not positive"),
    (720e-6, -1.8e-12, "not positive"),
    (float("nan"), 1.8e-12, "not finite"),
    ("gm6", 1.8e-12, "not a number"),
])
def test_zero_growth_bad(gm6, cc, message):
    with pytest.raises(MeasureError, match=message):
        model_fit.zero_growth(gm6, cc)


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
            "im6", "cmiller", "tm6", "im6_lp", "cmiller_lp", "tm6_lp", "fp3", "fp3_lp", "tzm6", "tzm6_lp"} == set(names)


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
    ({"fp4": 1e8}, "fp4 is not declared"),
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


# BENCH DECKS OF THE THIRD POLE AND THE ZERO

def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_zero_deck_sums_the_parts(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(body=FLAT_PARTS))
    lines = bench_module().zero_deck("* tt", str(netlist), 0).splitlines()
    assert "let gm6_s = @n.xcore.x0.nsg13_hv_nmos[gm] + @n.xcore.x1.nsg13_hv_nmos[gm]" in lines
    assert "let rz_gds_s = @n.xcore.x2.nsg13_hv_nmos[gds]" in lines
    assert "let cc_f = @c.xcore.x3.c1[capacitance]" in lines
    source = (ROOT / "benches" / "model" / "zero.sp").read_text()
    for name in ("gm6_s", "rz_gds_s", "cc_f"):
        assert f'echo "{name} = $&{name}"' in source.splitlines()


def test_mirror_deck_writes_the_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.format(body=MIRROR_PARTS))
    text, saved = bench_module().mirror_deck("* tt", str(netlist), 1)
    assert saved == ["v(fb)", "v(xcore.tail)", "v(xcore.nm)"]
    assert "wrdata mirror.dat v(fb) v(xcore.tail) v(xcore.nm)" in text.splitlines()
    assert ".param lp=1" in text.splitlines()


def test_bench_decks_missing_netlist(tmp_path):
    bench = bench_module()
    with pytest.raises(MeasureError, match="absent.spice"):
        bench.zero_deck("* tt", str(tmp_path / "absent.spice"), 0)
    with pytest.raises(MeasureError, match="absent.spice"):
        bench.mirror_deck("* tt", str(tmp_path / "absent.spice"), 0)
