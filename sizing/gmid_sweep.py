#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gmid import COLUMNS

DEVICES = {
    "sg13_hv_nmos": {"lengths_um": [0.45, 0.6, 1.0, 2.0, 4.0], "polarity": 1},
    "sg13_hv_pmos": {"lengths_um": [0.4, 0.6, 1.0, 2.0, 4.0], "polarity": -1},
}
PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 125]
VDS_V = [0.3, 0.6, 1.2]
VSB_V = [0.0, 0.8, 1.6]
VGS_STOP_V = 2.0
VGS_STEP_V = 0.01
WIDTH_UM = 10.0
FINGERS = 1
WORKERS = 2

PARAMETERS = ["ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss"]


class SweepError(RuntimeError):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    corner = ngspice / "models" / "cornerMOShv.lib"
    osdi = [ngspice / "osdi" / "psp103.osdi", ngspice / "osdi" / "psp103_nqs.osdi"]
    for path in [corner, *osdi]:
        if not path.is_file():
            raise SweepError(f"kit file not found: {path}")
    return corner, osdi


def instance(length_index, bias_index):
    return f"x{length_index}{bias_index}"


def vector(device, length_index, bias_index, parameter):
    return f"@n.{instance(length_index, bias_index)}.n{device}[{parameter}]"


def write_deck(folder, device, process, temp, corner):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths_um"]
    lines = [f"* gm/id sweep {device} {process} {temp} C", f".lib {corner} mos_{process}", f".temp {temp}"]

    # Sources are flipped for the PMOS, so every sweep value is a magnitude.
    if polarity > 0:
        lines += ["vg g 0 dc 0", "vd d 0 dc 0"]
    else:
        lines += ["vg 0 g dc 0", "vd 0 d dc 0"]
    for bias_index, vsb in enumerate(VSB_V):
        if polarity > 0:
            lines.append(f"vb{bias_index} 0 b{bias_index} dc {vsb}")
        else:
            lines.append(f"vb{bias_index} b{bias_index} 0 dc {vsb}")

    # DEVICES
    for length_index, length in enumerate(lengths):
        for bias_index in range(len(VSB_V)):
            lines.append(
                f"{instance(length_index, bias_index)} d g 0 b{bias_index} {device} "
                f"w={WIDTH_UM}u l={length}u ng={FINGERS}"
            )

    # CONTROL
    vectors = ["v(g)", "v(d)"] + [f"v(b{i})" for i in range(len(VSB_V))]
    for length_index in range(len(lengths)):
        for bias_index in range(len(VSB_V)):
            vectors += [vector(device, length_index, bias_index, p) for p in PARAMETERS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=10", "save " + " ".join(vectors)]
    for drain_index, vds in enumerate(VDS_V):
        lines += [f"alter vd dc = {vds}", f"dc vg 0 {VGS_STOP_V} {VGS_STEP_V}",
                  f"wrdata vds{drain_index}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    (folder / "sweep.cir").write_text("\n".join(lines))


def read_wrdata(path):
    if not path.is_file():
        raise SweepError(f"no output {path}")
    text = path.read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows:
        raise SweepError(f"no data in {path}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SweepError(f"non-numeric data in {path}: {error}") from error
    if data.shape[1] != len(header):
        raise SweepError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    return {name: data[:, index] for index, name in enumerate(header)}


def collect(folder, device):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths_um"]
    points = round(VGS_STOP_V / VGS_STEP_V) + 1
    vgs = np.linspace(0.0, VGS_STOP_V, points)
    blocks = []
    for drain_index, vds in enumerate(VDS_V):
        path = folder / f"vds{drain_index}.txt"
        data = read_wrdata(path)
        if len(data["v(g)"]) != points:
            raise SweepError(f"{path}: {len(data['v(g)'])} points, expected {points}")

        # A failed dc leaves the previous plot current, so every bias is read back.
        checks = [("v(g)", polarity * vgs), ("v(d)", polarity * vds)]
        checks += [(f"v(b{i})", -polarity * vsb) for i, vsb in enumerate(VSB_V)]
        for name, expected in checks:
            if not np.allclose(data[name], expected, atol=1e-6):
                raise SweepError(f"{path}: {name} does not match the requested bias")

        for length_index, length in enumerate(lengths):
            for bias_index, vsb in enumerate(VSB_V):
                value = {p: data[vector(device, length_index, bias_index, p)] for p in PARAMETERS}
                # PSP's cgg leaves out the overlaps, so they are added to give the
                # total gate capacitance an ac drive at the gate would see.
                cgg = value["cgg"] + value["cgsol"] + value["cgdol"] + value["lp_cgbov"]
                ones = np.ones(points)
                blocks.append(np.column_stack([
                    length * ones, WIDTH_UM * ones, FINGERS * ones, vgs, vds * ones, vsb * ones,
                    value["ids"] / WIDTH_UM,
                    value["gm"] / WIDTH_UM,
                    value["gmb"] / WIDTH_UM,
                    value["gds"] / WIDTH_UM,
                    value["gm"] / value["ids"],
                    value["gm"] / value["gds"],
                    cgg / WIDTH_UM,
                    value["gm"] / (2 * math.pi * cgg),
                    value["vth"],
                    value["vdss"],
                ]))
    table = np.vstack(blocks)
    if not np.all(np.isfinite(table)):
        bad = sorted({COLUMNS[c] for c in np.nonzero(~np.isfinite(table))[1]})
        raise SweepError(f"non-finite values in {', '.join(bad)}")
    if np.any(table[:, COLUMNS.index("id_per_um_a")] <= 0):
        raise SweepError("drain current not positive at some points")
    return table


def run_one(out, device, process, temp, corner, osdi):
    name = f"{device}_{process}_{temp}"
    folder = out / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("vds*.txt"):
        old.unlink()
    init = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    write_deck(folder, device, process, temp, corner)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"{name}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    try:
        table = collect(folder, device)
    except SweepError as error:
        raise SweepError(f"{name}: {error}") from error
    for raw in folder.glob("vds*.txt"):
        raw.unlink()
    np.savetxt(out / f"{name}.csv", table, delimiter=",", header=",".join(COLUMNS), comments="",
               fmt="%.9g")
    return name, len(table)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    out = args.out.resolve()

    try:
        corner, osdi = kit_paths()
    except SweepError as error:
        print(f"gmid_sweep: {error}", file=sys.stderr)
        return 1

    jobs = [(device, process, temp) for device in DEVICES for process in PROCESSES
            for temp in TEMPERATURES]
    start = time.monotonic()
    failures = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_one, out, *job, corner, osdi) for job in jobs]
        for future in futures:
            try:
                name, rows = future.result()
                print(f"{name}: {rows} rows")
            except SweepError as error:
                failures += 1
                print(f"gmid_sweep: {error}", file=sys.stderr)
    print(f"{len(jobs) - failures} of {len(jobs)} tables written to {out} "
          f"in {time.monotonic() - start:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
