import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import MeasureError  # noqa: E402

BAND_FLOOR = 0.1  # |T| at which the loop fit band ends
FEWEST_LOOP_POINTS = 8
LOW_GAIN_FACTOR = 2.0  # at the lowest frequency
REWEIGHT_PASSES = 8
SMALLEST_STEP = 0.1  # V
CLOSED_LOOP_TOP = 2.0  # end of the closed-loop band, in crossovers
MIRROR_ZERO_RATIO = 2.0  # zero of the mirror doublet over its pole
CANCELLATION = 0.05  # a pole and a zero this close, relative, count as cancelled
MIRROR_BAND = (1.0, 5.0)  # mirror pole fit, in crossovers
MIRROR_RESIDUAL = 0.01  # rms relative error of the mirror's one-pole fit
MIRROR_HIGHEST = 10.0  # fp3 beyond this many times the band's top does not show in it
FEWEST_LAW_POINTS = 3
MIRROR_CUT = 0.5  # of the mirror's rest current, reached in the mirror deck
KICK_LEVELS = (0.3, 0.8, 1.3)  # V, where the model's kick quadratic is pinned
KICK_NAMES = ("qkick_low", "qkick_mid", "qkick_high")
DIRECTIONS = ("rise", "fall")


# INPUT CHECKS

def vector(values, name, fewest=2, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric")
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional list")
    if len(array) < fewest:
        raise MeasureError(f"{name} has {len(array)} points, fewer than {fewest}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains nan or inf")
    return array


def same_length(first, second, names):
    if len(first) != len(second):
        raise MeasureError(f"{names[0]} has {len(first)} points and {names[1]} has {len(second)}")


def increasing_frequency(frequency):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number")
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


# LOOP GAIN

def loop_band(frequency, loop):
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    if np.real(loop[0]) <= 0:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz has a negative real part, so it is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain never falls through 1 up to {frequency[-1]:g} Hz")
    crossing = below[0]
    floor = np.nonzero((magnitude <= BAND_FLOOR) & (np.arange(len(loop)) >= crossing))[0]
    end = floor[0] + 1 if len(floor) else len(loop)
    if end < FEWEST_LOOP_POINTS:
        raise MeasureError(f"the fit band holds {end} points, fewer than {FEWEST_LOOP_POINTS}")
    return frequency[crossing], slice(0, end)


def rational_fit(s, loop):
    # N(s) = b0 + b1 s and D(s) = 1 + a1 s + a2 s^2, linear in the unknowns once multiplied out.
    # The weights make the error relative to |T| and, after the first pass, divide out the last D.
    previous = np.ones_like(s)
    for _ in range(REWEIGHT_PASSES + 1):
        weight = 1 / np.abs(previous * loop)
        columns = np.column_stack([np.ones_like(s), s, -loop * s, -loop * s * s]) * weight[:, None]
        target = loop * weight
        matrix = np.vstack([columns.real, columns.imag])
        right = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0):
            raise MeasureError("loop fit matrix has an empty column")
        solution, _, rank, _ = np.linalg.lstsq(matrix / scale, right, rcond=None)
        if rank < 4:
            raise MeasureError("loop fit is rank deficient")
        b0, b1, a1, a2 = solution / scale
        previous = 1 + a1 * s + a2 * s * s
    return b0, b1, a1, a2


