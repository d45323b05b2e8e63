import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rz_sweep", ROOT / "benches" / "rz_sweep.py")
rz_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rz_sweep)

AMP_TEXT = """.subckt lufmuxbuf_amp inp inn out pb pcas rzg enb vdd vss
XCC x out cap_cmim w=34.6u l=34.6u
XMZ x rzg n1 vss sg13_hv_nmos w=14u l=1u              ; triode
XMPD1 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends lufmuxbuf_amp
"""


# RESULTS WITH KNOWN FIGURES
def result(width_um, nominal=65.0, low_power=68.0, settle=200.0, lowest=None, highest=None):
    """Every margin of a mode at one value, except the given lowest and highest (mode, corner, vin)."""
    made = rz_sweep.Result(width_um)
    for mode, level in zip(rz_sweep.MODES, (nominal, low_power)):
        for corner in rz_sweep.CORNERS:
            for vin in rz_sweep.INPUTS:
                made.margins[mode, corner, vin] = level
        made.rz_gm6[mode, 0.3] = made.rz_gm6[mode, 1.3] = 2.0
        for corner in rz_sweep.SETTLE_CORNERS:
            made.settling[mode, corner, "rise"] = settle
            made.settling[mode, corner, "fall"] = settle - 50.0
    for key, value in (lowest or {}).items():
        made.margins[key] = value
    for key, value in (highest or {}).items():
        made.margins[key] = value
    return made


# WORST AND SPREAD
@pytest.mark.parametrize("low_key, high_key", [
    ((0, "tt", 0.3), (0, "ff_cold", 1.3)),
    ((0, "ff_cold", 1.3), (0, "tt", 0.3)),
])
def test_worst_and_spread_known_answer(low_key, high_key):
    made = result(10, nominal=65.0, lowest={low_key: 58.5}, highest={high_key: 71.0})
    assert rz_sweep.worst(made, 0) == pytest.approx(58.5)
    assert rz_sweep.spread(made, 0) == pytest.approx(12.5)
    assert rz_sweep.worst_place(made, 0) == f"{low_key[1]}, {low_key[2]:g} V"
    assert rz_sweep.worst(made, 1) == pytest.approx(68.0)
    assert rz_sweep.spread(made, 1) == pytest.approx(0.0)


def test_worst_over_both_modes_is_the_lower_mode():
    assert rz_sweep.worst_overall(result(10, nominal=62.0, low_power=70.0)) == pytest.approx(62.0)
    assert rz_sweep.worst_overall(result(10, nominal=70.0, low_power=62.0)) == pytest.approx(62.0)


# CHOICE
@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_highest_worst_margin(order):
    results = [result(12, nominal=66.0, low_power=70.0), result(14, nominal=62.0),
               result(9, nominal=69.0, low_power=72.0)]
    best, verdicts = rz_sweep.choose(results[::order], 14)
    assert best.width_um == 9
    assert all(not reasons for reasons in verdicts.values())


def test_choice_takes_the_worse_mode_of_each_width():
    # W 9 is best in the nominal mode alone, W 12 over both modes
    results = [result(9, nominal=72.0, low_power=60.0), result(12, nominal=66.0, low_power=66.0), result(14)]
    best, _ = rz_sweep.choose(results, 14)
    assert best.width_um == 12


def test_spread_at_the_limit_rejects_a_width():
    wide = result(9, nominal=70.0, highest={(1, "ss_cold", 0.3): 78.0})
    narrow = result(11, nominal=67.0, highest={(1, "ss_cold", 0.3): 77.9})
    best, verdicts = rz_sweep.choose([wide, narrow, result(14)], 14)
    assert best.width_um == 11
    assert verdicts[9] == ["spread 10.0 deg at lp=1"]


