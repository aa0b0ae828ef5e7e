#!/usr/bin/env python3
# Kokarev regular netlist writer

import pathlib
import sys

SITES = 5
DEVICES_PER_SIDE = 3
CENTRE = SITES // 2

# rppd unit bar, about 19.8 kOhm at typical sheet resistance
UNIT = "w=1u l=76u b=0"
RB_UNITS = 21
RS_UNITS = 119


def npn_array():
    side = SITES * DEVICES_PER_SIDE
    yield "* Kokarev npn13G2 diode array"
    yield "* Written by scripts/write_regular_cells.py; edit the script, not this file."
    yield "* A 5x5 common-centroid array of sites, each site a 3x3 group of npn13G2."
    yield "* Q1 is the centre site (9 devices) and Q2 the other 24 sites (216 devices), so N = 24."
    yield "* Nine devices a site cut the kit's per-device area mismatch (10 % each) by three"
    yield "* on the Q1 side, and that mismatch sets the PTAT tilt of Vref after trim."
    yield "* Each device is its own instance, because copies made with m share one draw."
    yield "* Every device is diode connected: collector and base on the node, emitter on vss."
    yield ".subckt kokarev_npn_array qa qb vss"
    for row in range(side):
        for column in range(side):
            site = (row // DEVICES_PER_SIDE, column // DEVICES_PER_SIDE)
            node = "qa" if site == (CENTRE, CENTRE) else "qb"
            yield f"xq_r{row:02d}c{column:02d} {node} {node} vss vss npn13G2"
    yield ".ends kokarev_npn_array"


def string(name, top, bottom, units):
    nodes = [top] + [f"{name}_{index}" for index in range(1, units)] + [bottom]
    for index in range(units):
        yield f"x{name}_{index:03d} {nodes[index]} {nodes[index + 1]} vss rppd {UNIT}"


def resistors():
    yield "* Kokarev core resistors"
    yield "* Written by scripts/write_regular_cells.py; edit the script, not this file."
    yield f"* Every resistor is a string of one rppd bar ({UNIT}, about 19.8 kOhm), so the"
    yield f"* ratio Rs/Rb = {RS_UNITS}/{RB_UNITS} that nulls the Vref slope holds over the sheet corners."
    yield f"* Rb = {RB_UNITS} bars (416 kOhm) sets 200 nA in Q1 and Q2 at 27 C."
    yield f"* Rsa and Rsb = {RS_UNITS} bars each (2.36 MOhm) carry the CTAT part, 240 nA at 27 C."
    yield ".subckt kokarev_resistors va vb vq2 vss"
    yield from string("rb", "vb", "vq2", RB_UNITS)
    yield from string("rsa", "va", "vss", RS_UNITS)
    yield from string("rsb", "vb", "vss", RS_UNITS)
    yield ".ends kokarev_resistors"


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    for name, writer in (("kokarev_npn_array", npn_array), ("kokarev_resistors", resistors)):
        target = folder / f"{name}.spice"
        target.write_text("\n".join(writer()) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