def loop_fit(frequency, loop):
    frequency = vector(frequency, "frequency", FEWEST_LOOP_POINTS)
    loop = vector(loop, "loop gain", FEWEST_LOOP_POINTS, complex)
    same_length(frequency, loop, ("frequency", "loop gain"))
    increasing_frequency(frequency)

    # s is normalised to the unity crossover to keep the columns of one size
    crossover, band = loop_band(frequency, loop)
    reference = 2 * math.pi * crossover
    s = 1j * 2 * math.pi * frequency[band] / reference
    b0, b1, a1, a2 = rational_fit(s, loop[band])

    if not (a1 > 0 and a2 > 0):
        raise MeasureError(f"loop fit poles are not in the left half plane (a1 {a1:.3g}, a2 {a2:.3g})")
    discriminant = a1 * a1 - 4 * a2
    if discriminant < 0:
        raise MeasureError("loop fit poles are complex")
    root = math.sqrt(discriminant)
    fast = (a1 + root) / (2 * a2)
    slow = 2 / (a1 + root)
    if not b0 > 1:
        raise MeasureError(f"loop fit a0 {b0:.3g} is not above 1")

    # A loop with a zero well below the crossover can drive the fit to a small a0 and a high fp1
    # that still match the band's upper end, so the fit must also hold the gain at its lowest point.
    # The bound is a factor, not a few percent, because an honest fit of a loop whose zero has moved
    # towards the crossover can land 20% under.
    lowest = abs((b0 + b1 * s[0]) / (1 + a1 * s[0] + a2 * s[0] * s[0]))
    if not 1 / LOW_GAIN_FACTOR <= lowest / abs(loop[0]) <= LOW_GAIN_FACTOR:
        raise MeasureError(f"loop fit gives {lowest:.4g} at {frequency[0]:g} Hz against {abs(loop[0]):.4g}")
    if b1 == 0:
        raise MeasureError("loop fit has no finite zero")

    fit = {
        "a0": float(b0),
        "fp1": float(slow) * reference / (2 * math.pi),
        "fp2": fast * reference / (2 * math.pi),
        "fz": b0 / b1 * reference / (2 * math.pi),
    }
    for name, value in fit.items():
        if not math.isfinite(value):
            raise MeasureError(f"loop fit {name} is not finite")
    return fit


def held_third_pole(fp3):
    fp3 = finite_number(fp3, "fp3")
    if fp3 <= 0:
        raise MeasureError(f"fp3 {fp3:g} Hz is not positive")
    return fp3


