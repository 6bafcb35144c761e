#!/usr/bin/env python3
"""Magnitude selector switch tree generator"""

from pathlib import Path

LEVELS = 6
TAPS = 2**LEVELS
MARKER = "* Switch tree, written by tools/gen_mtrim.py"
CELL = Path(__file__).resolve().parent.parent / "cells" / "bgr_mtrim.spice"

# One size for every switch
# Only the amplifier's gate loads fb, so a switch carries no DC current and its size is
# set by junction leakage at 125 C and by the overdrive at ss_cold. Each pair shares its
# output diffusion, so each device carries half of it (ad, pd); the layout must draw the
# pair with one common drain.
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.125 as=0.25 pd=1 ps=2"
SWITCH_NOTE = "small junction leakage at 125 C, 0.45 V overdrive at ss_cold"
LEVEL_NAMES = ["Neighbouring taps by mtrim0", "Pairs by mtrim1", "Quads by mtrim2",
               "Groups of eight by mtrim3", "Groups of sixteen by mtrim4", "Root by mtrim5"]


def node(level, index):
    """Name the input node of a level, from the taps up to fb."""
    if level == 0:
        return f"mtap{index}"
    if level == LEVELS:
        return "fb"
    return f"level{level}_{index}"


def tree():
    lines = [
        "* Each pair shares its output diffusion and carries half of it here (ad, pd), so the",
        "* layout must draw every pair with one common drain.",
    ]
    for level in range(LEVELS):
        lines += ["", f"* {LEVEL_NAMES[level]}"]
        for index in range(TAPS >> level):
            gate = f"select{level}" if index % 2 else f"select{level}_n"
            output = node(level + 1, index // 2)
            lines.append(f"XS{level}_{index} {node(level, index)} {gate} {output} vss {SWITCH} ; {SWITCH_NOTE}")
    return lines


def main():
    text = CELL.read_text().splitlines()
    if MARKER not in text:
        raise SystemExit(f"gen_mtrim: {CELL} has no line '{MARKER}'")
    head = text[: text.index(MARKER) + 1]
    switches = tree()
    count = sum(1 for line in switches if line.startswith("XS"))
    CELL.write_text("\n".join(head + switches + ["", ".ends bgr_mtrim", ""]))
    print(f"gen_mtrim: {LEVELS} levels, {count} switches from {TAPS} taps to fb")
    print(f"gen_mtrim: wrote the switch tree of {CELL}")


if __name__ == "__main__":
    main()
