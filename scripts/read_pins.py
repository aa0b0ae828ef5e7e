#!/usr/bin/env python3
# Pin positions of the drawn blocks, for the macro script

import argparse
import pathlib
import sys

import klayout.db as db

# pin text layers that Magic writes (datatype 25), by name
PIN_LAYERS = {(8, 25): "m1", (10, 25): "m2", (30, 25): "m3", (50, 25): "m4", (67, 25): "m5"}


class PinError(Exception):
    pass


def read_block(path):
    # Read one block's top cell: its name, bounding box and each labelled pin.
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PinError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{path} has {len(tops)} top cells")
    cell = tops[0]
    box = cell.dbbox()
    if box.empty():
        raise PinError(f"cell {cell.name} in {path} is empty")
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = PIN_LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name in pins:
                raise PinError(f"{cell.name}: pin {name} is labelled twice")
            pins[name] = (layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    if not pins:
        raise PinError(f"cell {cell.name} in {path} has no pin labels")
    return cell.name, (box.left, box.bottom, box.right, box.top), pins


def tcl_lines(cell, box, pins):
    yield f"set bbox({cell}) {{{' '.join(f'{value:.3f}' for value in box)}}}"
    for name, (layer, x, y) in sorted(pins.items()):
        yield f"set pin({cell},{name}) {{{layer} {x:.3f} {y:.3f}}}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bounding box and pin labels of drawn blocks as Tcl.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    lines = ["# Pin positions of the drawn blocks, written by scripts/read_pins.py"]
    for path in arguments.gds:
        try:
            cell, box, pins = read_block(path)
        except PinError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {len(pins)} pins, box {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um")
        lines += tcl_lines(cell, box, pins)
    pathlib.Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
