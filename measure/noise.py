#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SPECTRUM_FILE = "noise_spectrum.raw"
TOTAL_FILE = "noise_total.raw"
NETLIST_FILE = "cells.spice"
DENSITY_HZ = 100e3
TOP = 5
TOTAL_AGREEMENT = 0.05       # ngspice's own integral against the trapezoid over the spectrum
RPPD_DEVICE = ".nr1"         # the kit's rppd is a subcircuit around one r3_cmc instance NR1
TOTAL_PREFIX = "onoise_total_"


# ASCII RAW FILES

def read_raw(path):
    """Variable names and a points x variables array of an ngspice ASCII raw file with one plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a noise plot")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data contains nan or inf")
    return names, table


def column(names, table, name, path):
    if name not in names:
        raise MeasureError(f"{path}: no vector {name}")
    return table[:, names.index(name)]


# CONTRIBUTORS

def device_totals(names, values):
    """Integrated output noise of each device, V rms, from the per-source vectors of the summary plot.

    A device's own vector is the one whose name is the prefix of its noise sources' names, so the
    devices are found from the vectors and never from instance names of the schematic. Its value is
    not used, because for OSDI devices it is not the sum of its sources, while the sources add up to
    onoise_total. Names repeat (a MOS has two flicker vectors), so every position counts."""
    entries = [(name[len(TOTAL_PREFIX):], value) for name, value in zip(names, values)
               if name.startswith(TOTAL_PREFIX)]
    labels = {name for name, _ in entries}
    devices = {name for name in labels if any(other.startswith(name + "_") for other in labels)}
    power = {}
    for name, value in entries:
        if name in devices:
            continue
        owners = [device for device in devices if name.startswith(device + "_")]
        owner = max(owners, key=len) if owners else name
        power[owner] = power.get(owner, 0.0) + value ** 2
    return {name: math.sqrt(value) for name, value in power.items()}


def instance_path(device):
    """xdut.xcore.x12 from n.xdut.xcore.x12.nsg13_hv_pmos; rs0 from rs0."""
    if "." not in device:
        return device
    kind, _, rest = device.partition(".")
    parts = rest.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else rest


def netlist_lines(path):
    """Instance name to its line, for instances that appear once in the run's netlist."""
    if not os.path.isfile(path):
        return {}
    seen = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0][0] in "xXmMrR" and not line.startswith("."):
                seen.setdefault(fields[0].lower(), []).append(" ".join(
                    field for field in fields[1:] if "=" not in field or field.startswith(("w=", "l="))))
    return {name: lines[0] for name, lines in seen.items() if len(lines) == 1}


# MEASUREMENT

def measure(folder):
    spectrum_path = os.path.join(folder, SPECTRUM_FILE)
    total_path = os.path.join(folder, TOTAL_FILE)
    names, spectrum = read_raw(spectrum_path)
    frequency = column(names, spectrum, "frequency", spectrum_path)
    output = column(names, spectrum, "onoise_spectrum", spectrum_path)
    referred = column(names, spectrum, "inoise_spectrum", spectrum_path)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{spectrum_path}: frequency is not increasing")
    if not frequency[0] <= DENSITY_HZ <= frequency[-1]:
        raise MeasureError(f"{spectrum_path}: {DENSITY_HZ:g} Hz is outside the sweep")

    total_names, totals = read_raw(total_path)
    if totals.shape[0] != 1:
        raise MeasureError(f"{total_path}: {totals.shape[0]} points, expected one")
    total = float(column(total_names, totals, "onoise_total", total_path)[0])
    if not total > 0:
        raise MeasureError(f"{total_path}: onoise_total is {total}")
    trapezoid = math.sqrt(float(np.sum(np.diff(frequency) * (output[1:] ** 2 + output[:-1] ** 2) / 2)))
    if abs(trapezoid / total - 1) > TOTAL_AGREEMENT:
        raise MeasureError(f"onoise_total {total:.4g} V and the spectrum's integral {trapezoid:.4g} V disagree")

    density = math.exp(np.interp(math.log(DENSITY_HZ), np.log(frequency), np.log(referred)))

    devices = device_totals(total_names, totals[0])
    if not devices:
        raise MeasureError(f"{total_path}: no per-device vectors (noise needs a points-per-summary argument)")
    rppd = [name for name in devices if name.endswith(RPPD_DEVICE)]
    if not rppd:
        raise MeasureError(f"{total_path}: no rppd device among the noise vectors")
    rppd_power = sum(devices[name] ** 2 for name in rppd)
    if rppd_power == 0:
        raise MeasureError(f"the {len(rppd)} rppd devices contribute exactly zero noise")

    power = total ** 2
    if abs(sum(value ** 2 for value in devices.values()) / power - 1) > TOTAL_AGREEMENT:
        raise MeasureError(f"{total_path}: the noise sources do not add up to onoise_total")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    shares = [(name, value ** 2 / power) for name, value in ranked[:TOP]]
    return {"total_v": total, "density": density, "shares": shares, "rppd_share": rppd_power / power,
            "rppd_count": len(rppd)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated output noise, input-referred density and the "
                                                 "largest contributors of an ngspice noise run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        wrdata.run_folder(arguments.folder)
        result = measure(arguments.folder)
    except MeasureError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    netlist = netlist_lines(os.path.join(arguments.folder, NETLIST_FILE))
    for rank, (name, share) in enumerate(result["shares"], start=1):
        path = instance_path(name)
        line = netlist.get(path.split(".")[-1], "")
        print(f"contributor {rank}: {path} ({line}) {100 * share:.1f}%" if line
              else f"contributor {rank}: {path} {100 * share:.1f}%")
    figures = {"noise_uv": 1e6 * result["total_v"], "noise_in_nv": 1e9 * result["density"],
               "noise_rppd_pct": 100 * result["rppd_share"]}
    figures.update({f"noise_share_{rank}_pct": 100 * share
                    for rank, (_, share) in enumerate(result["shares"], start=1)})
    return wrdata.print_figures("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
