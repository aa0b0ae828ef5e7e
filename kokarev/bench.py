# Command benches: trim search and drift
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from kokarev.measure import (
    CircuitStateError, MeasurementError, box_drift_ppm, check_alive, pick_trim, read_table, trim_ladder)

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_CODES = 16
TRIM_NODE = re.compile(r"(^|\.)trim\d")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted", re.I | re.M)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasurementError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def report(text):
    print(text, file=sys.stderr, flush=True)


def circuit(code, nodeset, cload="5p"):
    # Mirror the decks: harness, pins and the integrator's cell, all at the corner's vdd.
    return "\n".join([
        "* Kokarev command bench",
        f'.include "{setting("HEADER")}"',
        f'.include "{setting("NETLIST")}"',
        f'.include "{ROOT}/cells/kokarev.spice"',
        f'.include "{ROOT}/benches/harness.spice"',
        f'.include "{nodeset}"',
        f".param code={code} cload={cload}",
        "vsupply supply 0 dc {vdd}",
        "venable enable_drive 0 dc {vdd}",
        "xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev",
    ])


def settled_nodeset(code):
    # Find the working state once from the rough guess, falling back to a transient where
    # Newton fails, and write its circuit nodes as the guess for the real sweep. From that
    # guess each later solve converges at once. The unselected nodes of the select tree
    # float between off switches, so they need a guess too, or Newton fails on them.
    # The configuration's fallback skips gmin stepping, which can stall for many minutes;
    # where its transient then fails, try again with gmin stepping in front of it.
    deck = circuit(code, ROOT / "benches" / "nodeset.spice")
    control = ["op", "op", "set width=1000", "print all > settled_nodes.txt"]
    try:
        folder = run_ngspice(deck + "\n" + "\n".join([".control"] + control + [".endc"]), "settle_point")
    except MeasurementError as error:
        report(f"settle_point: {error}; trying again with gmin stepping")
        retry = [".control", "optran 1 1 0 1u 300u 0"] + control + [".endc"]
        # Gmin stepping can stall on a rare mismatch sample, so the retry has a shorter limit.
        folder = run_ngspice(deck + "\n" + "\n".join(retry), "settle_point_gmin", timeout=300)
    nodes = []
    for line in read_lines(folder / "settled_nodes.txt"):
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or "#" in name or "(" in name:
            continue
        # Leave the pins and bit inverters free, since they change with the code.
        if TRIM_NODE.search(name):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"settled_nodes.txt: {line!r} is not a node value") from None
        nodes.append(f".nodeset v({name})={number:.9g}")
    if len(nodes) < 50:
        raise MeasurementError(f"settled state has only {len(nodes)} nodes")
    path = folder / "settled_nodeset.spice"
    path.write_text("* settled state of this run\n" + "\n".join(nodes) + "\n")
    return path


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def run_ngspice(deck, name, timeout=1200):
    folder = pathlib.Path(setting("DIR"))
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    report(f"{name}: ngspice {path}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited {done.returncode}; see {folder / name}.log")
    if found := NGSPICE_ERROR.search(done.stdout + done.stderr):
        raise MeasurementError(f"{name}: ngspice reported '{found.group(0).strip()}'; see {folder / name}.log")
    return folder


def trim_sweep():
    # Step the code on the pin drivers and solve again from the last point, so that each
    # code starts next to a working state; each point is checked before it counts.
    control = [
        ".control",
        "op",
        "op",
    ]
    vdd = float(setting("VDD"))
    for code in range(TRIM_CODES):
        for bit in range(4):
            level = f"{vdd:g}" if (code >> bit) & 1 else "0"
            control.append(f"alter vtrim{bit} dc = {level}")
        control += [
            "op",
            "op",
            "let point_vref = v(vref)",
            "let point_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)",
            f"echo trim_point {code} $&point_vref $&point_drop",
        ]
    control.append(".endc")
    nodeset = settled_nodeset(0)
    folder = run_ngspice(circuit(0, nodeset) + "\n" + "\n".join(control), "trim_sweep")
    text = (folder / "trim_sweep.log").read_text()
    points = [line.split()[1:] for line in text.splitlines() if line.startswith("trim_point ")]
    if len(points) != TRIM_CODES:
        raise MeasurementError(f"trim sweep gave {len(points)} points, expected {TRIM_CODES}")
    vrefs_mv = []
    for index, (code, vref, drop) in enumerate(points):
        if int(float(code)) != index:
            raise MeasurementError(f"trim sweep point {index} is labelled code {code}")
        check_alive(float(drop), float(vref), index)
        vrefs_mv.append(float(vref) * 1000)
    return vrefs_mv


def trim_main():
    vrefs_mv = trim_sweep()
    code, vref_mv = pick_trim(vrefs_mv)
    report("trim: " + " ".join(f"{value:.2f}" for value in vrefs_mv))
    print(f"trim_code = {code}")
    print(f"vref_trimmed_mv = {vref_mv:.4f}")
    for name, value in trim_ladder(vrefs_mv).items():
        print(f"trim_{name} = {value:.4f}")


