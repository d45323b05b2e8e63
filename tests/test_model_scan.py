import importlib.util
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


scan = load("model_scan")
table = load("model_scan_table")
sys.path.insert(0, str(ROOT / "measure"))
from wrdata import MeasureError  # noqa: E402

CORNERS = tomllib.loads(scan.LIMITS.read_text())["corner"]
VDD = 3.3
GRID = 0.5e-9
LOW_POWER = scan.TIMINGS[1]
NOMINAL = scan.TIMINGS[0]


# HELPERS

def edges(points):
    """Times at which a select starts to rise and to fall."""
    rises, falls = [], []
    for (time, value), (_, following) in zip(points, points[1:]):
        if following > value:
            rises.append(time)
        elif following < value:
            falls.append(time)
    return rises, falls


def value_at(points, time):
    return float(np.interp(time, [point[0] for point in points], [point[1] for point in points]))


def record(plan, taus):
    """Columns of a synthetic record: out relaxes from each make with its own time constant."""
    time = np.arange(0, plan["stop"] + GRID / 2, GRID)
    columns = {"time": time}
    for channel in range(scan.CHANNELS):
        select = plan["selects"][channel]
        source = plan["sources"][channel]
        columns[scan.SELECTS[channel]] = VDD * np.interp(time, [p[0] for p in select], [p[1] for p in select])
        columns[scan.SOURCES[channel]] = np.interp(time, [p[0] for p in source], [p[1] for p in source])
    out = np.full_like(time, columns[scan.SOURCES[plan_start_channel(plan)]][0])
    for switch, tau in zip(plan["switches"], taus):
        after = time >= switch["make"]
        start = out[after][0]
        out[after] = switch["level"] + (start - switch["level"]) * np.exp(-(time[after] - switch["make"]) / tau)
    columns["v(out)"] = out
    return columns


def plan_start_channel(plan):
    return next(channel for channel in range(scan.CHANNELS) if plan["selects"][channel][0][1] == 1.0)


