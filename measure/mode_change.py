#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import FINAL_WINDOW, SMALLEST_SWING, crossings, final_level, interpolate_time, read_wrdata, window_samples  # noqa: E402
from wrdata import MeasureError  # noqa: E402

DATA_FILE = "mode.dat"
OUT = "v(out)"
MODE = "v(lp)"
BAND = 1e-3  # V
# A window ends this long before the next lp edge, because out starts to move on the edge's
# ramp, before lp crosses its midpoint.
GUARD = 10e-9


# EDGES OF LP

def mode_edges(time, mode):
    low, high = np.min(mode), np.max(mode)
    if high - low < SMALLEST_SWING:
        raise MeasureError(f"{MODE} moves {(high - low) * 1e3:.3f} mV, it has no edges")
    threshold = 0.5 * (low + high)
    rising = crossings(time, mode, threshold, True)
    falling = crossings(time, mode, threshold, False)
    return sorted([(edge, True) for edge in rising] + [(edge, False) for edge in falling])


# RECOVERY AFTER ONE EDGE

def recovery(time, out, start, end, band):
    """Time from start until out stays within band of its level at the end of the window."""
    final = final_level(time, out, start, end)
    window_time, window_out = window_samples(time, out, start, end)
    error = window_out - final
    peak = float(np.max(np.abs(error)))
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0, peak
    last = outside[-1]
    if last == len(error) - 1:
        raise MeasureError(f"out never comes back within the band after the edge at {start * 1e9:.3f} ns")
    settled = interpolate_time(window_time, error, last, np.copysign(band, error[last]))
    if settled > end - FINAL_WINDOW:
        raise MeasureError(f"out comes back only in the last 10 ns of the window at {start * 1e9:.3f} ns")
    return settled - start, peak


def measure(folder, band=BAND):
    path = os.path.join(folder, DATA_FILE)
    columns = read_wrdata(path)
    for name in ("time", OUT, MODE):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} is missing")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")

    edges = mode_edges(time, columns[MODE])
    results = []
    for index, (edge, rising) in enumerate(edges):
        end = edges[index + 1][0] - GUARD if index + 1 < len(edges) else time[-1]
        duration, peak = recovery(time, columns[OUT], edge, end, band)
        results.append((rising, duration, peak))
    if not any(rising for rising, _, _ in results) or all(rising for rising, _, _ in results):
        raise MeasureError(f"{path}: lp needs a rising and a falling edge")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        results = measure(args.folder)
    except (MeasureError, OSError) as error:
        print(f"mode_change: error: {error}", file=sys.stderr)
        return 1
    for rising, duration, peak in results:
        name = "rise" if rising else "fall"
        print(f"mode_{name}_ns = {duration * 1e9:.4g}")
        print(f"mode_{name}_peak_mv = {peak * 1e3:.4g}")
    print(f"mode_ns = {max(duration for _, duration, _ in results) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