def mirror_factor(frequency, fp3, zero_ratio=MIRROR_ZERO_RATIO):
    """(1 + s/(zero_ratio wp3))/(1 + s/wp3), the mirror's doublet, or a plain pole when zero_ratio is inf."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    wp3 = 2 * math.pi * fp3
    return (1 + s * (1 / (zero_ratio * wp3))) / (1 + s / wp3)


def loop_form(frequency, a0, fp1, fp2, fz, fp3=None, zero_ratio=MIRROR_ZERO_RATIO):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    form = a0 * (1 + s / (2 * math.pi * fz)) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))
    return form if fp3 is None else form * mirror_factor(frequency, fp3, zero_ratio)


def three_pole_loop_fit(frequency, loop, fp3, zero_ratio=MIRROR_ZERO_RATIO):
    """loop_fit of the loop with the doublet at fp3, taken from the mirror on its own, divided out."""
    frequency = vector(frequency, "frequency", FEWEST_LOOP_POINTS)
    loop = vector(loop, "loop gain", FEWEST_LOOP_POINTS, complex)
    same_length(frequency, loop, ("frequency", "loop gain"))
    increasing_frequency(frequency)
    fp3 = held_third_pole(fp3)
    if zero_ratio != math.inf:
        zero_ratio = finite_number(zero_ratio, "zero ratio")
    if not zero_ratio > 1:
        raise MeasureError(f"zero ratio {zero_ratio:g} of the third pole is not above 1")

    # the band is the loop's own, so the doublet does not move its end
    _, band = loop_band(frequency, loop)
    frequency, loop = frequency[band], loop[band]
    fit = loop_fit(frequency, loop / mirror_factor(frequency, fp3, zero_ratio))

    # A loop with no third pole takes a held doublet out again with a zero on its pole or a pole
    # on its zero, and such a fit says nothing about the rest of the loop.
    pairs = {"fz": (fit["fz"], fp3), "fp2": (fit["fp2"], zero_ratio * fp3)}
    for name, (first, second) in pairs.items():
        if math.isfinite(second) and abs(first / second - 1) < CANCELLATION:
            raise MeasureError(f"the fitted {name} ({first:.4g} Hz) cancels the third pole's doublet, "
                               "so the loop has no third pole that the fit can separate")
    fit["fp3"] = fp3
    return fit


def mirror_pole(frequency, inn, tail, mirror, crossover):
    """fp3 of the mirror node against the drive of its side of the pair, one pole fitted to the magnitude."""
    frequency = vector(frequency, "frequency", FEWEST_LOOP_POINTS)
    increasing_frequency(frequency)
    inn, tail, mirror = (vector(values, name, FEWEST_LOOP_POINTS, complex)
                         for values, name in ((inn, "inn"), (tail, "tail"), (mirror, "mirror node")))
    for values, name in ((inn, "inn"), (tail, "tail"), (mirror, "mirror node")):
        same_length(frequency, values, ("frequency", name))
    crossover = finite_number(crossover, "crossover")
    if crossover <= 0:
        raise MeasureError(f"crossover {crossover:g} Hz is not positive")

    # |H|^-2 = (1 + (f/fp3)^2)/k^2 is linear in (f/crossover)^2. Above the band the pair's own
    # capacitances and the tail add their roll-off, and below it the drive is the small closed-loop
    # error, which coupling from the output spoils.
    band = (frequency >= MIRROR_BAND[0] * crossover) & (frequency <= MIRROR_BAND[1] * crossover)
    if np.count_nonzero(band) < FEWEST_LOOP_POINTS:
        raise MeasureError(f"the mirror band holds {np.count_nonzero(band)} points, fewer than {FEWEST_LOOP_POINTS}")
    drive = inn[band] - tail[band]
    if np.any(drive == 0):
        raise MeasureError("the pair's drive is zero")
    inverse = 1 / np.abs(mirror[band] / drive) ** 2
    columns = np.column_stack([np.ones(len(inverse)), (frequency[band] / crossover) ** 2])
    (flat, slope), _, _, _ = np.linalg.lstsq(columns, inverse, rcond=None)
    if not (flat > 0 and slope > 0):
        raise MeasureError("the mirror node does not fall with frequency")
    fp3 = crossover * math.sqrt(flat / slope)
    if fp3 > MIRROR_HIGHEST * MIRROR_BAND[1] * crossover:
        raise MeasureError(f"the mirror node does not fall with frequency (fp3 {fp3:.3g} Hz)")
    residual = np.sqrt(np.mean((columns @ [flat, slope] / inverse - 1) ** 2))
    if residual > MIRROR_RESIDUAL:
        raise MeasureError(f"the mirror node does not follow one pole (rms error {residual:.3g})")
    return float(fp3)


def nulling_zero(gm6, rz, cc):
    """fz of the nulling resistor and the Miller capacitor, negative in the right half plane."""
    gm6 = finite_number(gm6, "gm6")
    rz = finite_number(rz, "Rz")
    cc = finite_number(cc, "Cc")
    if gm6 <= 0 or rz <= 0 or cc <= 0:
        raise MeasureError(f"gm6 {gm6:.3g} S, Rz {rz:.3g} Ohm or Cc {cc:.3g} F is not positive")
    if abs(rz * gm6 - 1) < 1e-6:
        raise MeasureError("Rz gm6 is 1, so the zero lies at infinite frequency")
    return gm6 / (2 * math.pi * cc * (rz * gm6 - 1))


# SLEW RATE

def first_crossing(time, value, level, direction, after):
    beyond = ((value - level) * direction >= 0) & (time >= after)
    indices = np.nonzero(beyond)[0]
    if len(indices) == 0 or indices[0] == 0:
        return None
    index = indices[0]
    if time[index - 1] < after or value[index] == level:
        return time[index]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def slew_rate(time, out, start, end):
    time = vector(time, "time")
    out = vector(out, "out")
    same_length(time, out, ("time", "out"))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    start = finite_number(start, "start")
    end = finite_number(end, "end")
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"window {start:g} to {end:g} s is not inside the record")

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_out = np.concatenate(([np.interp(start, time, out)], out[inside], [np.interp(end, time, out)]))
    low, high = window_out[0], window_out[-1]
    step = high - low
    if abs(step) < SMALLEST_STEP:
        raise MeasureError(f"step of {step * 1e3:.3f} mV is under {SMALLEST_STEP * 1e3:.0f} mV")

    direction = 1.0 if step > 0 else -1.0
    early = first_crossing(window_time, window_out, low + 0.2 * step, direction, start)
    if early is None:
        raise MeasureError("out never crosses 20 % of the step")
    late = first_crossing(window_time, window_out, low + 0.8 * step, direction, early)
    if late is None:
        raise MeasureError("out never crosses 80 % of the step")
    if late <= early:
        raise MeasureError("the 80 % crossing is not after the 20 % crossing")
    return 0.6 * abs(step) / (late - early)


# SECOND STAGE

def closed_loop_band(frequency, loop):
    """The points up to twice the crossover, where the closed loop is fitted, and the crossover."""
    frequency = vector(frequency, "frequency", FEWEST_LOOP_POINTS)
    loop = vector(loop, "loop gain", FEWEST_LOOP_POINTS, complex)
    same_length(frequency, loop, ("frequency", "loop gain"))
    increasing_frequency(frequency)
    crossover, _ = loop_band(frequency, loop)
    band = frequency <= CLOSED_LOOP_TOP * crossover
    if np.count_nonzero(band) < FEWEST_LOOP_POINTS:
        raise MeasureError(f"the closed-loop band holds {np.count_nonzero(band)} points")
    return frequency[band], loop[band], crossover


def closed_loop_lag(frequency, loop, a0, fp1, fz, fp3):
    """tp2 of the loop form with a0, fp1, fz and fp3 held, fitted to the closed loop T/(1 + T) up to twice the crossover."""
    fz = finite_number(fz, "fz")
    if fz == 0:
        raise MeasureError(f"fz {fz:g} Hz is out of range")
    return held_zero_lag(frequency, loop, a0, fp1, 1 / (2 * math.pi * fz), fp3)


def held_zero_lag(frequency, loop, a0, fp1, tz, fp3):
    """tp2 of the loop form with the zero's time constant tz held, which may be zero or of either sign."""
    a0 = finite_number(a0, "a0")
    fp1 = finite_number(fp1, "fp1")
    tz = finite_number(tz, "zero time constant")
    fp3 = held_third_pole(fp3)
    if a0 <= 1 or fp1 <= 0:
        raise MeasureError(f"a0 {a0:g} or fp1 {fp1:g} Hz is out of range")
    frequency, loop, _ = closed_loop_band(frequency, loop)

    # 1/T = (1 + s/wp1)(1 + s tp2)/(a0 (1 + s tz) M(s)) is linear in tp2. An error in 1/T moves the
    # closed loop by |H|^2 times as much, so the squared residuals are weighted by |H|^4.
    s = 2j * math.pi * frequency
    closed = loop / (1 + loop)
    held = (1 + s / (2 * math.pi * fp1)) / (a0 * (1 + s * tz) * mirror_factor(frequency, fp3))
    column = held * s
    residual = 1 / loop - held
    weight = np.abs(closed) ** 4
    return float(np.real(np.sum(weight * np.conj(column) * residual)) / np.sum(weight * np.abs(column) ** 2))


