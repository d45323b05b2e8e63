import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "output_stage"
sys.path.insert(0, str(ROOT / "measure"))
import output_stage  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CORE = ".subckt lufmuxbuf_core inp inn out ibias en lp vdd vss\n{body}\n.ends lufmuxbuf_core\n"


# KNOWN ANSWERS

def test_flat_netlist():
    # the widest gate group between out and vss is n1, with a continuation line on one finger
    assert output_stage.sink_fingers((CASES / "flat.spice").read_text()) == ["x0", "x1"]


def test_hierarchical_netlist():
    # the bias cell's own net named out is not the core's out
    assert output_stage.sink_fingers((CASES / "hierarchical.spice").read_text()) == ["xamp.xm6"]


def test_widest_group_wins_in_either_order():
    wide = "Xa out g1 vss vss sg13_hv_nmos w=30u l=2u"
    narrow = "Xb vss g2 out vss sg13_hv_nmos w=20u l=2u\nXc out g2 vss vss sg13_hv_nmos w=5u l=2u"
    assert output_stage.sink_fingers(CORE.format(body=wide + "\n" + narrow)) == ["xa"]
    assert output_stage.sink_fingers(CORE.format(body=narrow + "\n" + wide)) == ["xa"]


def test_widths_with_units():
    body = "Xa out g1 vss vss sg13_hv_nmos w=0.03m l=2u\nXb out g2 vss vss sg13_hv_nmos w=20000n l=2u"
    assert output_stage.sink_fingers(CORE.format(body=body)) == ["xa"]


MIRROR = """XM6 out n1 vss vss sg13_hv_nmos w=144u l=2u
XM1 n1 inp tail vdd sg13_hv_pmos w=64u l=1u
XM2 nm inn tail vdd sg13_hv_pmos w=64u l=1u
XM3 nm nm vss vss sg13_hv_nmos w=24u l=2u
XM4 vss nm n1 vss sg13_hv_nmos w=24u l=2u
XMD nm vss vss vss sg13_hv_nmos w=12u l=2u
XMPD1 n1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMPD2 nm enb vss vss sg13_hv_nmos w=0.5u l=0.45u"""


def test_mirror_fingers():
    # the dummy and the power-down devices sit on the same nets and are left out
    assert output_stage.mirror_fingers(CORE.format(body=MIRROR)) == ("sg13_hv_pmos", ["xm2"], ["xm4"])


def test_mirror_fingers_below_a_subcircuit():
    body = "Xamp inp inn out vdd vss lufmuxbuf_amp\n.ends lufmuxbuf_core\n.subckt lufmuxbuf_amp inp inn out vdd vss"
    assert output_stage.mirror_fingers(CORE.format(body=body + "\n" + MIRROR)) == (
        "sg13_hv_pmos", ["xamp.xm2"], ["xamp.xm4"])


@pytest.mark.parametrize("missing, message", [
    ("XM3", "under a diode's gate"),
    ("XM2", "feeds the mirror's diode"),
])
def test_mirror_fingers_missing(missing, message):
    body = "\n".join(line for line in MIRROR.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(MeasureError, match=message):
        output_stage.mirror_fingers(CORE.format(body=body))


def test_current_vectors():
    assert output_stage.current_vectors("xdut.xcore", ["x15", "xamp.xm6"]) == [
        "@n.xdut.xcore.x15.nsg13_hv_nmos[ids]", "@n.xdut.xcore.xamp.xm6.nsg13_hv_nmos[ids]"]
    assert output_stage.current_vectors("", ["x1"]) == ["@n.x1.nsg13_hv_nmos[ids]"]


# GARBLED NETLISTS

@pytest.mark.parametrize("text, message", [
    (".subckt other a b\n.ends other\n", "no .subckt lufmuxbuf_core"),
    (".subckt lufmuxbuf_core inp inn o ibias en lp vdd vss\n.ends\n", "no port out"),
    (CORE.format(body="Xa out g vss sg13_hv_nmos w=1u"), "has 3 nodes"),
    (CORE.format(body="Xa out g vss vss sg13_hv_nmos l=2u"), "no width"),
    (CORE.format(body="Xa out g vss vss sg13_hv_nmos w=wide"), "not a number"),
    (CORE.format(body="Xa out g vdd vss sg13_hv_nmos w=1u"), "no sg13_hv_nmos joins out to vss"),
    (CORE.format(body="Xa out g vss lufmuxbuf_amp\n.subckt lufmuxbuf_amp out g vss vdd\n.ends"), "opens inside"),
    (".subckt lufmuxbuf_core inp inn out ibias en lp vdd vss\nXa out g vss vss sg13_hv_nmos w=1u\n",
     "has no .ends"),
    ("+ w=1u\n" + CORE.format(body=""), "continuation"),
    ("", "no .subckt lufmuxbuf_core"),
])
def test_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        output_stage.sink_fingers(text)


def test_subcircuit_with_wrong_node_count():
    text = CORE.format(body="Xamp out vss lufmuxbuf_amp") + (
        ".subckt lufmuxbuf_amp out n1 vss\nXM6 out n1 vss vss sg13_hv_nmos w=1u\n.ends\n")
    with pytest.raises(MeasureError, match="has 2 nodes"):
        output_stage.sink_fingers(text)


def test_no_fingers_to_probe():
    with pytest.raises(MeasureError, match="no fingers"):
        output_stage.current_vectors("xcore", [])
