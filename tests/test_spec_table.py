import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import spec_table  # noqa: E402
from spec_table import TableError  # noqa: E402

MAX_ROW = {"name": "settle", "max": 500, "unit": "ns"}
MIN_ROW = {"name": "pm", "min": 55, "unit": "deg"}
POINTS = [("tt vin=0.3", 66.2), ("tt vin=1.3", 65.7), ("ff_cold vin=1.3", 61.5), ("ss_hot vin=0.3", 68.4)]


# WORST AND TYPICAL

@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_worst_picks_the_side_of_the_limit(points):
    assert spec_table.worst(MIN_ROW, points) == ("ff_cold vin=1.3", 61.5)
    assert spec_table.worst(MAX_ROW, points) == ("ss_hot vin=0.3", 68.4)


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_typical_is_the_worse_end_at_tt(points):
    assert spec_table.typical(MIN_ROW, points) == ("tt vin=1.3", 65.7)
    assert spec_table.typical(MAX_ROW, points) == ("tt vin=0.3", 66.2)
    assert spec_table.typical(MAX_ROW, [("ff_hot", 1.0)]) is None


def test_limit_text():
    assert spec_table.limit_text(MIN_ROW) == "at least 55 deg"
    assert spec_table.limit_text({"name": "x", "min": 1, "max": 2, "unit": "V"}) == "at least 1 and at most 2 V"
    with pytest.raises(TableError, match="no limit"):
        spec_table.limit_text({"name": "x", "unit": "V"})


# VALUES FILE

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npm,tt vin=0.3,66.2,deg,schematic\npm,tt vin=1.3,65.7,deg,schematic\n")
    assert spec_table.read_values(path) == {"pm": [("tt vin=0.3", 66.2), ("tt vin=1.3", 65.7)]}


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\npm,tt,high,deg,schematic\n",
                                  "row,where,unit\npm,tt,deg\n"])
def test_read_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        spec_table.read_values(path)


def test_read_values_missing(tmp_path):
    with pytest.raises(TableError, match="missing"):
        spec_table.read_values(tmp_path / "values.csv")


# NETLISTS

def test_source_reads_the_cell_headers(tmp_path):
    for point in ("tt", "ss_hot"):
        folder = tmp_path / "spec" / "stb" / point
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells\n* lufmuxbuf_core, extracted by Magic\n.subckt a\n"
                                            "* lufmuxbuf_channel\n.subckt b\n")
    assert spec_table.source(tmp_path, {"figure": "stb.pm_deg"}) == "extracted core, schematic channel"


def test_source_refuses_mixed_netlists(tmp_path):
    for point, text in (("tt", "* lufmuxbuf_core, extracted by Magic\n"), ("ss_hot", "* lufmuxbuf_core\n")):
        folder = tmp_path / "spec" / "stb" / point
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    with pytest.raises(TableError, match="different netlists"):
        spec_table.source(tmp_path, {"figure": "stb.pm_deg"})


def test_source_without_runs(tmp_path):
    with pytest.raises(TableError, match="no cells.spice"):
        spec_table.source(tmp_path, {"figure": "stb.pm_deg"})


# THE RUN AGAINST THE TREE

def test_check_inputs_catches_a_changed_file(tmp_path):
    (tmp_path / "report.json").write_text('{"inputs": {"benches/stb.sp": "0000"}}')
    with pytest.raises(TableError, match="benches/stb.sp"):
        spec_table.check_inputs(tmp_path)


def test_check_inputs_without_report(tmp_path):
    with pytest.raises(TableError, match="missing"):
        spec_table.check_inputs(tmp_path)


# CONFIGURATIONS

def test_rows_of_a_configuration_with_a_locked_include():
    kinds = [kind for kind, _ in spec_table.rows(ROOT / "signoff" / "lufmuxbuf.toml")]
    assert kinds.count("binding") == 9 and kinds.count("stretch") == 2 and "own" in kinds
    assert kinds.index("own") > kinds.index("stretch") > kinds.index("binding")


def test_rows_of_a_configuration_without_locked_rows():
    kinds = {kind for kind, _ in spec_table.rows(ROOT / "signoff" / "lufmuxbuf_channel.toml")}
    assert kinds == {"own"}


def test_config_of_a_run_without_configuration(tmp_path):
    with pytest.raises(TableError, match="no configuration"):
        spec_table.config_of(tmp_path / "lufmuxbuf_none")


def test_source_names_the_extracted_ip(tmp_path):
    folder = tmp_path / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench settle\n* lufmuxbuf, extracted by Magic\n.subckt a\n")
    assert spec_table.source(tmp_path, {"figure": "settle.settle_ns"}) == "extracted IP"
