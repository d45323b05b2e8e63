#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import json
import math
import os
import random
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import settle  # noqa: E402
from wrdata import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "lufmuxbuf.limits.toml"
CAP_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
DATA_FILE = "chunk.dat"
SUMMARY_FILE = "model_scan.json"

# SCAN TIMING
CHANNELS = 4
GAP = 20e-9
# Dwell and first break of a chunk in each mode. With lp high the slowest full switch on transistors
# settles in 653 ns (ss_hot), so that mode dwells 1 us.
TIMINGS = {0: {"dwell": 500e-9, "lead": 1e-6}, 1: {"dwell": 1000e-9, "lead": 2e-6}}
EDGE = 1e-9
ENABLE_AT = 100e-9
SETTLED_SPAN = 100e-9       # out must hold still this long before the first break
SOURCE_DELAY = 10e-9        # a released source moves this long after its select falls
SAMPLE_BEFORE = 1e-9        # end-of-dwell sample, ahead of the next break
STEP = 1e-9
EDGE_TOLERANCE = 2e-9

# SOURCE LEVELS
LOW, HIGH = 0.3, 1.3
END_SHARE = 0.2
BAND = 1e-3

# FIXTURE
SOURCE_RESISTANCE = "10k"
DRIVE_RESISTANCE = "1k"
LOAD = "XCload out 0 cap_cmim w=38.47u l=38.47u"
NODES = ("in0", "in1", "in2", "in3", "sel0", "sel1", "sel2", "sel3", "en", "lp", "ibias", "out", "vdd", "0")
SELECTS = tuple(f"v(sel{channel})" for channel in range(CHANNELS))
SOURCES = tuple(f"v(s{channel})" for channel in range(CHANNELS))
COLUMNS = ("v(out)",) + SOURCES + SELECTS
FITTED = ("a0", "fp1", "fp2", "fz", "sr_rise", "sr_fall", "vos", "ron0", "ron1", "ron2",
          "ileak_low", "ileak_high", "cbus", "iq", "tmirror")
FITTED_LP = ("a0_lp", "fp1_lp", "fp2_lp", "fz_lp", "sr_rise_lp", "sr_fall_lp", "vos_lp", "iq_lp", "tmirror_lp")
LOG_ERRORS = ("unrecognized", "error", "out of bounds", "timestep too small", "aborted", "fatal")


class ScanError(Exception):
    pass


# SELECT ORDER AND SOURCE LEVELS

def draw_level(generator):
    pick = generator.random()
    if pick < END_SHARE:
        return LOW if pick < END_SHARE / 2 else HIGH
    return round(LOW + (HIGH - LOW) * generator.random(), 6)


def scan_order(switches, seed):
    """Channel and source level of every selection, entry 0 being the one selected ahead of the first switch."""
    if switches < 1:
        raise ScanError("at least one switch is needed")
    generator = random.Random(seed)
    channels = [int(generator.random() * CHANNELS)]
    levels = [draw_level(generator)]
    for _ in range(switches):
        channels.append((channels[-1] + 1 + int(generator.random() * (CHANNELS - 1))) % CHANNELS)
        levels.append(draw_level(generator))
    return channels, levels


def chunks(switches, size):
    return [(first, min(size, switches - first)) for first in range(0, switches, size)]


def break_time(index, timing):
    return timing["lead"] + index * (GAP + timing["dwell"])


def chunk_plan(channels, levels, first, count, timing):
    """Select and source waveforms of switches first to first + count - 1, as (time, value) points.

    Switch j deselects channels[j] and then selects channels[j + 1]. A source takes the level of its
    channel's next selection once its select has fallen, so it never moves while its channel is on.
    """
    if first < 0 or count < 1 or first + count >= len(channels):
        raise ScanError(f"chunk of {count} switches from {first} is outside the order of {len(channels) - 1}")
    last = first + count

    start = {}
    for index in range(first + 1, len(channels)):
        start.setdefault(channels[index], levels[index])
    for index in range(first - 1, -1, -1):
        start.setdefault(channels[index], levels[index])
    start[channels[first]] = levels[first]

    selects = [[(0.0, 1.0 if channel == channels[first] else 0.0)] for channel in range(CHANNELS)]
    sources = [[(0.0, start.get(channel, 0.5 * (LOW + HIGH)))] for channel in range(CHANNELS)]
    upcoming = [None] * len(channels)
    following = {}
    for index in range(len(channels) - 1, -1, -1):
        upcoming[index] = following.get(channels[index])
        following[channels[index]] = index

    switches = []
    for index in range(first, last):
        old, new = channels[index], channels[index + 1]
        released = break_time(index - first, timing)
        made = released + GAP
        selects[old] += [(released, 1.0), (released + EDGE, 0.0)]
        selects[new] += [(made, 0.0), (made + EDGE, 1.0)]
        later = upcoming[index]
        if later is not None and levels[later] != sources[old][-1][1]:
            moved = released + SOURCE_DELAY
            sources[old] += [(moved, sources[old][-1][1]), (moved + EDGE, levels[later])]
        switches.append({"index": index, "channel": new, "level": levels[index + 1],
                         "break": released, "make": made, "end": made + timing["dwell"]})
    return {"selects": selects, "sources": sources, "switches": switches, "stop": break_time(count, timing)}


