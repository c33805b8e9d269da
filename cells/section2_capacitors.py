#!/usr/bin/env python3
# Section 2 capacitor arrays

import pathlib
import sys

# MIM units at each fc2 code 0 to 3, picked from section 2's ac run
COUNTS = {
    "section2_c1": [4, 9, 15, 24],
    "section2_c2": [61, 84, 116, 162],
}

MIM = "sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"
SERIES_SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"

# met3 bottom plate of one unit to the substrate, area and fringe, until the array is drawn
BOTTOM_PLATE = "14f"

# met4 cross on one unit's top plate to its bottom plate, as the macro's drawn units extract
TOP_PLATE = "21f"

OUTPUT = pathlib.Path(__file__).with_suffix(".spice")


def groups(counts):
    """Units of the fixed part and of the groups switched in at codes 1, 2 and 3."""
    if len(counts) != 4 or any(later < earlier for earlier, later in zip(counts, counts[1:])) or counts[0] < 1:
        raise ValueError(f"counts must rise over the four codes: {counts}")
    return [counts[0], counts[1] - counts[0], counts[2] - counts[1], counts[3] - counts[2]]


def array(name, counts):
    fixed, *switched = groups(counts)
    lines = [f".subckt {name} top vss fc2_0 fc2_1", "", f"* fixed units, code 0"]
    for index in range(1, fixed + 1):
        lines += [f"XCF{index} top vss {MIM}",
                  f"CTF{index} top vss {TOP_PLATE}"]

    # code 1 and above: either pin high, two switches in parallel
    lines += ["", f"* {switched[0]} units in from code 1, either fc2 pin high"]
    for index in range(1, switched[0] + 1):
        lines += [f"XCA{index} top bottom_a{index} {MIM}",
                  f"CTA{index} top bottom_a{index} {TOP_PLATE}",
                  f"XMA{index}P bottom_a{index} fc2_0 vss vss {SWITCH}",
                  f"XMA{index}Q bottom_a{index} fc2_1 vss vss {SWITCH}",
                  f"CPA{index} bottom_a{index} vss {BOTTOM_PLATE}"]

    # code 2 and above: fc2_1 high
    lines += ["", f"* {switched[1]} units in from code 2, fc2_1 high"]
    for index in range(1, switched[1] + 1):
        lines += [f"XCB{index} top bottom_b{index} {MIM}",
                  f"CTB{index} top bottom_b{index} {TOP_PLATE}",
                  f"XMB{index} bottom_b{index} fc2_1 vss vss {SWITCH}",
                  f"CPB{index} bottom_b{index} vss {BOTTOM_PLATE}"]

    # code 3: both pins high, two switches in series at twice the width
    lines += ["", f"* {switched[2]} units in at code 3, both fc2 pins high"]
    for index in range(1, switched[2] + 1):
        lines += [f"XCC{index} top bottom_c{index} {MIM}",
                  f"CTC{index} top bottom_c{index} {TOP_PLATE}",
                  f"XMC{index}P bottom_c{index} fc2_0 middle_c{index} vss {SERIES_SWITCH}",
                  f"XMC{index}Q middle_c{index} fc2_1 vss vss {SERIES_SWITCH}",
                  f"CPC{index} bottom_c{index} vss {BOTTOM_PLATE}"]
    return lines + ["", f".ends {name}", ""]


def main():
    lines = ["* Section 2 capacitor arrays",
             f"* Written by cells/{pathlib.Path(__file__).name} from its count table; edit the table, not this file.",
             "* Each switched unit's bottom plate goes to vss through nMOS switches, so no switch sees the",
             "* signal at the top plate. The CP capacitors stand for the bottom plate's load to the",
             "* substrate and the CT capacitors for the top plate's strap until the array is drawn",
             "* and extracted.", ""]
    for name, counts in COUNTS.items():
        print(f"writing {name}: {counts} units at codes 0 to 3")
        lines += array(name, counts)
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
