"""Tests of the extracted-device probe names"""

import pytest

from abecurve.probe import ProbeError, block_instances, match_device, parse_subckts, rewrite

SCHEMATIC = """* block
.subckt blk vss d6 g6 d10 ir5
XMN6 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41 ; comment
XMN10_1 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
+ ad=10 as=10 pd=41 ps=41
XMP1 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends blk
"""

EXTRACTED = """.subckt blk vss d6 g6 d10 ir5
X0 d10 ir5 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X1 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=10 l=1
X2 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
.ends
"""

TOP = """.subckt abecurve vdd vss
Xblk vss d6 g6 d10 ir5 blk
.ends abecurve
"""


def test_parse_joins_continuations_and_drops_comments():
    print("probe: parsing a block with a continuation line")
    devices = parse_subckts(SCHEMATIC)["blk"]["devices"]
    assert devices["xmn10_1"][0] == ["d10", "ir5", "vss", "vss"]
    assert devices["xmn10_1"][2]["ps"] == "41"
    assert devices["xmn6"][1] == "sky130_fd_pr__nfet_g5v0d10v5"


def test_match_by_nets_and_size():
    print("probe: matching MN6 among devices on the same nets but another width")
    schematic, extracted = parse_subckts(SCHEMATIC)["blk"], parse_subckts(EXTRACTED)["blk"]
    assert match_device(schematic, extracted, "xmn6") == "x2"
    assert match_device(schematic, extracted, "xmp1") == "x1"
    assert match_device(schematic, extracted, "xmn10_1") == "x0"


def test_match_in_either_order():
    print("probe: the same match with the extracted devices in reverse order")
    lines = EXTRACTED.splitlines()
    reordered = "\n".join([lines[0]] + list(reversed(lines[1:-1])) + [lines[-1]])
    schematic, extracted = parse_subckts(SCHEMATIC)["blk"], parse_subckts(reordered)["blk"]
    assert match_device(schematic, extracted, "xmn6") == "x2"
    assert match_device(schematic, extracted, "xmp1") == "x1"


def test_schematic_names_kept_when_not_extracted():
    print("probe: a schematic block keeps its device names")
    schematic = parse_subckts(SCHEMATIC)
    deck = "let i = @m.xdut.xblk.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]\nforeach d xblk.xmn6 xblk.xmp1"
    assert rewrite(deck, {"xblk": "blk"}, schematic, schematic) == deck


def test_rewrite_every_reference():
    print("probe: rewriting a probe and a foreach list")
    deck = "let i = @m.xdut.xblk.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]\nforeach d xblk.xmn6 xblk.xmp1 xother.xm1"
    out = rewrite(deck, block_instances(TOP), parse_subckts(SCHEMATIC), parse_subckts(EXTRACTED))
    assert out == "let i = @m.xdut.xblk.x2.msky130_fd_pr__nfet_g5v0d10v5[id]\nforeach d xblk.x2 xblk.x1 xother.xm1"


def test_no_match_fails():
    print("probe: a device missing from the extraction must fail")
    extracted = parse_subckts(EXTRACTED.replace("w=10 l=1", "w=12 l=1"))["blk"]
    with pytest.raises(ProbeError):
        match_device(parse_subckts(SCHEMATIC)["blk"], extracted, "xmp1")


def test_unknown_device_fails():
    print("probe: a name that is in neither netlist must fail")
    with pytest.raises(ProbeError):
        match_device(parse_subckts(SCHEMATIC)["blk"], parse_subckts(EXTRACTED)["blk"], "xmn99")


def test_garbled_input_fails():
    print("probe: garbled sizes and a missing model must fail")
    garbled = parse_subckts(EXTRACTED.replace("w=20 l=1", "w=twenty l=1"))["blk"]
    with pytest.raises(ProbeError):
        match_device(parse_subckts(SCHEMATIC)["blk"], garbled, "xmn6")
    with pytest.raises(ProbeError):
        parse_subckts(".subckt blk a\nX1 a\n.ends\n")
    with pytest.raises(ProbeError):
        rewrite("foreach d xblk.xmn6", {"xblk": "blk"}, parse_subckts(SCHEMATIC), {})


def test_swapped_drain_and_source():
    print("probe: a MOS extracted with drain and source exchanged")
    extracted = parse_subckts(EXTRACTED.replace("X1 d6 g6 vss vss", "X1 vss g6 d6 vss"))["blk"]
    assert match_device(parse_subckts(SCHEMATIC)["blk"], extracted, "xmp1") == "x1"


def test_exact_order_preferred():
    print("probe: an exact terminal order wins over a swapped one, in either listing order")
    text = EXTRACTED.replace("X1 d6 g6 vss vss", "X1 vss g6 d6 vss").replace(".ends", "X3 d6 g6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1\n.ends")
    assert match_device(parse_subckts(SCHEMATIC)["blk"], parse_subckts(text)["blk"], "xmp1") == "x3"
