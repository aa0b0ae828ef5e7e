# Held state as a guess
import argparse
import math
import re
import sys

CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.I | re.M | re.S)
END = re.compile(r"^\.end\s*$", re.I | re.M)
NODE = re.compile(r"v\(([^()#\s]+)\)")


class HeldError(Exception):
    pass


def read_last_point(path):
    # Read an ngspice ASCII raw file and return the node voltages of its last point.
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise HeldError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise HeldError(f"{path}: no Variables section, not an ngspice ASCII raw file")
    if header.get("Flags") != "real":
        raise HeldError(f"{path}: flags {header.get('Flags')!r}, expected real (set filetype=ascii)")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise HeldError(f"{path}: no readable variable or point count") from None

    # names and kinds
    variables = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise HeldError(f"{path}: cannot read the variable line {line!r}")
        variables.append((fields[1], fields[2]))
    values_at = index + 1 + count
    if values_at >= len(lines) or lines[values_at] != "Values:":
        raise HeldError(f"{path}: {count} variables announced, but no Values section after them")

    # values of the last point: its index, then one value a variable
    tokens = " ".join(lines[values_at + 1:]).split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise HeldError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    last = tokens[(points - 1) * (count + 1):]
    if last[0] != str(points - 1):
        raise HeldError(f"{path}: last point is numbered {last[0]}, expected {points - 1}")
    voltages = {}
    for (name, kind), text in zip(variables, last[1:]):
        try:
            value = float(text)
        except ValueError:
            raise HeldError(f"{path}: value {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise HeldError(f"{path}: {name} is {value}")
        node = NODE.fullmatch(name)
        if kind == "voltage" and node:
            voltages[node.group(1)] = value
    if not voltages:
        raise HeldError(f"{path}: no node voltages")
    return voltages


def guessed_deck(deck_text, voltages):
    # Drop the control blocks and the end line, and guess every node at its held voltage.
    if not END.search(deck_text):
        raise HeldError("the deck has no .end line")
    body = END.sub("", CONTROL.sub("", deck_text)).rstrip()
    guesses = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    return body + "\n\n* held state\n" + "\n".join(guesses) + "\n.end\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kokarev.held",
        description="Write a copy of a deck, without its control blocks, that guesses every node "
                    "at the last point of an ASCII raw file.")
    parser.add_argument("raw", help="ngspice ASCII raw file of the held state")
    parser.add_argument("deck", help="the deck that wrote it")
    parser.add_argument("out", help="copy to write")
    options = parser.parse_args(arguments)
    try:
        voltages = read_last_point(options.raw)
        try:
            text = open(options.deck).read()
        except OSError as error:
            raise HeldError(f"cannot read {options.deck}: {error.strerror}") from None
        guessed = guessed_deck(text, voltages)
    except HeldError as error:
        print(f"held: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as out:
        out.write(guessed)
    print(f"held: {len(voltages)} node guesses from {options.raw} into {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
