import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = """.subckt cell out g vss
X0 out g s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.9 ps=5.2 w=4 l=0.15
X1 s g out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 out g s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 out vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 out s 1.5f
.ends
"""


def test_fingers_become_one_repeated_finger_with_their_junctions_shared_out():
    merged = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    devices = [line for line in merged if "nfet" in line]
    assert devices == [
        "X0 out g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=0.74 pd=4.33 ps=4.62 mult=3 m=3"
    ]


def test_other_lines_are_kept_in_order():
    merged = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert merged[0] == ".subckt cell out g vss"
    assert "X3 out vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in merged
    assert "C0 out s 1.5f" in merged
    assert merged[-1] == ".ends"


@pytest.mark.parametrize("text, value", [("1.16k", 1160.0), ("5.83f", 5.83e-15), ("0.725", 0.725), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert merge_fingers.number(text) == pytest.approx(value)
