import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import matching  # noqa: E402

SCRIPT = ROOT / "layout" / "matching.py"
CORE_GDS = ROOT / "build" / "gds" / "lufmuxbuf_core.gds"
ACTIV, POLY = (1, 0), (5, 0)
PITCH, LENGTH, WIDTH = 2.38, 2.0, 4.0
PROBE = matching.Group("probe", "probe", (0.0, -1.0, 20.0, 6.0), 6, WIDTH, LENGTH)


# HELPERS

def finger_row(cell, layout, x, count):
    """Fingers at the pitch on one active, as the kit's single-finger cells abut."""
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(x, 0, x + count * PITCH + 0.3, WIDTH))
    for i in range(count):
        left = x + 0.34 + i * PITCH
        cell.shapes(layout.layer(*POLY)).insert(db.DBox(left, -0.18, left + LENGTH, WIDTH + 0.18))


def write_probe(path, rows):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for x, count in rows:
        finger_row(cell, layout, x, count)
    layout.write(str(path))
    return path


def problems(path, group=PROBE):
    [(_, found)] = matching.check(str(path), [group])
    return found


# DRAWN CORE

def test_drawn_core_groups_share_one_active():
    assert CORE_GDS.is_file(), f"{CORE_GDS} missing: run make layout"
    results = matching.check(str(CORE_GDS))
    assert len(results) == len(matching.GROUPS)
    assert {group.name: found for group, found in results} == {group.name: [] for group in matching.GROUPS}


def test_command_passes_on_drawn_core():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CORE_GDS)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": ok") == len(matching.GROUPS)


# SMALL LAYOUTS

def test_abutted_dummies_pass(tmp_path):
    assert problems(write_probe(tmp_path / "abutted.gds", [(1.0, 6)])) == []


def test_dummy_on_its_own_island_fails(tmp_path):
    path = write_probe(tmp_path / "island.gds", [(1.0, 5), (1.0 + 5 * PITCH + 1.0, 1)])
    found = problems(path)
    assert any("separate active" in text for text in found), found


def test_missing_dummy_fails(tmp_path):
    found = problems(write_probe(tmp_path / "short.gds", [(1.0, 5)]))
    assert found == ["5 fingers in the window, expected 6"]


def test_active_past_the_end_finger_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    finger_row(cell, layout, 1.0, 6)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(1.0 + 6 * PITCH, 0, 1.0 + 6 * PITCH + 3.0, WIDTH))
    path = tmp_path / "long.gds"
    layout.write(str(path))
    found = problems(path, matching.Group("probe", "probe", (0.0, -1.0, 25.0, 6.0), 6, WIDTH, LENGTH))
    assert any("runs on past" in text for text in found), found


def test_wrong_finger_length_fails(tmp_path):
    path = write_probe(tmp_path / "abutted.gds", [(1.0, 6)])
    found = problems(path, matching.Group("probe", "probe", PROBE.box, 6, WIDTH, 1.0))
    assert len(found) == 6 and "expected W 4.0 L 1.0" in found[0]


# INPUTS THAT CAN'T BE READ

def test_missing_file_stops(tmp_path):
    with pytest.raises(matching.MatchingError, match="no such file"):
        matching.check(str(tmp_path / "none.gds"))


def test_garbled_file_stops(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(matching.MatchingError, match="unreadable"):
        matching.check(str(path))


def test_missing_cell_stops(tmp_path):
    path = write_probe(tmp_path / "abutted.gds", [(1.0, 6)])
    with pytest.raises(matching.MatchingError, match="no cell core_amp"):
        matching.check(str(path))


def test_command_exit_codes(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
    assert "no such file" in missing.stderr
