# Kokarev model bench
import json
import pathlib
import re

import numpy as np

from kokarev import blocks
from kokarev.common import (
    DRIFT_TEMPS, ROOT, echoed, missing_leaves, report, run_ngspice, setting, trimmed_curve)
from kokarev.measure import MeasurementError, box_drift_ppm
from kokarev.model import (
    Parameters, largest_gap, noise_estimate, noise_terms, offset_gain, operating_point)

NOISE_LINE = re.compile(r"^noise_point (\S+) (\S+)$", re.M)


# one fixed mismatch sample of the MOS devices for the offset's drift, at three temperatures
SEED = 1
SEEDED_TEMPS = (-20.0, 30.0, 105.0)


def block_deck(title, lines, header=None):
    # Header and netlist from signoff, so that the drawn core is its extraction where there is one.
    netlist = setting("NETLIST")
    leaves = [f'.include "{ROOT}/cells/{name}.spice"' for name in missing_leaves(netlist)]
    return "\n".join([f"* Kokarev model bench: {title}", f'.include "{header or setting("HEADER")}"',
                      f'.include "{netlist}"', *leaves, *lines])


def solve_states(parameters, temps, code):
    return [operating_point(parameters.at(temp), code) for temp in temps]


def model_main():
    temps = [float(temp) for temp in DRIFT_TEMPS]
    vdd = float(setting("VDD"))
    corner_temp = float(setting("TEMP"))
    corner = setting("CORNER")

    # diode array, resistors and trim string over temperature
    lines, width = blocks.array_deck(temps)
    folder = run_ngspice(block_deck("diode array, resistors and trim string", lines), "model_array")
    data = blocks.read_array(echoed(folder, "model_array", "array_point", len(temps), width), temps)
    data.update(corner=corner, branch_ratio=[1.0] * len(temps), mirror_ratio=[1.0] * len(temps),
                offset_v=[0.0] * len(temps))
    first = Parameters(data, source="first solve")
    states = solve_states(first, temps, code=7)
    report("model: first solve, Ib " + " ".join(f"{state['ib'] * 1e9:.1f}" for state in states) + " nA")

    # mirror ratio and resistors at the first solve's voltages
    lines, width = blocks.mirror_deck(temps, states, vdd)
    run_ngspice(block_deck("mirrors and resistors", lines), "model_mirror")
    rows = echoed(folder, "model_mirror", "mirror_point", len(temps), width)
    mirrors = [blocks.read_mirror(folder, index, state, row, state["ib"])
               for index, (state, row) in enumerate(zip(states, rows))]
    for name in ("branch_ratio", "mirror_ratio", "rb_ohm", "rsa_ohm", "rsb_ohm", "rout_ohm", "tap_ratio"):
        data[name] = [mirror[name] for mirror in mirrors]
    gps = [mirror["gp"] for mirror in mirrors]
    report("model: MPa/MPb " + " ".join(f"{mirror['branch_ratio']:.5f}" for mirror in mirrors))
    report("model: MPo/MPb " + " ".join(f"{mirror['mirror_ratio']:.5f}" for mirror in mirrors))

    # amplifier offset with gp at the branch current
    run_ngspice(block_deck("amplifier offset", blocks.offset_deck(temps, states, gps)), "model_offset")
    data["offset_v"] = [blocks.read_offset(folder, index) for index in range(len(temps))]
    report("model: offset " + " ".join(f"{offset * 1e3:.4f}" for offset in data["offset_v"]) + " mV")

    # the same offset bench with the MOS devices of one seeded mismatch sample
    header = pathlib.Path(setting("HEADER")).read_text()
    seeded_path = folder / "header_seeded.spice"
    seeded_path.write_text(blocks.seeded_header(header, SEED))
    picks = [temps.index(temp) for temp in SEEDED_TEMPS]
    run_ngspice(block_deck(f"amplifier offset, mismatch seed {SEED}",
                           blocks.offset_deck([temps[i] for i in picks], [states[i] for i in picks],
                                              [gps[i] for i in picks], "model_seeded"), header=seeded_path),
                "model_offset_seeded")
    seeded = np.array([blocks.read_offset(folder, index, "model_seeded") for index in range(len(picks))])
    report("model: seeded offset " + " ".join(f"{offset * 1e3:.4f}" for offset in seeded) + " mV")

    # noise of each block at the corner's temperature
    second = Parameters(data, source="second solve")
    point = operating_point(second.at(corner_temp), 7)
    gp = float(np.interp(corner_temp, temps, gps))
    lines, names = blocks.noise_deck(corner_temp, point, gp, point["vb"] - point["va"])
    run_ngspice(block_deck("noise at 1 kHz", lines), "model_noise")
    log = (folder / "model_noise.log").read_text()
    state_gap = blocks.check_noise_state(log)
    report(f"model: noise deck has amp_out {state_gap * 1e3:+.1f} mV from gp")
    found = dict(NOISE_LINE.findall(log))
    if sorted(found) != sorted(names):
        raise MeasurementError(f"model_noise: noise lines for {sorted(found)}, expected {sorted(names)}")
    try:
        data["noise_1khz"] = {name: float(found[name]) for name in names}
    except ValueError:
        raise MeasurementError(f"model_noise: a noise line is not numeric: {found}") from None
    data["noise_temp_c"] = corner_temp
    (folder / "model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    parameters = Parameters(data, source=str(folder / "model_parameters.json"))

    # transistors at their own trim code, and the model at the same code
    code, curve_temps, transistors = trimmed_curve()
    if list(curve_temps) != temps:
        raise MeasurementError(f"transistor curve at {curve_temps}, model at {temps}")
    model = np.array([operating_point(parameters.at(temp), code)["vref"] for temp in temps])
    gap = model - transistors
    (folder / "model_curve.txt").write_text(
        "* temperature (C), Vref of the transistors and of the model (V), written by kokarev.model_bench\n"
        + "".join(f"{temp:g} {tran:.9g} {mod:.9g}\n" for temp, tran, mod in zip(temps, transistors, model)))
    report("model: gap " + " ".join(f"{value * 1e3:+.3f}" for value in gap) + " mV")

    terms = noise_terms(parameters, code)
    report("model: noise terms at 1 kHz " + " ".join(f"{name} {value * 1e9:.1f}" for name, value in terms.items())
           + " nV/rtHz")
    print(f"trim_code = {code}")
    print(f"agreement_mv = {largest_gap(model, transistors) * 1e3:.4f}")
    print(f"model_drift_ppm = {box_drift_ppm(temps, model, corner_temp):.4f}")
    print(f"transistor_drift_ppm = {box_drift_ppm(temps, transistors, corner_temp):.4f}")
    print(f"offset_gain = {offset_gain(parameters, code, corner_temp):.4f}")
    print(f"offset_mv = {second.at(corner_temp)['offset_v'] * 1e3:.5f}")
    print(f"noise_1khz_estimate_uv = {noise_estimate(parameters, code) * 1e6:.4f}")

    # the model with the seeded sample's offset in place of the corner's
    shifted = dict(data, offset_v=list(np.interp(temps, SEEDED_TEMPS, seeded)))
    shifted_model = np.array([operating_point(Parameters(shifted).at(temp), code)["vref"] for temp in temps])
    drift_uv = (seeded[-1] - seeded[0]) / (SEEDED_TEMPS[-1] - SEEDED_TEMPS[0]) * 1e6
    print(f"seeded_offset_mv = {np.interp(corner_temp, SEEDED_TEMPS, seeded) * 1e3:.5f}")
    print(f"seeded_offset_drift_uv_per_k = {drift_uv:.4f}")
    print(f"seeded_vref_shift_mv = {np.interp(corner_temp, temps, shifted_model - model) * 1e3:.4f}")
    print(f"seeded_model_drift_ppm = {box_drift_ppm(temps, shifted_model, corner_temp):.4f}")
