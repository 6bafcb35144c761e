"""Buffer loop breaks"""

import re
from pathlib import Path

import pytest

from abecurve.loop_break import BreakError, break_buffer

ROOT = Path(__file__).resolve().parent.parent

# an extraction-like cell: renamed devices, a continued line, drain and source swapped on
# the output device, two fingers of it, and a load capacitor on vss that must stay
EXTRACTED = """* extracted
.subckt bgr_buf vdd vss pg pcas vref fb vrefb
X0 a_1# vref cs cs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=20
X1 vdd a_5# vrefb vdd sky130_fd_pr__pfet_g5v0d10v5
+ w=10 l=4
X2 vrefb a_5# vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
X3 a_9# vrefb a_9# a_9# sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20
X4 vss vrefb vss vss sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20
C0 vrefb vss 12f
.ends
"""


def nets(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:5]


def test_schematic_break():
    text = break_buffer((ROOT / "cells" / "bgr_buf.spice").read_text())
    assert text.splitlines()[0] == ".subckt bgr_buf_break vdd vss pg pcas vref fb vrefb ccv od"
    assert nets(text, "XMPO") == ["od", "pd", "vdd", "vdd"]
    assert nets(text, "XMPD") == ["pd", "pd", "vdd", "vdd"]
    capacitors = [line for line in text.splitlines() if re.match(r"XMCC\w ", line)]
    assert capacitors and all(line.split()[1:5] == ["d1", "ccv", "d1", "d1"] for line in capacitors)
    assert all(line.split()[2] == "vrefb" for line in text.splitlines() if re.match(r"XMCL\w ", line))
    assert text.count("ccv") == len(capacitors) + 1


def test_extracted_break():
    text = break_buffer(EXTRACTED)
    assert nets(text, "X1") == ["vdd", "a_5#", "od", "vdd"]
    assert nets(text, "X2") == ["od", "a_5#", "vdd", "vdd"]
    assert nets(text, "X3") == ["a_9#", "ccv", "a_9#", "a_9#"]
    assert nets(text, "X4") == ["vss", "vrefb", "vss", "vss"]
    assert "C0 vrefb vss 12f" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt bgr_buf ", ".subckt bgr_other "), "no complete subcircuit"),
    (lambda text: text.replace(".ends", ""), "no complete subcircuit"),
    (lambda text: text.replace("X3 a_9# vrefb", "X3 a_9# vss"), "no compensation capacitor"),
    (lambda text: text.replace("X1 vdd", "X1 vss").replace("X2 vrefb a_5# vdd", "X2 vrefb a_5# vss"), "no PMOS from vdd"),
    (lambda text: text.replace("X2 vrefb a_5#", "X2 vrefb a_6#"), "not one net"),
    (lambda text: text.replace(" vrefb\n", " out\n", 1), "no port vrefb"),
])
def test_break_fails(change, message):
    with pytest.raises(BreakError, match=message):
        break_buffer(change(EXTRACTED))
