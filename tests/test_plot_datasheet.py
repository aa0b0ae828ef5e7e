# Datasheet plot script tests
import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plot_datasheet"
RUN = CASES / "run"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
ENABLE_S = 20e-6

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)
InputError = plot_datasheet.InputError

FILES = {
    "drift": RUN / "spec/drift/tt_temp_27/drift_curve.txt",
    "trim": RUN / "spec/trim/tt/trim_sequence.txt",
    "startup": RUN / "spec/startup/tt_cload_5p_temp_-20/startup.txt",
    "loop": RUN / "spec/loop/tt_cload_5p/loop_curve.txt",
    "psrr": RUN / "spec/psrr/tt_cload_5p/psrr_curve.txt",
    "noise": RUN / "spec/noise/tt/noise_curve.txt",
    "model": RUN / "spec/model/tt_temp_27/model_curve.txt",
}


def read(kind, path):
    if kind == "startup":
        return plot_datasheet.read_startup(path, ENABLE_S)
    return getattr(plot_datasheet, f"read_{kind}")(path)


# The values of each case file, in the units that the plots use
EXPECTED = {
    "drift": {"temp_c": [-20, 42.5, 105], "vref_mv": [597.4, 597.8, 597.1]},
    "trim": {"code": list(range(16)), "vref_mv": [560 + 5 * code for code in range(16)]},
    "startup": {"time_us": [-20, -10, 0, 10, 300], "vref_mv": [0, 1, 2, 590, 600]},
    "loop": {"frequency_hz": [1, 1e3, 1e5], "gain_db": [58.5, 40, -2], "phase_deg": [-0.6, -90, -115]},
    "psrr": {"frequency_hz": [1, 100, 1e6], "rejection_db": [52.8, 52.5, 47.3]},
    "noise": {"frequency_hz": [10, 1e3, 1e5], "noise_uv": [9.8, 1.35, 0.2]},
    "model": {"temp_c": [-20, 42.5, 105], "transistors_mv": [597.4, 597.8, 597.1],
              "model_mv": [597.47, 597.88, 597.22]},
}


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


@pytest.mark.parametrize("kind", FILES)
def test_reader_returns_the_columns(kind):
    print(f"{kind}: {FILES[kind].relative_to(CASES)}")
    table = read(kind, FILES[kind])
    assert set(table) == set(EXPECTED[kind])
    for name, values in EXPECTED[kind].items():
        np.testing.assert_allclose(table[name], values, rtol=1e-9, atol=1e-9, err_msg=name)


def test_trim_is_read_at_the_end_of_each_window():
    print("the case file overshoots by 3 mV after each edge, which the window end must not show")
    table = plot_datasheet.read_trim(FILES["trim"])
    assert np.all(np.diff(table["vref_mv"]) == pytest.approx(5.0))


@pytest.mark.parametrize("kind", FILES)
def test_missing_file_fails(kind, tmp_path):
    print(f"{kind}: a file that is not there")
    with pytest.raises(InputError, match="no such file"):
        read(kind, tmp_path / FILES[kind].name)


