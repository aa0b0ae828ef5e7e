# Command benches: trim, drift and offset
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from kokarev.measure import (
    CircuitStateError, MeasurementError, box_drift_ppm, check_alive, check_hold, pick_trim,
    read_table, trim_ladder)

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ("kokarev_core", "kokarev_amp", "kokarev_npn_array", "kokarev_resistors", "kokarev_trim",
          "kokarev_bias", "kokarev_startup")
TRIM_CODES = 16
# every 12.5 K, which finds the box of a smooth curve within a few microvolts
DRIFT_TEMPS = tuple(-20 + 12.5 * step for step in range(11))
# Each held point is a power-up with uic: every node starts at 0 V, the supply and enable
# ramp from zero over 50 us, and Vref is read over the last 20 us of 200 us, so no operating
# point is solved and no state is carried from one point to the next. The cell's .nodeset is
# left out. The extracted npn13G2 have self-heating on, and an operating point solved from
# the guess, or from a dead supply, met NaN in them and then ran for minutes in the
# transient op (samples 17 and 22, and 80 C at tt); see the design notes.
POWERUP_RAMP = "50u"
HOLD_FROM = "180u"
HOLD = "tran 0.5u 200u uic"
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted", re.I | re.M)

# trim sequence: a 20 us hold at code 0, then each code for 10 us
TRIM_HOLD_S = 20e-6
TRIM_WINDOW_S = 10e-6
TRIM_EDGE_S = 0.1e-6
# each code is read this long before the end of its window
TRIM_READ_BEFORE_END_S = 0.05e-6


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasurementError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def report(text):
    print(text, file=sys.stderr, flush=True)


def missing_leaves(netlist):
    # A configuration that judges one drawn block hands over that block alone, so the
    # other leaves of the reference come from their schematics.
    try:
        text = pathlib.Path(netlist).read_text().lower()
    except OSError as error:
        raise MeasurementError(f"{netlist}: cannot read ({error.strerror})") from None
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M))
    if not defined & set(LEAVES):
        raise MeasurementError(f"{netlist} defines none of the reference's blocks")
    return [name for name in LEAVES if name not in defined]


def unguessed_cell():
    # The integrator's cell without its .nodeset lines, written into the run's folder.
    text = (ROOT / "cells" / "kokarev.spice").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".nodeset")]
    if len(lines) == len(text.splitlines()):
        raise MeasurementError("cells/kokarev.spice holds no .nodeset to leave out")
    path = pathlib.Path(setting("DIR")) / "kokarev_unguessed.spice"
    path.write_text("* cells/kokarev.spice without its .nodeset, written by kokarev.bench\n"
                    + "\n".join(lines) + "\n")
    return path


def circuit(code, cload="5p", powerup=True):
    # Mirror the decks: harness, pins and the integrator's cell, all at the corner's vdd.
    # With powerup the supply and enable ramp up from zero, as they do at power-on, and the
    # cell carries no guess.
    netlist = setting("NETLIST")
    leaves = [f'.include "{ROOT}/cells/{name}.spice"' for name in missing_leaves(netlist)]
    cell = unguessed_cell() if powerup else ROOT / "cells" / "kokarev.spice"
    return "\n".join([
        "* Kokarev command bench",
        f'.include "{setting("HEADER")}"',
        f'.include "{netlist}"',
        *leaves,
        f'.include "{cell}"',
        f'.include "{ROOT}/benches/harness.spice"',
        f'.include "{ROOT}/benches/pins.spice"',
        f".param code={code} cload={cload}",
        f"vsupply supply 0 pwl(0 0 {POWERUP_RAMP} {{vdd}})" if powerup else "vsupply supply 0 dc {vdd}",
        f"venable enable_drive 0 pwl(0 0 {POWERUP_RAMP} {{vdd}})" if powerup else "venable enable_drive 0 dc {vdd}",
        "xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev",
    ])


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


