#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VOLTAGE_FILE = "tian_v.dat"
CURRENT_FILE = "tian_i.dat"
OUT = "v(out)"
FEEDBACK = "v(fb)"
PROBE = "i(vprobe)"


# WRDATA READER

def read_wrdata(path):
    names, data = wrdata.read(path)

    # ngspice writes a complex vector as two columns under the same name
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    return columns, data


def complex_column(path, columns, data, name):
    indices = columns.get(name)
    if indices is None:
        raise MeasureError(f"{path}: column {name} is missing")
    if len(indices) != 2 or indices[1] != indices[0] + 1:
        raise MeasureError(f"{path}: column {name} is not a real and imaginary pair")
    return data[:, indices[0]] + 1j * data[:, indices[1]]


def frequency_column(path, columns, data):
    indices = columns.get("frequency")
    if indices != [0]:
        raise MeasureError(f"{path}: first column must be frequency (set wr_singlescale in the deck)")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    return frequency


# LOOP GAIN

def loop_gain(folder):
    voltage_path = os.path.join(folder, VOLTAGE_FILE)
    current_path = os.path.join(folder, CURRENT_FILE)
    voltage_columns, voltage_data = read_wrdata(voltage_path)
    current_columns, current_data = read_wrdata(current_path)

    frequency = frequency_column(voltage_path, voltage_columns, voltage_data)
    other = frequency_column(current_path, current_columns, current_data)
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-6):
        raise MeasureError(f"{VOLTAGE_FILE} and {CURRENT_FILE} have different frequency points")

    out_v = complex_column(voltage_path, voltage_columns, voltage_data, OUT)
    feedback_v = complex_column(voltage_path, voltage_columns, voltage_data, FEEDBACK)
    out_i = complex_column(current_path, current_columns, current_data, OUT)
    feedback_i = complex_column(current_path, current_columns, current_data, FEEDBACK)
    probe_i = complex_column(current_path, current_columns, current_data, PROBE)

    # Check the probe polarity and the two source settings, because a swapped
    # or unzeroed source still gives a plausible but wrong loop gain.
    size = np.maximum(1.0, np.abs(out_v) + np.abs(feedback_v))
    if np.max(np.abs(out_v - feedback_v - 1.0) / size) > 1e-5:
        raise MeasureError(f"{VOLTAGE_FILE}: v(out) - v(fb) is not 1, so Vprobe is not 'out fb' with ac 1")
    scale = np.abs(out_i) + np.abs(feedback_i) + 1e-12
    if np.max(np.abs(out_i - feedback_i) / scale) > 1e-5:
        raise MeasureError(f"{CURRENT_FILE}: v(out) differs from v(fb), so Vprobe is not at ac 0")
    if np.any(feedback_v == 0) or np.any(probe_i == 0):
        raise MeasureError("v(fb) or i(vprobe) is exactly zero, so the loop is open")

    voltage_ratio = -out_v / feedback_v
    current_ratio = (1.0 - probe_i) / probe_i
    denominator = voltage_ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise MeasureError("double-injection denominator is zero")
    return frequency, (voltage_ratio * current_ratio - 1.0) / denominator


# MARGINS

def margins(frequency, gain):
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)

    if magnitude_db[0] < 0:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is below 1 ({magnitude_db[0]:.2f} dB)")
    if abs(phase_deg[0]) > 45:
        raise MeasureError(f"loop phase at {frequency[0]:g} Hz is {phase_deg[0]:.1f} deg, so the loop is not negative feedback")

    crossings = []
    for index in range(len(frequency) - 1):
        if magnitude_db[index] >= 0 > magnitude_db[index + 1]:
            fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
            ugf = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
            phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
            crossings.append((180.0 + phase, ugf))
    if not crossings:
        raise MeasureError(f"loop gain never falls through 1 up to {frequency[-1]:g} Hz")

    # worst margin over every crossing
    pm_deg, ugf = min(crossings)
    return {"gain_db": magnitude_db[0], "ugf_mhz": ugf / 1e6, "pm_deg": pm_deg}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by Tian's double injection")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        wrdata.run_folder(arguments.folder)
        figures = margins(*loop_gain(arguments.folder))
    except MeasureError as error:
        print(f"tian: error: {error}", file=sys.stderr)
        return 1
    return wrdata.print_figures("tian", figures)


if __name__ == "__main__":
    sys.exit(main())
