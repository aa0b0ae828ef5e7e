# Kokarev block benches for the model
import math
import pathlib
import re

import numpy as np

from kokarev.measure import CircuitStateError, MeasurementError, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIM_CODES = 16
# Q1 and Q2 each take 200 nA of PTAT current at 27 C, as in the core
BENCH_CURRENT_A = 200e-9
SLOPE_STEP = 1.25
# resistor and trim benches before the first solve, near the working voltages at 27 C
FIRST_VA = 0.565
FIRST_VQ2 = 0.482
FIRST_VTOP = 0.64
NOISE_HZ = 1e3
# amp_out within this of gp in the noise deck's operating point; at a gain near 2000 it is
# 0.1 mV at the input, against an offset read to about 10 uV
NOISE_STATE_V = 0.2

# Each block point is a transient from 0 V with uic, as in the whole-reference benches,
# because an operating point solved for the extracted npn13G2 (self-heating on) meets NaN
# in their thermal nodes. The sources ramp up over 20 us and each figure is read after that.
RAMP = "20u"
SETTLE_S = 30e-6
# gp falls slowly through the mirror's working range, in source-gate voltage
GP_RAMP = (0.35, 0.85, 200e-6)
# vb - va rises slowly through the amplifier's offset and falls back. The amplifier's output
# lags the ramp by about 0.12 mV each way at this rate, so the two crossings are averaged.
OFFSET_RAMP = (-2e-3, 2e-3, 400e-6)
STEP = "0.5u"

CORE_PORTS = ("vdd", "vss", "en", "gp", "amp_out", "va", "vb", "vq2", "vtop", "ib1", "ib2", "ib3", "ib4",
              "vbn", "vcn", "vcp", "vbp")


def core(name, **nets):
    # Instance of kokarev_core, by port name, so that a changed order fails here.
    if set(nets) != set(CORE_PORTS):
        raise MeasurementError(f"{name}: ports {sorted(set(CORE_PORTS) ^ set(nets))} missing or unknown")
    return f"{name} " + " ".join(nets[port] for port in CORE_PORTS) + " kokarev_core"


def tap_nodes(instance):
    # tap_00 to tap_14 inside the string, and vtop for code 15
    return [f"v({instance}.tap_{index:02d})" for index in range(TRIM_CODES - 1)]


def held(tag, label, vectors):
    # Echo each vector's last value under a tag, for one point of a control loop.
    lines = ["let last = length(time) - 1"]
    names = []
    for index, vector in enumerate(vectors):
        lines.append(f"let held_{index} = {vector}[last]")
        names.append(f"$&held_{index}")
    return lines + [f"echo {tag} {label} " + " ".join(names)]


def array_deck(temps):
    # Diode array of the drawn core with its mirrors and amplifier off, at the bench current
    # and a quarter more, and the resistors and trim string at fixed voltages.
    lines = ["vsupply vdd 0 {vdd}", f"vramp ramp 0 pwl(0 0 {RAMP} 1)"]
    for index, scale in enumerate((1.0, SLOPE_STEP), 1):
        current = f"{BENCH_CURRENT_A * scale:.6g}*(temper+273.15)/300.15*v(ramp)"
        lines += [
            f"bq1_{index} 0 qa{index} i = {current}",
            f"bq2_{index} 0 qb{index} i = {current}",
            core(f"xarray{index}", vdd="vdd", vss="0", en="0", gp="vdd", amp_out="vdd", va=f"qa{index}",
                 vb=f"qa{index}", vq2=f"qb{index}", vtop="0", ib1="0", ib2="0", ib3="0", ib4="0", vbn="0",
                 vcn="0", vcp="vdd", vbp="vdd"),
        ]
    lines += [
        "xresistors ra rb rq 0 kokarev_resistors",
        f"vra ra 0 dc {FIRST_VA}",
        f"vrb rb 0 dc {FIRST_VA}",
        f"vrq rq 0 dc {FIRST_VQ2}",
        "xtrim vdd 0 top tapped 0 0 0 0 kokarev_trim",
        f"vtop top 0 dc {FIRST_VTOP}",
        ".control",
    ]
    vectors = ["v(qa1)", "v(qb1)", "v(qa2)", "v(qb2)", "i(vra)", "i(vrb)", "i(vrq)", "i(vtop)", *tap_nodes("xtrim")]
    for temp in temps:
        lines += ["reset", f"option temp={temp:g}", f"tran {STEP} {SETTLE_S * 2:g} uic",
                  *held("array_point", f"{temp:g}", vectors)]
    return lines + [".endc"], len(vectors) + 1


