#!/usr/bin/env python3
import argparse
import re
import sys

# SPICE scale suffixes, longest first so that meg wins over m
SCALE = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12),
         ("f", 1e-15), ("a", 1e-18)]
CHANNELS = 4


class WireError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise WireError(f"{text!r} is not a number")
    value, suffix = float(match[1]), match[2]
    for name, scale in SCALE:
        if suffix.startswith(name):
            return value * scale
    if suffix:
        raise WireError(f"{text!r} has an unknown suffix")
    return value


def capacitors(path):
    """[(node, node, farads)] of the capacitors in an extracted netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().replace("\n+", " ").splitlines()
    except OSError as error:
        raise WireError(f"{path}: {error.strerror}") from error
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise WireError(f"{path}: capacitor line too short: {line!r}")
        found.append((fields[1].lower(), fields[2].lower(), number(fields[3].split("=")[-1])))
    if not found:
        raise WireError(f"{path}: no capacitor")
    return found


def load(caps, nets, path="netlist"):
    """Capacitance from the nets to everything else; a capacitor between two of the nets is inside them."""
    nets = {net.lower() for net in nets}
    touching = [value for first, second, value in caps if (first in nets) != (second in nets)]
    if not touching:
        raise WireError(f"{path}: no capacitor on {' '.join(sorted(nets))}")
    return sum(touching)


def wire_loads(top, core, channel):
    """Bus and out wire loads in F: the macro's extraction less what the leaves' own put on those nets."""
    top_caps, core_caps, channel_caps = capacitors(top), capacitors(core), capacitors(channel)
    bus = load(top_caps, ["bus"], top) - CHANNELS * load(channel_caps, ["bus"], channel) - load(core_caps, ["inp"], core)
    out = load(top_caps, ["out"], top) - load(core_caps, ["out", "inn"], core)
    for name, value in (("bus", bus), ("out", out)):
        if value <= 0:
            raise WireError(f"{name}: the macro holds {value * 1e15:.3g} fF less than its leaves")
    return bus, out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire loads of bus and out from the extracted macro and its leaves")
    parser.add_argument("--top", required=True, help="extracted lufmuxbuf")
    parser.add_argument("--core", required=True, help="extracted lufmuxbuf_core")
    parser.add_argument("--channel", required=True, help="extracted lufmuxbuf_channel")
    args = parser.parse_args(argv)
    try:
        bus, out = wire_loads(args.top, args.core, args.channel)
    except WireError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"bus_wire_ff = {bus * 1e15:.2f}")
    print(f"out_wire_ff = {out * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
