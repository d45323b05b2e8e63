#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from revision import RevisionError, revision  # noqa: E402
CONFIG = "signoff/lufmuxbuf.toml"
LIMITS = ROOT / "signoff" / "lufmuxbuf.limits.toml"
INPUTS = (0.3, 1.3)
ALL = None  # every corner of the limits

# FIGURES BEYOND THE BINDING ROWS
# (name, about, bench, printed figures, corners, swept over the input ends)
FIGURES = (
    ("ron", "Channel on-resistance at 0.3, 0.7 and 1.3 V, and the worst over the range", "ron",
     ("ron_03_ohm", "ron_07_ohm", "ron_13_ohm", "ron_max_ohm"), ALL, False),
    ("leak_zero", "Leakage from three off channels with their inputs at 0 V, bus at each range end", "leak",
     ("leak_zero_na",), ("ff_hot", "tt"), True),
    ("kick", "Kick when ch1 closes 20 ns after ch0 opens, with both inputs at the same level, as the peak "
     "movement of out and of the bus and the time from the break until out is back within 1 mV", "kick",
     ("kick_out_mv", "kick_bus_mv", "kick_recover_ns"), ALL, True),
    ("first_select", "Settling to 1 mV of the first select after en rises with no channel selected",
     "first_select", ("settle_ns",), ALL, True),
    ("powerdown", "Supply current with en low and the buffer input at 0.3 V, 1.3 V and vdd", "powerdown",
     ("pd_low_ua", "pd_top_ua", "pd_vdd_ua", "pd_ua"), "powerdown", False),
    ("startup", "Output error and supply current after a 100 us supply ramp", "startup",
     ("err_mv", "idd_ua"), ALL, False),
    ("psrr", "VDD rejection at 100 kHz", "psrr", ("psrr_db",), ALL, True),
)
UNITS = {"ohm": "Ohm", "na": "nA", "mv": "mV", "ns": "ns", "ua": "uA", "db": "dB", "v": "V"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


# CORNERS

def corner_names():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def row_corners(name):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for row in config.get("spec", []):
        if row["name"] == name:
            if "corners" not in row:
                raise FigureError(f"{CONFIG}: row {name} names no corners")
            return list(row["corners"])
    raise FigureError(f"{CONFIG}: no row {name}")


def figure_corners(corners):
    if corners is ALL:
        return corner_names()
    if isinstance(corners, str):
        return row_corners(corners)
    unknown = [corner for corner in corners if corner not in corner_names()]
    if unknown:
        raise FigureError(f"corners {', '.join(unknown)} are not in the limits")
    return list(corners)


# RUNS

def command_line(bench, corner, swept, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if swept:
        command += ["--at", "vin=" + ",".join(f"{vin:g}" for vin in INPUTS)]
    return command + ["-j", "2", "--out", str(folder)]


def simulate(bench, corner, swept, runs):
    folder = runs / bench / corner
    command = command_line(bench, corner, swept, folder.relative_to(ROOT))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{corner}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return command, result


def run_points(folder, bench, corner, swept):
    base = folder / "spec" / bench
    if not swept:
        return {None: base / corner}
    return {vin: base / f"{corner}_vin_{vin:g}" for vin in INPUTS}


# Every figure must be printed exactly once, by the deck or by its post script.
def printed(point, names):
    values = {name: [] for name in names}
    for log in ("run.log", "post.log"):
        path = point / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
            if match and match.group(1) in values:
                values[match.group(1)].append(float(match.group(2)))
    found = {}
    for name, numbers in values.items():
        if len(numbers) != 1:
            raise FigureError(f"{point}: {name} printed {len(numbers)} times, not once")
        found[name] = numbers[0]
    return found


def meas_failures(point):
    # A failed meas keeps its old value and the deck still prints it, so the log is read for it.
    log = point / "run.log"
    if not log.is_file():
        raise FigureError(f"{log}: file is missing")
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines()
           if re.search(r"\bfailed!|^\s*error\b", line, re.IGNORECASE)]
    if bad:
        raise FigureError(f"{log}: {bad[0]}")


# signoff heads each cell in cells.spice with its name, followed by "extracted by Magic" for a layout
def netlist(point):
    cells = point / "cells.spice"
    deck = point / "run.sp"
    if not cells.is_file() or not deck.is_file():
        raise FigureError(f"{point}: cells.spice or run.sp is missing")
    if not re.search(r"^\.include\s+cells\.spice\s*$", deck.read_text(), re.MULTILINE):
        raise FigureError(f"{deck}: does not include cells.spice")
    text = cell_netlists(cells)
    if not text:
        raise FigureError(f"{cells}: names no lufmuxbuf cell")
    return text


def cell_netlists(cells):
    parts = []
    for line in cells.read_text().splitlines():
        match = re.match(r"^\*\s+lufmuxbuf(?:_(\w+))?(,.*)?$", line)
        if match:
            kind = "extracted" if "extracted" in (match.group(2) or "") else "schematic"
            parts.append(f"{kind} {match.group(1) or 'IP'}")
    return ", ".join(sorted(parts))


def conditions(point):
    match = re.search(r"^\* run at (.+)$", (point / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise FigureError(f"{point / 'run.sp'}: no corner line")
    return match.group(1)


def collect(name, bench, names, corner, swept, runs):
    command, result = simulate(bench, corner, swept, runs)
    entry = {"command": " ".join(command), "points": []}
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise FigureError(f"{name} at {corner}: signoff sim exited with {result.returncode}: "
                          + (lines[0] if lines else "no output"))
    for vin, point in run_points(runs / bench / corner, bench, corner, swept).items():
        if not point.is_dir():
            raise FigureError(f"{point}: run folder is missing")
        meas_failures(point)
        entry["points"].append({"vin": vin, "values": printed(point, names), "netlist": netlist(point),
                                "conditions": conditions(point)})
    return entry


# FRAGMENT

def unit(name):
    return UNITS[name.rsplit("_", 1)[1]]


def number(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def fragment(report):
    state = " with uncommitted changes to circuits, benches, measure or signoff" if report["dirty"] else ""
    lines = ["<!-- generated by measure/datasheet_figures.py (make datasheet-figures), do not edit -->", "",
             f"Run: `make datasheet-figures` at commit {report['commit']}{state}, one `signoff sim` "
             f"of one bench at one corner at a time.", ""]
    for figure in report["figures"]:
        corners = list(figure["corners"])
        swept = figure["swept"]
        lines += [f"### {figure['about']}", "",
                  "| Figure | " + ("Input | " if swept else "") + " | ".join(corners) + " | Netlist |",
                  "|---|" + ("---|" if swept else "") + "---|" * len(corners) + "---|"]
        inputs = list(INPUTS) if swept else [None]
        for name in figure["printed"]:
            for vin in inputs:
                cells, netlists = [], set()
                for corner in corners:
                    run = figure["corners"][corner]
                    point = next((point for point in run.get("points", []) if point["vin"] == vin), None)
                    if point is None:
                        cells.append("failed")
                        continue
                    cells.append(number(point["values"][name]))
                    netlists.add(point["netlist"])
                where = f"{vin:g} V | " if swept else ""
                lines.append(f"| {figure['bench']}.{name} ({unit(name)}) | {where}" + " | ".join(cells)
                             + f" | {'; '.join(sorted(netlists)) or 'none'} |")
        lines += ["", "Runs:", ""]
        for corner in corners:
            run = figure["corners"][corner]
            lines.append(f"- `{run['command']}`" + (f" failed: {run['error']}" if "error" in run else ""))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures beyond the binding rows")
    parser.add_argument("--runs", default="build/datasheet/runs")
    parser.add_argument("--out", default="build/datasheet")
    arguments = parser.parse_args(argv)

    try:
        head, dirty = revision(ROOT, ("circuits", "benches", "measure", "signoff"))
        runs = (ROOT / arguments.runs).resolve()
        out = (ROOT / arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        report = {"generator": "measure/datasheet_figures.py (make datasheet-figures)",
                  "commit": head, "dirty": dirty, "figures": []}
        failures = []
        for name, about, bench, names, corners, swept in FIGURES:
            figure = {"name": name, "about": about, "bench": bench, "printed": list(names), "swept": swept,
                      "corners": {}}
            for corner in figure_corners(corners):
                try:
                    figure["corners"][corner] = collect(name, bench, names, corner, swept, runs)
                    print(f"datasheet_figures: {bench} {corner} done")
                except FigureError as error:
                    command = " ".join(command_line(bench, corner, swept, (runs / bench / corner).relative_to(ROOT)))
                    figure["corners"][corner] = {"command": command, "error": str(error)}
                    failures.append(str(error))
                    print(f"datasheet_figures: error: {error}", file=sys.stderr)
            report["figures"].append(figure)

        (out / "figures.json").write_text(json.dumps(report, indent=1) + "\n")
        (out / "figures.md").write_text(fragment(report))
        print(f"datasheet_figures: wrote {out / 'figures.json'} and {out / 'figures.md'}")
        if failures:
            raise FigureError(f"{len(failures)} runs failed")
    except (FigureError, RevisionError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_figures: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
