#!/usr/bin/env python3
# Kokarev crossings run
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/kokarev_crossings.toml"
CORNERS = ["slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives"]
BENCHES = ["trim", "psrr", "loop", "startup", "linestep", "powerdown", "array", "drift"]
ROW = re.compile(r"^row (\S+), (.*)$")


def run(corner, bench, out):
    # Run one bench at one corner through signoff and keep its row lines.
    folder = out / f"{corner}-{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}-{bench}.txt").write_text(done.stdout + done.stderr)
    rows = [ROW.match(line).groups() for line in done.stdout.splitlines() if ROW.match(line)]
    figures = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} ")]
    if done.returncode != 0:
        rows.append(("(bench)", f"signoff sim exited {done.returncode}"))
    if not rows:
        rows.append(("(printed only)", figures[0] if figures else "no figure"))
    return corner, bench, rows


def main():
    parser = argparse.ArgumentParser(description="Run each block's bench at the crossings.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)

    # run every pair, a few at a time
    results = []
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        jobs = [pool.submit(run, corner, bench, out) for corner in CORNERS for bench in BENCHES]
        for job in concurrent.futures.as_completed(jobs):
            corner, bench, rows = job.result()
            print(f"{corner} {bench}: {len(rows)} rows", flush=True)
            results.append((CORNERS.index(corner), BENCHES.index(bench), corner, bench, rows))

    # write the table in the order of the lists
    lines = []
    for _, _, corner, bench, rows in sorted(results):
        for row, verdict in rows:
            lines.append(f"{corner} | {bench} | {row} | {verdict}")
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
