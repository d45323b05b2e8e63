#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from revision import RevisionError, revision  # noqa: E402

CONFIG = "signoff/lufmuxbuf.toml"
AMP = Path("circuits/lufmuxbuf_amp.spice")
SOURCES = ("circuits", "benches", "measure", "models", "signoff", "Makefile")  # what the copies simulate
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
SETTLE_CORNERS = ("ss_hot", "ff_cold")
INPUTS = (0.3, 1.3)
MODES = (0, 1)
MODE_NAMES = {0: "nominal (lp low)", 1: "low power (lp high)"}
DIRECTIONS = ("rise", "fall")
SPREAD_LIMIT_DEG = 10.0

# The settle deck gives the same figure on every run, and a step four times finer moves it by less than
# 0.5 ns, so a growth beyond 2 ns is the circuit and not the measurement.
SETTLE_TOLERANCE_NS = 2.0


class SweepError(Exception):
    pass


# WIDTH OF THE RZ DEVICE IN A COPY
XMZ_LINE = re.compile(r"^(XMZ\s.*?\bw\s*=\s*)([^\s;]+)", re.M | re.I)


def set_width(text, width_um):
    result, count = XMZ_LINE.subn(lambda match: f"{match.group(1)}{width_um:g}u", text)
    if count != 1:
        raise SweepError(f"{AMP} has {count} XMZ lines with a width, expected one")
    return result


def copy_tree(root, folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout:
        raise SweepError("git ls-files listed nothing")
    if folder.exists():
        shutil.rmtree(folder)
    for name in listed.stdout.split("\0"):
        if not name:
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)


# FIGURES FROM THE RUN FOLDERS
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+?)_lp_(?P<lp>[0-9.]+)(?:_vin_(?P<vin>[0-9.]+))?$")


def read_figure(path, name):
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    found = [value for key, value in FIGURE.findall(path.read_text()) if key == name]
    if len(found) != 1:
        raise SweepError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SweepError(f"{path}: {name} = {found[0]} is not a number") from error
    if not math.isfinite(value):
        raise SweepError(f"{path}: {name} = {found[0]} is not finite")
    return value


def run_folders(spec, bench):
    folders = {}
    for folder in sorted((spec / bench).glob("*")):
        match = RUN_NAME.match(folder.name)
        if not match or not folder.is_dir():
            raise SweepError(f"{folder}: run folder name not understood")
        vin = match["vin"]
        key = (match["corner"], round(float(match["lp"])), None if vin is None else round(float(vin), 3))
        folders[key] = folder
    return folders


def folder_for(folders, bench, corner, mode, vin=None):
    key = (corner, mode, None if vin is None else round(vin, 3))
    if key not in folders:
        where = f"{corner} lp={mode}" + ("" if vin is None else f" vin={vin}")
        raise SweepError(f"no {bench} run at {where}")
    return folders[key]


@dataclass
class Result:
    width_um: float
    margins: dict = field(default_factory=dict)    # (mode, corner, vin) -> deg
    rz_gm6: dict = field(default_factory=dict)     # (mode, vin) -> ratio at tt
    settling: dict = field(default_factory=dict)   # (mode, corner, direction) -> ns


def read_result(width_um, runs):
    result = Result(width_um)
    folders = run_folders(runs / "stb" / "spec", "stb")
    for mode in MODES:
        for corner in CORNERS:
            for vin in INPUTS:
                folder = folder_for(folders, "stb", corner, mode, vin)
                result.margins[mode, corner, vin] = read_figure(folder / "post.log", "pm_deg")

    folders = run_folders(runs / "stb_op" / "spec", "stb_op")
    for mode in MODES:
        for vin in INPUTS:
            folder = folder_for(folders, "stb_op", "tt", mode, vin)
            result.rz_gm6[mode, vin] = read_figure(folder / "run.log", "rz_gm6")

    folders = run_folders(runs / "settle" / "spec", "settle")
    for mode in MODES:
        for corner in SETTLE_CORNERS:
            folder = folder_for(folders, "settle", corner, mode)
            for direction in DIRECTIONS:
                result.settling[mode, corner, direction] = read_figure(folder / "post.log",
                                                                       f"settle_{direction}_ns")
    return result


# SUMMARY AND CHOICE
def mode_margins(result, mode):
    values = [value for (each, _, _), value in result.margins.items() if each == mode]
    if not values:
        raise SweepError(f"W {result.width_um:g} um has no phase margin in mode lp={mode}")
    return values


def worst(result, mode):
    return min(mode_margins(result, mode))


def worst_place(result, mode):
    place = min((key for key in result.margins if key[0] == mode), key=lambda key: result.margins[key])
    return f"{place[1]}, {place[2]:g} V"


def spread(result, mode):
    values = mode_margins(result, mode)
    return max(values) - min(values)


