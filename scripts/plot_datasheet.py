#!/usr/bin/env python3
# Kokarev datasheet plots
import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kokarev.bench import TRIM_CODES, TRIM_HOLD_S, TRIM_READ_BEFORE_END_S, TRIM_WINDOW_S  # noqa: E402

CONFIG = ROOT / "signoff" / "kokarev.toml"
CAPTION = ("Blocks extracted, supervisor and current output as schematics, "
           "estimated wire loads between them")
MODEL_CAPTION = ("Transistors: blocks extracted, supervisor and current output as schematics. "
                 "Model: kokarev/model.py")
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
MAX_BYTES = 100_000
# Vref is flat long before the record ends, so the start-up plot stops at the specification's
# 200 us
STARTUP_SHOWN_US = 200


class InputError(Exception):
    pass


def report(text):
    print(f"plot_datasheet: {text}", flush=True)


# Readers

def read_columns(path, names, single_scale, comments=False):
    # A wrdata file holds the scale once with wr_singlescale, else an x/y pair for each vector.
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    width = len(names) if single_scale else 2 * (len(names) - 1)
    layout = "single scale" if single_scale else "x/y pairs"

    # parse every non-blank line
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or (comments and line.startswith("*")):
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(fields) != width:
            raise InputError(f"{path}:{number}: {len(fields)} columns, expected {width} "
                             f"({layout} for {' '.join(names)})")
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # split the columns, every pair on the same scale
    if single_scale:
        return {name: data[:, index] for index, name in enumerate(names)}
    table = {names[0]: data[:, 0]}
    for index, name in enumerate(names[1:]):
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise InputError(f"{path}: scale of {name} (column {2 * index + 1}) differs from column 1")
        table[name] = data[:, 2 * index + 1]
    return table


def check_scale(path, values, what, strict):
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if bad.any():
        index = int(np.flatnonzero(bad)[0]) + 1
        raise InputError(f"{path}: {what} does not rise at row {index + 1} ({values[index]:g})")


def read_drift(path):
    table = read_columns(path, ["temp", "vref"], single_scale=True)
    check_scale(path, table["temp"], "temperature", strict=True)
    if len(table["temp"]) < 3:
        raise InputError(f"{path}: {len(table['temp'])} temperatures, at least 3 needed")
    return {"temp_c": table["temp"], "vref_mv": table["vref"] * 1e3}


def read_model(path):
    # the model bench writes temperature, the transistors' Vref and the model's, under a title line
    table = read_columns(path, ["temp", "transistors", "model"], single_scale=True, comments=True)
    check_scale(path, table["temp"], "temperature", strict=True)
    return {"temp_c": table["temp"], "transistors_mv": table["transistors"] * 1e3,
            "model_mv": table["model"] * 1e3}


def read_trim(path):
    table = read_columns(path, ["time", "vref", "vb", "vq2"], single_scale=True)
    time = table["time"]
    check_scale(path, time, "time", strict=False)
    stop = TRIM_HOLD_S + TRIM_CODES * TRIM_WINDOW_S
    if time[-1] < stop * 0.999:
        raise InputError(f"{path}: ends at {time[-1] * 1e6:g} us, before the last code ends at {stop * 1e6:g} us")

    # read each code at the end of its window, as trim_main does
    codes = np.arange(TRIM_CODES)
    ends = TRIM_HOLD_S + (codes + 1) * TRIM_WINDOW_S - TRIM_READ_BEFORE_END_S
    return {"code": codes, "vref_mv": np.interp(ends, time, table["vref"]) * 1e3}


def read_startup(path, start_s):
    # the start-up decks write ready after the core's nodes
    table = read_columns(path, ["time", "vref", "vb", "vq2", "ready"], single_scale=True)
    time = table["time"]
    check_scale(path, time, "time", strict=False)
    if not time[0] <= start_s < time[-1]:
        raise InputError(f"{path}: record {time[0] * 1e6:g} to {time[-1] * 1e6:g} us misses the enable at {start_s * 1e6:g} us")
    return {"time_us": (time - start_s) * 1e6, "vref_mv": table["vref"] * 1e3}


