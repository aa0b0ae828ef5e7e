#!/usr/bin/env python3
# Extracted core with the array's self-heating off
import argparse
import re
import sys

DEVICE = re.compile(r"^(X\S+ \S+ \S+ \S+ \S+ npn13g2\b[^\n]*)$", re.I | re.M)


def main():
    parser = argparse.ArgumentParser(
        description="Copy an extracted netlist and give each npn13G2 selft=0, as the schematic does.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--devices", type=int, required=True, help="npn13G2 instances expected")
    options = parser.parse_args()

    text = open(options.source).read()
    if re.search(r"\bselft\s*=", text, re.I):
        print(f"{options.source} already sets selft", file=sys.stderr)
        return 1
    cooled, count = DEVICE.subn(r"\1 selft=0", text)
    if count != options.devices:
        print(f"{options.source}: {count} npn13G2 instances, expected {options.devices}", file=sys.stderr)
        return 1
    with open(options.target, "w") as out:
        out.write(cooled)
    print(f"wrote {options.target}: selft=0 on {count} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
