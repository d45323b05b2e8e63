import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(ROOT / "measure"))
import decks  # noqa: E402
import model_deck  # noqa: E402
from wrdata import MeasureError  # noqa: E402

HEADER = "* tt\n.param vdd=3.3\nset num_threads=1"
NETLIST = "/tmp/signoff/netlists/cells.spice"
SETTLE_COLUMNS = ["time", "v(out)", "v(sel0)", "v(sel1)"]
LOW, HIGH = 0.3, 1.3
BREAK = 20e-9
FOLLOWER = {"a0": 5000.0, "fp1": 2e3, "fp2": 25e6, "fz": 60e6, "sr_rise": 5e6, "sr_fall": 3e6,
            "ron0": 100.0, "ron1": 0.0, "ron2": 0.0, "cbus": 100e-15}


# HELPERS

@pytest.fixture(scope="module")
def osdi():
    assert bench.OSDI.is_file(), f"{bench.OSDI} is missing, run make model"
    assert bench.OSDI.stat().st_mtime >= bench.VA.stat().st_mtime, f"{bench.OSDI} is older than {bench.VA}"
    return bench.OSDI


def write_deck(folder, lines):
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def subckt_ports():
    for line in (ROOT / "circuits" / "lufmuxbuf.spice").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "lufmuxbuf"]:
            return fields[2:]
    raise AssertionError("no .subckt lufmuxbuf line in circuits/lufmuxbuf.spice")


WALK = (0, 1, 0, 2, 1, 2, 3, 2, 0)
INPUTS = (0.3, 1.3, 0.8, 0.85)
TAUS = (30e-9, 20e-9, 25e-9, 12e-9, 18e-9, 40e-9, 15e-9, 22e-9)  # one a switch, all different
DWELL = 400e-9