def zero_growth(gm6, cc):
    """tzm6 of tz = tz0 + tzm6 (sqrt(rest/I) - 1): the nulling zero's Cc (Rz - 1/gm6) with Rz held and gm6 as sqrt(I)."""
    gm6 = finite_number(gm6, "gm6")
    cc = finite_number(cc, "Cc")
    if gm6 <= 0 or cc <= 0:
        raise MeasureError(f"gm6 {gm6:.3g} S or Cc {cc:.3g} F is not positive")
    return -cc / gm6


def second_stage_law(rest, t0, currents, lags):
    """tm6 of tp2 = t0 + tm6 (sqrt(rest/I) - 1), the second pole against M6's current I, through the rest point."""
    rest = finite_number(rest, "rest current")
    t0 = finite_number(t0, "second-pole time constant at rest")
    currents = vector(currents, "M6 currents", FEWEST_LAW_POINTS)
    lags = vector(lags, "second-pole time constants", FEWEST_LAW_POINTS)
    same_length(currents, lags, ("M6 currents", "second-pole time constants"))
    if rest <= 0 or np.any(currents <= 0):
        raise MeasureError("an M6 current is not positive")
    if not t0 > 0:
        raise MeasureError(f"second-pole time constant at rest {t0:.3g} s is not positive")
    if not (np.min(currents) < rest < np.max(currents)):
        raise MeasureError("the M6 currents do not lie on both sides of the rest current")

    growth = np.sqrt(rest / currents) - 1
    tm6 = float(np.dot(growth, lags - t0) / np.dot(growth, growth))
    if not tm6 > 0:
        raise MeasureError(f"second pole does not slow as M6's current falls (tm6 {tm6:.3g} s)")
    return tm6


