#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import tian  # noqa: E402
from decks import compose, lp_mode  # noqa: E402
from wrdata import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "lufmuxbuf.limits.toml"
DECK = ROOT / "benches" / "stb.sp"
INPUTS = (0.3, 1.3)


class SpreadError(Exception):
    pass


# HEADER FOR ANOTHER CORNER

# Each pattern must match exactly once, so a header whose form has changed fails
# here instead of silently keeping the typical models.
HEADER_LINES = (
    (r"(cornerMOShv\.lib\s+mos_)\w+", lambda corner: corner["process"]),
    (r"(cornerMOSlv\.lib\s+mos_)\w+", lambda corner: corner["process"]),
    (r"(cornerRES\.lib\s+res_)\w+", lambda corner: corner["res"]),
    (r"(cornerCAP\.lib\s+cap_)\w+", lambda corner: corner["cap"]),
    (r"(cornerHBT\.lib\s+hbt_)\w+", lambda corner: corner["hbt"]),
    (r"(cornerDIO\.lib\s+dio_)\w+", lambda corner: corner["process"]),
    (r"(\.temp\s+)\S+", lambda corner: str(corner["temp"])),
    (r"(\.param\s+vdd\s*=\s*)\S+", lambda corner: str(corner["vdd"])),
)


def header_for(text, corner):
    for pattern, value in HEADER_LINES:
        text, count = re.subn(pattern, lambda match: match.group(1) + value(corner), text)
        if count != 1:
            raise SpreadError(f"header has {count} lines matching {pattern}, expected one")
    return text


def spread(figures):
    if len(figures) < 2:
        raise SpreadError("fewer than two phase margins")
    values = list(figures.values())
    return max(values) - min(values)


# ONE STB RUN

def run_stb(folder, header, netlist, vin, lp=0):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "stb.sp"
    deck.write_text(compose(DECK, header, netlist, {"vin": vin, "lp": lp}))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpreadError(f"ngspice failed in {folder}")
    try:
        figures = tian.margins(*tian.loop_gain(str(folder)))
    except tian.MeasureError as error:
        raise SpreadError(f"{folder}: {error}")
    return figures["pm_deg"]


def main():
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise SpreadError(f"{name} is not set")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        corners = tomllib.loads(LIMITS.read_text())["corner"]
        lp = lp_mode(os.environ)

        figures = {}
        for corner in corners:
            for vin in INPUTS:
                folder = Path(os.environ["SIGNOFF_DIR"]) / f"{corner['name']}_vin{vin}"
                margin = run_stb(folder, header_for(header, corner), netlist, vin, lp)
                figures[(corner["name"], vin)] = margin
                print(f"pm_{corner['name']}_{round(vin * 10):02d}_deg = {margin:.4g}")
        print(f"spread_deg = {spread(figures):.4g}")
    except (SpreadError, MeasureError, OSError, KeyError) as error:
        print(f"pm_spread: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
