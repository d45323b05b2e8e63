import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402

SCRIPT = ROOT / "layout" / "lef.py"
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
WIDTH, HEIGHT = 30.0, 20.0


# HELPERS

def pin_boxes():
    """One 1 x 0.5 um Metal2 box on the east edge for every pin of the macro."""
    return {name: (WIDTH - 1.0, 1.0 + index, WIDTH, 1.5 + index) for index, name in enumerate(lef.PINS)}


def write_gds(path, pins, shapes=(), texts=None, cell="lufmuxbuf"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    for name, (x1, y1, x2, y2) in pins.items():
        for datatype in (0, 2):
            top.shapes(layout.layer(10, datatype)).insert(db.DBox(x1, y1, x2, y2))
        label = name if texts is None else texts.get(name)
        if label:
            top.shapes(layout.layer(10, 25)).insert(db.DText(label, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(gds, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(out)], cwd=ROOT, capture_output=True, text=True)


def rects(text, section):
    """{layer: [rect]} of one PIN or of the OBS."""
    body = re.search(rf"^  {section}\n(.*?)^  END", text, re.S | re.M)[1]
    found, layer = {}, None
    for line in body.splitlines():
        words = line.split()
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            found.setdefault(layer, []).append(tuple(map(float, words[1:5])))
    return found


# KNOWN ABSTRACT

def test_size_pins_and_obstruction(tmp_path):
    # two Metal3 pieces 0.1 um apart close into one obstruction, two 0.5 um apart stay two
    shapes = [(METAL3, 2, 2, 4, 3), (METAL3, 4.1, 2, 6, 3), (METAL3, 2, 5, 4, 6), (METAL3, 4.5, 5, 6, 6),
              (METAL2, 10, 10, 12, 12)]
    gds = write_gds(tmp_path / "macro.gds", pin_boxes(), shapes)
    result = run(gds, tmp_path / "macro.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "macro.lef").read_text()
    assert text.splitlines()[0] == lef.HEADER
    assert "MACRO lufmuxbuf\n  CLASS BLOCK ;" in text
    assert f"SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;" in text
    assert rects(text, "PIN in0") == {"Metal2": [(29.0, 1.0, 30.0, 1.5)]}
    assert rects(text, "PIN vss") == {"Metal2": [(29.0, 14.0, 30.0, 14.5)]}
    assert re.search(r"PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert re.search(r"PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;", text)
    blocked = rects(text, "OBS")
    assert blocked["Metal1"] == [(0.0, 0.0, WIDTH, HEIGHT)]
    assert blocked["Metal2"] == [(10.0, 10.0, 12.0, 12.0)]
    assert blocked["Metal3"] == [(2.0, 2.0, 6.0, 3.0), (2.0, 5.0, 4.0, 6.0), (4.5, 5.0, 6.0, 6.0)]
    assert list(blocked) == ["Metal1", "Metal2", "Metal3"]


def test_same_gds_same_text(tmp_path):
    gds = write_gds(tmp_path / "macro.gds", pin_boxes(), [(METAL3, 2, 2, 4, 3)])
    assert run(gds, tmp_path / "first.lef").returncode == 0
    assert run(gds, tmp_path / "second.lef").returncode == 0
    assert (tmp_path / "first.lef").read_text() == (tmp_path / "second.lef").read_text()


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("texts, message", [
    ({name: name for name in lef.PINS if name != "ibias"}, "have no text"),
    ({name: name for name in lef.PINS} | {"ibias": "iref"}, "names no pin of the macro"),
])
def test_bad_labels_fail(tmp_path, texts, message):
    gds = write_gds(tmp_path / "macro.gds", pin_boxes(), texts=texts)
    result = run(gds, tmp_path / "macro.lef")
    assert result.returncode == 2
    assert message in result.stderr


def test_missing_pin_fails(tmp_path):
    pins = {name: box for name, box in pin_boxes().items() if name != "lp"}
    result = run(write_gds(tmp_path / "macro.gds", pins), tmp_path / "macro.lef")
    assert result.returncode == 2
    assert "no pin box for lp" in result.stderr


def test_origin_off_the_corner_fails(tmp_path):
    gds = write_gds(tmp_path / "macro.gds", pin_boxes(), [(METAL1, -1, -1, 0, 0)])
    result = run(gds, tmp_path / "macro.lef")
    assert result.returncode == 2
    assert "origin" in result.stderr


def test_missing_or_garbled_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds", tmp_path / "macro.lef").returncode == 2
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds")
    result = run(tmp_path / "garbled.gds", tmp_path / "macro.lef")
    assert result.returncode == 2
    assert not (tmp_path / "macro.lef").exists()
