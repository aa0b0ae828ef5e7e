#!/usr/bin/env python3
# Wiring between the blocks: extracted on the macro against the schematic's wire loads

import argparse
import pathlib
import re
import sys

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpn]?)\s*$")


class WireError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise WireError(f"{path}: cannot read ({error.strerror})") from None


def net_capacitance(path):
    # Sum the extracted capacitance on each net, ground and coupling alike.
    totals = {}
    found = 0
    for line in read_text(path).splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WireError(f"{path}: cannot read the capacitor line '{line}'")
        first, second, value, unit = match.groups()
        farads = float(value) * UNITS.get(unit, 1.0)
        for net in {first.lower(), second.lower()}:
            totals[net] = totals.get(net, 0.0) + farads
        found += 1
    if not found:
        raise WireError(f"{path} holds no extracted capacitance")
    return totals


def subcircuit_ports(text):
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M):
        ports[match.group(1).lower()] = [word.lower() for word in match.group(2).split() if "=" not in word]
    return ports


def subcircuit_body(text, name):
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise WireError(f"no subcircuit {name}")
    return [line.split(";")[0].split() for line in body.group(1).splitlines()]


def top_level(cells_text, leaf_texts, wires_text):
    # The blocks of kokarev_open with each leaf's ports, and its estimated wire loads.
    ports = {}
    for text in leaf_texts:
        ports.update(subcircuit_ports(text))
    wire_ports = subcircuit_ports(wires_text).get("kokarev_wires")
    if wire_ports is None:
        raise WireError("no subcircuit kokarev_wires")
    loads = {}
    for words in subcircuit_body(wires_text, "kokarev_wires"):
        if not words or "cparasitic" not in (word.lower() for word in words):
            continue
        value = next(word.split("=")[1] for word in words if word.lower().startswith("c="))
        loads[words[1].lower()] = loads.get(words[1].lower(), 0.0) + float(value[:-1]) * UNITS[value[-1].lower()]
    blocks = {}
    estimates = {}
    for words in subcircuit_body(cells_text, "kokarev_open"):
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1].lower()
        nets = [word.lower() for word in words[1:-1]]
        if cell == "kokarev_wires":
            for port, net in zip(wire_ports, nets):
                if port in loads:
                    estimates[net] = estimates.get(net, 0.0) + loads[port]
            continue
        if cell not in ports:
            raise WireError(f"instance {words[0]} of {cell}, whose ports are unknown")
        if len(nets) != len(ports[cell]):
            raise WireError(f"instance {words[0]} has {len(nets)} nets for {len(ports[cell])} ports of {cell}")
        blocks[cell] = dict(zip(ports[cell], nets))
    if not estimates:
        raise WireError("kokarev_open has no estimated wire loads")
    return blocks, estimates


def compare(macro, block_totals, blocks, estimates):
    # For each net that joins blocks: the macro's total, the blocks' own share, and the estimate.
    rows = []
    for net in sorted(estimates):
        inside = 0.0
        for cell, mapping in blocks.items():
            for port, joined in mapping.items():
                if joined == net:
                    inside += block_totals[cell].get(port, 0.0)
        total = macro.get(f"xopen_{net}", macro.get(net))
        if total is None:
            raise WireError(f"net {net} is not in the macro's extraction")
        rows.append((net, total, inside, total - inside, estimates[net]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the macro's extracted wiring with the schematic's wire loads.")
    parser.add_argument("macro", help="extracted netlist of the macro")
    parser.add_argument("--block", action="append", default=[], metavar="CELL=NETLIST",
                        help="extracted netlist of a block")
    parser.add_argument("--cells", default="cells", help="folder of the schematic cells")
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(arguments.cells)
        leaves = [path for path in sorted(folder.glob("kokarev_*.spice")) if not path.stem.startswith("kokarev_wires")]
        blocks, estimates = top_level(read_text(folder / "kokarev.spice"), [read_text(path) for path in leaves],
                                      read_text(folder / "kokarev_wires.spice"))
        print(f"reading {arguments.macro}")
        macro = net_capacitance(arguments.macro)
        block_totals = {}
        for entry in arguments.block:
            cell, _, path = entry.partition("=")
            print(f"reading {path}")
            block_totals[cell.lower()] = net_capacitance(path)
        missing = sorted(set(blocks) - set(block_totals))
        if missing:
            raise WireError(f"no extraction given for {', '.join(missing)}")
        rows = compare(macro, block_totals, blocks, estimates)
    except WireError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Net | Macro (fF) | Inside the blocks (fF) | Between the blocks (fF) | Wire load of the schematic (fF) |")
    print("|---|---|---|---|---|")
    for net, total, inside, between, estimate in rows:
        print(f"| {net} | {total * 1e15:.1f} | {inside * 1e15:.1f} | {between * 1e15:.1f} | {estimate * 1e15:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