def slower(result, mode, corner):
    # the settle row takes the slower direction
    try:
        return max(result.settling[mode, corner, direction] for direction in DIRECTIONS)
    except KeyError as error:
        raise SweepError(f"W {result.width_um:g} um has no settling time at {corner} lp={mode}") from error


def worst_overall(result):
    return min(worst(result, mode) for mode in MODES)


def rejections(result, reference, spread_limit=SPREAD_LIMIT_DEG, tolerance=SETTLE_TOLERANCE_NS):
    reasons = []
    for mode in MODES:
        if spread(result, mode) >= spread_limit:
            reasons.append(f"spread {spread(result, mode):.1f} deg at lp={mode}")
    for mode in MODES:
        for corner in SETTLE_CORNERS:
            value, limit = slower(result, mode, corner), slower(reference, mode, corner) + tolerance
            if value > limit:
                reasons.append(f"settling {value:.1f} ns against {limit - tolerance:.1f} ns at {corner} lp={mode}")
    return reasons


def choose(results, reference_um, spread_limit=SPREAD_LIMIT_DEG, tolerance=SETTLE_TOLERANCE_NS):
    by_width = {result.width_um: result for result in results}
    if reference_um not in by_width:
        raise SweepError(f"the reference width {reference_um:g} um was not swept")
    reference = by_width[reference_um]
    verdicts = {result.width_um: rejections(result, reference, spread_limit, tolerance) for result in results}
    kept = [result for result in results if not verdicts[result.width_um]]
    if not kept:
        raise SweepError("no width keeps the spread and the settling")
    best = max(kept, key=lambda result: (worst_overall(result), -abs(result.width_um - reference_um)))
    return best, verdicts


# TABLE
def settle_cell(result, mode, corner):
    return " / ".join(f"{result.settling[mode, corner, direction]:.1f}" for direction in DIRECTIONS)