def read_array(rows, temps):
    if [row[0] for row in rows] != list(temps):
        raise MeasurementError(f"array points at {[row[0] for row in rows]}, expected {list(temps)}")
    table = np.array(rows)[:, 1:]
    qa1, qb1, qa2, qb2, ira, irb, irq, itop = table[:, :8].T
    kelvin = np.asarray(temps) + 273.15

    # resistors from the currents into the forced nodes
    taps = np.column_stack([table[:, 8:], np.full(len(temps), FIRST_VTOP)]) / FIRST_VTOP
    return {
        "temperatures_c": [float(temp) for temp in temps],
        "bench_current_a": list(BENCH_CURRENT_A * kelvin / 300.15),
        "vbe1_v": list(qa1),
        "dvbe_v": list(qa1 - qb1),
        "slope_q1_v": list((qa2 - qa1) / math.log(SLOPE_STEP)),
        "slope_q2_v": list((qb2 - qb1) / math.log(SLOPE_STEP)),
        "rb_ohm": list((FIRST_VA - FIRST_VQ2) / irq),
        "rsa_ohm": list(FIRST_VA / -ira),
        "rsb_ohm": list(FIRST_VA / (-irb - irq)),
        "rout_ohm": list(FIRST_VTOP / -itop),
        "tap_ratio": taps.tolist(),
    }


def amplifier_netlist(va, vb, vq2, vtop):
    # The drawn core with its amplifier on, fed by the bias network and the start-up as in the
    # whole reference, but with every core node forced: gp sets the mirror and bias currents
    # and amp_out is free. The start-up's pull on gp goes to amp_out, which is gp in the
    # closed loop, so its leakage counts in the offset.
    return [
        f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"venable en 0 pwl(0 0 {RAMP} {{vdd}})",
        core("xcore", vdd="vdd", vss="0", en="en", gp="gp", amp_out="amp_out", va="va", vb="vb", vq2="vq2",
             vtop="vtop", ib1="vbn", ib2="vcn", ib3="ib3", ib4="ib4", vbn="vbn", vcn="vcn", vcp="vcp",
             vbp="vbp"),
        "xbias vdd 0 ib3 ib4 en enb vbn vcn vcp vbp kokarev_bias",
        "xstartup vdd 0 en enb vb vq2 amp_out kokarev_startup",
        f"vva va 0 dc {va:.9g}",
        f"vdiff vb va dc {vb - va:.9g}",
        f"vvq2 vq2 0 dc {vq2:.9g}",
        f"vvtop vtop 0 dc {vtop:.9g}",
    ]


def gp_wave(vdd):
    # gp at vdd through the power-up, then falling slowly through the working range
    high, low, span = vdd - GP_RAMP[0], vdd - GP_RAMP[1], GP_RAMP[2]
    return f"pwl(0 {vdd:g} {SETTLE_S:g} {vdd:g} {SETTLE_S + 1e-6:g} {high:g} {SETTLE_S + 1e-6 + span:g} {low:g})"


def mirror_deck(temps, states, vdd):
    # At each temperature, ramp gp with va, vb, vq2 and vtop at the first solve's voltages, and
    # record the currents of MPb (into vb) and MPo (into vtop). The resistors and the trim
    # string are read again at the same voltages.
    first = states[0]
    lines = amplifier_netlist(first["va"], first["vb"], first["vq2"], first["vtop"])
    lines += [
        f"vgp gp 0 {gp_wave(vdd)}",
        "xresistors ra rb rq 0 kokarev_resistors",
        "vra ra 0 dc 0.5", "vrb rb 0 dc 0.5", "vrq rq 0 dc 0.4",
        "xtrim vdd 0 top tapped 0 0 0 0 kokarev_trim",
        "vtop top 0 dc 0.6",
        ".control",
        "set wr_singlescale",
    ]
    stop = SETTLE_S + 1e-6 + GP_RAMP[2]
    vectors = ["i(vra)", "i(vrb)", "i(vrq)", "i(vtop)", *tap_nodes("xtrim")]
    for index, (temp, state) in enumerate(zip(temps, states)):
        lines += [
            "reset",
            f"option temp={temp:g}",
            f"alter vva dc = {state['va']:.9g}",
            f"alter vdiff dc = {state['vb'] - state['va']:.9g}",
            f"alter vvq2 dc = {state['vq2']:.9g}",
            f"alter vvtop dc = {state['vtop']:.9g}",
            f"alter vra dc = {state['va']:.9g}",
            f"alter vrb dc = {state['vb']:.9g}",
            f"alter vrq dc = {state['vq2']:.9g}",
            f"alter vtop dc = {state['vtop']:.9g}",
            f"tran {STEP} {stop:.9g} uic",
            f"wrdata model_mirror_{index}.txt v(gp) i(vdiff) i(vvtop) i(vva)",
            *held("mirror_point", f"{temp:g}", vectors),
        ]
    return lines + [".endc"], len(vectors) + 1


