import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wire_loads  # noqa: E402

SCRIPT = ROOT / "measure" / "wire_loads.py"
CASES = ROOT / "tests" / "cases" / "wire_loads"


def run(top="top.spice", core="core.spice", channel="channel.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), "--top", str(CASES / top), "--core", str(CASES / core),
                           "--channel", str(CASES / channel)], cwd=ROOT, capture_output=True, text=True)


# KNOWN ANSWERS
# bus: 22.5 fF on the macro less four channels of 2 fF and the core's 10 fF on inp
# out: 27 fF less 25 fF on out and inn, where the core's 4 fF between inn and out is inside the joined net

def test_known_loads():
    bus, out = wire_loads.wire_loads(CASES / "top.spice", CASES / "core.spice", CASES / "channel.spice")
    assert bus == pytest.approx(4.5e-15, rel=1e-6)
    assert out == pytest.approx(2.0e-15, rel=1e-6)


def test_printed_figures():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["bus_wire_ff = 4.50", "out_wire_ff = 2.00"]


def test_capacitor_between_joined_nets_is_inside():
    caps = [("inn", "out", 4e-15), ("out", "vss", 1e-15), ("vss", "inn", 2e-15)]
    assert wire_loads.load(caps, ["out", "inn"]) == pytest.approx(3e-15)
    assert wire_loads.load(caps, ["out"]) == pytest.approx(5e-15)


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("3meg", 3e6), ("0.2p", 0.2e-12),
                                         ("c=4e-15", None)])
def test_numbers(text, value):
    if value is None:
        with pytest.raises(wire_loads.WireError):
            wire_loads.number(text)
    else:
        assert wire_loads.number(text) == pytest.approx(value)


# INPUTS THAT MUST FAIL

def test_leaves_larger_than_macro_fail():
    result = run(top="top_short.spice")
    assert result.returncode == 2
    assert "less than its leaves" in result.stderr


def test_missing_netlist_fails():
    result = run(core="absent.spice")
    assert result.returncode == 2
    assert "absent.spice" in result.stderr


def test_garbled_value_fails():
    result = run(top="garbled.spice")
    assert result.returncode == 2
    assert "not a number" in result.stderr


def test_net_without_capacitor_fails():
    with pytest.raises(wire_loads.WireError, match="no capacitor on inp"):
        wire_loads.load([("bus", "vss", 1e-15)], ["inp"])