def tap_voltages(nodeset):
    # Read all 16 taps in one operating point. No DC current flows in the select tree, so
    # each tap is the Vref of its code; the trim bench checks the tree itself code by code.
    taps = [f"v(xdut.xopen.xtrim.tap_{index:02d})" for index in range(TRIM_CODES - 1)]
    taps.append("v(xdut.xopen.vtop)")
    # A second solve ends exactly where a first one fell back to a transient.
    control = [".control", "op", "op"]
    control += [f"let tap_{index} = {tap}" for index, tap in enumerate(taps)]
    control += ["let point_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)",
                "echo tap_drop $&point_drop"]
    control += [f"echo tap_point {index} $&tap_{index}" for index in range(TRIM_CODES)]
    control += [".endc"]
    folder = run_ngspice(circuit(0, nodeset) + "\n" + "\n".join(control), "tap_point")
    text = (folder / "tap_point.log").read_text()
    drops = [line.split()[1] for line in text.splitlines() if line.startswith("tap_drop ")]
    points = [line.split()[1:] for line in text.splitlines() if line.startswith("tap_point ")]
    if len(drops) != 1 or len(points) != TRIM_CODES:
        raise MeasurementError(f"tap read gave {len(points)} taps, expected {TRIM_CODES}")
    vrefs_mv = []
    for index, (code, vref) in enumerate(points):
        if int(code) != index:
            raise MeasurementError(f"tap {index} is labelled {code}")
        vrefs_mv.append(float(vref) * 1000)
    check_alive(float(drops[0]), vrefs_mv[0] / 1000, 0)
    return vrefs_mv


def drift_main():
    nodeset = settled_nodeset(0)
    vrefs_mv = tap_voltages(nodeset)
    code, vref_mv = pick_trim(vrefs_mv)
    report(f"drift: code {code} gives {vref_mv:.2f} mV at the corner's temperature")

    # sweep temperature with that code
    # Sweep out from 25 C each way, so that every point starts from a working neighbour.
    control = [
        ".control",
        "set wr_singlescale",
        "dc temp 25 105 5",
        "wrdata drift_hot.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)",
        "reset",
        "dc temp 25 -20 -5",
        "wrdata drift_cold.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)",
        ".endc",
    ]
    folder = run_ngspice(circuit(code, nodeset) + "\n" + "\n".join(control), "drift_sweep")
    names = ["temp", "vref", "vb", "vq2"]
    hot = read_table(folder / "drift_hot.txt", names)
    cold = read_table(folder / "drift_cold.txt", names)
    table = {name: np.concatenate([cold[name][:0:-1], hot[name]]) for name in names}
    for temp, vref, vb, vq2 in zip(table["temp"], table["vref"], table["vb"], table["vq2"]):
        try:
            check_alive(vb - vq2, vref, code)
        except MeasurementError as error:
            raise MeasurementError(f"at {temp:g} C: {error}") from None
    drift = box_drift_ppm(table["temp"], table["vref"], float(setting("TEMP")))
    print(f"trim_code = {code}")
    print(f"vref_min_mv = {table['vref'].min() * 1000:.4f}")
    print(f"vref_max_mv = {table['vref'].max() * 1000:.4f}")
    print(f"drift_ppm = {drift:.4f}")


def offset_main():
    # Offset needs an exact operating point, so it is solved from the settled state.
    code = 7
    nodeset = settled_nodeset(code)
    control = [
        ".control",
        "op",
        "let point_vos = v(xdut.xopen.vb) - v(xdut.xopen.va)",
        "let point_vref = v(vref)",
        "let point_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)",
        "echo offset_point $&point_vos $&point_vref $&point_drop",
        ".endc",
    ]
    folder = run_ngspice(circuit(code, nodeset) + "\n" + "\n".join(control), "offset_point")
    points = [line.split()[1:] for line in (folder / "offset_point.log").read_text().splitlines()
              if line.startswith("offset_point ")]
    if len(points) != 1 or len(points[0]) != 3:
        raise MeasurementError(f"offset point gave {points!r}")
    vos, vref, drop = (float(value) for value in points[0])
    check_alive(drop, vref, code)
    print(f"vos_mv = {vos * 1000:.5f}")
    print(f"vref_mv = {vref * 1000:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokarev.bench")
    parser.add_argument("bench", choices=["trim", "drift", "offset"])
    options = parser.parse_args(arguments)
    try:
        {"trim": trim_main, "drift": drift_main, "offset": offset_main}[options.bench]()
    except CircuitStateError as error:
        # A core out of its working state is a result: no figure, and no failed simulation.
        report(f"{options.bench}: {error}, so no figure is printed")
        return 0
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        report(f"{options.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
