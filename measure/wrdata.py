import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Header names and numeric rows of an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = [name.lower() for name in lines[0]]
    try:
        float(names[0])
        raise MeasureError(f"{path}: no header line (set wr_vecnames in the deck)")
    except ValueError:
        pass

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data contains nan or inf")
    return names, data


def run_folder(folder):
    """The run folder of a post script, given or from SIGNOFF_DIR."""
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: not a folder")
    return folder


def print_figures(script, figures):
    """Prints name = value lines, or fails on the first value that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{script}: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
