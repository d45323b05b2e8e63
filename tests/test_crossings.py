import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CONFIG = tomllib.loads(crossings.CONFIG.read_text())
LIMITS = tomllib.loads(crossings.LIMITS.read_text())


# COMPOSED CONFIGURATION

def test_compose_keeps_cells_and_adds_only_crossings():
    composed = tomllib.loads(crossings.compose(CONFIG, LIMITS))
    assert composed["cell"] == CONFIG["cell"]
    assert [bench["name"] for bench in composed["bench"]] == list(crossings.BENCHES)
    names = [corner["name"] for corner in composed["corner"]]
    assert names == [corner[0] for corner in crossings.CORNERS]
    assert "include" not in composed
    assert composed["spice"] == CONFIG["spice"]


def test_compose_takes_limits_unchanged():
    rows = crossings.rows_by_name(tomllib.loads(crossings.compose(CONFIG, LIMITS)))
    assert rows["pm"]["min"] == crossings.rows_by_name(LIMITS)["pm"]["min"]
    assert rows["leak"]["max"] == crossings.rows_by_name(LIMITS)["leak"]["max"]
    assert rows["startup"]["max"] == crossings.rows_by_name(CONFIG)["startup"]["max"]
    assert "corners" not in rows["leak"]
    assert rows["ron_max"]["stretch"] is True


def test_crossing_corners_differ_from_locked_ones():
    locked = {(corner["process"], corner["vdd"], corner["temp"], corner["res"]) for corner in LIMITS["corner"]}
    crossing = [(process, vdd, temp, passives) for name, process, vdd, temp, passives, _ in crossings.CORNERS
                if name != "ss_cold"]
    assert not locked & set(crossing)


def test_compose_fails_without_a_bench():
    config = dict(CONFIG, bench=[bench for bench in CONFIG["bench"] if bench["name"] != "ron"])
    with pytest.raises(crossings.CrossingError, match="no bench ron"):
        crossings.compose(config, LIMITS)


def test_compose_fails_without_a_row():
    limits = dict(LIMITS, spec=[row for row in LIMITS["spec"] if row["name"] != "pm"])
    with pytest.raises(crossings.CrossingError, match="row pm"):
        crossings.compose(CONFIG, limits)


# READING AND WRITING

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npm,x vin=1.3,61.8,deg,schematic\nron_max,x,460,Ohm,extracted\n")
    values = crossings.read_values(path)
    assert values[("pm", 1.3)] == (61.8, "schematic")
    assert values[("ron_max", None)] == (460.0, "extracted")


def test_write_doc_replaces_only_the_table(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(f"before\n{crossings.BEGIN}\nold\n{crossings.END}\nafter\n")
    crossings.write_doc(path, f"{crossings.BEGIN}\nnew\n{crossings.END}")
    assert path.read_text() == f"before\n{crossings.BEGIN}\nnew\n{crossings.END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{crossings.BEGIN}\n{crossings.BEGIN}\n{crossings.END}\n"])
def test_write_doc_needs_one_pair_of_markers(tmp_path, text):
    path = tmp_path / "crossings.md"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.write_doc(path, "table")


def test_missing_value_is_reported():
    config_rows = crossings.rows_by_name(tomllib.loads(crossings.compose(CONFIG, LIMITS)))
    results = {corner[0]: ({}, {}, 0) for corner in crossings.CORNERS}
    _, missing = crossings.render(results, config_rows, "test")
    assert len(missing) == 10 * len(crossings.CORNERS)


def test_bench_netlists_name_each_cell_and_its_source(tmp_path):
    for bench, names in (("stb", ("lufmuxbuf_core", "lufmuxbuf_channel")), ("ron", ("lufmuxbuf_channel",))):
        run = tmp_path / "spec" / bench / "x_vin_0.3"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("".join(f".subckt {name} a b\n.ends\n" for name in names))
    sources = {"lufmuxbuf_core": "extracted", "lufmuxbuf_channel": "schematic"}
    netlists = crossings.bench_netlists(tmp_path, sources)
    assert netlists == {"stb": "extracted core, schematic channel", "ron": "schematic channel"}


def test_bench_netlists_skip_a_bench_with_no_run(tmp_path):
    assert crossings.bench_netlists(tmp_path, {"lufmuxbuf_core": "extracted"}) == {}