def write_record(path, columns):
    names = ["time"] + list(scan.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def expected_settling(step, tau):
    # The window opens where the falling select crosses half of vdd, half an edge after the break.
    return scan.GAP - scan.EDGE / 2 + tau * math.log(abs(step) / scan.BAND)


def hand_plan():
    channels = [0, 1, 2, 3, 0, 2, 1]
    levels = [0.3, 1.3, 0.3, 0.3, 1.0, 0.55, 1.3]
    return channels, levels, scan.chunk_plan(channels, levels, 0, len(channels) - 1, NOMINAL)


# SELECT ORDER

def test_order_never_repeats_a_channel():
    channels, _ = scan.scan_order(10000, 7)
    assert len(channels) == 10001
    assert all(old != new for old, new in zip(channels, channels[1:]))
    assert set(channels) == set(range(scan.CHANNELS))
    shares = [channels.count(channel) / len(channels) for channel in range(scan.CHANNELS)]
    assert all(0.2 < share < 0.3 for share in shares)


def test_order_follows_the_seed():
    assert scan.scan_order(500, 3) == scan.scan_order(500, 3)
    assert scan.scan_order(500, 3)[0] != scan.scan_order(500, 4)[0]
    assert scan.scan_order(500, 3)[1] != scan.scan_order(500, 4)[1]


def test_levels_cover_the_range_with_ends():
    _, levels = scan.scan_order(10000, 11)
    assert min(levels) == scan.LOW and max(levels) == scan.HIGH
    assert all(scan.LOW <= level <= scan.HIGH for level in levels)
    ends = sum(1 for level in levels if level in (scan.LOW, scan.HIGH)) / len(levels)
    assert 0.17 < ends < 0.23
    inner = [level for level in levels if level not in (scan.LOW, scan.HIGH)]
    assert np.mean(inner) == pytest.approx(0.8, abs=0.02)


def test_order_needs_a_switch():
    with pytest.raises(scan.ScanError):
        scan.scan_order(0, 1)


def test_chunks_cover_every_switch_once():
    parts = scan.chunks(10000, 500)
    assert len(parts) == 20
    covered = [index for first, count in parts for index in range(first, first + count)]
    assert covered == list(range(10000))
    assert scan.chunks(1030, 500)[-1] == (1000, 30)


# SELECT AND SOURCE WAVEFORMS

@pytest.mark.parametrize("lp, dwell, lead", [(0, 500e-9, 1e-6), (1, 1000e-9, 2e-6)])
def test_selects_are_one_hot_with_gap_and_dwell(lp, dwell, lead):
    timing = scan.TIMINGS[lp]
    channels, levels = scan.scan_order(200, 5)
    plan = scan.chunk_plan(channels, levels, 100, 60, timing)
    falls = sorted(time for points in plan["selects"] for time in edges(points)[1])
    rises = sorted(time for points in plan["selects"] for time in edges(points)[0])
    assert len(falls) == len(rises) == 60
    assert falls[0] == pytest.approx(lead)
    for fall, rise in zip(falls, rises):
        assert rise - fall == pytest.approx(scan.GAP)
    for rise, fall in zip(rises, falls[1:]):
        assert fall - rise == pytest.approx(dwell)
    assert plan["stop"] - rises[-1] == pytest.approx(dwell)

    for switch in plan["switches"]:
        assert switch["end"] - switch["make"] == pytest.approx(dwell)
        gap = switch["break"] + scan.GAP / 2
        middle = switch["make"] + timing["dwell"] / 2
        assert [value_at(points, gap) for points in plan["selects"]] == [0.0] * scan.CHANNELS
        high = [channel for channel, points in enumerate(plan["selects"]) if value_at(points, middle) == 1.0]
        assert high == [switch["channel"]]


def test_sources_move_only_while_their_channel_is_off():
    channels, levels = scan.scan_order(300, 9)
    plan = scan.chunk_plan(channels, levels, 40, 200, NOMINAL)
    for switch, level in zip(plan["switches"], levels[41:241]):
        source = plan["sources"][switch["channel"]]
        assert switch["level"] == level
        for time in (switch["make"], switch["make"] + NOMINAL["dwell"] / 2, switch["end"]):
            assert value_at(source, time) == pytest.approx(level, abs=1e-9)
    assert value_at(plan["sources"][channels[40]], 0.0) == levels[40]


def test_next_chunk_starts_where_the_last_one_ends():
    channels, levels = scan.scan_order(100, 2)
    before = scan.chunk_plan(channels, levels, 0, 50, LOW_POWER)
    after = scan.chunk_plan(channels, levels, 50, 50, LOW_POWER)
    assert plan_start_channel(after) == before["switches"][-1]["channel"]
    assert after["sources"][plan_start_channel(after)][0][1] == before["switches"][-1]["level"]
    assert after["switches"][0]["index"] == 50


# DECK

@pytest.mark.parametrize("lp, level", [(0, "0.0"), (1, "2.7")])
def test_deck_holds_the_fixture(lp, level):
    channels, levels = scan.scan_order(20, 1)
    plan = scan.chunk_plan(channels, levels, 0, 20, scan.TIMINGS[lp])
    corner = next(corner for corner in CORNERS if corner["name"] == "ss_hot")
    instance = "N1 " + " ".join(scan.NODES) + " lufmuxbuf_model"
    deck = scan.chunk_deck(plan, corner, "/kit/cornerCAP.lib", ".model lufmuxbuf_model lufmuxbuf_va a0=1e4",
                           instance, "/abs/lufmuxbuf.osdi", "title", lp)
    assert ".lib /kit/cornerCAP.lib cap_wcs" in deck
    assert "Vdd vdd 0 2.7" in deck and ".temp 125" in deck
    assert "pre_osdi /abs/lufmuxbuf.osdi" in deck
    assert "tran 1e-09 " in deck and deck.split("tran ")[1].split("\n")[0].endswith(" 0 1e-09")
    assert deck.count(" 10k\n") == 4 and deck.count(" 1k\n") == 6
    assert "cap_cmim w=38.47u l=38.47u" in deck

    # the lp pin of the instance is driven at the mode's level
    assert scan.NODES[9] == "lp"
    assert f"Vlp lpd 0 {level}" in deck.splitlines() and "Rlp lpd lp 1k" in deck.splitlines()


def test_deck_refuses_a_short_instance():
    channels, levels = scan.scan_order(5, 1)
    plan = scan.chunk_plan(channels, levels, 0, 5, NOMINAL)
    instance = "N1 " + " ".join(scan.NODES[:-1]) + " lufmuxbuf_model"
    with pytest.raises(scan.ScanError, match="13 nodes"):
        scan.chunk_deck(plan, CORNERS[0], "/kit/cornerCAP.lib", ".model m lufmuxbuf_va", instance, "/x.osdi", "t", 0)


def test_log_with_an_unknown_parameter_fails():
    log = "Warning: Model issue on line 4 : .model lufmuxbuf_model ... unrecognized parameter (a00) - ignored\n"
    with pytest.raises(scan.ScanError, match="unrecognized"):
        scan.check_ngspice_log(log, lambda text: None)
    with pytest.raises(scan.ScanError, match="model log check"):
        scan.check_ngspice_log("clean\n", lambda text: "bad model")
    scan.check_ngspice_log("No. of Data Rows : 100\n", lambda text: None)


# MEASUREMENT

TAUS = [20e-9, 40e-9, 60e-9, 30e-9, 400e-9, 25e-9]


def test_settling_times_and_a_failure():
    _, _, plan = hand_plan()
    results = scan.measure_record(record(plan, TAUS), plan, VDD)
    assert [result["index"] for result in results] == list(range(6))

    steps = [result["step_mv"] * 1e-3 for result in results]
    assert steps[0] == pytest.approx(1.0, abs=1e-6)
    assert results[2]["settle_ns"] == 0.0
    assert results[4]["settle_ns"] is None
    for number in (0, 1, 3, 5):
        expected = expected_settling(steps[number], TAUS[number]) * 1e9
        assert results[number]["settle_ns"] == pytest.approx(expected, abs=0.3)

    assert abs(results[0]["error_mv"]) < 1e-6
    assert abs(results[4]["error_mv"]) > 10

    summary = scan.summarize(results, "tt", 0, 1, 6)
    assert summary["lp"] == 0 and summary["dwell_ns"] == pytest.approx(500)
    assert summary["failures"] == 1
    assert summary["settle_ns"]["max"] is None
    assert summary["error_mv"]["worst"] == pytest.approx(abs(results[4]["error_mv"]))


def test_record_through_a_file(tmp_path):
    _, _, plan = hand_plan()
    path = tmp_path / scan.DATA_FILE
    write_record(path, record(plan, [30e-9] * 6))
    results = scan.measure_file(path, plan, VDD)
    assert len(results) == 6
    assert all(result["settle_ns"] is not None for result in results)


def test_garbled_record_fails(tmp_path):
    _, _, plan = hand_plan()
    path = tmp_path / scan.DATA_FILE
    write_record(path, record(plan, [30e-9] * 6))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        scan.measure_file(path, plan, VDD)


def test_short_record_fails():
    _, _, plan = hand_plan()
    columns = record(plan, [30e-9] * 6)
    keep = columns["time"] < plan["switches"][4]["end"]
    with pytest.raises(MeasureError, match="record ends"):
        scan.measure_record({name: column[keep] for name, column in columns.items()}, plan, VDD)


def test_missing_switch_fails():
    _, _, plan = hand_plan()
    columns = record(plan, [30e-9] * 6)
    held = scan.SELECTS[plan["switches"][3]["channel"]]
    columns[held] = np.where(columns["time"] > plan["switches"][3]["break"], 0.0, columns[held])
    with pytest.raises(MeasureError, match="switches in the record"):
        scan.measure_record(columns, plan, VDD)


def test_missing_column_fails():
    _, _, plan = hand_plan()
    columns = record(plan, [30e-9] * 6)
    del columns["v(s2)"]
    with pytest.raises(MeasureError, match="v\\(s2\\) is missing"):
        scan.measure_record(columns, plan, VDD)


def test_unsettled_start_fails():
    _, _, plan = hand_plan()
    columns = record(plan, [30e-9] * 6)
    lead = NOMINAL["lead"]
    columns["v(out)"] = columns["v(out)"] + np.where(columns["time"] < lead, 0.05 * columns["time"] / lead, 0)
    with pytest.raises(MeasureError, match="not settled"):
        scan.measure_record(columns, plan, VDD)


def test_too_few_switches_fail():
    _, _, plan = hand_plan()
    results = scan.measure_record(record(plan, [30e-9] * 6), plan, VDD)
    with pytest.raises(scan.ScanError, match="6 switches measured, 7 requested"):
        scan.summarize(results, "tt", 0, 1, 7)


def typical_parameters():
    return json.loads((ROOT / "tests" / "cases" / "model_scan" / "typical_parameters.json").read_text())


def test_parameters_of_another_corner_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    source = typical_parameters()
    path.write_text(json.dumps(source))
    assert scan.read_parameters(path, "tt", 0)["a0"] == 1e4
    with pytest.raises(scan.ScanError, match="corner"):
        scan.read_parameters(path, "ss_hot", 0)
    del source["parameters"]["cbus"]
    path.write_text(json.dumps(source))
    with pytest.raises(scan.ScanError, match="cbus"):
        scan.read_parameters(path, "tt", 0)


def test_parameters_of_the_other_mode_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    source = typical_parameters()
    path.write_text(json.dumps(source))
    with pytest.raises(scan.ScanError, match="lp 0, not 1"):
        scan.read_parameters(path, "tt", 1)
    del source["lp"]
    path.write_text(json.dumps(source))
    with pytest.raises(scan.ScanError, match="lp None, not 0"):
        scan.read_parameters(path, "tt", 0)


def test_parameters_with_lp_high_need_the_low_power_set(tmp_path):
    path = tmp_path / "model_parameters.json"
    source = typical_parameters()
    source["lp"] = 1
    path.write_text(json.dumps(source))
    with pytest.raises(scan.ScanError, match="a0_lp"):
        scan.read_parameters(path, "tt", 1)
    source["parameters"].update({name + "_lp": source["parameters"][name] for name in scan.FITTED
                                 if name + "_lp" in scan.FITTED_LP})
    path.write_text(json.dumps(source))
    assert scan.read_parameters(path, "tt", 1)["a0_lp"] == 1e4


# TABLE

def summary_files(folder, changes=None):
    paths = []
    for lp, dwell in ((0, 500.0), (1, 1000.0)):
        for number, corner in enumerate(CORNERS):
            summary = {"corner": corner["name"], "lp": lp, "source": "model", "switches": 10000, "seed": 1,
                       "gap_ns": 20.0, "dwell_ns": dwell, "band_mv": 1.0, "chunk": 500,
                       "error_mv": {"worst": 0.1 + number + 10 * lp, "p99_9": 0.05},
                       "settle_ns": {"p50": 100.0, "p90": 120.0, "p99": 130.0, "p99_9": 140.0,
                                     "max": 150.0 + number + 100 * lp},
                       "failures": 0}
            summary.update((changes or {}).get((corner["name"], lp), {}))
            path = folder / f"{corner['name']}_lp{lp}.json"
            path.write_text(json.dumps(summary))
            paths.append(path)
    return paths


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Corner")]


def test_table_has_a_row_a_corner_and_mode(tmp_path):
    unsettled = {"failures": 3, "settle_ns": {"p50": 100.0, "p90": 120.0, "p99": 130.0, "p99_9": None, "max": None}}
    paths = summary_files(tmp_path, {("ss_hot", 0): unsettled, ("ss_hot", 1): unsettled})
    summaries = table.read_summaries(reversed(paths), CORNERS)
    text = table.render(summaries, CORNERS, "abc1234")
    rows = table_rows(text)
    names = [corner["name"] for corner in CORNERS]
    assert [row.split(" | ")[0][2:] for row in rows] == names * 2
    assert [row.split(" | ")[1] for row in rows] == ["low"] * len(names) + ["high"] * len(names)
    assert all(row.endswith("| model |") for row in rows)
    assert "over 500 | over 500 | 3 | model |" in rows[2]
    assert "over 1000 | over 1000 | 3 | model |" in rows[len(names) + 2]
    assert "500 ns with lp low and 1000 ns with lp high" in text
    assert "Generated by benches/model_scan_table.py" in text
    assert "`make model-scan` at commit abc1234" in text


def test_table_worst_error_and_longest_settling(tmp_path):
    summaries = table.read_summaries(summary_files(tmp_path), CORNERS)
    rows = table_rows(table.render(summaries, CORNERS, "abc1234"))
    for number, corner in enumerate(CORNERS):
        for lp in (0, 1):
            cells = rows[lp * len(CORNERS) + number].split(" | ")
            assert cells[0][2:] == corner["name"]
            assert float(cells[5]) == pytest.approx(0.1 + number + 10 * lp)
            assert float(cells[11]) == pytest.approx(150.0 + number + 100 * lp)


def test_table_needs_every_corner(tmp_path):
    paths = summary_files(tmp_path)
    with pytest.raises(table.TableError, match="ff_cold lp 1"):
        table.read_summaries(paths[:-1], CORNERS)


def test_table_needs_both_modes(tmp_path):
    paths = summary_files(tmp_path)
    with pytest.raises(table.TableError, match="tt lp 1"):
        table.read_summaries(paths[:len(CORNERS)], CORNERS)


def test_table_refuses_a_mode_given_twice(tmp_path):
    paths = summary_files(tmp_path)
    with pytest.raises(table.TableError, match="given twice"):
        table.read_summaries(paths + paths[:1], CORNERS)


def test_table_refuses_an_unknown_mode(tmp_path):
    paths = summary_files(tmp_path, {("tt", 1): {"lp": 2}})
    with pytest.raises(table.TableError, match="lp 2"):
        table.read_summaries(paths, CORNERS)


def test_table_needs_one_seed(tmp_path):
    paths = summary_files(tmp_path, {("tt", 0): {"seed": 2}})
    with pytest.raises(table.TableError, match="seed"):
        table.read_summaries(paths, CORNERS)


def test_table_needs_one_dwell_a_mode(tmp_path):
    paths = summary_files(tmp_path, {("ff_hot", 1): {"dwell_ns": 800.0}})
    with pytest.raises(table.TableError, match="lp high were made with different dwell_ns"):
        table.read_summaries(paths, CORNERS)


def test_table_generator_on_the_cases(tmp_path):
    folder = ROOT / "tests" / "cases" / "model_scan" / "summaries"
    paths = sorted(folder.glob("*.json"))
    assert len(paths) == 2 * len(CORNERS)
    doc = tmp_path / "model_scan.md"
    assert table.main([*map(str, paths), "--doc", str(doc)]) == 0
    rows = table_rows(doc.read_text())
    assert len(rows) == 2 * len(CORNERS)
    assert table.main([*map(str, paths[1:]), "--doc", str(tmp_path / "short.md")]) == 1
    assert not (tmp_path / "short.md").exists()