def read_loop(path):
    table = read_columns(path, ["frequency", "loop_db", "loop_phase"], single_scale=False)
    check_frequency(path, table["frequency"])
    return {"frequency_hz": table["frequency"], "gain_db": table["loop_db"], "phase_deg": table["loop_phase"]}


def read_psrr(path):
    table = read_columns(path, ["frequency", "vdb"], single_scale=False)
    check_frequency(path, table["frequency"])
    # the deck writes vdb(vref) for 1 V ac on the rail
    return {"frequency_hz": table["frequency"], "rejection_db": -table["vdb"]}


def read_noise(path):
    table = read_columns(path, ["frequency", "onoise_spectrum"], single_scale=False)
    check_frequency(path, table["frequency"])
    if not (table["onoise_spectrum"] > 0).all():
        raise InputError(f"{path}: noise density not positive, so it has no log scale")
    return {"frequency_hz": table["frequency"], "noise_uv": table["onoise_spectrum"] * 1e6}


def check_frequency(path, values):
    if not values[0] > 0:
        raise InputError(f"{path}: first frequency {values[0]:g} Hz is not positive")
    check_scale(path, values, "frequency", strict=True)


# Run folders

def read_config(path):
    # Collect the corners and the start-up post command, following includes.
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot read the configuration ({error})") from None
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_benches = read_config(ROOT / name)
        corners.update(more_corners)
        benches.update(more_benches)
    return corners, benches


def enable_time(benches):
    # The start-up post command names the enable edge that its settling time counts from.
    command = benches.get("startup", {}).get("post", "")
    found = re.search(r"--start\s+(\S+)", command)
    if not found:
        raise InputError(f"the startup bench's post command gives no --start: {command!r}")
    return float(found.group(1))


def parse_point(name, corners):
    # signoff names a run folder after its point, "slow_cold temp=27 sample 3", with _ for
    # every space and =, so the corner is matched by name because corners hold _ too.
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise InputError(f"run folder {name} starts with no corner of the configuration ({', '.join(corners)})")
    corner = max(matches, key=len)
    rest = name[len(corner):]
    sample = re.search(r"_sample_(\d+)$", rest)
    if sample:
        rest = rest[:sample.start()]
    changes = re.findall(r"_([a-z]\w*?)_([^_]+)", rest, re.I)
    if "".join(f"_{key}_{value}" for key, value in changes) != rest:
        raise InputError(f"run folder {name}: cannot read the conditions {rest!r}")
    return corner, dict(changes), int(sample.group(1)) if sample else None


def condition_text(key, value):
    if key == "temp":
        return f"{value} C"
    if key == "vdd":
        return f"{value} V"
    if key == "cload" and value.endswith("p"):
        return f"{value[:-1]} pF"
    return f"{key}={value}"


def find_runs(roots, bench, filename, corners, swept=(), needed=()):
    # Every nominal run of one bench, in one root folder only.
    found = [(root, root / "spec" / bench) for root in roots if (root / "spec" / bench).is_dir()]
    if not found:
        raise InputError(f"no runs of bench {bench} under {', '.join(str(root) for root in roots)} "
                         f"(no spec/{bench} folder); pass --skip {bench} to leave its plot out")
    if len(found) > 1:
        raise InputError(f"bench {bench} was run in {found[0][0]} and in {found[1][0]}; give only one of them")
    root, folder = found[0]
    check_extracted(root)

    # parse the points, leaving out mismatch samples
    runs = {}
    samples = 0
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, changes, sample = parse_point(run.name, corners)
        if sample is not None:
            samples += 1
            continue
        if any(name not in changes for name in needed):
            report(f"{bench}: {run.name} does not set {' and '.join(needed)}, left out")
            continue
        settings = {name: f"{corners[corner][name]:g}" for name in ("temp", "vdd") if name in corners[corner]}
        key = (corner, tuple(sorted((settings | changes).items())))
        if key in runs:
            report(f"{bench}: {run.name} is the same point as {runs[key][1].name}, left out")
            continue
        shown = [condition_text(name, changes[name]) for name in sorted(changes, key=label_order) if name not in swept]
        runs[key] = (", ".join([corner, *shown]), run)
    if not runs:
        raise InputError(f"{folder} holds no nominal run, only {plural(samples, 'mismatch sample')}; "
                         f"pass --skip {bench} to leave its plot out")

    # order by corner as configured, then by condition
    order = list(corners)
    chosen = [runs[key] for key in sorted(runs, key=lambda key: (order.index(key[0]), natural(key[1])))]
    note = f", {plural(samples, 'mismatch sample')} left out" if samples else ""
    report(f"{bench}: {plural(len(chosen), 'run')} in {folder}{note}")
    return root, [(label, run / filename) for label, run in chosen]


