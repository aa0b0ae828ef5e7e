# Held-state guess tests
import subprocess
import sys
from pathlib import Path

import pytest

from kokarev.held import HeldError, guessed_deck, read_last_point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "held"


def test_last_point_of_the_case():
    print("the case holds two points; the second one is the held state")
    voltages = read_last_point(CASES / "held.raw")
    assert voltages == {"vref": pytest.approx(0.6021), "xdut.gp": pytest.approx(0.63567)}


def test_deck_copy_guesses_every_node():
    voltages = {"vref": 0.6021, "xdut.gp": 0.63567}
    guessed = guessed_deck((CASES / "deck.sp").read_text(), voltages)
    assert ".control" not in guessed and "tran 0.5u" not in guessed
    assert guessed.count(".end\n") == 1 and guessed.endswith(".end\n")
    assert ".nodeset v(vref)=0.6021\n" in guessed
    assert ".nodeset v(xdut.gp)=0.63567\n" in guessed
    assert guessed.startswith("* held case deck\n")


def test_deck_without_end_is_refused():
    with pytest.raises(HeldError, match="no .end"):
        guessed_deck("* title\nr1 a 0 1k\n", {"a": 1.0})


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (("Flags: real", "Flags: complex"), "expected real"),
    (("No. Points: 2", "No. Points: 3"), "values for 3 points"),
    (("\t6.021000000000000e-01", "\t6.02x"), "not a number"),
    (("\t6.021000000000000e-01", "\tnan"), "is nan"),
    (("Variables:\n", "Variable list\n"), "no Variables section"),
    ((" 1\t2.0", " 7\t2.0"), "numbered 7"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    text = (CASES / "held.raw").read_text()
    assert change[0] in text
    with pytest.raises(HeldError, match=message):
        read_last_point(write(tmp_path / "held.raw", text.replace(*change, 1)))


def test_command_writes_the_copy_and_fails_on_missing_input(tmp_path):
    out = tmp_path / "held.sp"
    done = subprocess.run([sys.executable, "-m", "kokarev.held", str(CASES / "held.raw"),
                           str(CASES / "deck.sp"), str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2 node guesses" in done.stderr
    assert out.read_text().count(".nodeset") == 2

    missing = subprocess.run([sys.executable, "-m", "kokarev.held", str(tmp_path / "absent.raw"),
                              str(CASES / "deck.sp"), str(tmp_path / "other.sp")],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1
    assert "cannot read" in missing.stderr
    assert not (tmp_path / "other.sp").exists()
