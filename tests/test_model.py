# Model of errors and noise
import json
import pathlib

import numpy as np
import pytest

from kokarev import model
from kokarev.measure import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "model"
HAND = CASES / "hand.json"

# Worked by hand for hand.json: Rb 400 kOhm, Rs 2 MOhm, Rout 1.2 MOhm, tap 0.5 at code 0,
# Vbe1 0.6 V at 27 C falling 2 mV/K, dVbe 80 mV at 27 C and PTAT, ideal diodes and mirrors.
#   27 C, no offset:  0.5 * 1.2M * (0.6/2M + 0.08/400k) = 0.6M * 500 nA = 300.0 mV
#   27 C, +1 mV:      0.6M * (0.601/2M + 0.081/400k) = 0.6M * 503 nA = 301.8 mV
#   77 C, no offset:  Vbe1 0.5 V, dVbe 0.08 * 350.15/300.15 = 93.3289 mV,
#                     0.6M * (0.5/2M + 0.0933289/400k) = 0.6M * 483.3222 nA = 289.9933 mV
HAND_27C_V = 0.300
HAND_OFFSET_V = 0.3018
HAND_77C_V = 0.6e6 * (0.5 / 2e6 + 0.08 * 350.15 / 300.15 / 4e5)
HAND_GAIN = 1.8
TOLERANCE_V = 1e-6


def load():
    return model.load_parameters(HAND)


def hand_check(operating_point, parameters):
    # True when a model gives the three answers worked by hand
    at_27 = parameters.at(27.0)
    at_77 = parameters.at(77.0)
    answers = [
        (operating_point(at_27, 0)["vref"], HAND_27C_V),
        (operating_point(at_27, 0, offset_v=1e-3)["vref"], HAND_OFFSET_V),
        (operating_point(at_77, 0)["vref"], HAND_77C_V),
    ]
    return all(abs(got - want) < TOLERANCE_V for got, want in answers)


def test_known_offset_and_vbe_slope():
    print("hand.json gives 300.0 mV, 301.8 mV with +1 mV of offset and 289.99 mV at 77 C")
    parameters = load()
    assert hand_check(model.operating_point, parameters)
    assert model.offset_gain(parameters, 0, 27.0) == pytest.approx(HAND_GAIN, rel=1e-6)


def test_trim_code_scales_vref():
    print("code 15 has a tap of 0.65, so Vref is 1.3 times code 0")
    parameters = load()
    assert model.operating_point(parameters.at(27.0), 15)["vref"] == pytest.approx(0.39, abs=TOLERANCE_V)


class OffsetMutant:
    # A model that handles the offset wrongly, by a factor
    def __init__(self, factor):
        self.factor = factor

    def __call__(self, point, code, offset_v=None, inject=None):
        offset = point["offset_v"] if offset_v is None else offset_v
        return model.operating_point(point, code, offset * self.factor, inject)


class CurveMutant:
    # A model that reads one curve wrongly: its change from 27 C scaled by a factor
    def __init__(self, parameters, name, factor):
        self.parameters, self.name, self.factor = parameters, name, factor

    def __call__(self, point, code, offset_v=None, inject=None):
        point = dict(point)
        reference = self.parameters.at(27.0)[self.name]
        if self.name == "dvbe_v":
            point[self.name] *= self.factor
        else:
            point[self.name] = reference + (point[self.name] - reference) * self.factor
        return model.operating_point(point, code, offset_v, inject)


@pytest.mark.parametrize("factor", [-1.0, 2.0, 0.5])
def test_hand_check_catches_a_wrong_offset_gain(factor):
    print(f"an offset taken {factor} times fails the hand check")
    assert not hand_check(OffsetMutant(factor), load())


@pytest.mark.parametrize("name, factor", [("vbe1_v", 2.0), ("vbe1_v", -1.0), ("dvbe_v", 2.0), ("dvbe_v", 0.5)])
def test_hand_check_catches_a_wrong_vbe_slope_or_dvbe(name, factor):
    print(f"{name} taken {factor} times fails the hand check")
    parameters = load()
    assert not hand_check(CurveMutant(parameters, name, factor), parameters)


