# Block bench readers of the model
import math

import numpy as np
import pytest

from kokarev import blocks
from kokarev.measure import CircuitStateError, MeasurementError

STATE = {"va": 0.56, "vb": 0.56, "vq2": 0.48, "vtop": 0.64, "iq1": 2.0e-7}
RB, RS, ROUT = 410e3, 2.36e6, 1.4e6


def write(path, columns):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns)))


def offset_record(path, offset, lag=5e-5, gain=2000.0, polarity=1.0, sweeps=2):
    # a triangle of vb - va, and an output that lags it by the same amount each way
    low, high, span = blocks.OFFSET_RAMP
    time = np.linspace(0, blocks.SETTLE_S + sweeps * span, 4001)
    rising = np.clip((time - blocks.SETTLE_S) / span, 0, 1)
    falling = np.clip((time - blocks.SETTLE_S - span) / span, 0, 1) if sweeps == 2 else 0 * time
    vdiff = low + (high - low) * (rising - falling)
    direction = np.where(time > blocks.SETTLE_S + span, -1.0, 1.0)
    out = 0.6 + np.clip(polarity * gain * (vdiff - offset - lag * direction), -0.5, 0.5)
    write(path, [time, vdiff, out, np.full_like(time, 0.6)])


@pytest.mark.parametrize("offset", [1e-4, -3e-4])
def test_offset_averages_both_ramps(tmp_path, offset):
    print(f"an output lagging 50 uV each way gives back {offset * 1e3} mV")
    offset_record(tmp_path / "model_offset_0.txt", offset)
    assert blocks.read_offset(tmp_path, 0) == pytest.approx(offset, abs=2e-6)


def test_offset_refuses_a_swapped_input(tmp_path):
    offset_record(tmp_path / "model_offset_0.txt", 1e-4, polarity=-1.0)
    with pytest.raises(MeasurementError, match="not on vb"):
        blocks.read_offset(tmp_path, 0)


def test_offset_refuses_a_single_ramp(tmp_path):
    offset_record(tmp_path / "model_offset_0.txt", 1e-4, sweeps=1)
    with pytest.raises(MeasurementError, match="once each way"):
        blocks.read_offset(tmp_path, 0)


def test_offset_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_offset(tmp_path, 0)
    (tmp_path / "model_offset_0.txt").write_text("0 1e-3 0.6 0.6\n1e-6 x 0.6 0.6\n")
    with pytest.raises(MeasurementError, match="not a number"):
        blocks.read_offset(tmp_path, 0)


def mirror_row():
    irq = (STATE["vb"] - STATE["vq2"]) / RB
    taps = [STATE["vtop"] * (0.94 + 0.004 * code) for code in range(15)]
    return [27.0, -STATE["va"] / RS, -(STATE["vb"] / RS + irq), irq, -STATE["vtop"] / ROUT, *taps]


def mirror_record(path, vdd=1.2):
    # MPb's current rises 10 times a decade of 0.1 V as gp falls; MPo is 0.999 of it and the
    # va node takes 1.002 of it
    time = np.linspace(0, blocks.SETTLE_S + 1e-6 + blocks.GP_RAMP[2], 2001)
    ramp = np.clip((time - blocks.SETTLE_S - 1e-6) / blocks.GP_RAMP[2], 0, 1)
    gp = vdd - blocks.GP_RAMP[0] - (blocks.GP_RAMP[1] - blocks.GP_RAMP[0]) * ramp
    branch = 447e-9 * 10 ** ((vdd - gp - 0.56) / 0.1)
    va_source = 1.002 * branch + branch - STATE["iq1"]
    write(path, [time, gp, branch, 0.999 * branch, va_source])


def test_mirror_at_the_branch_current(tmp_path):
    print("MPb reaches 447 nA at a source-gate voltage of 0.56 V; ratios 0.999 and 1.002")
    mirror_record(tmp_path / "model_mirror_0.txt")
    found = blocks.read_mirror(tmp_path, 0, STATE, mirror_row(), 447e-9)
    assert found["gp"] == pytest.approx(1.2 - 0.56, abs=2e-5)
    assert found["mirror_ratio"] == pytest.approx(0.999, rel=1e-9)
    assert found["branch_ratio"] == pytest.approx(1.002, rel=1e-9)
    assert found["rb_ohm"] == pytest.approx(RB, rel=1e-9)
    assert found["rsa_ohm"] == pytest.approx(RS, rel=1e-9)
    assert found["rsb_ohm"] == pytest.approx(RS, rel=1e-9)
    assert found["rout_ohm"] == pytest.approx(ROUT, rel=1e-9)
    assert found["tap_ratio"][0] == pytest.approx(0.94, rel=1e-9)
    assert found["tap_ratio"][14] == pytest.approx(0.996, rel=1e-9)
    assert found["tap_ratio"][15] == 1.0


