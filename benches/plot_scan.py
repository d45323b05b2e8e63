#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np


def main(source, target):
    with open(source) as handle:
        names = handle.readline().split()
    data = np.loadtxt(source, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or "v(out)" not in names:
        sys.exit(f"plot_scan: {source} is not a scan record")
    column = {name: index for index, name in enumerate(names)}
    time_us = data[:, column["time"]] * 1e6

    figure, (inputs, selects) = plot.subplots(2, 1, figsize=(6, 4), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    for channel in range(4):
        inputs.plot(time_us, data[:, column[f"v(s{channel})"]], linestyle="--", linewidth=0.8,
                    label=f"in{channel}")
    inputs.plot(time_us, data[:, column["v(out)"]], color="black", linewidth=1.2, label="out")
    inputs.set_ylabel("V")
    inputs.set_ylim(0, 1.5)
    inputs.legend(loc="upper left", fontsize=7, ncol=5)
    inputs.set_title("Channel scan, tt, schematic", fontsize=9)
    for channel in range(4):
        selects.plot(time_us, data[:, column[f"v(sel{channel})"]], linewidth=0.8, label=f"sel{channel}")
    selects.plot(time_us, data[:, column["v(en)"]], color="gray", linewidth=0.8, label="en")
    selects.set_xlabel("time (us)")
    selects.set_ylabel("V")
    selects.legend(loc="upper left", fontsize=6, ncol=5)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_scan.py SCAN_DAT PNG")
    main(sys.argv[1], sys.argv[2])
