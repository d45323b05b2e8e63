#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tian  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

DATA_FILE = "pm_cl.dat"
OUT = "v(out)"
BUS = "v(xdut.bus)"
ERROR = "error"
ERROR_TOLERANCE = 1e-6  # of |bus| + |out|, far above wrdata's rounding


# LOOP GAIN OF THE FOLLOWER

def loop_gain(folder):
    path = os.path.join(folder, DATA_FILE)
    columns, data = tian.read_wrdata(path)
    frequency = tian.frequency_column(path, columns, data)
    out = tian.complex_column(path, columns, data, OUT)
    bus = tian.complex_column(path, columns, data, BUS)
    error = tian.complex_column(path, columns, data, ERROR)

    # A swapped error or a column written from the wrong node still gives a plausible loop,
    # so the written error must be bus - out.
    size = np.abs(bus) + np.abs(out)
    if np.any(size == 0):
        raise MeasureError(f"{path}: bus and out are both zero, so the input is not driven")
    if np.max(np.abs(error - (bus - out)) / size) > ERROR_TOLERANCE:
        raise MeasureError(f"{path}: {ERROR} is not {BUS} - {OUT}")
    if np.any(error == 0):
        raise MeasureError(f"{path}: {ERROR} is exactly zero, so the loop gain is unbounded")

    # H = out/bus and T = H/(1 - H), written as out/error so that no digits are lost near DC
    return frequency, out / error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the follower from its closed-loop response")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        wrdata.run_folder(arguments.folder)
        margins = tian.margins(*loop_gain(arguments.folder))
    except MeasureError as error:
        print(f"pm_cl: error: {error}", file=sys.stderr)
        return 1

    # The DC gain is not printed, because from the closed loop it includes the pair's common-mode
    # rejection and is not the open-loop gain of the gain row.
    figures = {"pm_deg": margins["pm_deg"], "ugf_mhz": margins["ugf_mhz"]}
    return wrdata.print_figures("pm_cl", figures)


if __name__ == "__main__":
    sys.exit(main())
