# Command benches: trim, drift, offset and rejection with the pins at the rail's level
import argparse
import pathlib
import subprocess
import sys

import numpy as np

from kokarev.common import (
    HOLD, STALL_OPTIONS, TRIM_CODES, circuit, echoed, held_point, node, report, run_ngspice, run_powerup, setting,
    trimmed_curve)
from kokarev.measure import (
    CircuitStateError, MeasurementError, box_drift_ppm, check_alive, check_hold, pick_trim,
    read_table, trim_ladder)
from kokarev.model_bench import model_main

# trim sequence: a 20 us hold at code 0, then each code for 10 us
TRIM_HOLD_S = 20e-6
TRIM_WINDOW_S = 10e-6
TRIM_EDGE_S = 0.1e-6
# each code is read this long before the end of its window
TRIM_READ_BEFORE_END_S = 0.05e-6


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
        f"wrdata trim_sequence.txt v(vref) v({node('vb')}) v({node('vq2')})",
        ".endc",
    ]
    # The sequence takes Sparse 1.3 in place of the configuration's KLU: with KLU its transient op
    # stopped at tt, and at fast_hot it took ten times the iterations (design notes). A stalled
    # transient op runs again with the stall options of the held power-ups: the extracted
    # macro's stopped at its first point without them (design notes).
    at = deck.index(".control")
    attempts = (("trim_sequence", [".option sparse"]), ("trim_sequence_retry", [".option sparse", STALL_OPTIONS]))
    for index, (run, options) in enumerate(attempts):
        try:
            folder = run_ngspice("\n".join(deck[:at] + options + deck[at:]), run)
            break
        except MeasurementError:
            log = pathlib.Path(setting("DIR")) / f"{run}.log"
            if index == len(attempts) - 1 or not (log.exists() and "timestep too small" in log.read_text().lower()):
                raise
            report(f"{run}: the transient stopped, so it runs again with {' '.join(attempts[index + 1][1])}")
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
    folder, run = run_powerup(circuit(code), control, "offset_point")
    (label, start, end, drop, vos), = echoed(folder, run, "offset_point", 1, 5)
    check_hold(start, end)
    check_alive(drop, start, code)
    print(f"vos_mv = {vos * 1000:.5f}")
    print(f"vref_mv = {end * 1000:.4f}")


# The rail rejection of the psrr deck, with every pin at the rail's level: each trim pin and en
# is tied through its driver's 1 kOhm to the supply node or to ground, as a CMOS driver on the
# same rail, or a pin strapped on the board, gives it. Each code is a deck of its own.
PSRR_CODES = {"code0": 0, "code15": TRIM_CODES - 1}


def tied_pins(code):
    # A high pin follows the supply node, ripple and all; a low pin sits on ground.
    lines = [f"vtrim{bit} trim{bit}_drive {'supply' if (code >> bit) & 1 else '0'} dc 0"
             for bit in range(4)]
    lines.append("venable enable_drive supply dc 0")
    return lines


def tied_deck(code, cload, taps):
    # The psrr deck's circuit at this code with the pins tied. Its control holds the transient
    # op for 20 us, then runs the ac analysis, which solves the same operating point again.
    kept = []
    for line in circuit(code, cload=cload, powerup=False).splitlines():
        if "benches/pins.spice" in line or line.startswith("venable "):
            continue
        if line.startswith("vsupply "):
            line += " ac 1"
        kept.append(line)
    drop = f"v({node('vb')})-v({node('vq2')})"
    kept += tied_pins(code)
    kept += [
        # read-back of the operating point that the ac analysis linearises around, as in the psrr deck
        "vop_probe op_probe 0 dc 0 ac 1",
        "bop_vref op_vref 0 v=v(vref)*v(op_probe)",
        f"bop_drop op_drop 0 v=({drop})*v(op_probe)",
        ".control",
        "tran 0.5u 20u",
        "let last = length(v(vref)) - 1",
        "let vref_start = v(vref)[0]",
        "let vref_end = v(vref)[last]",
        f"let drop_start = v({node('vb')})[0] - v({node('vq2')})[0]",
        "echo tied_hold $&vref_start $&vref_end $&drop_start",
    ]
    if taps:
        names = [f"v({node(f'xtrim.tap_{index:02d}')})" for index in range(TRIM_CODES - 1)]
        names.append(f"v({node('vtop')})")
        for index, name in enumerate(names):
            kept += [f"let tap_{index} = {name}[last]", f"echo tied_tap {index} $&tap_{index}"]
    kept += [
        "reset",
        "ac dec 10 1 1e6",
        "let drop_ac = real(v(op_drop)[0])",
        "let vref_ac = real(v(op_vref)[0])",
        "meas ac gain_100hz find vdb(vref) at=100",
        "meas ac band_peak_db max vdb(vref) from=1 to=1e6",
        "echo tied_ac $&vref_ac $&drop_ac $&gain_100hz $&band_peak_db",
        "wrdata psrr_curve.txt vdb(vref)",
        ".endc",
    ]
    return "\n".join(kept)


def tied_point(code, cload, taps=False):
    # Run one code; check that the held state and the ac analysis's state are the operating point.
    name = f"psrr_tied_{code}"
    folder = run_ngspice(tied_deck(code, cload, taps), name)
    (start, end, drop), = echoed(folder, name, "tied_hold", 1, 3)
    check_hold(start, end)
    check_alive(drop, start, code)
    (vref_ac, drop_ac, gain_db, peak_db), = echoed(folder, name, "tied_ac", 1, 4)
    check_alive(drop_ac, vref_ac, code)
    check_hold(end, vref_ac, "vref of the ac analysis's operating point")
    tap_mv = [vref * 1000 for _, vref in echoed(folder, name, "tied_tap", TRIM_CODES, 2)] if taps else None
    return -gain_db, -peak_db, tap_mv


def psrr_tied_main():
    cload = setting("CLOAD")
    results = {}
    # Code 0 first: no current from the string flows in the tree, so its taps give the corner's
    # own code.
    results["code0"] = tied_point(0, cload, taps=True)
    own, own_mv = pick_trim(results["code0"][2])
    report(f"psrr_tied: the corner's own code is {own} ({own_mv:.2f} mV on its tap)")
    results["code15"] = tied_point(PSRR_CODES["code15"], cload)
    results["own"] = next((results[label] for label, code in PSRR_CODES.items() if code == own), None) \
        or tied_point(own, cload)
    print(f"own_code = {own}")
    for label in ("own", "code0", "code15"):
        psrr_db, band_db, _ = results[label]
        print(f"psrr_{label}_db = {psrr_db:.4f}")
        print(f"band_{label}_db = {band_db:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kokarev.bench")
    parser.add_argument("bench", choices=["trim", "drift", "offset", "psrr_tied", "model"])
    options = parser.parse_args(arguments)
    try:
        {"trim": trim_main, "drift": drift_main, "offset": offset_main, "psrr_tied": psrr_tied_main,
         "model": model_main}[options.bench]()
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