# DECK

def pwl(points, scale=1.0):
    pairs = [f"{time:.9e} {value * scale:.6f}" for time, value in points]
    lines = ["PWL("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def check_instance(text):
    lines = [line for line in text.splitlines() if line[:1] in ("N", "n")]
    if len(lines) != 1:
        raise ScanError(f"the deck holds {len(lines)} N lines, not one")
    fields = lines[0].split()
    if len(fields) != len(NODES) + 2:
        raise ScanError(f"the N line has {len(fields) - 2} nodes, not {len(NODES)}: {lines[0]}")


def chunk_deck(plan, corner, cap_library, card, instance, osdi, title, lp):
    vdd = float(corner["vdd"])
    lines = [title,
             f".lib {cap_library} cap_{corner['cap']}",
             f".temp {corner['temp']}",
             card,
             "",
             "* SUPPLY AND REFERENCE",
             f"Vdd vdd 0 {vdd}",
             "Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)",
             "",
             "* INPUTS THROUGH THE SOURCE RESISTANCE"]
    for channel, points in enumerate(plan["sources"]):
        lines.append(f"Vs{channel} s{channel} 0 {pwl(points)}")
        lines.append(f"Rs{channel} s{channel} in{channel} {SOURCE_RESISTANCE}")
    lines += ["", "* ENABLE, MODE AND ONE-HOT SELECTS",
              f"Ven end 0 PWL(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {vdd})",
              f"Ren end en {DRIVE_RESISTANCE}",
              f"Vlp lpd 0 {lp * vdd}",
              f"Rlp lpd lp {DRIVE_RESISTANCE}"]
    for channel, points in enumerate(plan["selects"]):
        lines.append(f"Vsel{channel} sel{channel}d 0 {pwl(points, vdd)}")
        lines.append(f"Rsel{channel} sel{channel}d sel{channel} {DRIVE_RESISTANCE}")
    vectors = " ".join(COLUMNS)
    lines += ["", instance, LOAD + "           ; 2.22 pF, never below 2 pF at bcs", "",
              ".control",
              f"pre_osdi {osdi}",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              f"save {vectors}",
              f"tran {STEP:.0e} {plan['stop']:.9e} 0 {STEP:.0e}",
              f"wrdata {DATA_FILE} {vectors}",
              ".endc",
              ".end", ""]
    text = "\n".join(lines)
    check_instance(text)
    return text


def check_ngspice_log(text, check_log):
    try:
        verdict = check_log(text)
    except Exception as error:
        raise ScanError(f"model log check: {error}") from error
    if verdict not in (None, True) and verdict:
        raise ScanError(f"model log check: {verdict}")
    lowered = text.lower()
    for word in LOG_ERRORS:
        if word in lowered:
            line = next(line for line in text.splitlines() if word in line.lower())
            raise ScanError(f"ngspice log: {line.strip()}")


# MEASUREMENT

def settle_switch(time, out, start, end, band):
    """Settling time from the break into the band around the final value, None when out never settles."""
    final_time, final_out = settle.window_samples(time, out, end - settle.FINAL_WINDOW, end)
    final = np.sum(np.diff(final_time) * (final_out[1:] + final_out[:-1])) / (2 * settle.FINAL_WINDOW)

    window_time, window_out = settle.window_samples(time, out, start, end)
    error = window_out - final
    step = -error[0]
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last == len(error) - 1:
        return None, step
    settled = settle.interpolate_time(window_time, error, last, math.copysign(band, error[last]))
    if settled > end - settle.FINAL_WINDOW:
        return None, step
    return settled - start, step


def measure_record(columns, plan, vdd, band=BAND):
    for name in ("time",) + COLUMNS:
        if name not in columns:
            raise MeasureError(f"column {name} is missing")
    time = columns["time"]
    out = columns["v(out)"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if time[-1] < plan["stop"] - STEP:
        raise MeasureError(f"record ends at {time[-1] * 1e6:.4f} us, before {plan['stop'] * 1e6:.4f} us")

    switches = plan["switches"]
    before = (time >= switches[0]["break"] - SETTLED_SPAN) & (time <= switches[0]["break"])
    if np.ptp(out[before]) > band:
        raise MeasureError(f"out moves {np.ptp(out[before]) * 1e3:.3f} mV ahead of the first break, not settled")

    rising, falling = settle.select_edges(time, [columns[name] for name in SELECTS])
    windows = settle.switch_windows(rising, falling, time[-1])
    if len(windows) != len(switches):
        raise MeasureError(f"{len(windows)} switches in the record, {len(switches)} scheduled")

    results = []
    for (start, end), switch in zip(windows, switches):
        if abs(start - switch["break"]) > EDGE_TOLERANCE or abs(end - switch["end"]) > EDGE_TOLERANCE:
            raise MeasureError(f"switch {switch['index']} runs {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                               f"scheduled {switch['break'] * 1e9:.1f} to {switch['end'] * 1e9:.1f} ns")
        # Each look-up works on the slice of its own switch, because interpolating on the whole chunk
        # costs seconds a chunk.
        first, last = np.searchsorted(time, [start - EDGE_TOLERANCE, end + EDGE_TOLERANCE])
        part = slice(max(first - 1, 0), last + 1)
        part_time = time[part]

        middle = 0.5 * (switch["make"] + switch["end"])
        high = [channel for channel, name in enumerate(SELECTS)
                if np.interp(middle, part_time, columns[name][part]) > vdd / 2]
        if high != [switch["channel"]]:
            raise MeasureError(f"switch {switch['index']} selects {high}, scheduled {switch['channel']}")

        sample = switch["end"] - SAMPLE_BEFORE
        source = float(np.interp(sample, part_time, columns[SOURCES[switch["channel"]]][part]))
        if abs(source - switch["level"]) > 1e-5:
            raise MeasureError(f"switch {switch['index']} source at {source:.6f} V, scheduled {switch['level']:.6f} V")
        error = float(np.interp(sample, part_time, out[part])) - source

        settled, step = settle_switch(part_time, out[part], start, end, band)
        results.append({"index": switch["index"], "channel": switch["channel"], "level_v": switch["level"],
                        "step_mv": step * 1e3, "error_mv": error * 1e3,
                        "settle_ns": None if settled is None else settled * 1e9})
    return results


def measure_file(path, plan, vdd):
    return measure_record(settle.read_wrdata(str(path)), plan, vdd)


# SUMMARY

def percentile(values, share):
    value = float(np.percentile(np.array(values, dtype=float), share, method="higher"))
    return None if math.isinf(value) else value


def summarize(results, corner, lp, seed, switches):
    if len(results) < switches:
        raise ScanError(f"{len(results)} switches measured, {switches} requested")
    errors = [abs(result["error_mv"]) for result in results]
    settling = [math.inf if result["settle_ns"] is None else result["settle_ns"] for result in results]
    return {
        "corner": corner,
        "lp": lp,
        "source": "model",
        "switches": len(results),
        "seed": seed,
        "gap_ns": GAP * 1e9,
        "dwell_ns": TIMINGS[lp]["dwell"] * 1e9,
        "band_mv": BAND * 1e3,
        "error_mv": {"worst": max(errors), "p99_9": percentile(errors, 99.9)},
        "settle_ns": {name: percentile(settling, share)
                      for name, share in (("p50", 50), ("p90", 90), ("p99", 99), ("p99_9", 99.9), ("max", 100))},
        "failures": sum(1 for value in settling if math.isinf(value)),
    }


# RUNS

def load_helpers(folder):
    path = Path(folder) / "model_deck.py"
    if not path.is_file():
        raise ScanError(f"{path}: file is missing")
    spec = importlib.util.spec_from_file_location("model_deck", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("model_card", "instance_line", "check_log"):
        if not callable(getattr(module, name, None)):
            raise ScanError(f"{path}: no function {name}")
    return module


def read_parameters(path, corner, lp):
    try:
        content = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ScanError(f"{path}: {error}") from error
    if content.get("corner") != corner:
        raise ScanError(f"{path}: parameters of corner {content.get('corner')!r}, not {corner}")
    if content.get("lp") != lp:
        raise ScanError(f"{path}: parameters of a run with lp {content.get('lp')!r}, not {lp}")
    parameters = content.get("parameters")
    if not isinstance(parameters, dict):
        raise ScanError(f"{path}: no parameters table")
    missing = [name for name in FITTED + (FITTED_LP if lp else ()) if name not in parameters]
    if missing:
        raise ScanError(f"{path}: no {', '.join(missing)}")
    return parameters


def read_corner(limits, name):
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if corner["name"] == name:
            return corner
    raise ScanError(f"{limits}: no corner {name}")


def cap_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ScanError("PDK_ROOT is not set")
    path = Path(root) / CAP_LIBRARY
    if not path.is_file():
        raise ScanError(f"{path}: file is missing")
    return path


def run_chunk(number, first, count, context):
    folder = context["out"] / "chunks" / f"{number:03d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    plan = chunk_plan(context["channels"], context["levels"], first, count, TIMINGS[context["lp"]])
    helpers = context["helpers"]
    deck = chunk_deck(plan, context["corner"], context["cap_library"], context["card"],
                      helpers.instance_line(list(NODES)), context["osdi"],
                      f"lufmuxbuf channel scan on the model, lp {context['lp']}, switches {first} to {first + count - 1}",
                      context["lp"])
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    try:
        check_ngspice_log(log, helpers.check_log)
        if result.returncode != 0:
            raise ScanError(f"ngspice exit {result.returncode} (see {folder / 'ngspice.log'})")
        results = measure_file(folder / DATA_FILE, plan, float(context["corner"]["vdd"]))
    except (ScanError, MeasureError) as error:
        raise ScanError(f"chunk {number}: {error}") from error
    (folder / DATA_FILE).unlink()
    return results


def write_switches(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long channel-scan record on the Verilog-A model at one corner")
    parser.add_argument("--parameters", required=True, help="model_parameters.json of the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lp", type=int, choices=(0, 1), required=True, help="level of the lp pin")
    parser.add_argument("--osdi", required=True, help="compiled model")
    parser.add_argument("--out", required=True)
    parser.add_argument("--switches", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--chunk", type=int, default=500, help="switches a run")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1)
    parser.add_argument("--va", default=str(ROOT / "models" / "lufmuxbuf.va"))
    parser.add_argument("--helpers", default=str(ROOT / "measure"), help="folder of model_deck.py")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.chunk < 1:
            raise ScanError("--chunk must be positive")
        osdi = Path(arguments.osdi).resolve()
        if not osdi.is_file():
            raise ScanError(f"{osdi}: file is missing")
        helpers = load_helpers(arguments.helpers)
        parameters = read_parameters(arguments.parameters, arguments.corner, arguments.lp)
        channels, levels = scan_order(arguments.switches, arguments.seed)
        out = Path(arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        context = {"out": out, "lp": arguments.lp, "channels": channels, "levels": levels, "helpers": helpers, "osdi": osdi,
                   "corner": read_corner(arguments.limits, arguments.corner), "cap_library": cap_library(),
                   "card": helpers.model_card(parameters, arguments.va)}

        results = []
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_chunk, number, first, count, context)
                       for number, (first, count) in enumerate(chunks(arguments.switches, arguments.chunk))]
            try:
                for number, future in enumerate(futures):
                    results += future.result()
                    print(f"model_scan: {arguments.corner} lp {arguments.lp} chunk {number + 1} of {len(futures)} measured",
                          flush=True)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        summary = summarize(results, arguments.corner, arguments.lp, arguments.seed, arguments.switches)
        summary["chunk"] = arguments.chunk
        summary["parameters"] = str(Path(arguments.parameters).resolve())
        write_switches(out / "switches.csv", results)
        (out / SUMMARY_FILE).write_text(json.dumps(summary, indent=2) + "\n")
        print(json.dumps(summary, indent=2))
    except (ScanError, MeasureError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"model_scan: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
