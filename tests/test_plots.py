import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import plots  # noqa: E402

SUMMARY = "Not a sign-off. Schematic of lufmuxbuf_channel, lufmuxbuf_core; runs in build/signoff/x/spec"


def stb_text(skip=None, extra=()):
    lines = []
    for index, corner in enumerate(plots.corner_names()):
        for lp in ("0.0", "1.0"):
            for vin in plots.INPUTS:
                if (corner, lp, vin) == skip:
                    continue
                margin = 60 + index + (5 if lp == "1.0" else 0) + (0.5 if vin == "1.3" else 0)
                lines.append(f"stb {corner} lp={lp} vin={vin}: gain_db=82, ugf_mhz=10, pm_deg={margin}")
        lines.append(SUMMARY)
    return "\n".join(lines + list(extra)) + "\n"


# STB LINES

def test_margins_by_corner_mode_and_input(tmp_path):
    path = tmp_path / "stb.txt"
    path.write_text(stb_text())
    found = plots.stb_lines(path)
    first = plots.corner_names()[0]
    last = plots.corner_names()[-1]
    assert found[(first, "0", "0.3")] == 60
    assert found[(first, "1", "1.3")] == 65.5
    assert found[(last, "0", "1.3")] == 60 + len(plots.corner_names()) - 1 + 0.5


def test_missing_mode_fails(tmp_path):
    path = tmp_path / "stb.txt"
    path.write_text(stb_text(skip=(plots.corner_names()[2], "1.0", "0.3")))
    with pytest.raises(plots.PlotError, match="lp=1"):
        plots.stb_lines(path)


def test_line_without_lp_fails(tmp_path):
    path = tmp_path / "stb.txt"
    path.write_text(stb_text(extra=["stb tt vin=0.3: gain_db=82, pm_deg=61"]))
    with pytest.raises(plots.PlotError, match="no lp"):
        plots.stb_lines(path)


def test_extracted_run_fails(tmp_path):
    path = tmp_path / "stb.txt"
    path.write_text(stb_text().replace("Schematic of lufmuxbuf_channel, lufmuxbuf_core", "Schematic of lufmuxbuf_channel"))
    with pytest.raises(plots.PlotError, match="schematic"):
        plots.stb_lines(path)


# VALUE FROM THE PATCH

def test_value_comes_from_the_patch():
    assert plots.patch_resistance(ROOT / "benches" / "variants" / "fixed_rz.patch") == pytest.approx(3.0)


def test_patch_with_another_value(tmp_path):
    path = tmp_path / "fixed.patch"
    path.write_text("+XRZ x n1 vss rppd w=1.5u l=20u                      ; fixed 4.2 kOhm at typical\n")
    assert plots.patch_resistance(path) == pytest.approx(4.2)


@pytest.mark.parametrize("text", ["", "+XRZ x n1 vss rppd w=1u l=11.5u\n",
                                  "+XRZ x n1 vss rppd w=1u l=1u ; fixed 3.0 kOhm at typical\n" * 2])
def test_patch_without_one_value_fails(tmp_path, text):
    path = tmp_path / "fixed.patch"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.patch_resistance(path)


# MODEL SWITCH RECORD

def write_switch_record(path, columns):
    time = [i * 1e-9 for i in range(5)]
    rows = [" ".join(columns)] + [" ".join(f"{t:.9e}" if k == 0 else "0.8" for k in range(len(columns))) for t in time]
    path.write_text("\n".join(rows) + "\n")


def test_switch_record_with_four_selects(tmp_path):
    path = tmp_path / "settle.dat"
    write_switch_record(path, plots.SWITCH_COLUMNS)
    assert plots.switch_record(path).shape == (5, 6)


def test_switch_record_of_the_old_two_select_deck_fails(tmp_path):
    path = tmp_path / "settle.dat"
    write_switch_record(path, ("time", "v(out)", "v(sel0)", "v(sel1)"))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.switch_record(path)
