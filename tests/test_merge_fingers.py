# ============================================================================
# test_merge_fingers.py    Finger merging of extracted netlists
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parents[1] / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """\
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=3u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u pre_layout=0
X3 a b cap_cmim l=44u w=44u
Cw0 a vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_on_one_pair_merge_with_orientation():
    merged = devices(merge_fingers.merge_netlist(NETLIST))
    assert len(merged) == 2
    first = parameters(merged[0])
    assert merged[0][1:5] == ["a", "g", "b", "vss"]
    assert first["w"] == "5u" and first["ng"] == "2"
    # the second finger is swapped, so its source area adds to the drain
    assert first["ad"] == "8p" and first["as"] == "8p"
    assert first["pd"] == "10u" and first["ps"] == "10u"
    assert first["pre_layout"] == "0"


def test_swapped_sum_catches_a_wrong_side():
    text = NETLIST.replace("X1 b g a", "X1 a g b")
    first = parameters(devices(merge_fingers.merge_netlist(text))[0])
    assert first["ad"] == "6p" and first["as"] == "10p"


def test_other_lines_are_kept():
    text = merge_fingers.merge_netlist(NETLIST)
    assert "X3 a b cap_cmim l=44u w=44u" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.rstrip().endswith(".ends cell")


def test_missing_area_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(NETLIST.replace(" as=3p", ""))


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(NETLIST.replace("w=3u", "w=3x"))


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(NETLIST.replace(".ends cell\n", ""))