def echoed(folder, name, tag, count, width):
    # Read the lines that the deck echoed under its tag, each with the expected fields.
    text = (folder / f"{name}.log").read_text()
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count or any(len(row) != width for row in rows):
        raise MeasurementError(f"{name}: expected {count} '{tag}' lines of {width} fields, got {rows!r}")
    try:
        return [[float(field) for field in row] for row in rows]
    except ValueError:
        raise MeasurementError(f"{name}: '{tag}' line is not numeric: {rows!r}") from None


def held_point(tag, label):
    # Echo Vref at the start and the end of the last 20 us of the power-up, and the Rb drop
    # and the amplifier's input difference at the end. Each point is its own power-up, so
    # no state is carried from the last point into a false state.
    return [
        "let last = length(v(vref)) - 1",
        f"meas tran vref_start find v(vref) at={HOLD_FROM}",
        "let vref_end = v(vref)[last]",
        "let drop_end = v(xdut.xopen.vb)[last] - v(xdut.xopen.vq2)[last]",
        "let vos_end = v(xdut.xopen.vb)[last] - v(xdut.xopen.va)[last]",
        f"echo {tag} {label} $&vref_start $&vref_end $&drop_end $&vos_end",
    ]


def trim_sequence(vdd):
    # Drive the pins through every code, 10 us a code after a 20 us hold at code 0.
    lines = []
    for bit in range(4):
        points = ["0 0"]
        level = 0.0
        for code in range(TRIM_CODES):
            new = vdd if (code >> bit) & 1 else 0.0
            start = TRIM_HOLD_S + code * TRIM_WINDOW_S
            if new != level:
                points.append(f"{start:.9g} {level:g}")
                points.append(f"{start + TRIM_EDGE_S:.9g} {new:g}")
                level = new
        lines.append(f"vtrim{bit} trim{bit}_drive 0 pwl({' '.join(points)})")
    return lines


