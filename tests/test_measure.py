# Measurement library tests
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kokarev.measure import (
    MeasurementError,
    box_drift_ppm,
    check_alive,
    expected_vref_mv,
    pick_trim,
    read_table,
    overshoot_pct,
    settle_time,
    tail_mean,
    trim_ladder,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COLUMNS = ["time", "vref", "vb", "vq2"]
RC_TAU = 10e-6
RC_START = 10e-6


def ideal_ladder(weight=lambda code: code):
    return [600.0 * (0.94 + 0.008 * weight(code)) for code in range(16)]


def swap_bits(code, first, second):
    a = (code >> first) & 1
    b = (code >> second) & 1
    if a == b:
        return code
    return code ^ ((1 << first) | (1 << second))


def write_text(path, text):
    path.write_text(text)
    return path


# check read_table

def test_read_table_ngspice_layouts_agree():
    paired = read_table(CASES / "rc_step_paired.txt", COLUMNS)
    single = read_table(CASES / "rc_step_single.txt", COLUMNS)
    assert list(paired) == COLUMNS
    for name in COLUMNS:
        np.testing.assert_array_equal(paired[name], single[name])
    assert paired["time"][0] == 0.0
    assert paired["time"][-1] == pytest.approx(150e-6)
    assert np.all(paired["vb"] == 0.6)
    assert np.all(paired["vq2"] == 0.5)
    assert paired["vref"][-1] == pytest.approx(0.6, rel=1e-5)


def test_read_table_single_scale(tmp_path):
    path = write_text(tmp_path / "single.txt", " 0 1 2\n 1 3 4\n 2 5 6\n")
    table = read_table(path, ["x", "a", "b"])
    np.testing.assert_array_equal(table["x"], [0, 1, 2])
    np.testing.assert_array_equal(table["a"], [1, 3, 5])
    np.testing.assert_array_equal(table["b"], [2, 4, 6])


def test_read_table_paired(tmp_path):
    path = write_text(tmp_path / "paired.txt", "0 1 0 2\n1 3 1 4\n\n")
    table = read_table(path, ["x", "a", "b"])
    np.testing.assert_array_equal(table["x"], [0, 1])
    np.testing.assert_array_equal(table["a"], [1, 3])
    np.testing.assert_array_equal(table["b"], [2, 4])


def test_read_table_paired_scale_mismatch(tmp_path):
    path = write_text(tmp_path / "paired.txt", "0 1 0 2\n1 3 1.5 4\n")
    with pytest.raises(MeasurementError, match="scale column 3 differs"):
        read_table(path, ["x", "a", "b"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    ("0 1 2\n1 abc 4\n", "'abc' is not a number"),
    ("0 1 2\n1 nan 4\n", "not finite"),
    ("0 1 2\n1 inf 4\n", "not finite"),
    ("0 1 2\n1 3\n2 5 6\n", r":2: 2 fields, expected 3"),
    ("0 1 2\n", "1 row, at least 2"),
    ("0 1 2 3 4\n1 2 3 4 5\n", "5 columns, expected 3 .* or 4"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = write_text(tmp_path / "garbled.txt", text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path, ["x", "a", "b"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["x", "a"])


def test_read_table_needs_a_vector(tmp_path):
    path = write_text(tmp_path / "one.txt", "0\n1\n")
    with pytest.raises(MeasurementError, match="at least one vector"):
        read_table(path, ["x"])


# check expected_vref_mv and check_alive

def test_expected_vref_mv():
    assert expected_vref_mv(0) == pytest.approx(564.0)
    assert expected_vref_mv(15) == pytest.approx(636.0)
    assert expected_vref_mv(7) == pytest.approx(597.6)
    assert expected_vref_mv(8) == pytest.approx(602.4)
    assert expected_vref_mv(np.int64(8)) == pytest.approx(602.4)
    assert expected_vref_mv(0, nominal_mv=500.0) == pytest.approx(470.0)


@pytest.mark.parametrize("code", [-1, 16, 3.0, "3", True, None])
def test_expected_vref_mv_refuses(code):
    with pytest.raises(MeasurementError, match="trim code"):
        expected_vref_mv(code)


def test_check_alive_accepts_right_state():
    check_alive(0.100, 0.5976, 7)
    check_alive(0.051, 0.5976 * 1.049, 7)
    check_alive(0.051, 0.5976 * 0.951, 7)
    check_alive(0.100, 0.636, 15)


def test_check_alive_refuses_dead_core():
    with pytest.raises(MeasurementError, match="Rb drop 1.00 mV"):
        check_alive(0.001, 0.600, 7)
    with pytest.raises(MeasurementError, match="Rb drop"):
        check_alive(0.050, 0.600, 7)
    with pytest.raises(MeasurementError, match="Rb drop"):
        check_alive(-0.100, 0.600, 7)


def test_check_alive_refuses_false_state():
    with pytest.raises(MeasurementError, match="vref 134.00 mV"):
        check_alive(0.100, 0.134, 7)
    with pytest.raises(MeasurementError, match="vref"):
        check_alive(0.100, 0.5976 * 1.051, 7)
    with pytest.raises(MeasurementError, match="vref"):
        check_alive(0.100, 0.5976 * 0.949, 7)

    # code 15 expects 636 mV, so the 5 % window starts at 604.2 mV
    check_alive(0.100, 0.605, 15)
    with pytest.raises(MeasurementError, match="of 636.00 mV for code 15"):
        check_alive(0.100, 0.600, 15)


def test_check_alive_refuses_bad_input():
    with pytest.raises(MeasurementError):
        check_alive(float("nan"), 0.600, 7)
    with pytest.raises(MeasurementError):
        check_alive(0.100, float("nan"), 7)
    with pytest.raises(MeasurementError, match="trim code"):
        check_alive(0.100, 0.600, 16)


# check pick_trim

def test_pick_trim_ideal_ladder():
    assert pick_trim(ideal_ladder(), target_mv=601.0) == (8, pytest.approx(602.4))
    assert pick_trim(ideal_ladder(), target_mv=564.0) == (0, pytest.approx(564.0))
    assert pick_trim(ideal_ladder(), target_mv=700.0) == (15, pytest.approx(636.0))
    assert pick_trim(ideal_ladder(), target_mv=598.0) == (7, pytest.approx(597.6))


def test_pick_trim_both_orders():
    values = [580.0 + code for code in range(16)]
    values[0] = 600.5
    assert pick_trim(values) == (0, 600.5)
    assert pick_trim(values[::-1]) == (15, 600.5)


def test_pick_trim_tie_goes_low():
    values = [500.0] * 16
    values[3], values[9] = 598.0, 602.0
    assert pick_trim(values) == (3, 598.0)
    values[3], values[9] = 602.0, 598.0
    assert pick_trim(values) == (3, 602.0)


@pytest.mark.parametrize("values, message", [
    ([600.0] * 15, "15 codes"),
    ([600.0] * 17, "17 codes"),
    ([600.0] * 15 + [float("nan")], "value 15 is not finite"),
    (["600"] * 15 + ["x"], "not a sequence of numbers"),
])
def test_pick_trim_refuses(values, message):
    with pytest.raises(MeasurementError, match=message):
        pick_trim(values)


# check trim_ladder

def test_trim_ladder_ideal():
    ladder = trim_ladder(ideal_ladder())
    assert ladder["code0_pct"] == pytest.approx(-6.0)
    assert ladder["code15_pct"] == pytest.approx(6.0)
    assert ladder["step_min_pct"] == pytest.approx(0.8)
    assert ladder["step_max_pct"] == pytest.approx(0.8)


def test_trim_ladder_reversed_sign():
    ladder = trim_ladder(ideal_ladder()[::-1])
    assert ladder["code0_pct"] == pytest.approx(6.0)
    assert ladder["code15_pct"] == pytest.approx(-6.0)
    assert ladder["step_min_pct"] == pytest.approx(-0.8)
    assert ladder["step_max_pct"] == pytest.approx(-0.8)


def test_trim_ladder_swapped_bits():
    # codes 7 and 8 keep their values, so the centre stays 600 mV
    ladder = trim_ladder(ideal_ladder(lambda code: swap_bits(code, 0, 2)))
    assert ladder["step_min_pct"] == pytest.approx(-4.0)
    assert ladder["step_max_pct"] == pytest.approx(3.2)
    assert ladder["code0_pct"] == pytest.approx(-6.0)


def test_trim_ladder_doubled_lsb():
    ladder = trim_ladder(ideal_ladder(lambda code: code + (code & 1)))
    assert ladder["step_max_pct"] == pytest.approx(9.6 / 602.4 * 100)
    assert ladder["step_max_pct"] == pytest.approx(1.6, abs=0.01)
    assert ladder["step_min_pct"] == pytest.approx(0.0, abs=1e-9)
    assert ladder["code15_pct"] == pytest.approx((640.8 - 602.4) / 602.4 * 100)


def test_trim_ladder_worst_step_both_ends():
    first = ideal_ladder()
    first[0] -= 2.4
    last = ideal_ladder()
    last[15] += 2.4
    for values in (first, last):
        ladder = trim_ladder(values)
        assert ladder["step_max_pct"] == pytest.approx(1.2)
        assert ladder["step_min_pct"] == pytest.approx(0.8)

    first = ideal_ladder()
    first[0] += 7.2
    last = ideal_ladder()
    last[15] -= 7.2
    for values in (first, last):
        assert trim_ladder(values)["step_min_pct"] == pytest.approx(-0.4)


def test_trim_ladder_refuses():
    with pytest.raises(MeasurementError, match="14 codes"):
        trim_ladder([600.0] * 14)
    with pytest.raises(MeasurementError, match="not positive"):
        trim_ladder([0.0] * 16)


# check box_drift_ppm

TEMPS = np.arange(-20.0, 106.0, 5.0)


def test_box_drift_linear():
    for slope, expected in ((30e-6, 50.0), (60e-6, 100.0), (-30e-6, 50.0)):
        values = 0.6 + slope * (TEMPS - 27.0)
        assert box_drift_ppm(TEMPS, values) == pytest.approx(expected)


def test_box_drift_interpolates_reference():
    temps = np.array([-20.0, 10.0, 40.0, 105.0])
    values = 0.6 + 30e-6 * (temps - 27.0)
    assert box_drift_ppm(temps, values) == pytest.approx(50.0)

    # a reference at 40 C reads 0.60039 V
    assert box_drift_ppm(temps, values, reference_temp_c=40.0) == pytest.approx(
        30e-6 * 125 / (0.6 + 30e-6 * 13) / 125 * 1e6)


def test_box_drift_curvature():
    # the peak lies between the 25 C and 30 C points, so V(27) comes from both
    values = 0.6 - 1e-6 * (TEMPS - 27.0) ** 2
    spread = 1e-6 * (78.0 ** 2 - 2.0 ** 2)
    reference = 0.6 - 1e-6 * (0.6 * 2.0 ** 2 + 0.4 * 3.0 ** 2)
    expected = spread / (reference * 125.0) * 1e6
    assert box_drift_ppm(TEMPS, values) == pytest.approx(expected)


def test_box_drift_worst_at_either_end():
    flat = np.full(len(TEMPS), 0.6)
    first = flat.copy()
    first[0] = 0.603
    last = flat.copy()
    last[-1] = 0.603
    for values in (first, last, flat - (first - flat), flat - (last - flat)):
        assert box_drift_ppm(TEMPS, values) == pytest.approx(0.003 / (0.6 * 125) * 1e6)


@pytest.mark.parametrize("temps, values, reference, message", [
    ([0, 27, 50], [0.6, 0.6], 27, "3 temperatures against 2"),
    ([0, 50], [0.6, 0.6], 27, "at least 3"),
    ([0, 50, 27], [0.6, 0.6, 0.6], 27, "not strictly increasing"),
    ([0, 27, 27, 50], [0.6] * 4, 27, "not strictly increasing"),
    ([0, 27, 50], [0.6] * 3, 60, "outside"),
    ([0, 27, 50], [0.6] * 3, -1, "outside"),
    ([0, 27, 50], [0.6, float("nan"), 0.6], 27, "not finite"),
    ([0, 27, 50], [0.6, 0.0, 0.6], 27, "zero"),
])
def test_box_drift_refuses(temps, values, reference, message):
    with pytest.raises(MeasurementError, match=message):
        box_drift_ppm(temps, values, reference_temp_c=reference)


# check tail_mean

def test_tail_mean_weights_time():
    # dense samples near the end would pull a plain mean up to about 99
    times = np.array([0.0, 50.0, 95.0, 99.0, 99.5, 99.9, 100.0])
    assert tail_mean(times, times) == pytest.approx(97.5)
    assert tail_mean(times, np.full(len(times), 0.6)) == pytest.approx(0.6)
    assert tail_mean(times, times, fraction=0.5) == pytest.approx(75.0)


def test_tail_mean_refuses():
    with pytest.raises(MeasurementError, match="fraction"):
        tail_mean([0, 1], [0, 1], fraction=0)
    with pytest.raises(MeasurementError, match="at least 2"):
        tail_mean([0], [1])


# check settle_time

def exponential(times, start, final, tau, begin=0.0):
    after = np.clip(times - start, 0, None)
    return final + (begin - final) * np.exp(-after / tau)


def test_settle_exponential_rising():
    tau = 10e-6
    times = np.linspace(0, 200e-6, 20001)
    values = exponential(times, 0.0, 0.6, tau)
    assert settle_time(times, values, 0.0, 0.6) == pytest.approx(tau * math.log(100), rel=0.01)
    assert settle_time(times, values, 0.0, 0.6, band=0.001) == pytest.approx(
        tau * math.log(1000), rel=0.01)

    # a doubled tau doubles the time
    values = exponential(times, 0.0, 0.6, 2 * tau)
    assert settle_time(times, values, 0.0, 0.6) == pytest.approx(
        2 * tau * math.log(100), rel=0.01)


def test_settle_exponential_falling_after_delay():
    tau = 10e-6
    times = np.linspace(0, 200e-6, 20001)
    values = exponential(times, 20e-6, 0.6, tau, begin=0.9)
    assert settle_time(times, values, 5e-6, 0.6) == pytest.approx(
        15e-6 + tau * math.log(50), rel=0.01)


def test_settle_interpolates_crossing():
    times = [0.0, 0.5, 1.0, 2.0]
    values = [0.0, 0.5, 1.0, 1.0]
    assert settle_time(times, values, 0.0, 1.0) == pytest.approx(0.99)
    assert settle_time(times, values, 0.2, 1.0) == pytest.approx(0.79)

    # start between samples uses the value interpolated there
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 1.0]
    assert settle_time(times, values, 0.5, 1.0) == pytest.approx(0.49)


def test_settle_late_excursion_caught_at_its_edge():
    times = np.linspace(0, 100e-6, 10001)
    values = np.where(times >= 20e-6, 0.6, 0.0)
    values = np.where((times >= 60e-6) & (times < 70e-6), 0.63, values)
    settle = settle_time(times, values, 10e-6, 0.6)
    assert settle == pytest.approx(60e-6, abs=0.02e-6)


def test_settle_last_excursion_wins_both_orders():
    times = np.linspace(0, 100e-6, 10001)
    values = np.full(len(times), 0.6)
    big = (times >= 20e-6) & (times < 30e-6)
    small = (times >= 50e-6) & (times < 60e-6)
    for early, late in ((0.9, 0.61), (0.61, 0.9)):
        record = np.where(big, early, values)
        record = np.where(small, late, record)
        assert settle_time(times, record, 0.0, 0.6) == pytest.approx(60e-6, abs=0.02e-6)


def test_settle_inside_band_from_start():
    times = np.linspace(0, 10e-6, 101)
    values = np.where(times < 2e-6, 0.0, 0.6)
    assert settle_time(times, values, 3e-6, 0.6) == 0.0
    assert settle_time(times, np.full(101, 0.6055), 0.0, 0.6) == 0.0


def test_settle_never_settled():
    times = np.linspace(0, 10e-6, 101)
    values = exponential(times, 0.0, 0.6, 10e-6)
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time(times, values, 0.0, 0.6)
    values[-1] = 0.6
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time(times, values, 0.0, 0.6055 / 1.01 * 1.02)


@pytest.mark.parametrize("times, values, start, message", [
    ([0, 1, 2], [1, 1], 0, "3 times against 2"),
    ([0, 2, 1], [1, 1, 1], 0, "not sorted at sample 2"),
    ([0, 1, 2], [1, float("nan"), 1], 0, "value 1 is not finite"),
    ([0, 1, 2], [1, 1, 1], -0.5, "outside the record"),
    ([0, 1, 2], [1, 1, 1], 2.5, "outside the record"),
    ([0], [1], 0, "at least 2"),
])
def test_settle_refuses(times, values, start, message):
    with pytest.raises(MeasurementError, match=message):
        settle_time(times, values, start, 1.0)


def test_settle_refuses_empty_band():
    with pytest.raises(MeasurementError, match="band"):
        settle_time([0, 1], [1, 1], 0, 1.0, band=0)
    with pytest.raises(MeasurementError, match="zero"):
        settle_time([0, 1], [1, 1], 0, 0.0)


# check overshoot_pct

def test_overshoot_of_a_known_peak():
    times = np.linspace(0, 100e-6, 10001)
    values = np.where(times >= 20e-6, 0.6, 0.0)
    values = np.where((times >= 30e-6) & (times < 35e-6), 0.63, values)
    assert overshoot_pct(times, values, 10e-6, 0.6) == pytest.approx(5.0)

    # twice the excursion gives twice the figure
    values = np.where((times >= 30e-6) & (times < 35e-6), 0.66, values)
    assert overshoot_pct(times, values, 10e-6, 0.6) == pytest.approx(10.0)


def test_overshoot_highest_peak_wins_both_orders():
    times = np.linspace(0, 100e-6, 10001)
    values = np.full(len(times), 0.6)
    first = (times >= 20e-6) & (times < 30e-6)
    second = (times >= 50e-6) & (times < 60e-6)
    for early, late in ((0.69, 0.612), (0.612, 0.69)):
        record = np.where(first, early, values)
        record = np.where(second, late, record)
        assert overshoot_pct(times, record, 0.0, 0.6) == pytest.approx(15.0)


def test_overshoot_ignores_what_comes_before_start():
    times = np.linspace(0, 100e-6, 10001)
    values = np.where(times < 10e-6, 0.9, exponential(times, 20e-6, 0.6, 5e-6))
    assert overshoot_pct(times, values, 20e-6, 0.6) == pytest.approx(0.0, abs=1e-3)

    # a monotonic rise never passes its final value, so the figure is negative or zero
    assert overshoot_pct(times, values, 20e-6, 0.61) < 0


@pytest.mark.parametrize("times, values, start, message", [
    ([0, 1, 2], [1, 1], 0, "3 times against 2"),
    ([0, 2, 1], [1, 1, 1], 0, "not sorted at sample 2"),
    ([0, 1, 2], [1, float("nan"), 1], 0, "value 1 is not finite"),
    ([0, 1, 2], [1, 1, 1], 2.5, "outside the record"),
])
def test_overshoot_refuses(times, values, start, message):
    with pytest.raises(MeasurementError, match=message):
        overshoot_pct(times, values, start, 1.0)
    with pytest.raises(MeasurementError, match="zero"):
        overshoot_pct([0, 1], [1, 1], 0, 0.0)


# check the settle command

def run_settle(path, start, code):
    return subprocess.run(
        [sys.executable, "-m", "kokarev.settle", str(path), "--start", str(start),
         "--code", str(code)],
        cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("name", ["rc_step_paired.txt", "rc_step_single.txt"])
def test_settle_command_rc_step(name):
    result = run_settle(CASES / name, RC_START, 7)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["settle_us", "overshoot_pct", "vref_final_mv"]
    assert values["settle_us"] == pytest.approx(RC_TAU * math.log(100) * 1e6, rel=0.01)
    assert values["vref_final_mv"] == pytest.approx(600.0, abs=0.01)
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


def write_record(path, vref, rb_drop):
    times = np.linspace(0, 100e-6, 1001)
    values = exponential(times, 10e-6, vref, 5e-6)
    vq2 = np.full(len(times), 0.45)
    np.savetxt(path, np.column_stack([times, values, vq2 + rb_drop, vq2]), fmt="%.8e")
    return path


@pytest.mark.parametrize("vref, rb_drop, code, message", [
    (0.600, 0.001, 7, "Rb drop 1.00 mV"),
    (0.134, 0.100, 7, "vref 134.00 mV"),
    (0.600, 0.100, 0, "of 564.00 mV"),
])
def test_settle_command_prints_nothing_for_dead_core(tmp_path, vref, rb_drop, code, message):
    # a dead core is a circuit result: no figure, and the command itself succeeds
    result = run_settle(write_record(tmp_path / "record.txt", vref, rb_drop), 10e-6, code)
    assert result.returncode == 0
    assert result.stdout == ""
    assert message in result.stderr


def test_settle_command_refuses_bad_code(tmp_path):
    result = run_settle(write_record(tmp_path / "record.txt", 0.600, 0.100), 10e-6, 16)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "trim code 16" in result.stderr


def test_settle_command_accepts_live_record(tmp_path):
    result = run_settle(write_record(tmp_path / "record.txt", 0.600, 0.100), 10e-6, 7)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(5 * math.log(100), rel=0.01)


def test_settle_command_bad_files(tmp_path):
    result = run_settle(tmp_path / "absent.txt", 10e-6, 7)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr

    garbled = write_text(tmp_path / "garbled.txt", "0 0.6 0.7 0.5\n1e-6 0.6 x 0.5\n")
    result = run_settle(garbled, 0, 7)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "'x' is not a number" in result.stderr

    # a record that has not settled at its end prints nothing
    unsettled = write_record(tmp_path / "slow.txt", 0.600, 0.100)
    data = np.loadtxt(unsettled)
    data[-1, 1] = 0.58
    np.savetxt(unsettled, data, fmt="%.8e")
    result = run_settle(unsettled, 10e-6, 7)
    assert result.returncode == 0
    assert result.stdout == ""
    assert "never settled" in result.stderr
