#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

DATA_FILE = "kick.dat"
OUT = "v(out)"
BUS = "v(xdut.bus)"
OLD_SELECT = "v(sel0)"
NEW_SELECT = "v(sel1)"
STEADY_WINDOW = 200e-9
STEADY_SPREAD = 0.1e-3  # V, out must be this quiet before the break
TAIL_WINDOW = 200e-9


# WRDATA READER

def read_wrdata(path):
    names, data = wrdata.read(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names (complex data or a missing wr_singlescale)")
    return {name: data[:, index] for index, name in enumerate(names)}


# EDGES

def single_edge(path, time, value, name, rising):
    low, high = np.min(value), np.max(value)
    if high - low < 0.1:
        raise MeasureError(f"{path}: {name} never switches")
    above = value >= 0.5 * (low + high)
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    direction = "rising" if rising else "falling"
    if len(indices) != 1:
        raise MeasureError(f"{path}: {name} has {len(indices)} {direction} edges, not one")
    index = indices[0]
    level = 0.5 * (low + high)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# KICK

def measure(folder, band):
    path = os.path.join(folder, DATA_FILE)
    columns = read_wrdata(path)
    for name in ("time", OUT, BUS, OLD_SELECT, NEW_SELECT):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} is missing")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    out = columns[OUT]
    bus = columns[BUS]

    start = single_edge(path, time, columns[OLD_SELECT], OLD_SELECT, False)
    make = single_edge(path, time, columns[NEW_SELECT], NEW_SELECT, True)
    if make <= start:
        raise MeasureError(f"{path}: {NEW_SELECT} rises before {OLD_SELECT} falls, so there is no break")
    if start - STEADY_WINDOW < time[0] or time[-1] - make < 2 * TAIL_WINDOW:
        raise MeasureError(f"{path}: record too short around the switch")

    before = (time >= start - STEADY_WINDOW) & (time < start)
    if np.count_nonzero(before) < 10:
        raise MeasureError(f"{path}: fewer than 10 samples before the break")
    spread = np.ptp(out[before])
    if spread > STEADY_SPREAD:
        raise MeasureError(f"out moves {spread * 1e3:.3f} mV in the 200 ns before the break, so it is not settled")
    out_before = np.interp(start, time, out)
    bus_before = np.interp(start, time, bus)

    after = time >= start
    out_error = out[after] - out_before
    bus_error = bus[after] - bus_before
    after_time = time[after]

    # Time the return from the break, as the settling row does.
    outside = np.nonzero(np.abs(out_error) > band)[0]
    if len(outside) == 0:
        recover = 0.0
    else:
        last = outside[-1]
        if after_time[-1] - after_time[last] < TAIL_WINDOW:
            raise MeasureError(f"out is not back within {band * 1e3:g} mV for the last 200 ns of the record")
        level = math.copysign(band, out_error[last])
        step = out_error[last + 1] - out_error[last]
        fraction = (level - out_error[last]) / step
        recover = after_time[last] + fraction * (after_time[last + 1] - after_time[last]) - start

    return {
        "kick_out_mv": np.max(np.abs(out_error)) * 1e3,
        "kick_bus_mv": np.max(np.abs(bus_error)) * 1e3,
        "kick_recover_ns": recover * 1e9,
        "kick_break_ns": (make - start) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kick of out and the bus when a channel opens")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band-mv", type=float, default=1.0)
    arguments = parser.parse_args(argv)
    try:
        wrdata.run_folder(arguments.folder)
        if not arguments.band_mv > 0:
            raise MeasureError("--band-mv must be positive")
        figures = measure(arguments.folder, arguments.band_mv * 1e-3)
    except MeasureError as error:
        print(f"kick: error: {error}", file=sys.stderr)
        return 1
    return wrdata.print_figures("kick", figures)


if __name__ == "__main__":
    sys.exit(main())
