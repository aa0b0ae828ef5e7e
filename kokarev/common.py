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
HOLD_END_S = 300e-6
# A power-up that stopped with "timestep too small" runs again at other step sizes, where it
# ran through in every case tried (KLU stopped some with 2 us steps just as the core starts),
# and then with the options that let the transient decks' stalls finish (gmin 1e-12, a 1 TOhm
# shunt, trtol 1), at 0.5 us and 0.1 us steps: in the CI run of commit c01cc35 sample 22
# stalled at 0.5 and 0.1 us steps without them. The options lower Vref by about 0.1 mV, so a
# drift curve takes them at every point or at none (design notes).
STEP_RETRIES = ("tran 0.5u 300u uic", "tran 0.2u 300u uic")
STALL_OPTIONS = ".option gmin=1e-12 rshunt=1e12 trtol=1"
STALL_HOLDS = ("tran 0.5u 300u uic", "tran 0.1u 300u uic")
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


def powerup_attempts():
    # (hold, options) of each attempt of a held power-up, in order
    return [(HOLD, [])] + [(hold, []) for hold in STEP_RETRIES] + [(hold, [STALL_OPTIONS]) for hold in STALL_HOLDS]


def stopped_run(run):
    log = pathlib.Path(setting("DIR")) / f"{run}.log"
    return log.exists() and "timestep too small" in log.read_text().lower()


def run_powerup(deck, control, name):
    # Run a deck of held power-ups, and run it again at other steps, then with the stall
    # options, if the transient stopped.
    attempts = powerup_attempts()
    for attempt, (hold, options) in enumerate(attempts):
        lines = [hold if line == HOLD else line for line in control]
        run = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return run_ngspice(deck + "\n" + "\n".join(options + lines), run), run
        except MeasurementError:
            if not stopped_run(run) or attempt == len(attempts) - 1:
                raise
            following, extra = attempts[attempt + 1]
            report(f"{name}: the transient stopped, so it runs again with {following}"
                   + (f" and {' '.join(extra)}" if extra else ""))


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


def drift_control(temps, hold):
    # One held power-up a temperature, each after a reset that also drops the last one's
    # vectors, so a power-up that stops cannot echo the one before it. Its end time shows
    # whether it reached the end.
    control = [".control"]
    for temp in temps:
        control += ["reset", "destroy all", f"option temp={temp:g}", hold] + held_point("drift_point", f"{temp:g}")
        control += ["let t_end = time[length(time) - 1]", f"echo drift_end {temp:g} $&t_end"]
    return control + [".endc"]


def finished_points(folder, run, temps):
    # The points of the run that reached the hold's end with all five fields; the others
    # stopped. A stopped power-up leaves a short line or an early end.
    rows = {}
    ends = {}
    for line in (folder / f"{run}.log").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("drift_point", "drift_end"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            continue
        if fields[0] == "drift_point" and len(values) == 5:
            rows[values[0]] = values
        elif fields[0] == "drift_end" and len(values) == 2:
            ends[values[0]] = values[1]
    return {temp: rows[temp] for temp in temps
            if temp in rows and ends.get(temp, 0.0) >= HOLD_END_S * (1 - 1e-6)}


def trimmed_curve():
    # Trim at the corner's temperature by the taps, then read Vref at that code over the range.
    vrefs_mv = tap_voltages()
    code, vref_mv = pick_trim(vrefs_mv)
    report(f"drift: code {code} gives {vref_mv:.2f} mV at the corner's temperature")

    # each temperature is a power-up of its own, held at the end; a power-up that stopped runs
    # again on its own at other steps, so the points that finished are not repeated, and if
    # one still stops, the whole curve runs with the stall options
    deck = circuit(code, cload="0.1p")
    temps_all = [float(temp) for temp in DRIFT_TEMPS]
    finished = {}
    attempts = powerup_attempts()
    for attempt, (hold, options) in enumerate(attempts):
        if options and not attempts[attempt - 1][1]:
            # the stall options move Vref, so the whole curve takes them
            finished = {}
        missing = [temp for temp in temps_all if temp not in finished]
        run = "drift_points" if attempt == 0 else f"drift_points_retry{attempt}"
        try:
            run_ngspice(deck + "\n" + "\n".join(options + drift_control(missing, hold)), run)
            stopped = False
        except MeasurementError:
            if not stopped_run(run):
                raise
            stopped = True
        finished.update(finished_points(pathlib.Path(setting("DIR")), run, missing))
        left = [temp for temp in temps_all if temp not in finished]
        if not left:
            break
        if not stopped:
            raise MeasurementError(f"{run}: no finished point at {left} C, and no run stopped")
        if attempt == len(attempts) - 1:
            raise MeasurementError(f"{run}: the power-ups at {left} C stopped at every step and with the stall options")
        following, extra = attempts[attempt + 1]
        which = "the whole curve runs" if extra else f"the power-ups at {' '.join(f'{temp:g}' for temp in left)} C run"
        report(f"{run}: a power-up stopped, so {which} again with {following}"
               + (f" and {' '.join(extra)}" if extra else ""))
    folder = pathlib.Path(setting("DIR"))
    points = [finished[float(temp)] for temp in DRIFT_TEMPS]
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
