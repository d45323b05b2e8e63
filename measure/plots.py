#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tian  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lufmuxbuf.limits.toml"
SIZE = (5.0, 3.5)  # inches at 100 dpi
DPI = 100
INPUTS = ("0.3", "1.3")
SWITCH_COLUMNS = ("time", "v(out)", "v(sel0)", "v(sel1)")
SCAN_COLUMNS = ("corner", "switch", "settle_ns", "end_error_mv", "settled")


class PlotError(Exception):
    pass


# LIMITS AND RUN FOLDERS

def limits():
    return tomllib.loads(LIMITS.read_text())


def corner_names():
    return [corner["name"] for corner in limits()["corner"]]


def row_limit(name, key):
    for row in limits().get("spec", []):
        if row["name"] == name and key in row:
            return row[key]
    raise PlotError(f"{LIMITS.name} has no {key} for row {name}")


def run_folder(runs, bench, corner, point=None):
    leaf = corner if point is None else f"{corner}_{point}"
    folder = Path(runs) / corner / "spec" / bench / leaf
    if not folder.is_dir():
        raise PlotError(f"{folder}: run folder is missing")
    return folder


def cell_netlist(folder, cell):
    """extracted or schematic, from the header signoff writes above each cell in cells.spice"""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: file is missing")
    for line in cells.read_text().splitlines():
        match = re.match(rf"^\*\s+{cell}(,.*)?$", line)
        if match:
            return "extracted" if "extracted" in (match.group(1) or "") else "schematic"
    raise PlotError(f"{cells}: {cell} is not in the netlist")


def one_netlist(netlists):
    if len(netlists) != 1:
        raise PlotError(f"the corners simulated different netlists: {', '.join(sorted(netlists))}")
    return netlists.pop()


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plot.close(figure)
    print(f"plots: wrote {target}")


# PNGS WRITTEN BY make datasheet-plots

def loop_gain(runs, target):
    figure, (magnitude, phase) = plot.subplots(2, 1, figsize=SIZE, sharex=True)
    netlists = set()
    for corner in corner_names():
        folder = run_folder(runs, "stb", corner, "vin_0.8")
        netlists.add(cell_netlist(folder, "lufmuxbuf_core"))
        frequency, gain = tian.loop_gain(str(folder))
        margins = tian.margins(frequency, gain)
        label = f"{corner}, {margins['pm_deg']:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1)
    netlist = one_netlist(netlists)

    magnitude.axhline(0, color="gray", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    magnitude.set_ylim(-60, 110)
    magnitude.legend(fontsize=6, loc="lower left")
    magnitude.set_title(f"Follower loop gain at vin 0.8 V, {netlist} core", fontsize=9)
    phase.axhline(-180, color="gray", linewidth=0.6)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    phase.set_xlim(10, 1e9)
    phase.set_ylim(-270, 10)
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, target)


def stb_lines(path):
    """pm_deg by (corner, vin) from the lines signoff sim prints for each stb run"""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing (make fixed-rz writes it)")
    found = {}
    for line in path.read_text().splitlines():
        summary = re.match(r"^Not a sign-off\. (.*)$", line)
        if summary and not re.search(r"Schematic of [^;]*lufmuxbuf_core", summary.group(1)):
            raise PlotError(f"{path}: a run did not simulate the core's schematic: {line}")
        match = re.match(r"^stb (\S+) vin=([0-9.]+): (.*)$", line)
        if not match:
            continue
        corner, vin, rest = match.groups()
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", rest))
        if "pm_deg" not in values:
            raise PlotError(f"{path}: no pm_deg in '{line}'")
        if (corner, vin) in found:
            raise PlotError(f"{path}: {corner} at {vin} V is there twice")
        found[(corner, vin)] = float(values["pm_deg"])
    missing = [f"{corner} {vin} V" for corner in corner_names() for vin in INPUTS if (corner, vin) not in found]
    if missing:
        raise PlotError(f"{path}: no phase margin for {', '.join(missing)}")
    return found


def pm_tracking(tracking_path, fixed_path, target):
    tracking = stb_lines(tracking_path)
    fixed = stb_lines(fixed_path)
    corners = corner_names()
    points = [(corner, vin) for corner in corners for vin in INPUTS]
    place = np.arange(len(points))
    width = 0.38

    figure, axis = plot.subplots(figsize=SIZE)
    axis.bar(place - width / 2, [tracking[point] for point in points], width, label="tracking triode MOS")
    axis.bar(place + width / 2, [fixed[point] for point in points], width, label="fixed rppd, 3.0 kOhm at tt")
    axis.axhline(row_limit("pm", "min"), color="red", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xticks(place)
    axis.set_xticklabels([f"{corner}\n{vin} V" for corner, vin in points], fontsize=6)
    axis.set_ylabel("phase margin (deg)", fontsize=8)
    axis.set_ylim(50, 75)
    axis.tick_params(axis="y", labelsize=7)
    axis.legend(fontsize=6, loc="upper right", ncol=3)
    axis.set_title("Phase margin with each nulling resistor, schematic", fontsize=9)
    save(figure, target)


def ron(runs, target):
    figure, axis = plot.subplots(figsize=SIZE)
    netlists = set()
    for corner in corner_names():
        folder = run_folder(runs, "ron", corner)
        netlists.add(cell_netlist(folder, "lufmuxbuf_channel"))
        names, data = wrdata.read(str(folder / "ron.dat"))
        if names != ["v-sweep", "ron_curve"]:
            raise PlotError(f"{folder / 'ron.dat'}: columns {names}, not v-sweep and ron_curve")
        if data[0, 0] > 0.3 + 1e-9 or data[-1, 0] < 1.3 - 1e-9:
            raise PlotError(f"{folder / 'ron.dat'}: sweep does not cover 0.3 to 1.3 V")
        axis.plot(data[:, 0], data[:, 1], linewidth=1, label=corner)
    axis.set_xlabel("input (V)", fontsize=8)
    axis.set_ylabel("on-resistance (Ohm)", fontsize=8)
    axis.set_xlim(0.3, 1.3)
    axis.set_ylim(bottom=0)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"Channel on-resistance, {one_netlist(netlists)} channel", fontsize=9)
    save(figure, target)


