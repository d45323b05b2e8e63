import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402

TABLES = ROOT / "build" / "gmid"


# Runs on the tables of make gmid and fails when they are absent.
def test_nmos_tt_27_gm_id_range():
    table = gmid.load(TABLES, "sg13_hv_nmos", "tt", 27)
    points = gmid.curve(table, 1.0, 0.6, 0.0)
    assert points["gm_id_per_v"].max() > 20
    top = np.argmax(points["vgs_v"])
    assert points["vgs_v"][top] > 1.999
    at_two_volts = points["gm_id_per_v"][top]
    assert at_two_volts < 8
