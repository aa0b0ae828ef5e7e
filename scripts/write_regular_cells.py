#!/usr/bin/env python3
# Kokarev regular netlist writer

import pathlib
import sys

SITES = 5
DEVICES_PER_SIDE = 3
CENTRE = SITES // 2
RING = 3

# trim string: a base of equal bars below tap 0, 15 short steps above it
# The netlist gives the reason for each size. netgen joins the base bars into one device.
BASE_UNITS = 25
BASE = "w=0.5u l=99.71u b=0"
STEP = "w=0.5u l=21.16u b=0"
TAPS = 16

# filter capacitor from vtop to vss, about 4 pF: a pole near 30 kHz against Rout keeps the
# rejection at 36 dB or more up to 1 MHz with 0.1 pF, and adds about 5 us a time constant
# to the settling after enable
FILTER = "w=52u l=52u"
BITS = 4

# tap switch and bit inverter sizes
# The on switches of the tree have their gates at the rail, from a high pin or a low bit's
# inverter, and their gate current flows down the string below vref. w=0.3u l=0.25u draws
# 0.09 nA a volt of gate swing at ff and 105 C against 0.72 nA for w=1u l=0.5u, and its on
# resistance is 156 kOhm at ss, -20 C and 1.14 V (20 kOhm before), which only adds to the
# output resistance.
SWITCH = "w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u"
INVERTER_N = "w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INVERTER_P = "w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"


def ring_node(row, column, side):
    # Nine ring dummies have every terminal on vss: the four outer corners, the four
    # mid-points of the outer edge and the middle of the top row of the ring's inner edge.
    last = side - 1
    middle = side // 2
    grounded = {(0, 0), (0, last), (last, 0), (last, last),
                (0, middle), (last, middle), (middle, 0), (middle, last),
                (RING - 1, middle)}
    return "vss" if (row, column) in grounded else "qa"