@pytest.mark.parametrize("kind, message", [
    ("drift", "3 columns, expected 2"),
    ("trim", "before the last code ends"),
    ("startup", "6 columns, expected 5"),
    ("loop", "differs from column 1"),
    ("psrr", "not finite"),
    ("noise", "not a number"),
    ("model", "2 columns, expected 3"),
])
def test_garbled_file_fails(kind, message):
    path = CASES / "garbled" / FILES[kind].name
    print(f"{kind}: {path.relative_to(CASES)} fails with '{message}'")
    with pytest.raises(InputError, match=message):
        read(kind, path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "psrr_curve.txt"
    path.write_text("\n")
    with pytest.raises(InputError, match="0 data rows"):
        plot_datasheet.read_psrr(path)


def test_run_folder_gives_every_plot():
    print("the case run holds one nominal run of each bench and one mismatch sample")
    inputs = plot_datasheet.read_all([RUN], set())
    assert sorted(inputs) == sorted(plot_datasheet.PLOTS)
    for png, (root, curves) in inputs.items():
        assert root == RUN
        assert len(curves) == 1, png
    assert inputs["startup.png"][1][0][0] == "tt, -20 C, 5 pF"
    assert inputs["vref_temperature.png"][1][0][0] == "tt"


def test_missing_file_in_a_run_fails(tmp_path, capsys):
    run = copy_run(tmp_path)
    (run / "spec/psrr/tt_cload_5p/psrr_curve.txt").unlink()
    assert plot_datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "psrr_curve.txt: no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_bench_without_runs_fails_unless_skipped(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "noise")
    with pytest.raises(InputError, match="--skip noise"):
        plot_datasheet.read_all([run], set())
    print("with --skip noise the other five are read")
    assert "noise.png" not in plot_datasheet.read_all([run], {"noise"})


def test_samples_alone_are_no_run(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/drift/tt_temp_27")
    with pytest.raises(InputError, match="no nominal run"):
        plot_datasheet.read_all([run], set())


def test_schematic_run_is_refused(tmp_path):
    run = copy_run(tmp_path)
    (run / "netlists/kokarev_core.spice").rename(run / "netlists/kokarev_core.schematic.spice")
    with pytest.raises(InputError, match="extracted kokarev_core"):
        plot_datasheet.read_all([run], set())


def test_same_point_is_drawn_once(tmp_path):
    print("trim at tt and at tt temp=27 is one point, since tt is at 27 C")
    run = copy_run(tmp_path)
    shutil.copytree(run / "spec/trim/tt", run / "spec/trim/tt_temp_27")
    shutil.copytree(run / "spec/trim/tt", run / "spec/trim/slow_cold_temp_27")
    curves = plot_datasheet.read_all([run], set())["vref_trim.png"][1]
    assert [label for label, _ in curves] == ["tt", "slow_cold, 27 C"]


def test_rejection_needs_a_load(tmp_path):
    print("a psrr run without cload, such as the 100 Hz row's, is left out of the plot")
    run = copy_run(tmp_path)
    shutil.copytree(run / "spec/psrr/tt_cload_5p", run / "spec/psrr/tt")
    shutil.copytree(run / "spec/psrr/tt_cload_5p", run / "spec/psrr/tt_cload_0.1p")
    curves = plot_datasheet.read_all([run], set())["psrr.png"][1]
    assert [label for label, _ in curves] == ["tt, 0.1 pF", "tt, 5 pF"]


@pytest.mark.parametrize("name, corner, changes, sample", [
    ("tt", "tt", {}, None),
    ("slow_cold_cload_0.1p_temp_-20", "slow_cold", {"cload": "0.1p", "temp": "-20"}, None),
    ("fast_hot_temp_27_sample_12", "fast_hot", {"temp": "27"}, 12),
])
def test_run_folder_names(name, corner, changes, sample):
    corners = {"tt": {}, "slow_cold": {}, "fast_hot": {}}
    assert plot_datasheet.parse_point(name, corners) == (corner, changes, sample)


def test_unknown_corner_fails():
    with pytest.raises(InputError, match="no corner"):
        plot_datasheet.parse_point("slow_hot_temp_27", {"tt": {}, "slow_cold": {}})


def test_readers_leave_matplotlib_alone():
    print("reading a whole run imports no matplotlib")
    code = (f"import importlib.util, sys, pathlib\n"
            f"spec = importlib.util.spec_from_file_location('plot_datasheet', {str(SCRIPT)!r})\n"
            f"module = importlib.util.module_from_spec(spec)\n"
            f"spec.loader.exec_module(module)\n"
            f"module.read_all([pathlib.Path({str(RUN)!r})], set())\n"
            f"assert 'matplotlib' not in sys.modules, 'matplotlib was imported'\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def png_facts(path):
    # Read the size and the text chunks of a PNG.
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    texts = {}
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        if kind == b"tEXt":
            key, value = data[offset + 8:offset + 8 + length].split(b"\0", 1)
            texts[key.decode("latin-1")] = value.decode("latin-1")
        offset += 12 + length
    return width, height, texts


def test_plots_are_written(tmp_path):
    import matplotlib
    print(f"drawing with matplotlib {matplotlib.__version__}")
    out = tmp_path / "doc"
    assert plot_datasheet.main([str(RUN), "--out", str(out)]) == 0
    for png in plot_datasheet.PLOTS:
        width, height, texts = png_facts(out / png)
        print(f"{png}: {width} x {height}, {(out / png).stat().st_size} bytes")
        assert (width, height) == (640, 400)
        assert (out / png).stat().st_size < 100_000
        assert "scripts/plot_datasheet.py" in texts["Comment"]
        assert "tests/cases/plot_datasheet/run" in texts["Comment"]
    assert sorted(path.name for path in out.iterdir()) == sorted(plot_datasheet.PLOTS)