def test_settling_growth_rejects_a_width():
    slow = result(9, nominal=70.0, settle=202.5)
    slow.settling[1, "ff_cold", "rise"] = 200.0
    within = result(10, nominal=68.0, settle=201.9)
    best, verdicts = rz_sweep.choose([slow, within, result(14, settle=200.0)], 14)
    assert best.width_um == 10
    assert verdicts[9] == [
        "settling 202.5 ns against 200.0 ns at ss_hot lp=0",
        "settling 202.5 ns against 200.0 ns at ff_cold lp=0",
        "settling 202.5 ns against 200.0 ns at ss_hot lp=1",
    ]


def test_settling_is_the_slower_direction():
    fall_grows = result(9, nominal=70.0)
    fall_grows.settling[0, "ss_hot", "fall"] = 199.0  # grew by 49 ns, still under the rise
    rise_grows = result(10, nominal=71.0)
    rise_grows.settling[0, "ss_hot", "fall"] = 260.0  # now the slower direction
    best, verdicts = rz_sweep.choose([fall_grows, rise_grows, result(14)], 14)
    assert best.width_um == 9
    assert verdicts[10] == ["settling 260.0 ns against 200.0 ns at ss_hot lp=0"]


def test_no_width_left_fails():
    with pytest.raises(rz_sweep.SweepError, match="no width"):
        rz_sweep.choose([result(9, settle=300.0), result(14, nominal=60.0, highest={(0, "tt", 0.3): 75.0})], 14)


def test_reference_not_swept_fails():
    with pytest.raises(rz_sweep.SweepError, match="reference"):
        rz_sweep.choose([result(9), result(10)], 14)


def test_reference_kept_when_every_other_width_is_rejected():
    results = [result(9, nominal=70.0, settle=250.0), result(14)]
    best, verdicts = rz_sweep.choose(results, 14)
    text = rz_sweep.render(results, best, verdicts, 14, "abc1234", False, "command", 3.2)
    assert "XMZ stays at W 14 um, the reference width" in text


def test_table_names_the_choice_and_the_commit():
    results = [result(9, nominal=70.0, settle=250.0), result(11, nominal=67.0), result(14)]
    best, verdicts = rz_sweep.choose(results, 14)
    text = rz_sweep.render(results, best, verdicts, 14, "abc1234", False, "python3 benches/rz_sweep.py", 3.2)
    assert "`make rz-sweep`" in text and "commit abc1234," in text
    assert "| 11 | 67.0 | chosen |" in text
    assert "| 9 | 68.0 | settling 250.0 ns against 200.0 ns at ss_hot lp=0;" in text
    assert "The rule chooses W 11 um" in text
    assert "alone the choice would be W 9 um (68.0 deg over both modes)" in text
    kept = rz_sweep.render(results[1:], *rz_sweep.choose(results[1:], 14), 14, "abc1234", False, "command", 3.2)
    assert "alone" not in kept
    dirty = rz_sweep.render(results, best, verdicts, 14, "abc1234", True, "command", 3.2)
    assert "with uncommitted changes" in dirty


# WIDTH IN THE COPY
def test_set_width_changes_only_the_rz_device():
    text = rz_sweep.set_width(AMP_TEXT, 9)
    assert "XMZ x rzg n1 vss sg13_hv_nmos w=9u l=1u" in text
    assert "XCC x out cap_cmim w=34.6u l=34.6u" in text
    assert "XMPD1 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u" in text


@pytest.mark.parametrize("text", [AMP_TEXT.replace("XMZ", "XMQ"), AMP_TEXT + AMP_TEXT.splitlines()[2] + "\n"])
def test_set_width_needs_exactly_one_device(text):
    with pytest.raises(rz_sweep.SweepError, match="XMZ"):
        rz_sweep.set_width(text, 9)


