#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

DATA_FILE = "settle.dat"
OUT = "v(out)"
SELECTS = ("v(sel0)", "v(sel1)")
FINAL_WINDOW = 10e-9
SHORTEST_WINDOW = 50e-9
SMALLEST_SWING = 0.1  # V, a select that moves less has no edges


# WRDATA READER

def read_wrdata(path):
    names, data = wrdata.read(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names (complex data or a missing wr_singlescale)")
    return {name: data[:, index] for index, name in enumerate(names)}


# EDGES

def crossings(time, value, threshold, rising):
    above = value >= threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    return [interpolate_time(time, value, index, threshold) for index in indices]


def interpolate_time(time, value, index, level):
    step = value[index + 1] - value[index]
    fraction = 0.0 if step == 0 else (level - value[index]) / step
    return time[index] + fraction * (time[index + 1] - time[index])


def select_edges(time, selects):
    rising = []
    falling = []
    for select in selects:
        low, high = np.min(select), np.max(select)
        if high - low < SMALLEST_SWING:
            continue
        threshold = 0.5 * (low + high)
        rising += crossings(time, select, threshold, True)
        falling += crossings(time, select, threshold, False)
    return sorted(rising), sorted(falling)


def switch_windows(rising, falling, last_time):
    # A switch starts at the break, when the old select falls, so the gap and the kick of the
    # opening channel count. A select with no fall since the last rise (the first one after
    # enable) is timed from its own edge.
    windows = []
    previous = -math.inf
    for edge in rising:
        breaks = [fall for fall in falling if previous < fall <= edge]
        start = breaks[-1] if breaks else edge
        later = [other for other in rising + falling if other > edge]
        windows.append((start, min(later) if later else last_time))
        previous = edge
    return windows


# SETTLING

def window_samples(time, out, start, end):
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_out = np.concatenate(([np.interp(start, time, out)], out[inside], [np.interp(end, time, out)]))
    return window_time, window_out


def final_level(time, out, start, end):
    """Mean of out over the last FINAL_WINDOW of a window that must be at least SHORTEST_WINDOW long."""
    if end - start < SHORTEST_WINDOW:
        raise MeasureError(f"window at {start * 1e9:.3f} ns is {(end - start) * 1e9:.3f} ns long, shorter than 50 ns")
    final_time, final_out = window_samples(time, out, end - FINAL_WINDOW, end)
    return np.sum(np.diff(final_time) * (final_out[1:] + final_out[:-1])) / (2 * FINAL_WINDOW)


def settle_edge(time, out, start, end, band):
    final = final_level(time, out, start, end)

    window_time, window_out = window_samples(time, out, start, end)
    error = window_out - final
    step = -error[0]
    if abs(step) <= band:
        raise MeasureError(f"out moves {step * 1e3:.3f} mV after the edge at {start * 1e9:.3f} ns, within the band")

    last = np.nonzero(np.abs(error) > band)[0][-1]
    if last == len(error) - 1:
        raise MeasureError(f"out never enters the band after the edge at {start * 1e9:.3f} ns")
    level = math.copysign(band, error[last])
    settled = interpolate_time(window_time, error, last, level)
    if settled > end - FINAL_WINDOW:
        raise MeasureError(f"out enters the band only in the last 10 ns of the window at {start * 1e9:.3f} ns")
    return settled - start, step


def measure(folder, band, edges=SELECTS):
    path = os.path.join(folder, DATA_FILE)
    columns = read_wrdata(path)
    for name in ("time", OUT) + tuple(edges):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} is missing")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")

    rising, falling = select_edges(time, [columns[name] for name in edges])
    if not rising:
        raise MeasureError(f"{path}: no rising select edge")

    results = []
    for start, end in switch_windows(rising, falling, time[-1]):
        results.append(settle_edge(time, columns[OUT], start, end, band))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of out after each channel switch, from the break")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band-mv", type=float, default=1.0)
    parser.add_argument("--edge", action="append", dest="edges",
                        help="a column whose rising edges start the windows, once for each (default: the two selects)")
    arguments = parser.parse_args(argv)
    try:
        wrdata.run_folder(arguments.folder)
        if not arguments.band_mv > 0:
            raise MeasureError("--band-mv must be positive")
        results = measure(arguments.folder, arguments.band_mv * 1e-3, [name.lower() for name in arguments.edges or SELECTS])
    except MeasureError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1

    rise = [duration for duration, step in results if step > 0]
    fall = [duration for duration, step in results if step < 0]
    for duration, _ in results:
        print(f"settle_ns = {duration * 1e9:.6g}")
    if rise:
        print(f"settle_rise_ns = {max(rise) * 1e9:.6g}")
    if fall:
        print(f"settle_fall_ns = {max(fall) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
