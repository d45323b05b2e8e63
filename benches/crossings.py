#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from revision import RevisionError, revision  # noqa: E402
CONFIG = ROOT / "signoff" / "lufmuxbuf.toml"
LIMITS = ROOT / "signoff" / "lufmuxbuf.limits.toml"
BEGIN = "<!-- crossings table begin -->"
END = "<!-- crossings table end -->"


class CrossingError(Exception):
    pass


# CORNERS OUTSIDE THE LOCKED LIMITS
# ss_cold is a locked corner and is repeated only so that its 3.6 V twin can be read beside it.
CORNERS = (
    ("ss_cold", "ss", 2.7, -40, "wcs", "locked corner, for comparison"),
    ("ss_cold_3v6", "ss", 3.6, -40, "wcs", "slow and cold at the high supply"),
    ("ff_hot_2v7", "ff", 2.7, 125, "bcs", "fast and hot at the low supply"),
    ("ff_cold_2v7", "ff", 2.7, -40, "bcs", "fast and cold at the low supply"),
    ("ss_hot_pbcs", "ss", 2.7, 125, "bcs", "slow transistors, rppd and cap_cmim at bcs"),
    ("ss_cold_pbcs", "ss", 2.7, -40, "bcs", "slow transistors, rppd and cap_cmim at bcs"),
    ("ff_hot_pwcs", "ff", 3.6, 125, "wcs", "fast transistors, rppd and cap_cmim at wcs"),
    ("ff_cold_pwcs", "ff", 3.6, -40, "wcs", "fast transistors, rppd and cap_cmim at wcs"),
)

# SHORTEST BENCH OF EACH BLOCK
BENCHES = ("stb", "ron", "leak", "startup")

# (block, row, figure, where a limit comes from)
FIGURES = (
    ("amplifier", "pm", "stb.pm_deg", "limits"),
    ("amplifier", "gain", "stb.gain_db", "limits"),
    ("channel", "ron_max", "ron.ron_max_ohm", None),
    ("channel", "leak", "leak.leak_na", "limits"),
    ("channel", "leak_zero", "leak.leak_zero_na", None),
    ("bias", "startup", "startup.err_mv", "config"),
)
UNITS = {"ron_max": "Ohm", "leak_zero": "nA"}
ABOUT = {
    "ron_max": "Channel on-resistance, worst over 0.3 to 1.3 V",
    "leak_zero": "Leakage from three off channels with their inputs at 0 V",
}
INPUTS = [0.3, 1.3]


def corner_table(name, process, vdd, temp, passives):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp,
            "res": passives, "cap": passives, "hbt": passives}


# CONFIGURATION
# Cells, benches and limits are read from the sign-off configuration, so a layout key given to a
# cell there is simulated here too.

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def table_text(header, table):
    return "\n".join([header] + [f"{key} = {toml_value(value)}" for key, value in table.items()]) + "\n"


def rows_by_name(tables):
    return {row["name"]: row for row in tables.get("spec", [])}


def compose(config, limits):
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise CrossingError(f"{CONFIG.name} has no bench {', '.join(missing)}")
    sources = {"limits": rows_by_name(limits), "config": rows_by_name(config)}

    parts = [f"kind = {toml_value(limits['kind'])}\nkit = {toml_value(limits['kit'])}\n",
             table_text("[models]", {"no_liberty": limits["models"]["no_liberty"]}),
             table_text("[library]", config["library"])]
    # the top level's wire loads and the compiled model reach the decks through [spice]
    if "spice" in config:
        parts.append(table_text("[spice]", config["spice"]))
    for name, process, vdd, temp, passives, _ in CORNERS:
        parts.append(table_text("[[corner]]", corner_table(name, process, vdd, temp, passives)))
    for cell in config["cell"]:
        parts.append(table_text("[[cell]]", cell))
    for name in BENCHES:
        parts.append(table_text("[[bench]]", benches[name]))

    for _, row, figure, source in FIGURES:
        if source is None:
            table = {"name": row, "about": ABOUT[row], "figure": figure, "unit": UNITS[row], "stretch": True}
        else:
            found = sources[source].get(row)
            if found is None or found["figure"] != figure:
                raise CrossingError(f"row {row} with figure {figure} is not in the {source}")
            table = {key: found[key] for key in ("name", "about", "figure", "min", "max", "unit") if key in found}
        if figure.split(".")[0] in ("stb", "leak"):
            table["at"] = {"vin": INPUTS}
        parts.append(table_text("[[spec]]", table))
    return "\n".join(parts)


# RUNS

def cell_sources(config):
    return {cell["name"]: "extracted" if "layout" in cell else "schematic" for cell in config["cell"]}