def test_mirror_refuses_a_current_out_of_reach(tmp_path):
    mirror_record(tmp_path / "model_mirror_0.txt")
    with pytest.raises(MeasurementError, match="0 times"):
        blocks.read_mirror(tmp_path, 0, STATE, mirror_row(), 1e-3)


def test_mirror_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_mirror(tmp_path, 0, STATE, mirror_row(), 447e-9)


def test_array_and_resistors():
    print("Vbe1 600 mV, dVbe 80 mV, slopes 26 and 25 mV, and the resistors at fixed voltages")
    temps = [-20.0, 27.0]
    irq = (blocks.FIRST_VA - blocks.FIRST_VQ2) / RB
    slope_q1, slope_q2 = 0.026, 0.025
    rows = []
    for temp in temps:
        qa1, qb1 = 0.6, 0.52
        qa2, qb2 = qa1 + slope_q1 * math.log(blocks.SLOPE_STEP), qb1 + slope_q2 * math.log(blocks.SLOPE_STEP)
        taps = [blocks.FIRST_VTOP * (0.94 + 0.004 * code) for code in range(15)]
        rows.append([temp, qa1, qb1, qa2, qb2, -blocks.FIRST_VA / RS, -(blocks.FIRST_VA / RS + irq), irq,
                     -blocks.FIRST_VTOP / ROUT, *taps])
    data = blocks.read_array(rows, temps)
    assert data["vbe1_v"] == pytest.approx([0.6, 0.6])
    assert data["dvbe_v"] == pytest.approx([0.08, 0.08])
    assert data["slope_q1_v"] == pytest.approx([slope_q1] * 2)
    assert data["slope_q2_v"] == pytest.approx([slope_q2] * 2)
    assert data["rb_ohm"] == pytest.approx([RB] * 2)
    assert data["rsa_ohm"] == pytest.approx([RS] * 2)
    assert data["rsb_ohm"] == pytest.approx([RS] * 2)
    assert data["rout_ohm"] == pytest.approx([ROUT] * 2)
    assert data["bench_current_a"][1] == pytest.approx(200e-9)
    assert data["tap_ratio"][0][0] == pytest.approx(0.94)
    assert data["tap_ratio"][0][15] == 1.0


def test_array_refuses_points_at_other_temperatures():
    with pytest.raises(MeasurementError, match="expected"):
        blocks.read_array([[30.0] + [0.5] * 23], [27.0])


def test_core_instance_needs_every_port():
    nets = {port: port for port in blocks.CORE_PORTS}
    assert blocks.core("xcore", **nets).split()[1:-1] == list(blocks.CORE_PORTS)
    nets.pop("gp")
    with pytest.raises(MeasurementError, match="gp"):
        blocks.core("xcore", **nets)


HEADER = """* tt temp=27
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-4
.temp 27
"""


def test_seeded_header_draws_the_mos_devices_only():
    print("the MOS libraries take their mismatch sections and the seed is set; the rest stays")
    lines = blocks.seeded_header(HEADER, 5).splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert lines[2].endswith("cornerMOShv.lib mos_tt_mismatch")
    assert lines[3].endswith("res_typ") and lines[4].endswith("hbt_typ")
    assert lines[5] == ".option seed=5 reltol=1e-4"
    again = blocks.seeded_header("\n".join(lines), 5).splitlines()
    assert again[1].endswith("mos_tt_mismatch")


@pytest.mark.parametrize("header", [
    HEADER.replace(".lib /kit/models/cornerMOShv.lib mos_tt\n", ""),
    HEADER.replace(".option seed=1 reltol=1e-4\n", ""),
])
def test_seeded_header_refuses_an_unknown_header(header):
    with pytest.raises(MeasurementError, match="expected the two MOS"):
        blocks.seeded_header(header, 5)


def test_noise_state_in_the_working_range():
    print("amp_out 30 mV above gp passes and returns the gap")
    assert blocks.check_noise_state("x\nnoise_state 0.667 0.637\n") == pytest.approx(0.03)


@pytest.mark.parametrize("text", ["noise_state 1.199 0.637\n", "noise_state 0.002 0.637\n"])
def test_noise_state_at_a_rail_gives_no_figure(text):
    print(f"{text.strip()} is a dead amplifier")
    with pytest.raises(CircuitStateError, match="not in its working state"):
        blocks.check_noise_state(text)


@pytest.mark.parametrize("text, message", [("", "0 noise_state"), ("noise_state x 0.6\n", "not numeric")])
def test_noise_state_missing_or_garbled(text, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.check_noise_state(text)
