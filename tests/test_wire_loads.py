# Wiring comparison on small hand-written netlists
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_loads"

spec = importlib.util.spec_from_file_location("wire_loads", ROOT / "scripts" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)


def run(capsys, *blocks):
    code = wire_loads.main([str(CASES / "macro.spice"), "--cells", str(CASES / "cells"),
                            *[f"--block={block}" for block in blocks]])
    return code, capsys.readouterr()


def test_wiring_between_blocks_is_the_macro_less_the_blocks(capsys):
    print("net a: 28 fF on the macro, 10 and 5 fF inside the blocks, 30 fF estimated")
    code, out = run(capsys, f"kokarev_one={CASES / 'one.spice'}", f"kokarev_two={CASES / 'two.spice'}")
    assert code == 0
    assert "| a | 28.0 | 15.0 | 13.0 | 30 |" in out.out


def test_blocks_given_in_either_order_agree(capsys):
    print("the same blocks named in the other order")
    code, out = run(capsys, f"kokarev_two={CASES / 'two.spice'}", f"kokarev_one={CASES / 'one.spice'}")
    assert code == 0
    assert "| a | 28.0 | 15.0 | 13.0 | 30 |" in out.out


def test_a_missing_block_fails(capsys):
    print("block two not given")
    code, out = run(capsys, f"kokarev_one={CASES / 'one.spice'}")
    assert code == 1
    assert "no extraction given for kokarev_two" in out.err


def test_a_garbled_capacitor_fails(capsys):
    print("a capacitor line without a value")
    code, out = run(capsys, f"kokarev_one={CASES / 'one.spice'}", f"kokarev_two={CASES / 'garbled.spice'}")
    assert code == 1
    assert "cannot read the capacitor line" in out.err


def test_a_missing_netlist_fails(capsys):
    print("a block netlist that does not exist")
    code, out = run(capsys, f"kokarev_one={CASES / 'one.spice'}", f"kokarev_two={CASES / 'absent.spice'}")
    assert code == 1
    assert "cannot read" in out.err