def test_kirchhoff_holds_with_real_diodes():
    print("with a 26 mV diode slope and an offset, every node balances")
    data = json.loads(HAND.read_text())
    data["slope_q1_v"] = data["slope_q2_v"] = [0.026] * 4
    data["branch_ratio"] = [1.002] * 4
    data["mirror_ratio"] = [0.998] * 4
    parameters = model.Parameters(data)
    point = parameters.at(40.0)
    state = model.operating_point(point, 3, offset_v=-2e-4)
    assert state["vb"] - state["va"] == pytest.approx(-2e-4, abs=1e-12)
    assert (state["vb"] - state["vq2"]) / point["rb_ohm"] == pytest.approx(state["iq2"], rel=1e-9)
    assert 1.002 * state["ib"] == pytest.approx(state["va"] / point["rsa_ohm"] + state["iq1"], rel=1e-9)
    assert state["ib"] == pytest.approx(state["vb"] / point["rsb_ohm"] + state["iq2"], rel=1e-9)
    ratio = point["tap_ratio"][3]
    assert state["vref"] == pytest.approx(ratio * point["rout_ohm"] * 0.998 * state["ib"], rel=1e-9)


def test_noise_estimate_from_known_densities():
    print("100 nV/rtHz at the amplifier gives 180 nV/rtHz; 1 pA/rtHz into vtop adds 0.6 uV/rtHz")
    parameters = load()
    assert model.noise_estimate(parameters, 0) == pytest.approx(1.8e-7, rel=1e-5)
    parameters.noise_1khz["vtop_a"] = 1e-12
    assert model.noise_terms(parameters, 0)["vtop"] == pytest.approx(0.6e-6, rel=1e-5)
    assert model.noise_estimate(parameters, 0) == pytest.approx(np.hypot(1.8e-7, 0.6e-6), rel=1e-5)


@pytest.mark.parametrize("model_v, transistors_v, gap", [
    ([0.600, 0.601, 0.602], [0.600, 0.601, 0.6005], 1.5e-3),
    ([0.6005, 0.601, 0.602], [0.602, 0.601, 0.602], 1.5e-3),
    ([0.600, 0.601, 0.602], [0.6002, 0.6013, 0.6019], 3e-4),
])
def test_largest_gap_either_sign_and_place(model_v, transistors_v, gap):
    print(f"largest gap {gap * 1e3} mV")
    assert model.largest_gap(model_v, transistors_v) == pytest.approx(gap, abs=1e-12)
    assert model.largest_gap(model_v[::-1], transistors_v[::-1]) == pytest.approx(gap, abs=1e-12)


def test_largest_gap_refuses_bad_curves():
    with pytest.raises(MeasurementError):
        model.largest_gap([0.6, 0.6], [0.6])
    with pytest.raises(MeasurementError):
        model.largest_gap([0.6, float("nan")], [0.6, 0.6])


def test_drift_of_the_hand_case():
    print("the hand case slopes 0.6M * (2e-7/300.15 - 1e-9) = -200.2 uV/K about 300 mV, 667.3 ppm/C")
    slope = 0.6e6 * (0.08 / 4e5 / 300.15 - 0.002 / 2e6)
    assert model.drift_ppm(load(), 0) == pytest.approx(abs(slope) / HAND_27C_V * 1e6, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not JSON"):
        model.load_parameters(CASES / "garbled.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("rb_ohm"), "rb_ohm is missing"),
    (lambda data: data.update(rb_ohm=[4e5] * 3), "3 values, expected 4"),
    (lambda data: data.update(rsa_ohm=[2e6, 2e6, "x", 2e6]), "not a list of numbers"),
    (lambda data: data.update(vbe1_v=[0.6, float("nan"), 0.5, 0.44]), "finite"),
    (lambda data: data.update(rout_ohm=[1.2e6, -1, 1.2e6, 1.2e6]), "must be positive"),
    (lambda data: data.update(temperatures_c=[-20, 77, 27, 105]), "must rise"),
    (lambda data: data.update(tap_ratio=[[0.5] * 15] * 4), "rows of 16"),
    (lambda data: data.update(tap_ratio=[[1.5] * 16] * 4), "outside 0 to 1"),
    (lambda data: data["noise_1khz"].pop("rb_a"), "noise_1khz must name"),
    (lambda data: data["noise_1khz"].update(rb_a="loud"), "not a density"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    data = json.loads(HAND.read_text())
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match=message):
        model.load_parameters(path)


def test_temperature_outside_the_benches_fails():
    with pytest.raises(MeasurementError, match="outside"):
        load().at(125.0)
