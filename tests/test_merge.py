import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import MergeError, merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(item.split("=") for item in line.split() if "=" in item)


def test_fingers_merge_with_geometry_on_their_own_nets():
    merged, counts = merge(CASE.read_text())
    found = devices(merged)
    assert counts == {"fingers": 3, "devices": 2, "dropped": 2}
    pair = params(found["X0"])
    assert (pair["w"], pair["l"], pair["m"]) == ("5u", "0.25u", "2")
    assert (pair["ad"], pair["as"]) == ("1p", "2p")
    assert (pair["pd"], pair["ps"]) == ("4u", "6u")
    assert found["X0"].split()[1:6] == ["OUT", "IN", "TAIL", "VDD", "sg13_lv_pmos"]


def test_other_length_and_plain_lines_pass_through():
    merged, _ = merge(CASE.read_text())
    found = devices(merged)
    assert params(found["X2"])["m"] == "1"
    assert "X5" in found and "X4" not in found and "X3" not in found
    assert "C0 OUT IN 1.5e-15" in merged
    assert merged.index("X0") < merged.index("X2") < merged.index("C0")


def test_order_of_fingers_does_not_change_the_device():
    text = CASE.read_text()
    lines = text.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    first = params(devices(merge(text)[0])["X0"])
    second = params(devices(merge(swapped)[0])["X1"])
    assert first["w"] == second["w"] and first["m"] == second["m"]
    assert sorted((first["ad"], first["as"])) == sorted((second["ad"], second["as"]))


def test_garbled_input_fails():
    with pytest.raises(MergeError):
        merge("X0 A B C D sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(MergeError):
        merge(".subckt a A B C D\nX0 A B C D sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=4u ps=x\n.ends\n")
    with pytest.raises(MergeError):
        merge(".subckt a A B C D\nX0 A B C D sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=4u ps=4u m=2\n.ends\n")


def test_finger_without_junction_area_fails():
    with pytest.raises(MergeError):
        merge(".subckt a A B C D\nX0 A B C D sg13_lv_nmos w=1u l=0.13u ad=0 as=1p pd=4u ps=4u\n.ends\n")