def read_mirror(folder, index, state, row, target_a):
    table = read_table(folder / f"model_mirror_{index}.txt", ["time", "gp", "ib", "io", "iva"])
    ramp = table["time"] > SETTLE_S + 2e-6
    gp, branch, output = table["gp"][ramp], table["ib"][ramp], table["io"][ramp]

    # Every current into vb (MPb, and any leakage) flows into vdiff's + terminal, and every
    # current into vtop into vvtop's. va's source takes what reaches va, vb's current
    # through vdiff included, less what Q1 draws at the forced voltage.
    other = table["iva"][ramp] - branch + state["iq1"]
    above = np.flatnonzero((branch[:-1] < target_a) & (branch[1:] >= target_a))
    if len(above) != 1:
        raise MeasurementError(f"model_mirror_{index}.txt: MPb passes {target_a:.4g} A {len(above)} times as gp falls")
    at = int(above[0])
    fraction = (target_a - branch[at]) / (branch[at + 1] - branch[at])

    def at_target(values):
        return float(values[at] + fraction * (values[at + 1] - values[at]))

    # resistors at this temperature's voltages
    va, vb, vq2, vtop = state["va"], state["vb"], state["vq2"], state["vtop"]
    ira, irb, irq, itop = row[1:5]
    return {
        "gp": at_target(gp),
        "mirror_ratio": at_target(output / branch),
        "branch_ratio": at_target(other / branch),
        "rb_ohm": (vb - vq2) / irq,
        "rsa_ohm": va / -ira,
        "rsb_ohm": vb / (-irb - irq),
        "rout_ohm": vtop / -itop,
        "tap_ratio": [tap / vtop for tap in row[5:]] + [1.0],
    }


def offset_deck(temps, states, gps, name="model_offset"):
    # At each temperature, ramp vb - va slowly with gp at the value that gives the branch
    # current, and record where amp_out meets gp, as it does in the closed loop.
    first = states[0]
    low, high, span = OFFSET_RAMP
    lines = amplifier_netlist(first["va"], first["va"], first["vq2"], first["vtop"])
    lines = [line for line in lines if not line.startswith("vdiff ")]
    lines += [
        f"vdiff vb va pwl(0 {low:g} {SETTLE_S:g} {low:g} {SETTLE_S + span:g} {high:g} {SETTLE_S + 2 * span:g} {low:g})",
        f"vgp gp 0 dc {gps[0]:.9g}",
        "* In the closed loop amp_out also feeds the DC current of the gp loads, mostly the gate",
        "* leakage of the PMOS mirrors (about 0.5 nA at 30 C, tt), which moves the offset by",
        "* about 0.14 mV. This copy draws from amp_out what vgp gives to gp.",
        "fload amp_out 0 vgp -1",
        ".control",
        "set wr_singlescale",
    ]
    for index, (temp, state, gp) in enumerate(zip(temps, states, gps)):
        lines += [
            "reset",
            f"option temp={temp:g}",
            f"alter vgp dc = {gp:.9g}",
            f"alter vva dc = {state['va']:.9g}",
            f"alter vvq2 dc = {state['vq2']:.9g}",
            f"alter vvtop dc = {state['vtop']:.9g}",
            f"tran {STEP} {SETTLE_S + 2 * span:.9g} uic",
            f"wrdata {name}_{index}.txt v(vb)-v(va) v(amp_out) v(gp)",
        ]
    return lines + [".endc"]


def read_offset(folder, index, name="model_offset"):
    table = read_table(folder / f"{name}_{index}.txt", ["time", "vdiff", "out", "gp"])
    ramp = table["time"] > SETTLE_S
    vdiff, gap = table["vdiff"][ramp], table["out"][ramp] - table["gp"][ramp]
    crossings = np.flatnonzero(np.sign(gap[:-1]) != np.sign(gap[1:]))
    if len(crossings) != 2:
        raise MeasurementError(f"{name}_{index}.txt: amp_out meets gp {len(crossings)} times, not once each way")
    rising, falling = (int(at) for at in crossings)
    if not (gap[rising] < 0 < gap[rising + 1] and gap[falling] > 0 > gap[falling + 1]):
        raise MeasurementError(f"{name}_{index}.txt: amp_out moves against vb, so the + input is not on vb")

    # average the crossings of the rising and the falling ramp
    points = []
    for at in (rising, falling):
        fraction = gap[at] / (gap[at] - gap[at + 1])
        points.append(vdiff[at] + fraction * (vdiff[at + 1] - vdiff[at]))
    return float(sum(points) / 2)


