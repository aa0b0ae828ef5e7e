# Shared bench settings, ngspice runner and power-up runs
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from kokarev.measure import CircuitStateError, MeasurementError, check_alive, check_hold, pick_trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ("kokarev_core", "kokarev_amp", "kokarev_npn_array", "kokarev_resistors", "kokarev_trim",
          "kokarev_bias", "kokarev_startup", "kokarev_supervisor", "kokarev_iout")
TRIM_CODES = 16
# every 12.5 K, which finds the box of a smooth curve within a few microvolts
DRIFT_TEMPS = tuple(-20 + 12.5 * step for step in range(11))
# Each held point is a power-up with uic: every node starts at 0 V, the supply and enable
# ramp from zero over 50 us, and Vref is read over the last 20 us of 300 us, so no operating
# point is solved and no state is carried from one point to the next. The supervisor holds
# the core off until the rail passes its release, about 45 us into the ramp, so a hold of
# 200 us left Vref still moving by up to 0.076 % in its last 20 us (design notes). The cell's .nodeset is
# left out. The extracted npn13G2 have self-heating on, and an operating point solved from
# the guess, or from a dead supply, met NaN in them and then ran for minutes in the
# transient op (samples 17 and 22, and 80 C at tt); see the design notes.
POWERUP_RAMP = "50u"
HOLD_FROM = "280u"
# Output every 0.5 us, with steps of up to 2 us where nothing moves: the start-up sets the
# steps, and the held end is the same state (design notes on the time of the held runs).
HOLD = "tran 0.5u 300u 0 2u uic"
# A power-up that stopped with "timestep too small" runs again with the options that let the
# transient decks' stalls finish (gmin 1e-12, a 1 TOhm shunt, trtol 1), at the same steps and
# then finer ones: with the limited start-up pull, a few mismatch samples met a stall in an
# npn13G2 just after the core starts, and in the CI run of commit c01cc35 sample 22 stalled
# at 0.5 and 0.1 us steps without them, and at 0.2 us when run again by hand (design notes).
STALL_OPTIONS = ".option gmin=1e-12 rshunt=1e12 trtol=1"
RETRY_HOLDS = (HOLD, "tran 0.1u 300u uic")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted", re.I | re.M)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasurementError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def report(text):
    print(text, file=sys.stderr, flush=True)


def defined_cells(netlist):
    try:
        text = pathlib.Path(netlist).read_text().lower()
    except OSError as error:
        raise MeasurementError(f"{netlist}: cannot read ({error.strerror})") from None
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M))


def is_macro(netlist):
    # The drawn macro is extracted flat as the integrator's cell itself.
    return "kokarev" in defined_cells(netlist)


def missing_leaves(netlist):
    # A configuration that judges one drawn block hands over that block alone, so the
    # other leaves of the reference come from their schematics.
    defined = defined_cells(netlist)
    if "kokarev" in defined:
        return []
    if not defined & set(LEAVES):
        raise MeasurementError(f"{netlist} defines none of the reference's blocks")
    return [name for name in LEAVES if name not in defined]


def node(net):
    # Probe a net of kokarev_open in the device under test. The macro's extraction is flat,
    # and signoff names its nets as the schematic's path with _ for the level's dot.
    if is_macro(setting("NETLIST")):
        return "xdut.xopen_" + net.replace(".", "_")
    return "xdut.xopen." + net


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
    if is_macro(netlist):
        cell = []
    else:
        cell = [f'.include "{unguessed_cell() if powerup else ROOT / "cells" / "kokarev.spice"}"']
    return "\n".join([
        "* Kokarev command bench",
        f'.include "{setting("HEADER")}"',
        f'.include "{netlist}"',
        *leaves,
        *cell,
        f'.include "{ROOT}/benches/harness.spice"',
        f'.include "{ROOT}/benches/pins.spice"',
        f".param code={code} cload={cload}",
        f"vsupply supply 0 pwl(0 0 {POWERUP_RAMP} {{vdd}})" if powerup else "vsupply supply 0 dc {vdd}",
        f"venable enable_drive 0 pwl(0 0 {POWERUP_RAMP} {{vdd}})" if powerup else "venable enable_drive 0 dc {vdd}",
        "xdut vdd vss en ien trim3 trim2 trim1 trim0 vref ready isink isource kokarev",
    ])


def run_powerup(deck, control, name):
    # Run a deck of held power-ups, and run it again with the stall options, then on finer
    # steps, if the transient stopped.
    holds = (HOLD, *RETRY_HOLDS)
    for attempt, hold in enumerate(holds):
        lines = [hold if line == HOLD else line for line in control]
        run = name if attempt == 0 else f"{name}_retry{attempt}"
        options = [] if attempt == 0 else [STALL_OPTIONS]
        try:
            return run_ngspice(deck + "\n" + "\n".join(options + lines), run), run
        except MeasurementError:
            log = pathlib.Path(setting("DIR")) / f"{run}.log"
            stopped = log.exists() and "timestep too small" in log.read_text().lower()
            if not stopped or attempt == len(holds) - 1:
                raise
            report(f"{name}: the transient stopped, so it runs again with {holds[attempt + 1]} "
                   f"and {STALL_OPTIONS}")


# The trim sequence on the extracted macro, which holds the supervisor's and the current
# output's extractions, takes most of this; it stays below signoff's 30 minutes for a run.
def run_ngspice(deck, name, timeout=1700):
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
        f"let drop_end = v({node('vb')})[last] - v({node('vq2')})[last]",
        f"let vos_end = v({node('vb')})[last] - v({node('va')})[last]",
        f"echo {tag} {label} $&vref_start $&vref_end $&drop_end $&vos_end",
    ]


def tap_voltages():
    # Read all 16 taps at the end of one held power-up. No current from the string flows in the
    # select tree, so each tap is the Vref of its code; the trim bench drives the pins code by code.
    taps = [f"v({node(f'xtrim.tap_{index:02d}')})" for index in range(TRIM_CODES - 1)]
    taps.append(f"v({node('vtop')})")
    control = [".control", HOLD] + held_point("tap_hold", "0")
    control += [f"let tap_{index} = {tap}[last]" for index, tap in enumerate(taps)]
    control += [f"echo tap_point {index} $&tap_{index}" for index in range(TRIM_CODES)]
    control += [".endc"]
    folder, run = run_powerup(circuit(0, cload="0.1p"), control, "tap_point")
    (label, start, end, drop, _), = echoed(folder, run, "tap_hold", 1, 5)
    check_hold(start, end)
    check_alive(drop, start, 0)
    points = echoed(folder, run, "tap_point", TRIM_CODES, 2)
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
    folder, run = run_powerup(circuit(code, cload="0.1p"), control, "drift_points")
    points = echoed(folder, run, "drift_point", len(DRIFT_TEMPS), 5)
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
