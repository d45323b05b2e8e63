import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pm_spread", ROOT / "benches" / "pm_spread.py")
pm_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm_spread)

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=3.3
"""

SS_HOT = {"name": "ss_hot", "process": "ss", "vdd": 2.7, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"}


# HEADER REWRITE

def test_header_takes_every_corner_value():
    text = pm_spread.header_for(HEADER, SS_HOT)
    assert "cornerMOShv.lib mos_ss" in text
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert "cornerDIO.lib dio_ss" in text
    assert ".temp 125" in text
    assert ".param vdd=2.7" in text
    assert "mos_tt" not in text and "typ" not in text and "3.3" not in text


@pytest.mark.parametrize("line", [".temp 27", ".param vdd=3.3", "cornerCAP.lib cap_typ"])
def test_header_missing_line_fails(line):
    broken = "\n".join(row for row in HEADER.splitlines() if line not in row)
    with pytest.raises(pm_spread.SpreadError):
        pm_spread.header_for(broken, SS_HOT)


def test_header_doubled_line_fails():
    with pytest.raises(pm_spread.SpreadError):
        pm_spread.header_for(HEADER + ".temp 27\n", SS_HOT)


# SPREAD

@pytest.mark.parametrize("values", [(61.0, 67.5, 64.0), (67.5, 64.0, 61.0), (64.0, 61.0, 67.5)])
def test_spread_in_any_order(values):
    figures = {(f"c{index}", 0.3): value for index, value in enumerate(values)}
    assert pm_spread.spread(figures) == pytest.approx(6.5)


def test_spread_needs_two_margins():
    with pytest.raises(pm_spread.SpreadError):
        pm_spread.spread({("tt", 0.3): 60.0})


# COMMAND

def test_command_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pm_spread.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# MODE FROM THE ROW

def test_stb_deck_takes_the_mode():
    deck = pm_spread.compose(pm_spread.DECK, "* header", "/cells.spice", {"vin": 0.3, "lp": 1})
    params = [line for line in deck.splitlines() if line.startswith(".param")]
    assert ".param lp=1" in params and ".param lp=0" not in params
    assert ".param vin=0.3" in params
    assert "Vlp lpd 0 {lp*vdd}" in deck.splitlines()