def check_noise_state(text):
    # The noise analyses linearise the forced core about its operating point, which is only
    # the working one when amp_out sits near gp with the offset applied: a dead amplifier or
    # bias network leaves amp_out at a rail.
    found = re.findall(r"^noise_state (\S+) (\S+)$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"model_noise: {len(found)} noise_state lines, expected 1")
    try:
        out, gp = (float(value) for value in found[0])
    except ValueError:
        raise MeasurementError(f"model_noise: noise_state is not numeric: {found[0]}") from None
    if not abs(out - gp) < NOISE_STATE_V:
        raise CircuitStateError(f"model_noise: amp_out at {out:.3f} V is not within {NOISE_STATE_V} V of gp "
                                f"at {gp:.3f} V, so the amplifier is not in its working state")
    return out - gp


def seeded_header(text, seed):
    # The corner's header with its MOS models drawn for one mismatch sample
    lines = text.splitlines()
    pattern = re.compile(r"^\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]{2}(_mismatch)?$", re.I)
    found = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
    seeds = [index for index, line in enumerate(lines) if line.lower().startswith(".option seed=")]
    if len(found) != 2 or len(seeds) != 1:
        raise MeasurementError(f"header: expected the two MOS corner libraries and one seed option, "
                               f"found {len(found)} and {len(seeds)}")
    for index in found:
        line = lines[index].strip()
        lines[index] = line if line.lower().endswith("_mismatch") else line + "_mismatch"
    lines[seeds[0]] = re.sub(r"seed=\d+", f"seed={seed}", lines[seeds[0]], flags=re.I)
    return "\n".join(lines) + "\n"


def noise_deck(temp, state, gp, offset):
    # Noise at 1 kHz at one temperature: the amplifier's input noise with amp_out as the
    # output, and the short-circuit current noise of each forced node. Each current is read
    # through a current-controlled source of 1 V/A, so its density prints in A/rtHz.
    lines = amplifier_netlist(state["va"], state["va"] + offset, state["vq2"], state["vtop"])
    lines = [line.replace(f"pwl(0 0 {RAMP} {{vdd}})", "dc {vdd}") for line in lines]
    lines = [line + " ac 1" if line.startswith("vdiff ") else line for line in lines]
    lines += [
        f"vgp gp 0 dc {gp:.9g}",
        "* amp_out feeds the gp loads' DC current, as in the offset deck",
        "fload amp_out 0 vgp -1",
        "* Rb alone, and Rsa and Rsb with Rb shorted",
        "xrb 0 rbb rbb_q2 0 kokarev_resistors",
        f"vrbb rbb 0 dc {state['vb']:.9g}",
        f"vrbq rbb_q2 0 dc {state['vq2']:.9g}",
        "xrs rsa rsb rsb 0 kokarev_resistors",
        f"vrsa rsa 0 dc {state['va']:.9g}",
        f"vrsb rsb 0 dc {state['vb']:.9g}",
        "xtrim vdd 0 top tapped 0 0 0 0 kokarev_trim",
        f"vtop top 0 dc {state['vtop']:.9g}",
        "hva nva 0 vva 1", "hvb nvb 0 vdiff 1", "hvq2 nvq2 0 vvq2 1", "hvtop nvtop 0 vvtop 1",
        "hrb nrb 0 vrbq 1", "hrsa nrsa 0 vrsa 1", "hrsb nrsb 0 vrsb 1", "hrout nrout 0 vtop 1",
        "* ngspice runs no .noise with KLU, which the configuration chooses",
        ".option sparse",
        ".control",
        f"option temp={temp:g}",
        "op",
        "let state_out = v(amp_out)",
        "let state_gp = v(gp)",
        "echo noise_state $&state_out $&state_gp",
        f"noise v(amp_out) vdiff lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let density = inoise_spectrum",
        "echo noise_point amplifier_v $&density",
    ]
    outputs = {"va_a": "nva", "vb_a": "nvb", "vq2_a": "nvq2", "vtop_a": "nvtop", "rb_a": "nrb", "rsa_a": "nrsa",
               "rsb_a": "nrsb", "rout_a": "nrout"}
    for name, node in outputs.items():
        lines += [f"noise v({node}) vdiff lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  "let density = onoise_spectrum",
                  f"echo noise_point {name} $&density"]
    lines.append(".endc")
    return lines, ["amplifier_v", *outputs]
