#!/usr/bin/env python3
# Kokarev range sweep
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/kokarev_range.toml"
CORNERS = ["tt_fast_passives", "tt_slow_passives", "ss_fast_passives", "ss_slow_passives",
           "ff_fast_passives", "ff_slow_passives"]
SWEEP = ["--at", "temp=-20,27,105", "--at", "vdd=1.14,1.2,1.32", "--at", "cload=0.1p,5p"]
POINT = re.compile(r"^(\w+) (\w+) (cload=\S+ temp=\S+ vdd=[0-9.]+): (.*)$")


def run(bench, corner, figure, out):
    # Sweep one corner through signoff and keep the named figure of every point.
    folder = out / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)] + SWEEP
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}-{corner}.txt").write_text(done.stdout + done.stderr)
    points = {}
    for line in done.stdout.splitlines():
        match = POINT.match(line)
        if match and match.group(1) == bench:
            found = re.search(rf"\b{figure}=([-0-9.e+]+)", match.group(4))
            points[match.group(3)] = float(found.group(1)) if found else None
    return corner, points, done.returncode


def main():
    parser = argparse.ArgumentParser(description="Sweep one bench over the specification's ranges.")
    parser.add_argument("--bench", default="loop")
    parser.add_argument("--figure", default="phase_margin_deg")
    parser.add_argument("--out", default="build/range")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)

    # run the corners a few at a time, one ngspice run each
    results = {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        jobs = [pool.submit(run, options.bench, corner, options.figure, out) for corner in CORNERS]
        for job in concurrent.futures.as_completed(jobs):
            corner, points, code = job.result()
            print(f"{corner}: {len(points)} points, signoff sim exited {code}", flush=True)
            results[corner] = (points, code)

    # write every point, then the worst, in the order of the list
    lines = []
    worst = None
    for corner in CORNERS:
        points, code = results[corner]
        if not points:
            lines.append(f"{corner} | (no point) | signoff sim exited {code}")
        for point, value in sorted(points.items()):
            shown = "no figure" if value is None else f"{value:.2f}"
            lines.append(f"{corner} | {point} | {shown}")
            if value is not None and (worst is None or value < worst[0]):
                worst = (value, corner, point)
    missing = sum(value is None for points, _ in results.values() for value in points.values())
    lines.append(f"points {sum(len(points) for points, _ in results.values())}, without a figure {missing}")
    if worst:
        lines.append(f"lowest {options.figure} {worst[0]:.2f} at {worst[1]} {worst[2]}")
    (out / f"{options.bench}-table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst and not missing and all(code == 0 for _, code in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
