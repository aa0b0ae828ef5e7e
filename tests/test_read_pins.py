# Pin reader of the macro script on small drawn cases
import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("read_pins", ROOT / "scripts" / "read_pins.py")
read_pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_pins)


def block(path, labels, name="kokarev_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 20))
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def test_pins_and_box_are_read(tmp_path):
    print("two pins on Metal3 and Metal2 of a 40 x 20 um cell")
    path = block(tmp_path / "b.gds", [("vref", (30, 25), 40, 12.5), ("va", (10, 25), 40, 3.25)])
    cell, box, pins = read_pins.read_block(path)
    assert cell == "kokarev_test"
    assert box == (0, 0, 40, 20)
    assert pins == {"vref": ("m3", 40, 12.5), "va": ("m2", 40, 3.25)}
    lines = list(read_pins.tcl_lines(cell, box, pins))
    assert "set pin(kokarev_test,vref) {m3 40.000 12.500}" in lines
    assert "set pin(kokarev_test,va) {m2 40.000 3.250}" in lines


def test_text_on_drawing_layers_is_no_pin(tmp_path):
    print("a label on Metal3 drawing and one on the pin text layer")
    path = block(tmp_path / "b.gds", [("note", (30, 0), 1, 1), ("vdd", (30, 25), 40, 1)])
    assert read_pins.read_block(path)[2] == {"vdd": ("m3", 40, 1)}


def test_a_pin_labelled_twice_fails(tmp_path):
    print("vref labelled twice")
    path = block(tmp_path / "b.gds", [("vref", (30, 25), 40, 1), ("vref", (30, 25), 40, 5)])
    with pytest.raises(read_pins.PinError, match="labelled twice"):
        read_pins.read_block(path)


def test_a_cell_without_pins_fails(tmp_path):
    print("no pin labels")
    with pytest.raises(read_pins.PinError, match="no pin labels"):
        read_pins.read_block(block(tmp_path / "b.gds", []))


def test_a_missing_file_fails(tmp_path):
    print("no file")
    assert read_pins.main([str(tmp_path / "absent.gds"), "--out", str(tmp_path / "pins.tcl")]) == 1
    assert not (tmp_path / "pins.tcl").exists()