def npn_array():
    inner = SITES * DEVICES_PER_SIDE
    side = inner + 2 * RING
    yield "* Kokarev npn13G2 diode array"
    yield "* Written by scripts/write_regular_cells.py; edit the script, not this file."
    yield f"* A 5x5 common-centroid array of sites, each site a 3x3 group of npn13G2, inside a ring"
    yield f"* of dummies {RING} devices wide, {side}x{side} devices in all."
    yield "* Q1 is the centre site (9 devices) and Q2 the other 24 sites (216 devices), so N = 24."
    yield "* Nine devices a site cut the kit's per-device area mismatch (10 % each) by three"
    yield "* on the Q1 side, and that mismatch sets the PTAT tilt of Vref after trim."
    yield "* Each device is its own instance, because copies made with m share one draw."
    yield "* Q1 and Q2 are diode connected: collector and base on the node, emitter on vss."
    yield "* 207 ring dummies have collector, base and emitter on qa, so qa carries as many"
    yield "* collector-substrate junctions as qb and the two leak alike when hot. The other nine"
    yield "* have every terminal on vss."
    yield "* Self-heating is off (selft=0): at 22 nA it is a few microkelvin, and the thermal node"
    yield "* stalls the operating point at zero current. Extraction of the drawn core drops"
    yield "* selft=0, so the extracted devices have it on (design notes)."
    yield ".subckt kokarev_npn_array qa qb vss"
    for row in range(side):
        for column in range(side):
            inner_row, inner_column = row - RING, column - RING
            if 0 <= inner_row < inner and 0 <= inner_column < inner:
                site = (inner_row // DEVICES_PER_SIDE, inner_column // DEVICES_PER_SIDE)
                node = "qa" if site == (CENTRE, CENTRE) else "qb"
                yield f"xq_r{row:02d}c{column:02d} {node} {node} vss vss npn13G2 selft=0"
            else:
                node = ring_node(row, column, side)
                yield f"xd_r{row:02d}c{column:02d} {node} {node} {node} vss npn13G2 selft=0"
    yield ".ends kokarev_npn_array"


def trim():
    yield "* Kokarev trim ladder"
    yield "* Written by scripts/write_regular_cells.py; edit the script, not this file."
    yield "* Rout is one rppd string from vtop to vss, tapped 16 times near its top."
    yield f"* The base below tap 0 is {BASE_UNITS} equal bars in series ({BASE} each, 1.269 MOhm in all),"
    yield "* 0.94 of the nominal Rout."
    yield f"* Each of the 15 steps above tap 0 is one short bar ({STEP}, about 10.9 kOhm, 0.8 % of the nominal Rout)."
    yield "* Tap 15 is vtop, so the output branch sees the whole string whatever the code."
    yield "* A binary tree of NMOS switches joins the selected tap to vref. trim0 picks between"
    yield "* neighbouring taps and trim3 between the halves. No current from the string flows in the"
    yield "* tree, so its on resistance only adds to the output resistance, and every off switch has its gate"
    yield "* 0.5 V or more below its source and drain, which keeps its leakage negligible when hot."
    yield ".subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0"
    yield ""
    yield "* filter on the top of the string"
    yield "* Outside the loop, it shunts what reaches MPo's drain from the rail above the loop's"
    yield "* unity gain, and with Rout it sets a pole near 30 kHz (about 4 pF, 52 x 52 um)."
    yield f"xfilter vtop vss cap_cmim {FILTER}"
    yield ""
    yield "* base of the string"
    yield "* w=0.5u, the kit's least, takes a quarter of the area of w=1u for the same resistance."
    yield "* The bars are nearly as long as the w=0.5u l=100.68u units of Rb and Rs, because the rppd"
    yield "* heads drift at -950 ppm/K against +170 ppm/K for the body, so Rout/Rs and Rout/Rb hold"
    yield "* over temperature only when every string has the same head fraction: 0.276 % here"
    yield "* against 0.274 % in the units (0.53 % with the 48 bars of l=51.8u drawn before)."
    yield f"* {BASE_UNITS} bars of l=99.71u give 1.26935 MOhm at tt with their heads, 0.01 % above the"
    yield "* one w=1u l=4940u bar that set Vref before."
    nodes = ["tap_00"] + [f"base_{index:02d}" for index in range(1, BASE_UNITS)] + ["vss"]
    for index in range(BASE_UNITS):
        yield f"xbase_{index:02d} {nodes[index]} {nodes[index + 1]} vss rppd {BASE}"
    yield ""
    yield "* steps, one LSB each"
    yield "* w=0.5u l=21.16u gives 10.885 kOhm at tt with its heads, 0.01 % below the w=1u l=42.1u"
    yield "* bar that set the steps before."
    taps = [f"tap_{index:02d}" for index in range(TAPS - 1)] + ["vtop"]
    for index in range(TAPS - 1):
        yield f"xstep_{index:02d} {taps[index + 1]} {taps[index]} vss rppd {STEP}"
    yield ""
    yield "* bit inverters, long L to keep their leakage low"
    for bit in range(BITS):
        yield f"xinvp{bit} trim{bit}b trim{bit} vdd vdd sg13_lv_pmos {INVERTER_P}"
        yield f"xinvn{bit} trim{bit}b trim{bit} vss vss sg13_lv_nmos {INVERTER_N}"
    yield ""
    yield "* tap-select tree, w=0.3u l=0.25u"
    yield "* The 15 on switches have their gates at the rail, and their gate current flows down the"
    yield "* string, so their gate area is small: each draws 0.09 nA a volt of rail at ff and 105 C"
    yield "* (0.72 nA at w=1u l=0.5u). No DC current flows from the string, so their on resistance,"
    yield "* 156 kOhm each at ss, -20 C and 1.14 V, only adds to the output resistance."
    level_nodes = taps
    for bit in range(BITS):
        last = bit == BITS - 1
        outputs = ["vref"] if last else [f"sel{bit}_{index}" for index in range(len(level_nodes) // 2)]
        for index, output in enumerate(outputs):
            low, high = level_nodes[2 * index], level_nodes[2 * index + 1]
            yield f"xs{bit}_{index}l {output} trim{bit}b {low} vss sg13_lv_nmos {SWITCH}"
            yield f"xs{bit}_{index}h {output} trim{bit} {high} vss sg13_lv_nmos {SWITCH}"
        level_nodes = outputs
    yield ".ends kokarev_trim"


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    for name, writer in (("kokarev_npn_array", npn_array), ("kokarev_trim", trim)):
        target = folder / f"{name}.spice"
        target.write_text("\n".join(writer()) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