def window_mean(time, value, start, end):
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(window_value, window_time) / (end - start))


def inner_capacitance(time, out, sink, delivered, rest, windows):
    """Capacitance that M6's current charges inside the IP during each slew, from the 20 to 80 % part."""
    time = vector(time, "time")
    out = vector(out, "out")
    sink = vector(sink, "M6 current")
    delivered = vector(delivered, "output current")
    for values, name in ((out, "out"), (sink, "M6 current"), (delivered, "output current")):
        same_length(time, values, ("time", name))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    start, end = (finite_number(value, "rest window") for value in rest)
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"rest window {start:g} to {end:g} s is not inside the record")
    if np.any(sink <= 0):
        raise MeasureError("M6 current is not positive")
    resting = window_mean(time, sink, start, end)

    capacitance = {}
    for direction, (first, last) in windows.items():
        if not (time[0] <= first < last <= time[-1]):
            raise MeasureError(f"{direction} window is not inside the record")
        low, high = np.interp(first, time, out), np.interp(last, time, out)
        step = high - low
        if abs(step) < SMALLEST_STEP:
            raise MeasureError(f"{direction} step of {step * 1e3:.3f} mV is under {SMALLEST_STEP * 1e3:.0f} mV")
        sign = 1.0 if step > 0 else -1.0
        early = first_crossing(time, out, low + 0.2 * step, sign, first)
        late = None if early is None else first_crossing(time, out, low + 0.8 * step, sign, early)
        if early is None or late is None or not early < late <= last:
            raise MeasureError(f"out does not cross 20 and 80 % of the {direction} step inside its window")
        slope = 0.6 * step / (late - early)
        taken = resting - window_mean(time, sink, early, late) - window_mean(time, delivered, early, late)
        capacitance[direction] = taken / slope
        if not capacitance[direction] > 0:
            raise MeasureError(f"{direction}: M6 gives no current to the inside ({capacitance[direction]:.3g} F)")
    return resting, capacitance


# FIRST-STAGE MIRROR

def mirror_time_constant(time, feed, mirror, rest, window):
    """tmirror of d(mu)/dt = sqrt(mu) (mu* - mu)/tmirror, with mu* and mu the pair half's and the mirror's current over their rest values."""
    time = vector(time, "time")
    feed = vector(feed, "pair current")
    mirror = vector(mirror, "mirror current")
    same_length(time, feed, ("time", "pair current"))
    same_length(time, mirror, ("time", "mirror current"))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    start, end = (finite_number(value, "rest window") for value in rest)
    first, last = (finite_number(value, "fit window") for value in window)
    for low, high, name in ((start, end, "rest"), (first, last, "fit")):
        if not (time[0] <= low < high <= time[-1]):
            raise MeasureError(f"{name} window {low:g} to {high:g} s is not inside the record")
    resting = [window_mean(time, values, start, end) for values in (feed, mirror)]
    if min(resting) <= 0:
        raise MeasureError("a rest current of the mirror is not positive")

    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < FEWEST_LOOP_POINTS:
        raise MeasureError(f"the fit window holds {np.count_nonzero(inside)} points")
    moment = time[inside]
    target = feed[inside] / resting[0]
    carried = mirror[inside] / resting[1]
    if np.min(carried) > MIRROR_CUT:
        raise MeasureError(f"the mirror keeps {np.min(carried):.2f} of its rest current, it never leaves its linear range")

    # The law is taken on each interval between samples, weighted by its length, so the dense steps
    # of the edges do not dominate.
    duration = np.diff(moment)
    speed = np.diff(carried) / duration
    middle = 0.5 * (carried[1:] + carried[:-1])
    if np.any(middle <= 0):
        raise MeasureError("the mirror current is not positive")
    drive = np.sqrt(middle) * (0.5 * (target[1:] + target[:-1]) - middle)
    rate = np.sum(duration * speed * drive) / np.sum(duration * drive * drive)
    if not rate > 0:
        raise MeasureError("the mirror does not follow the pair")
    return float(1 / rate)