def label_order(name):
    return (["temp", "vdd"] + [name]).index(name), name


def plural(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def natural(items):
    # sort conditions by number where they are numbers, so -20 C comes before 105 C
    key = []
    for name, value in items:
        number = re.match(r"[-+]?\d*\.?\d+(?:e[-+]?\d+)?", value, re.I)
        key.append((name, float(number.group(0)) if number else math.inf, value))
    return key


def check_extracted(root):
    # The caption says extracted core, so a schematic-only run must not be plotted.
    netlists = root / "netlists"
    if (netlists / "kokarev_core.schematic.spice").exists() or not (netlists / "kokarev_core.spice").exists():
        raise InputError(f"{root} did not simulate the extracted kokarev_core "
                         f"(no {netlists / 'kokarev_core.spice'}), so its plots would be captioned wrongly")


# Plot list: file, bench, data file, reader

PLOTS = {
    "vref_temperature.png": ("drift", "drift_curve.txt", read_drift),
    "vref_trim.png": ("trim", "trim_sequence.txt", read_trim),
    "startup.png": ("startup", "startup.txt", read_startup),
    "loop.png": ("loop", "loop_curve.txt", read_loop),
    "psrr.png": ("psrr", "psrr_curve.txt", read_psrr),
    "noise.png": ("noise", "noise_curve.txt", read_noise),
    "model.png": ("model", "model_curve.txt", read_model),
}
BENCHES = [bench for bench, _, _ in PLOTS.values()]


def read_all(roots, skip, config=CONFIG):
    corners, benches = read_config(config)
    start_s = enable_time(benches) if "startup" not in skip else None
    inputs = {}
    for png, (bench, filename, reader) in PLOTS.items():
        if bench in skip:
            report(f"{bench}: skipped, so {png} is not drawn")
            continue
        swept = ("temp",) if bench in ("drift", "model") else ()
        # The rejection plot shows the band rows' runs, which set both loads.
        needed = ("cload",) if bench == "psrr" else ()
        root, runs = find_runs(roots, bench, filename, corners, swept, needed)
        curves = []
        for label, path in runs:
            curves.append((label, reader(path, start_s) if bench == "startup" else reader(path)))
        inputs[png] = (root, curves)
    return inputs


# Plotting

# title, x label, x data, y label, y data, log x, log y, legend place
AXES = {
    "vref_temperature.png": ("Trimmed Vref against temperature, trim code from 27 C", "Temperature (C)", "temp_c",
                             "Vref (mV)", "vref_mv", False, False, "best"),
    "vref_trim.png": ("Vref against trim code", "Trim code", "code", "Vref (mV)", "vref_mv", False, False, "upper left"),
    "startup.png": (f"Vref after enable, first {STARTUP_SHOWN_US} us", "Time after enable (us)", "time_us",
                    "Vref (mV)", "vref_mv", False, False, "lower right"),
    "psrr.png": ("Rejection of the rail", "Frequency (Hz)", "frequency_hz", "Rejection (dB)", "rejection_db",
                 True, False, "lower left"),
    "noise.png": ("Output noise density", "Frequency (Hz)", "frequency_hz", "Noise (uV/rtHz)", "noise_uv",
                  True, True, "lower left"),
}


def draw(png, curves, comment, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    colours = plt.get_cmap("tab10" if len(curves) <= 10 else "tab20").colors

    # draw gain over phase for the loop, one axis for the rest
    if png == "loop.png":
        gain, phase = figure.subplots(2, 1, sharex=True)
        for colour, (label, data) in zip(colours, curves):
            gain.plot(data["frequency_hz"], data["gain_db"], color=colour, label=label, linewidth=1.2)
            phase.plot(data["frequency_hz"], data["phase_deg"], color=colour, linewidth=1.2)
        gain.axhline(0, color="grey", linewidth=0.6)
        gain.set_xscale("log")
        gain.set_ylabel("Loop gain (dB)")
        phase.set_ylabel("Phase (deg)")
        phase.set_xlabel("Frequency (Hz)")
        axes = [gain, phase]
        title, place = "Core loop gain and phase", "lower left"
    elif png == "model.png":
        plot = figure.subplots()
        for colour, (label, data) in zip(colours, curves):
            plot.plot(data["temp_c"], data["transistors_mv"], color=colour, label=f"{label}, transistors",
                      marker="o", markersize=3, linewidth=1.2)
            plot.plot(data["temp_c"], data["model_mv"], color=colour, label=f"{label}, model",
                      linestyle="--", linewidth=1.2)
        plot.set_xlabel("Temperature (C)")
        plot.set_ylabel("Vref (mV)")
        axes = [plot]
        title, place = "Trimmed Vref, transistors against the model", "best"
    else:
        title, xlabel, x, ylabel, y, log_x, log_y, place = AXES[png]
        plot = figure.subplots()
        marker = "o" if png in ("vref_temperature.png", "vref_trim.png") else None
        for colour, (label, data) in zip(colours, curves):
            plot.plot(data[x], data[y], color=colour, label=label, marker=marker, markersize=3, linewidth=1.2)
        plot.set_xscale("log" if log_x else "linear")
        plot.set_yscale("log" if log_y else "linear")
        plot.set_xlabel(xlabel)
        plot.set_ylabel(ylabel)
        if png == "vref_trim.png":
            plot.set_xticks(range(0, TRIM_CODES, 3))
        if png == "startup.png":
            plot.set_xlim(min(data[x][0] for _, data in curves), STARTUP_SHOWN_US)
        axes = [plot]

    # label, caption and save
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_size(9)
        axis.yaxis.label.set_size(9)
    axes[0].legend(fontsize=7, ncol=2 if len(curves) > 4 else 1, loc=place)
    figure.suptitle(title, fontsize=11)
    caption = MODEL_CAPTION if png == "model.png" else CAPTION
    figure.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=8, style="italic")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.17, hspace=0.12)
    figure.savefig(target, format="png", dpi=DPI, metadata={"Comment": comment})
    plt.close(figure)