def write_walk(folder, walk=WALK, taus=TAUS, inputs=INPUTS, dwell=DWELL, first_break=500e-9, garble=False):
    # The selects walk as the deck does. The old select falls BREAK before the new one rises, and
    # out relaxes from the new edge towards the input of the new channel with its own tau.
    period = BREAK + dwell
    end = first_break + (len(walk) - 1) * period
    time = np.arange(0, end + 0.05e-9, 0.1e-9)
    selects = [np.zeros_like(time) for _ in range(4)]
    selects[walk[0]][:] = 3.3
    out = np.full_like(time, inputs[walk[0]])
    for index, (old, new) in enumerate(zip(walk[:-1], walk[1:])):
        falls = first_break + index * period
        rises = falls + BREAK
        selects[old][time >= falls] = 0.0
        selects[new][time >= rises] = 3.3
        after = time >= rises
        start = out[after][0]
        out[after] = inputs[new] + (start - inputs[new]) * np.exp(-(time[after] - rises) / taus[index])
    names = ["time", "v(out)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)"]
    with open(folder / "settle.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for number, row in enumerate(np.column_stack([time, out, *selects])):
            text = " " + "".join(f"{value: .10e}  " for value in row)
            if garble and number == len(time) // 2:
                text = text.replace("e-0", "x-0", 1)
            handle.write(text + "\n")


def settling_ns(tau, gap=BREAK, step=1.0):
    return (gap + tau * math.log(abs(step) / bench.BAND)) * 1e9


def expected_times(taus=TAUS):
    return {name: settling_ns(tau, step=end - start) for (name, start, end), tau in zip(bench.SWITCHES, taus)}


def model_test_deck(osdi, card):
    return "\n".join([
        "model loaded through pre_osdi",
        "Vdd vdd 0 3.3",
        "Ven en 0 3.3",
        "Vlp lp 0 0",
        "Vibias ibias 0 1.2",
        "Vsel0 sel0 0 3.3",
        "Vsel1 sel1 0 0",
        "Vsel2 sel2 0 0",
        "Vsel3 sel3 0 0",
        "Vin0 in0 0 0.8",
        "Vin1 in1 0 0.3",
        "Vin2 in2 0 0.3",
        "Vin3 in3 0 0.3",
        model_deck.instance_line(bench.DUT_NODES),
        card,
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "op",
        "print v(out)",
        ".endc",
        ".end",
    ]) + "\n"


# COMPOSE

def test_compose_drops_cells_and_places_header(tmp_path):
    source = write_deck(tmp_path, [
        "composed deck",
        ".include circuits/lufmuxbuf.spice",
        ".include circuits/lufmuxbuf_channel.spice",
        ".INCLUDE circuits/lufmuxbuf_core.spice",
        "Vdd vdd 0 {vdd}",
        bench.DUT_LINE,
        ".end",
    ])
    text = bench.compose(source, HEADER, NETLIST, {"vin": 0.8})
    assert text.splitlines() == [
        "composed deck",
        *HEADER.splitlines(),
        ".param vin=0.8",
        f".include {NETLIST}",
        f".include {decks.TOP_LEVEL}",
        "Vdd vdd 0 {vdd}",
        bench.DUT_LINE,
        ".end",
    ]
    assert decks.TOP_LEVEL.is_absolute() and decks.TOP_LEVEL.is_file()


def test_compose_overrides_the_deck_default(tmp_path):
    source = write_deck(tmp_path, ["deck default", ".include circuits/lufmuxbuf_channel.spice",
                                   ".param lp=0", "Vlp lp 0 {lp}", "Rlp lp 0 1k",
                                   ".control", "op", "print v(lp)", ".endc", ".end"])
    text = bench.compose(source, "", NETLIST, {"lp": 1})
    text = text.replace(f".include {NETLIST}", "")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^v\(lp\)\s*=\s*1\.0+e\+00", result.stdout, flags=re.M), result.stdout


def test_compose_replaces_one_line(tmp_path):
    source = write_deck(tmp_path, ["replaced line", ".include circuits/lufmuxbuf_channel.spice",
                                   "Rload out 0 10k           ; load", ".end"])
    text = bench.compose(source, HEADER, NETLIST, replace={"Rload out 0 10k": "Rload out 0 20k"})
    assert "Rload out 0 20k" in text.splitlines()
    assert "10k" not in text


def test_compose_without_listed_cell(tmp_path):
    source = write_deck(tmp_path, ["no cell", ".include circuits/lufmuxbuf.spice", ".end"])
    with pytest.raises(MeasureError, match="includes none of the listed cells"):
        bench.compose(source, HEADER, NETLIST)


def test_compose_unexpected_include(tmp_path):
    source = write_deck(tmp_path, ["stray cell", ".include circuits/lufmuxbuf_channel.spice",
                                   ".include circuits/lufmuxbuf_amp.spice", ".end"])
    with pytest.raises(MeasureError, match="unexpected include circuits/lufmuxbuf_amp.spice"):
        bench.compose(source, HEADER, NETLIST)


@pytest.mark.parametrize("copies", [0, 2])
def test_compose_replace_needs_exactly_one_line(tmp_path, copies):
    source = write_deck(tmp_path, ["replace count", ".include circuits/lufmuxbuf_channel.spice",
                                   *["Rload out 0 10k"] * copies, "Vdd vdd 0 {vdd}", ".end"])
    with pytest.raises(MeasureError, match=f"{copies} lines read"):
        bench.compose(source, HEADER, NETLIST, replace={"Rload out 0 10k": "Rload out 0 20k"})


@pytest.mark.parametrize("deck, names", [
    ("stb.sp", []),
    ("model/slew.sp", []),
    ("model/second_stage.sp", ["m6_a"]),
    ("model/op.sp", ["op_out_v", "op_in_v", "op_supply_a"]),
    ("ron.sp", ["ron_03_ohm", "ron_07_ohm", "ron_13_ohm"]),
    ("leak.sp", ["bus_high"]),
    ("model/cbus.sp", []),
    ("model/kick.sp", ["kick_bus_v"]),
    ("model/switches.sp", []),
])
def test_bench_decks_compose(deck, names):
    source = bench.BENCHES / deck
    text = bench.compose(source, HEADER, NETLIST, {"vin": 0.8})
    assert not re.search(r"^\.include circuits/", text, flags=re.M | re.I)

    # every figure that the bench reads back is printed by its deck
    for name in names:
        assert re.search(rf'^(echo "{name} = |meas \w+ {name} )', source.read_text(), flags=re.M), name


# NGSPICE LOGS

GMIN_START = "Note: Starting dynamic gmin stepping"
GMIN_DONE = "Note: Dynamic gmin stepping completed"
SINGULAR = "Warning: singular matrix:  check nodes xdut.xcore.net_2_2_103_155 and xdut.xcore.net_0_2_81_1"


def test_transistor_log_resolved_warnings():
    log = "\n".join(["Note: Simulation executed from .control section", SINGULAR, "", GMIN_START, GMIN_DONE,
                     SINGULAR, GMIN_START, GMIN_DONE, "settle_ns = 185"]) + "\n"
    cleaned = bench.transistor_log(log)
    assert "singular matrix" not in cleaned
    assert cleaned.count(GMIN_DONE) == 2
    assert "settle_ns = 185" in cleaned
    model_deck.check_log(cleaned)


def test_transistor_log_unresolved_warning():
    log = "\n".join([SINGULAR, GMIN_START, GMIN_DONE, SINGULAR]) + "\n"
    with pytest.raises(MeasureError, match="not resolved"):
        bench.transistor_log(log)


# Gmin stepping also completes in runs that gave no warning (the stb log of the model bench at
# ss_hot has two completions and no warning), so counts alone would pass this log.
def test_transistor_log_warning_after_last_completion():
    log = "\n".join([GMIN_START, GMIN_DONE, GMIN_START, GMIN_DONE, SINGULAR]) + "\n"
    with pytest.raises(MeasureError, match="not resolved"):
        bench.transistor_log(log)


def test_transistor_log_two_warnings_one_completion():
    log = "\n".join([SINGULAR, SINGULAR, GMIN_START, GMIN_DONE, GMIN_START, GMIN_DONE]) + "\n"
    with pytest.raises(MeasureError, match="not resolved"):
        bench.transistor_log(log)


# The settle deck at tt with the drawn channels, as ngspice 45 logged it
SOURCE_STEPPING = [SINGULAR, "", GMIN_START, SINGULAR, "", "Warning: Dynamic gmin stepping failed",
                   "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                   "Note: Starting source stepping", "Note: Source stepping completed"]


def test_transistor_log_resolved_by_source_stepping():
    cleaned = bench.transistor_log("\n".join(SOURCE_STEPPING + ["settle_ns = 185"]) + "\n")
    assert "singular matrix" not in cleaned
    model_deck.check_log(cleaned)


def test_transistor_log_every_stepping_failed():
    log = "\n".join(SOURCE_STEPPING[:-1] + ["Warning: source stepping failed"]) + "\n"
    with pytest.raises(MeasureError, match="not resolved"):
        bench.transistor_log(log)


def test_transistor_log_stepping_never_finished():
    with pytest.raises(MeasureError, match="not resolved"):
        bench.transistor_log("\n".join(SOURCE_STEPPING[:-1]) + "\n")


def test_echoed_once():
    log = "op_out_v2 = 5\nop_out_v = 0.7998\nop_in_v = 0.8\n"
    assert bench.echoed(log, "op_out_v") == pytest.approx(0.7998, rel=1e-12)


@pytest.mark.parametrize("log, message", [
    ("op_out_v = 0.7998\nop_out_v = 0.7998\n", "2 lines print"),
    ("op_in_v = 0.8\n", "0 lines print"),
    ("op_out_v = nan\n", "not finite"),
    ("op_out_v = inf\n", "not finite"),
    ("op_out_v = 0.8V\n", "not a number"),
    ("op_out_v = $&out_v\n", "not a number"),
])
def test_echoed_bad(log, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        bench.echoed(log, "op_out_v")


# SET OF SWITCHES

def test_switch_set_follows_the_walk():
    steps = {name: end - start for name, start, end in bench.SWITCHES}
    assert len(bench.SWITCHES) == len(WALK) - 1
    for (name, start, end), old, new in zip(bench.SWITCHES, WALK[:-1], WALK[1:]):
        assert (start, end) == (INPUTS[old], INPUTS[new]), name
    for kind in ("full", "half_low", "half_high", "mid"):
        assert steps[f"{kind}_rise"] == pytest.approx(-steps[f"{kind}_fall"])
        assert steps[f"{kind}_rise"] > 0


def test_settle_times_known_answers(tmp_path):
    write_walk(tmp_path)
    times = bench.settle_times(tmp_path)
    assert list(times) == list(bench.SWITCH_NAMES)
    for name, expected in expected_times().items():
        assert times[name] == pytest.approx(expected, rel=0.01), name


def test_settle_times_each_switch_its_own_tau(tmp_path):
    # the taus of the full switches swapped, so a rise read as the fall would show
    taus = (TAUS[1], TAUS[0]) + TAUS[2:]
    write_walk(tmp_path, taus=taus)
    times = bench.settle_times(tmp_path)
    assert times["full_rise"] == pytest.approx(settling_ns(TAUS[1]), rel=0.01)
    assert times["full_fall"] == pytest.approx(settling_ns(TAUS[0]), rel=0.01)


def test_settle_times_wrong_level(tmp_path):
    # ch3 at the low end turns the mid-range rise into a 0.5 V fall
    write_walk(tmp_path, inputs=(0.3, 1.3, 0.8, 0.3))
    with pytest.raises(MeasureError, match="switch mid_rise moves out by -500.0 mV, expected 50 mV"):
        bench.settle_times(tmp_path)


def test_settle_times_walk_out_of_order(tmp_path):
    write_walk(tmp_path, walk=(0, 2, 0, 1, 2, 1, 3, 1, 0))
    with pytest.raises(MeasureError, match="switch full_rise moves out"):
        bench.settle_times(tmp_path)


def test_settle_times_missing_switch(tmp_path):
    write_walk(tmp_path, walk=WALK[:-1], taus=TAUS[:-1])
    with pytest.raises(MeasureError, match="7 switches, expected 8"):
        bench.settle_times(tmp_path)


def test_settle_times_unsettled_switch(tmp_path):
    # 200 ns from 0.8 to 1.3 V needs about 1.2 us to reach 1 mV, three times the dwell
    taus = TAUS[:3] + (200e-9,) + TAUS[4:]
    write_walk(tmp_path, taus=taus)
    with pytest.raises(MeasureError, match="band"):
        bench.settle_times(tmp_path)


def test_settle_times_garbled_file(tmp_path):
    write_walk(tmp_path, garble=True)
    with pytest.raises(MeasureError):
        bench.settle_times(tmp_path)


def test_settle_times_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        bench.settle_times(tmp_path)


def test_settle_times_missing_select(tmp_path):
    write_walk(tmp_path)
    path = tmp_path / "settle.dat"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" " + "  ".join(row[:5]) for row in rows) + "\n")
    with pytest.raises(MeasureError, match=re.escape("column v(sel3) is missing")):
        bench.settle_times(tmp_path)


# SWITCH ERRORS

def test_switch_errors_each_and_worst():
    transistor = {name: 100.0 + 10 * index for index, name in enumerate(bench.SWITCH_NAMES)}
    model = dict(transistor)
    model["full_rise"] = 110.0          # 10% early in the walk
    model["half_low_fall"] = 170 * 1.04  # 4% last in the walk
    errors, worst = bench.switch_errors(model, transistor)
    assert errors["full_rise"] == pytest.approx(10.0)
    assert errors["half_low_fall"] == pytest.approx(4.0)
    assert errors["mid_rise"] == 0.0
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("first, last, worst", [(0.9, 1.2, 20.0), (1.2, 0.9, 20.0), (0.7, 1.05, 30.0)])
def test_switch_errors_worst_in_both_orders(first, last, worst):
    transistor = {name: 200.0 for name in bench.SWITCH_NAMES}
    model = dict(transistor)
    model[bench.SWITCH_NAMES[0]] = 200.0 * first
    model[bench.SWITCH_NAMES[-1]] = 200.0 * last
    assert bench.switch_errors(model, transistor)[1] == pytest.approx(worst)


def test_switch_errors_missing_switch():
    transistor = {name: 200.0 for name in bench.SWITCH_NAMES}
    model = {name: 200.0 for name in bench.SWITCH_NAMES[:-1]}
    with pytest.raises(MeasureError, match="model has"):
        bench.switch_errors(model, transistor)
    del transistor[bench.SWITCH_NAMES[-1]]
    with pytest.raises(MeasureError, match="half_low_fall is missing"):
        bench.switch_errors(model, transistor)


# SWITCH DECK

STAND_IN = [
    # out follows the selected input through 1 kOhm into 10 pF and holds while no channel is on
    "Bfollow 0 out I = (v(sel0)*(v(in0)-v(out)) + v(sel1)*(v(in1)-v(out)) + v(sel2)*(v(in2)-v(out))"
    " + v(sel3)*(v(in3)-v(out)))/(3.3*1k)\nRbias ibias 0 100k",
    "Cout out 0 10p",
]


@pytest.mark.parametrize("lp, dwell", [(0, 500e-9), (1, 1000e-9)])
def test_switch_deck_gives_the_set(tmp_path, lp, dwell):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    load = "XCload out 0 cap_cmim w=38.47u l=38.47u"
    text = bench.compose(bench.SWITCH_DECK, ".param vdd=3.3", str(netlist), {"lp": lp},
                         replace={bench.DUT_LINE: STAND_IN[0], load: STAND_IN[1]})
    text = text.replace(f".include {decks.TOP_LEVEL}\n", "")
    (tmp_path / "switches.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "switches.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    times = bench.settle_times(tmp_path)
    for name, start, end in bench.SWITCHES:
        # 1 ns select edge, then 10 ns of RC
        assert times[name] == pytest.approx(settling_ns(10e-9, step=end - start) + 1, abs=1.5), name
    record = np.loadtxt(tmp_path / "settle.dat", skiprows=1)
    assert record[-1, 0] == pytest.approx(2e-6 + 8 * (BREAK + dwell), abs=1e-9)


# MODEL DECK

def test_model_deck_undeclared_parameter():
    with pytest.raises(MeasureError, match="fp4 is not declared"):
        bench.model_deck_text(HEADER, NETLIST, dict(FOLLOWER, fp4=1e8))


def test_model_deck_instance_order():
    text = bench.model_deck_text(HEADER, NETLIST, FOLLOWER)
    lines = text.splitlines()
    instances = [line for line in lines if line.startswith("N")]
    assert len(instances) == 1
    fields = instances[0].split()
    assert fields[-1] == model_deck.MODEL_NAME
    nodes = fields[1:-1]
    assert len(nodes) == 14
    assert nodes == ["0" if port == "vss" else port for port in subckt_ports()]
    assert bench.DUT_LINE not in lines

    card = lines[lines.index(instances[0]) + 1].split()
    assert card[:3] == [".model", model_deck.MODEL_NAME, model_deck.module_name(str(bench.VA))]


def test_model_ports_follow_subckt():
    source = model_deck.read_source(str(bench.VA))
    match = re.search(r"^\s*module\s+\w+\s*\(([^)]*)\)", source, flags=re.M)
    assert match, "no module port list"
    assert [port.strip() for port in match.group(1).split(",")] == subckt_ports()


def test_instance_line_thirteen_nodes():
    with pytest.raises(MeasureError, match="13 nodes"):
        model_deck.instance_line(bench.DUT_NODES[:13])


# MODEL RUNS

def test_run_model_deck(tmp_path, osdi):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    card = model_deck.model_card(FOLLOWER, str(bench.VA))
    log = bench.run(tmp_path / "run", "plain", model_test_deck(osdi, card), model=True)
    assert bench.echoed(log, "v(out)") == pytest.approx(0.8 * 5000 / 5001, abs=1e-4)


def test_run_misspelled_parameter(tmp_path, osdi):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    card = model_deck.model_card(FOLLOWER, str(bench.VA)) + " sr_rsie=5e6"
    with pytest.raises(MeasureError, match="unrecognized"):
        bench.run(tmp_path / "run", "misspelled", model_test_deck(osdi, card), model=True)
    assert (tmp_path / "run" / "misspelled.log").is_file()


def test_run_missing_osdi(tmp_path, osdi):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    card = model_deck.model_card(FOLLOWER, str(bench.VA))
    with pytest.raises(MeasureError, match="ngspice"):
        bench.run(tmp_path / "run", "no_osdi", model_test_deck(tmp_path / "missing.osdi", card), model=True)


# COMMAND

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


@pytest.mark.parametrize("missing", ENVIRONMENT)
def test_main_without_environment(tmp_path, monkeypatch, capsys, missing):
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.delenv(missing)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"model: error: {missing} is not set" in captured.err


def test_main_empty_header_variable(tmp_path, monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    assert bench.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_main_missing_osdi(tmp_path, monkeypatch, capsys):
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setattr(bench, "OSDI", tmp_path / "missing.osdi")
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing.osdi is missing" in captured.err


def test_main_missing_header_file(tmp_path, monkeypatch, capsys):
    # the header is read before the first simulation, so no ngspice runs here
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    compiled = tmp_path / "lufmuxbuf.osdi"
    compiled.write_bytes(b"")
    monkeypatch.setattr(bench, "OSDI", compiled)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model: error:" in captured.err
    assert not any(tmp_path.glob("signoff_dir/**/*.sp"))


# PRINTED FIGURES

def test_printed_covers_model_parameters():
    declared = model_deck.declared_parameters(str(bench.VA))
    source = model_deck.read_source(str(bench.VA))
    assert len(re.findall(r"\bparameter\b", source)) == len(declared), "a declaration the parser misses"

    keys = [key for key, _, _ in bench.PRINTED]
    names = [name for _, name, _ in bench.PRINTED]
    assert len(set(keys)) == len(keys)
    assert len(set(names)) == len(names)
    assert set(keys) == set(declared) - {"rbias", "vlogic"}


# MODE

@pytest.mark.parametrize("environment, lp", [({}, 0), ({"SIGNOFF_LP": "0"}, 0), ({"SIGNOFF_LP": "1"}, 1),
                                             ({"SIGNOFF_LP": "1.0"}, 1)])
def test_lp_mode_from_environment(environment, lp):
    assert decks.lp_mode(environment) == lp


@pytest.mark.parametrize("text", ["2", "3.3", "0.5", "high", ""])
def test_lp_mode_garbled(text):
    with pytest.raises(MeasureError, match="SIGNOFF_LP"):
        decks.lp_mode({"SIGNOFF_LP": text})


def test_follower_parameters_take_the_mode_suffix(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "loop_parameters", lambda folder, header, netlist, lp: {"a0": 1e4 / (1 + lp)})
    monkeypatch.setattr(bench, "slew_parameters", lambda folder, header, netlist, lp: {"sr_rise": 1e7 / (1 + 3 * lp)})
    monkeypatch.setattr(bench, "second_stage_parameters",
                        lambda folder, header, netlist, loop, lp: {"tm6": loop["a0"] * 1e-12})
    monkeypatch.setattr(bench, "op_parameters", lambda folder, header, netlist, a0, lp: {"vos": a0 * 1e-7})
    assert bench.follower_parameters(tmp_path, HEADER, NETLIST, 0) == {"a0": 1e4, "sr_rise": 1e7, "tm6": 1e-8,
                                                                        "vos": 1e-3}
    assert bench.follower_parameters(tmp_path, HEADER, NETLIST, 1) == {"a0_lp": 5e3, "sr_rise_lp": 2.5e6,
                                                                        "tm6_lp": 5e-9, "vos_lp": 5e-4}


# M6 PROBES

FLAT = ROOT / "tests" / "cases" / "output_stage" / "flat.spice"


def test_slew_deck_saves_the_m6_fingers():
    text, columns = bench.slew_deck(HEADER, str(FLAT))
    vectors = ["@n.xdut.xcore.x0.nsg13_hv_nmos[ids]", "@n.xdut.xcore.x1.nsg13_hv_nmos[ids]"]
    assert columns == ["time", "v(out)", "v(s0)", "i(vload)"] + vectors
    assert f"save v(out) v(s0) i(Vload) {' '.join(vectors)}" in text.splitlines()
    assert f"wrdata slew.dat v(out) v(s0) i(Vload) {' '.join(vectors)}" in text.splitlines()


def test_second_stage_deck_sums_the_m6_fingers():
    text = bench.second_stage_deck(HEADER, str(FLAT), 0, 20e-6)
    assert "let m6_a = @n.xcore.x0.nsg13_hv_nmos[ids] + @n.xcore.x1.nsg13_hv_nmos[ids]" in text.splitlines()
    assert ".param iload=2e-05" in text.splitlines()


def test_m6_fingers_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="absent.spice"):
        bench.m6_fingers(tmp_path / "absent.spice")


# SECOND-STAGE LAWS

SECOND_LOOP = {"a0": 3e4, "fp1": 400.0, "fz": -145e6, "fp3": 64e6, "nulling": {"gm6": 720e-6, "cc": 1.8e-12}}


def law_loops(monkeypatch, t0, tm6, tzm6, rest=60e-6, broken=None):
    # every load point gets the loop of the model's two laws at its M6 current
    frequency = np.logspace(0, 10, 501)
    s = 2j * np.pi * frequency
    tz0 = 1 / (2 * np.pi * SECOND_LOOP["fz"])
    fp3 = SECOND_LOOP["fp3"]
    mirror = (1 + s / (4 * np.pi * fp3)) / (1 + s / (2 * np.pi * fp3))
    currents = {}

    def run(folder, name, deck):
        share = 0.0 if folder.name == "rest" else float(folder.name.split("_")[1])
        currents[folder.name] = rest * (1 - share)
        return f"m6_a = {currents[folder.name]:.9g}\n"

    def loop_gain(folder):
        name = Path(folder).name
        growth = math.sqrt(rest / currents[name]) - 1
        lag, zero = t0 + tm6 * growth, tz0 + tzm6 * growth
        gain = (SECOND_LOOP["a0"] * mirror * (1 + s * zero)
                / ((1 + s / (2 * np.pi * SECOND_LOOP["fp1"])) * (1 + s * lag)))
        if name == broken:
            gain = np.where(frequency > 1e6, np.nan, gain)
        return frequency, gain

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "second_stage_deck", lambda header, netlist, lp, load: "")
    monkeypatch.setattr(bench.tian, "loop_gain", loop_gain)


def test_second_stage_laws_exact(monkeypatch, tmp_path):
    law_loops(monkeypatch, 3.4e-9, 13e-9, -2.5e-9)
    fitted = bench.second_stage_parameters(tmp_path, HEADER, NETLIST, SECOND_LOOP)
    assert fitted["tzm6"] == pytest.approx(-2.5e-9, rel=1e-9)
    assert fitted["tm6"] == pytest.approx(13e-9, rel=2e-3)
    assert fitted["fp2"] == pytest.approx(1 / (2 * np.pi * 3.4e-9), rel=2e-3)
    assert fitted["im6"] == pytest.approx(60e-6)


def test_second_stage_laws_zero_of_the_wrong_law(monkeypatch, tmp_path):
    # a zero that moves the other way leaves its lead to the lag, which then grows too little
    law_loops(monkeypatch, 3.4e-9, 13e-9, 2.5e-9)
    assert bench.second_stage_parameters(tmp_path, HEADER, NETLIST, SECOND_LOOP)["tm6"] < 12e-9


def test_second_stage_laws_lag_that_shrinks(monkeypatch, tmp_path):
    law_loops(monkeypatch, 3.4e-9, -5e-9, -2.5e-9)
    with pytest.raises(MeasureError, match="does not slow"):
        bench.second_stage_parameters(tmp_path, HEADER, NETLIST, SECOND_LOOP)


def test_second_stage_laws_garbled_load(monkeypatch, tmp_path):
    law_loops(monkeypatch, 3.4e-9, 13e-9, -2.5e-9, broken="load_+0.33")
    with pytest.raises(MeasureError, match="nan"):
        bench.second_stage_parameters(tmp_path, HEADER, NETLIST, SECOND_LOOP)


def test_second_stage_laws_without_the_nulling_parts(monkeypatch, tmp_path):
    law_loops(monkeypatch, 3.4e-9, 13e-9, -2.5e-9)
    loop = dict(SECOND_LOOP, nulling={"gm6": 0.0, "cc": 1.8e-12})
    with pytest.raises(MeasureError, match="not positive"):
        bench.second_stage_parameters(tmp_path, HEADER, NETLIST, loop)