# OFFSET, ON-RESISTANCE AND CAPACITANCE

def offset(vin, vout, a0):
    a0 = finite_number(a0, "a0")
    if a0 <= 1:
        raise MeasureError(f"a0 {a0:g} is not above 1")
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("vin or vout is not numeric")
    if vin.shape != vout.shape:
        raise MeasureError("vin and vout have different shapes")
    if vin.size == 0 or not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("vin or vout is empty or not finite")
    vos = vout * (1 + 1 / a0) - vin
    return float(vos) if vos.ndim == 0 else vos


def ron_fit(vin, ron):
    vin = vector(vin, "vin", 3)
    ron = vector(ron, "ron", 3)
    same_length(vin, ron, ("vin", "ron"))
    if np.any(ron <= 0):
        raise MeasureError("ron has a value that is not positive")
    if len(np.unique(vin)) < 3:
        raise MeasureError("vin has fewer than 3 distinct values")
    ron2, ron1, ron0 = np.polyfit(vin, ron, 2)
    return float(ron0), float(ron1), float(ron2)


def kick_charges(vin, steps, cbus):
    """Charge left on the bus by an opening channel at each level of the model's kick, from the bus steps."""
    vin = vector(vin, "vin", len(KICK_LEVELS))
    steps = vector(steps, "bus step", len(KICK_LEVELS))
    same_length(vin, steps, ("vin", "bus step"))
    cbus = finite_number(cbus, "cbus")
    if cbus <= 0:
        raise MeasureError(f"cbus {cbus:g} F is not positive")
    if len(vin) != len(KICK_LEVELS) or not np.allclose(vin, KICK_LEVELS, rtol=0, atol=1e-9):
        raise MeasureError(f"the kick is taken at {list(vin)} V, expected {list(KICK_LEVELS)} V")
    if np.any(np.abs(steps) >= 1.0):
        raise MeasureError("a bus step of 1 V or more is not a kick")
    return {name: float(cbus * step) for name, step in zip(KICK_NAMES, steps)}


def capacitance(frequency, admittance):
    frequency = vector(frequency, "frequency", 1)
    admittance = vector(admittance, "admittance", 1, complex)
    same_length(frequency, admittance, ("frequency", "admittance"))
    if np.any(frequency <= 0):
        raise MeasureError("frequency is not positive")
    value = float(np.mean(admittance.imag / (2 * math.pi * frequency)))
    if not value > 0:
        raise MeasureError(f"capacitance {value:.3g} F is not positive")
    return value


# MODEL AGAINST TRANSISTORS

def settle_error_pct(model, transistor, names=DIRECTIONS):
    """Worst |model - transistors| / transistors in % over the switches named, each given in both."""
    if not names:
        raise MeasureError("no switches to compare")
    if set(model) != set(transistor):
        raise MeasureError(f"model has {sorted(model)} and transistors have {sorted(transistor)}")
    for name in names:
        if name not in model:
            raise MeasureError(f"settling time for {name} is missing")
    if set(model) != set(names):
        raise MeasureError(f"unknown switches {sorted(set(model) - set(names))}")

    errors = []
    for name in names:
        model_ns = finite_number(model[name], f"model {name}")
        transistor_ns = finite_number(transistor[name], f"transistor {name}")
        if model_ns <= 0 or transistor_ns <= 0:
            raise MeasureError(f"settling time for {name} is not positive")
        errors.append(abs(model_ns - transistor_ns) / transistor_ns * 100)
    return max(errors)