def trim_main():
    vdd = float(setting("VDD"))
    stop = TRIM_HOLD_S + TRIM_CODES * TRIM_WINDOW_S
    # The lightest load lets each 10 us window settle through the select tree, whose
    # resistance with 5 pF would take about 7 us a time constant. Vref is a DC figure here.
    deck = circuit(0, cload="0.1p", powerup=False).splitlines()
    # The static pin drivers are replaced by the code sequence.
    deck = [line for line in deck if "benches/pins.spice" not in line]
    deck += [
        *trim_sequence(vdd),
        ".control",
        "set wr_singlescale",
        f"tran 0.1u {stop:.9g}",
        "wrdata trim_sequence.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)",
        ".endc",
    ]
    folder = run_ngspice("\n".join(deck), "trim_sequence")
    table = read_table(folder / "trim_sequence.txt", ["time", "vref", "vb", "vq2"])
    time = table["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"trim sequence ended at {time[-1]} s, before {stop} s")

    # check the hold at code 0, then read each code at the end of its window
    check_hold(table["vref"][0], np.interp(TRIM_HOLD_S, time, table["vref"]))
    vrefs_mv = []
    for code in range(TRIM_CODES):
        end = TRIM_HOLD_S + (code + 1) * TRIM_WINDOW_S - TRIM_READ_BEFORE_END_S
        vref = float(np.interp(end, time, table["vref"]))
        drop = float(np.interp(end, time, table["vb"]) - np.interp(end, time, table["vq2"]))
        check_alive(drop, vref, code)
        vrefs_mv.append(vref * 1000)

    code, vref_mv = pick_trim(vrefs_mv)
    report("trim: " + " ".join(f"{value:.2f}" for value in vrefs_mv))
    print(f"trim_code = {code}")
    print(f"vref_trimmed_mv = {vref_mv:.4f}")
    for name, value in trim_ladder(vrefs_mv).items():
        print(f"trim_{name} = {value:.4f}")


def tap_voltages():
    # Read all 16 taps at the end of one held power-up. No DC current flows in the select
    # tree, so each tap is the Vref of its code; the trim bench drives the pins code by code.
    taps = [f"v(xdut.xopen.xtrim.tap_{index:02d})" for index in range(TRIM_CODES - 1)]
    taps.append("v(xdut.xopen.vtop)")
    control = [".control", HOLD] + held_point("tap_hold", "0")
    control += [f"let tap_{index} = {tap}[last]" for index, tap in enumerate(taps)]
    control += [f"echo tap_point {index} $&tap_{index}" for index in range(TRIM_CODES)]
    control += [".endc"]
    folder = run_ngspice(circuit(0, cload="0.1p") + "\n" + "\n".join(control), "tap_point")
    (label, start, end, drop, _), = echoed(folder, "tap_point", "tap_hold", 1, 5)
    check_hold(start, end)
    check_alive(drop, start, 0)
    points = echoed(folder, "tap_point", "tap_point", TRIM_CODES, 2)
    if [int(code) for code, _ in points] != list(range(TRIM_CODES)):
        raise MeasurementError(f"taps are labelled {[code for code, _ in points]}")
    return [vref * 1000 for _, vref in points]


def trimmed_curve():
    # Trim at the corner's temperature by the taps, then read Vref at that code over the range.
    vrefs_mv = tap_voltages()
    code, vref_mv = pick_trim(vrefs_mv)
    report(f"drift: code {code} gives {vref_mv:.2f} mV at the corner's temperature")

    # each temperature is a power-up of its own, held at the end
    control = [".control"]
    for temp in DRIFT_TEMPS:
        control += ["reset", f"option temp={temp:g}", HOLD] + held_point("drift_point", f"{temp:g}")
    control.append(".endc")
    folder = run_ngspice(circuit(code, cload="0.1p") + "\n" + "\n".join(control), "drift_points")
    points = echoed(folder, "drift_points", "drift_point", len(DRIFT_TEMPS), 5)
    temps = []
    vrefs = []
    for temp, start, end, drop, _ in points:
        try:
            check_hold(start, end)
            check_alive(drop, start, code)
        except CircuitStateError as error:
            raise CircuitStateError(f"at {temp:g} C: {error}") from None
        temps.append(temp)
        vrefs.append(end)
    if temps != [float(temp) for temp in DRIFT_TEMPS]:
        raise MeasurementError(f"drift points at {temps}, expected {list(DRIFT_TEMPS)}")
    (folder / "drift_curve.txt").write_text(
        "".join(f"{temp:g} {vref:.9g}\n" for temp, vref in zip(temps, vrefs)))
    return code, temps, np.array(vrefs)


def drift_main():
    code, temps, table = trimmed_curve()
    drift = box_drift_ppm(temps, table, float(setting("TEMP")))
    print(f"trim_code = {code}")
    print(f"vref_min_mv = {table.min() * 1000:.4f}")
    print(f"vref_max_mv = {table.max() * 1000:.4f}")
    print(f"drift_ppm = {drift:.4f}")


def offset_main():
    # The offset is read at the end of a held power-up at the middle code.
    code = 7
    control = [".control", HOLD] + held_point("offset_point", str(code)) + [".endc"]
    folder = run_ngspice(circuit(code) + "\n" + "\n".join(control), "offset_point")
    (label, start, end, drop, vos), = echoed(folder, "offset_point", "offset_point", 1, 5)
    check_hold(start, end)
    check_alive(drop, start, code)
    print(f"vos_mv = {vos * 1000:.5f}")
    print(f"vref_mv = {end * 1000:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokarev.bench")
    parser.add_argument("bench", choices=["trim", "drift", "offset", "model"])
    options = parser.parse_args(arguments)
    try:
        if options.bench == "model":
            from kokarev.model_bench import model_main
            model_main()
        else:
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