def mode_table(results, mode):
    lines = [
        f"### {MODE_NAMES[mode].capitalize()}",
        "",
        "| W um | Rz*gm6 at tt (0.3 / 1.3 V) | Worst pm deg | Worst at | Spread deg | "
        "Settling ss_hot ns (rise / fall) | Settling ff_cold ns (rise / fall) |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        ratio = " / ".join(f"{result.rz_gm6[mode, vin]:.2f}" for vin in INPUTS)
        lines.append(f"| {result.width_um:g} | {ratio} | {worst(result, mode):.1f} | {worst_place(result, mode)} | "
                     f"{spread(result, mode):.1f} | {settle_cell(result, mode, 'ss_hot')} | "
                     f"{settle_cell(result, mode, 'ff_cold')} |")
    return lines


def render(results, best, verdicts, reference_um, commit, dirty, command, minutes, note=""):
    tree = f"commit {commit} with uncommitted changes" if dirty else f"commit {commit}"
    lines = [
        "# Rz device width sweep",
        "",
        f"Generated by `make rz-sweep` ({command}) on the sources of {tree}, in {minutes:.1f} min. "
        f"Each width of XMZ (L 1 um) is set in a copy of the tracked files, and every figure comes from "
        f"`signoff sim` on the schematic: stb at the five corners and both input ends, stb_op at tt, and "
        f"settle at ss_hot and ff_cold, each in both modes.",
        "",
    ]
    if note:
        lines += [note, ""]
    for mode in MODES:
        lines += mode_table(results, mode) + [""]

    lines += [
        "## Choice",
        "",
        f"The chosen width has the highest worst margin over both modes among the widths whose spread stays "
        f"under {SPREAD_LIMIT_DEG:g} deg in each mode and whose settling at ss_hot and ff_cold, in each "
        f"mode, is within {SETTLE_TOLERANCE_NS:g} ns of the {reference_um:g} um device. Settling is the "
        f"slower of the two directions, as in the settle row. The same deck gives the same figure on every "
        f"run, and a transient step four times finer moves it by less than 0.5 ns (doc/design_notes.md), "
        f"so a growth beyond {SETTLE_TOLERANCE_NS:g} ns comes from the circuit.",
        "",
        "| W um | Worst pm over both modes, deg | Verdict |",
        "|---|---|---|",
    ]
    for result in results:
        reasons = verdicts[result.width_um]
        verdict = "chosen" if result is best else ("kept" if not reasons else "; ".join(reasons))
        lines.append(f"| {result.width_um:g} | {worst_overall(result):.1f} | {verdict} |")
    reference = results_at(results, reference_um)
    margins = f"{worst(best, 0):.1f} deg in the nominal mode and {worst(best, 1):.1f} deg in the low-power mode"
    if best is reference:
        choice = (f"XMZ stays at W {best.width_um:g} um, the reference width, with a worst margin of {margins}. "
                  f"Every width with a higher worst margin is rejected above.")
    else:
        choice = (f"The rule chooses W {best.width_um:g} um, with a worst margin of {margins}, against "
                  f"{worst(reference, 0):.1f} and {worst(reference, 1):.1f} deg at {reference_um:g} um.")
    unbounded, _ = choose(results, reference_um, tolerance=math.inf)
    if unbounded is not best:
        choice += (f" On the margin and the spread alone the choice would be W {unbounded.width_um:g} um "
                   f"({worst_overall(unbounded):.1f} deg over both modes), so settling sets the width.")
    lines += ["", choice, ""]
    return "\n".join(lines)


def results_at(results, width_um):
    for result in results:
        if result.width_um == width_um:
            return result
    raise SweepError(f"no result at W {width_um:g} um")


# SIMULATIONS IN ONE COPY
def simulate(folder, cores, log):
    corners = ",".join(CORNERS)
    runs = [
        ("stb", ["--corner", corners, "--at", "vin=" + ",".join(f"{vin:g}" for vin in INPUTS)]),
        ("stb_op", ["--corner", "tt", "--at", "vin=" + ",".join(f"{vin:g}" for vin in INPUTS)]),
        ("settle", ["--corner", ",".join(SETTLE_CORNERS)]),
    ]
    modes = "lp=" + ",".join(str(mode) for mode in MODES)
    for bench, options in runs:
        command = ["signoff", "sim", CONFIG, bench, "--schematic", *options, "--at", modes,
                   "-j", str(cores), "--out", f"build/runs/{bench}"]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
        # signoff sim also exits non-zero on a missed row, so a failed run is told apart by its
        # message here and by its missing figures later.
        if done.returncode not in (0, 1) or "ERROR" in done.stdout + done.stderr:
            raise SweepError(f"{folder}: {bench} did not run, see {log.name}")


def check_width(folder, width_um):
    for bench in ("stb", "stb_op", "settle"):
        netlist = folder / f"build/runs/{bench}/netlists/lufmuxbuf_core.schematic.spice"
        if not netlist.is_file():
            raise SweepError(f"{netlist} is missing")
        found = [match.group(2) for match in XMZ_LINE.finditer(netlist.read_text())]
        if found != [f"{width_um:g}u"]:
            raise SweepError(f"{netlist}: XMZ width {found}, expected {width_um:g}u")


def sweep_width(root, out, width_um, cores):
    folder = out / f"w{width_um:g}"
    copy_tree(root, folder)
    amp = folder / AMP
    amp.write_text(set_width(amp.read_text(), width_um))

    built = subprocess.run(["make", "--no-print-directory", "model"], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise SweepError(f"{folder}: make model failed\n{built.stdout}{built.stderr}")
    with open(out / f"w{width_um:g}.log", "w") as log:
        simulate(folder, cores, log)
    check_width(folder, width_um)
    return read_result(width_um, folder / "build/runs")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--widths", default="7:16", help="first:last width in um, 1 um steps")
    parser.add_argument("--reference", type=float, default=14.0, help="width the settling is held against")
    parser.add_argument("--out", type=Path, default=ROOT / "build/rz_sweep")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/rz_sweep.md")
    parser.add_argument("--note", default="", help="a paragraph for the table's text")
    parser.add_argument("-j", dest="cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        first, last = (int(part) for part in args.widths.split(":"))
        widths = [float(width) for width in range(first, last + 1)]
        commit, dirty = revision(ROOT, SOURCES)
        start = time.monotonic()
        args.out.mkdir(parents=True, exist_ok=True)
        results = []
        for width_um in widths:
            result = sweep_width(ROOT, args.out, width_um, args.cores)
            print(f"W {width_um:g} um: Rz*gm6 tt {result.rz_gm6[0, INPUTS[0]]:.2f} / "
                  f"{result.rz_gm6[1, INPUTS[0]]:.2f}, worst pm {worst(result, 0):.1f} / {worst(result, 1):.1f} deg, "
                  f"spread {spread(result, 0):.1f} / {spread(result, 1):.1f} deg (lp=0 / lp=1)", flush=True)
            results.append(result)
        best, verdicts = choose(results, args.reference)
        minutes = (time.monotonic() - start) / 60
        command = f"python3 benches/rz_sweep.py --widths {args.widths} --reference {args.reference:g} -j {args.cores}"
        args.doc.write_text(render(results, best, verdicts, args.reference, commit, dirty, command, minutes,
                                   args.note))
    except (OSError, ValueError, SweepError, RevisionError) as error:
        print(f"rz_sweep: {error}", file=sys.stderr)
        return 1

    print(f"chosen: XMZ W {best.width_um:g} um, worst pm {worst_overall(best):.1f} deg over both modes "
          f"({minutes:.1f} min, table in {args.doc})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