# FIGURES FROM THE RUN FOLDERS
def write_runs(runs, margin=64.25, ratio=2.5, rise=210.5, fall=150.25):
    for mode in rz_sweep.MODES:
        for corner in rz_sweep.CORNERS:
            for vin in rz_sweep.INPUTS:
                folder = runs / "stb/spec/stb" / f"{corner}_lp_{mode:.1f}_vin_{vin:g}"
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(f"gain_db = 82.0\nugf_mhz = 11.8\npm_deg = {margin + mode}\n")
        for vin in rz_sweep.INPUTS:
            folder = runs / "stb_op/spec/stb_op" / f"tt_lp_{mode:.1f}_vin_{vin:g}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"gm6_ms = 0.7\nrz_gm6 = {ratio + vin}\n")
        for corner in rz_sweep.SETTLE_CORNERS:
            folder = runs / "settle/spec/settle" / f"{corner}_lp_{mode:.1f}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"settle_ns = {rise}\nsettle_ns = {fall}\n"
                                             f"settle_rise_ns = {rise}\nsettle_fall_ns = {fall}\n")


def test_read_result_known_answer(tmp_path):
    write_runs(tmp_path)
    made = rz_sweep.read_result(9, tmp_path)
    assert made.margins[0, "ff_cold", 1.3] == pytest.approx(64.25)
    assert made.margins[1, "ss_hot", 0.3] == pytest.approx(65.25)
    assert made.rz_gm6[1, 1.3] == pytest.approx(3.8)
    assert made.settling[0, "ss_hot", "rise"] == pytest.approx(210.5)
    assert made.settling[1, "ff_cold", "fall"] == pytest.approx(150.25)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    for path in (tmp_path / "stb/spec/stb/ss_hot_lp_1.0_vin_1.3").iterdir():
        path.unlink()
    (tmp_path / "stb/spec/stb/ss_hot_lp_1.0_vin_1.3").rmdir()
    with pytest.raises(rz_sweep.SweepError, match="no stb run at ss_hot lp=1 vin=1.3"):
        rz_sweep.read_result(9, tmp_path)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "settle/spec/settle/ff_cold_lp_0.0/post.log").unlink()
    with pytest.raises(rz_sweep.SweepError, match="missing"):
        rz_sweep.read_result(9, tmp_path)


@pytest.mark.parametrize("line, message", [
    ("pm_deg = 6x.4", "not a number"),
    ("pm_deg = nan", "not finite"),
    ("gain_db = 82.0", "printed 0 times"),
    ("pm_deg = 64.0\npm_deg = 65.0", "printed 2 times"),
])
def test_garbled_figure_fails(tmp_path, line, message):
    write_runs(tmp_path)
    (tmp_path / "stb/spec/stb/tt_lp_0.0_vin_0.3/post.log").write_text(line + "\n")
    with pytest.raises(rz_sweep.SweepError, match=message):
        rz_sweep.read_result(9, tmp_path)


def test_unknown_run_folder_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "stb_op/spec/stb_op/tt_vin_0.3").mkdir()
    with pytest.raises(rz_sweep.SweepError, match="not understood"):
        rz_sweep.read_result(9, tmp_path)


# WIDTH THAT SIGNOFF SIMULATED
def write_netlists(folder, width):
    for bench in ("stb", "stb_op", "settle"):
        netlist = folder / f"build/runs/{bench}/netlists/lufmuxbuf_core.schematic.spice"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(rz_sweep.set_width(AMP_TEXT, width))


def test_simulated_width_known_answer(tmp_path):
    write_netlists(tmp_path, 9)
    rz_sweep.check_width(tmp_path, 9)
    with pytest.raises(rz_sweep.SweepError, match="expected 10u"):
        rz_sweep.check_width(tmp_path, 10)


def test_simulated_netlist_missing_fails(tmp_path):
    write_netlists(tmp_path, 9)
    (tmp_path / "build/runs/settle/netlists/lufmuxbuf_core.schematic.spice").unlink()
    with pytest.raises(rz_sweep.SweepError, match="missing"):
        rz_sweep.check_width(tmp_path, 9)