def where(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_all(inputs, out):
    # Draw every plot into a temporary file first, so a failure leaves no partial set.
    out.mkdir(parents=True, exist_ok=True)
    drawn = []
    try:
        for png, (root, curves) in inputs.items():
            target = out / f".{png}.part"
            drawn.append((target, out / png))
            comment = f"Made by scripts/plot_datasheet.py from the run folder {where(root)}"
            draw(png, curves, comment, target)
            size = target.stat().st_size
            if size > MAX_BYTES:
                raise InputError(f"{png} is {size} bytes, more than {MAX_BYTES}")
        for target, final in drawn:
            os.replace(target, final)
            report(f"wrote {final} ({final.stat().st_size // 1000} kB)")
    finally:
        for target, _ in drawn:
            target.unlink(missing_ok=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="scripts/plot_datasheet.py",
        description="Draw the datasheet plots from the run folder of signoff run or signoff sim.")
    parser.add_argument("roots", nargs="+", type=pathlib.Path,
                        help="run folder, such as build/signoff/kokarev; several sim folders may be given")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"), help="folder for the PNGs (doc)")
    parser.add_argument("--skip", action="append", default=[], choices=BENCHES, metavar="BENCH",
                        help=f"leave out the plot of this bench ({', '.join(BENCHES)})")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG, help="configuration that made the run")
    options = parser.parse_args(arguments)

    try:
        for root in options.roots:
            if not root.is_dir():
                raise InputError(f"{root}: no such run folder")
        inputs = read_all(options.roots, set(options.skip), options.config)
        if not inputs:
            raise InputError("every bench is skipped, so there is nothing to draw")
        write_all(inputs, options.out)
    except InputError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