def switch_record(path):
    names, data = wrdata.read(str(path))
    if tuple(names) != SWITCH_COLUMNS:
        raise PlotError(f"{path}: columns {names}, not {', '.join(SWITCH_COLUMNS)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time is not increasing")
    return data


def select_edge(data, column):
    select = data[:, column]
    above = select >= 0.5 * (np.min(select) + np.max(select))
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if np.ptp(select) < 0.1 or len(edges) == 0:
        raise PlotError(f"{SWITCH_COLUMNS[column]} never switches")
    return data[edges[0] + 1, 0]


def model_switch(folder, target, netlist=None):
    folder = Path(folder)
    corner = folder.name
    if netlist is None:
        cells = [place for place in (folder / "transistor", folder) if (place / "cells.spice").is_file()]
        if not cells:
            raise PlotError(f"{folder}: no cells.spice to tell the core's netlist, give --netlist")
        netlist = cell_netlist(cells[0], "lufmuxbuf_core")
    transistor = switch_record(folder / "transistor" / "settle.dat")
    model = switch_record(folder / "model" / "settle.dat")
    # Show the switch and leave out the start-up after en rises.
    first_edge = min(select_edge(transistor, column) for column in (2, 3))
    start = max(transistor[0, 0], model[0, 0], first_edge - 200e-9)
    end = min(transistor[-1, 0], model[-1, 0])
    if end <= start:
        raise PlotError(f"{folder}: the two records do not overlap in time")

    # Compare on the transistor record's time points, since the two runs take their own steps.
    inside = (transistor[:, 0] >= start) & (transistor[:, 0] <= end)
    time = transistor[inside, 0]
    difference = np.interp(time, model[:, 0], model[:, 1]) - transistor[inside, 1]

    figure, (out, error) = plot.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    shown = (model[:, 0] >= start) & (model[:, 0] <= end)
    out.plot(time * 1e6, transistor[inside, 1], color="black", linewidth=1.2, label="transistors")
    out.plot(model[shown, 0] * 1e6, model[shown, 1], color="tab:orange", linewidth=1, linestyle="--",
             label="model")
    out.set_ylabel("out (V)", fontsize=8)
    out.legend(fontsize=7, loc="center right")
    out.set_title(f"Channel switch 0.3 to 1.3 V and back, {corner}, {netlist} core", fontsize=9)
    error.plot(time * 1e6, difference * 1e3, color="tab:orange", linewidth=0.8)
    error.set_ylabel("model - transistors (mV)", fontsize=7)
    error.set_xlabel("time (us)", fontsize=8)
    for axis in (out, error):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    save(figure, target)


def scan_records(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != SCAN_COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, not {', '.join(SCAN_COLUMNS)}")
        records = []
        for number, record in enumerate(reader, start=2):
            try:
                settled = int(record["settled"])
                settle_ns = float(record["settle_ns"]) if settled else float("nan")
                float(record["end_error_mv"])
            except ValueError:
                raise PlotError(f"{path}: line {number} is not numeric where it must be")
            if settled not in (0, 1):
                raise PlotError(f"{path}: line {number} has settled {settled}, not 0 or 1")
            if settled and not np.isfinite(settle_ns):
                raise PlotError(f"{path}: line {number} is settled with no finite settle_ns")
            records.append((record["corner"], settled, settle_ns))
    if not records:
        raise PlotError(f"{path}: no records")
    return records


def model_scan(path, target):
    records = scan_records(path)
    corners = [corner for corner in corner_names() if any(record[0] == corner for record in records)]
    unknown = sorted({record[0] for record in records} - set(corners))
    if unknown:
        raise PlotError(f"{path}: corners {', '.join(unknown)} are not in the limits")
    times = [[settle for name, settled, settle in records if name == corner and settled] for corner in corners]
    unsettled = sum(1 for record in records if not record[1])
    if not any(times):
        raise PlotError(f"{path}: no switch settled")

    figure, axis = plot.subplots(figsize=SIZE)
    axis.hist(times, bins=30, stacked=True, label=corners)
    axis.set_xlabel("settling time to 1 mV (ns)", fontsize=8)
    axis.set_ylabel("switches", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Channel scan on the model, {len(records)} switches, {unsettled} not settled", fontsize=9)
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("loop-gain")
    command.add_argument("runs")
    command.add_argument("target")
    command = commands.add_parser("pm-tracking")
    command.add_argument("tracking")
    command.add_argument("fixed")
    command.add_argument("target")
    command = commands.add_parser("ron")
    command.add_argument("runs")
    command.add_argument("target")
    command = commands.add_parser("model-switch")
    command.add_argument("folder")
    command.add_argument("target")
    command.add_argument("--netlist", choices=("extracted", "schematic"))
    command = commands.add_parser("model-scan")
    command.add_argument("records")
    command.add_argument("target")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "loop-gain":
            loop_gain(arguments.runs, arguments.target)
        elif arguments.command == "pm-tracking":
            pm_tracking(arguments.tracking, arguments.fixed, arguments.target)
        elif arguments.command == "ron":
            ron(arguments.runs, arguments.target)
        elif arguments.command == "model-switch":
            model_switch(arguments.folder, arguments.target, arguments.netlist)
        else:
            model_scan(arguments.records, arguments.target)
    except (PlotError, MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