def bench_netlists(folder, sources):
    """Which listed cells each bench simulated, and from which netlist, read off its cells.spice."""
    netlists = {}
    for bench in BENCHES:
        found = set()
        for cells in (folder / "spec" / bench).glob("*/cells.spice"):
            names = set(re.findall(r"^\.subckt\s+(\S+)", cells.read_text(), re.MULTILINE | re.IGNORECASE))
            found |= {f"{sources[name]} {name.removeprefix('lufmuxbuf_')}" for name in names if name in sources}
        if found:
            netlists[bench] = ", ".join(sorted(found))
    return netlists


def simulate(config_path, corner, folder):
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), *BENCHES,
               "--corner", corner, "-j", "2", "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder.parent / f"{corner}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise CrossingError(f"{corner}: signoff sim wrote no values.csv (see {log})")
    return read_values(values), read_status(folder / "spec" / "table.md"), result.returncode


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            match = re.search(r"vin=([0-9.]+)", record["where"])
            vin = float(match.group(1)) if match else None
            values[(record["row"], vin)] = (float(record["value"]), record["netlist"])
    return values


def read_status(path):
    status = {}
    if not path.is_file():
        return status
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


# TABLE

def limit_text(config_rows, row):
    found = config_rows.get(row)
    if found is None or found.get("stretch"):
        return "none"
    if "min" in found:
        return f"at least {found['min']:g} {found['unit']}"
    return f"at most {found['max']:g} {found['unit']}"


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def render(results, config_rows, run_name):
    about = {row["about"]: name for name, row in config_rows.items()}
    lines = [BEGIN, "", f"Run: {run_name}.", "",
             "| Corner | Process | vdd (V) | Temperature (C) | rppd, cap_cmim | Crossing |",
             "|---|---|---|---|---|---|"]
    for name, process, vdd, temp, passives, note in CORNERS:
        lines.append(f"| {name} | {process} | {vdd} | {temp} | {passives} | {note} |")

    names = [corner[0] for corner in CORNERS]
    lines += ["", "| Block | Figure | Limit | " + " | ".join(names) + " | Netlist |",
              "|---|---|---|" + "---|" * len(names) + "---|"]
    missing = []
    for block, row, figure, _ in FIGURES:
        inputs = INPUTS if figure.split(".")[0] in ("stb", "leak") else [None]
        for vin in inputs:
            cells = []
            netlists = set()
            for corner in names:
                values = results[corner][0]
                found = values.get((row, vin))
                if found is None:
                    cells.append("no value")
                    missing.append(f"{row} {corner} vin={vin}")
                    continue
                value, netlist = found
                by_bench = results[corner][3] if len(results[corner]) > 3 else {}
                netlists.add(by_bench.get(figure.split(".")[0], netlist))
                cells.append(number(value))
            label = f"{figure}" + (f" at {vin} V" if vin is not None else "")
            netlist = ", ".join(sorted(netlists)) or "none"
            lines.append(f"| {block} | {label} | {limit_text(config_rows, row)} | " + " | ".join(cells)
                         + f" | {netlist} |")
    missed = []
    for corner in names:
        for title, verdict in results[corner][1].items():
            if not verdict.startswith(("met", "measured")):
                missed.append(f"{about.get(title, title)} at {corner} ({verdict})")
    lines += ["", "Rows that signoff does not report as met: " + ("; ".join(missed) if missed else "none") + ".",
              "", END]
    return "\n".join(lines), missing


def write_doc(path, table):
    text = path.read_text() if path.is_file() else ""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingError(f"{path} must hold exactly one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + table + tail)


def run_name():
    commit, changed = revision(ROOT, ("circuits", "benches", "signoff"))
    state = " with uncommitted changes to circuits, benches or signoff" if changed else ""
    return f"`make crossings` (`signoff sim` of {', '.join(BENCHES)}, one corner at a time) at commit {commit}{state}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest bench of each block at the range crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    arguments = parser.parse_args(argv)
    try:
        config = tomllib.loads(CONFIG.read_text())
        limits = tomllib.loads(LIMITS.read_text())
        out = (ROOT / arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        config_path = out / "crossings.toml"
        config_path.write_text(compose(config, limits))
        config_rows = rows_by_name(tomllib.loads(config_path.read_text()))

        results = {}
        for corner in CORNERS:
            results[corner[0]] = simulate(config_path, corner[0], out / corner[0])
            results[corner[0]] += (bench_netlists(out / corner[0], cell_sources(config)),)
            print(f"crossings: {corner[0]} done, signoff sim exit {results[corner[0]][2]}")
        table, missing = render(results, config_rows, run_name())
        write_doc(ROOT / arguments.doc, table)
        print(table)
        if missing:
            raise CrossingError("no value for " + ", ".join(missing))
    except (CrossingError, RevisionError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
