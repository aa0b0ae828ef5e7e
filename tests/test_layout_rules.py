# Layout rule check against small drawn cases
import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_layout_rules.py"

spec = importlib.util.spec_from_file_location("check_layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def n_plus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def write_gds(path, shapes, cell="kokarev_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(tmp_path, shapes, rule):
    layout, cell = rules.load_cell(write_gds(tmp_path / "case.gds", shapes))
    return rule(layout, cell)


def run_script(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


# LU.b

def test_n_plus_15um_from_a_tie_passes(tmp_path):
    print("LU.b: N+ outside NWell 15 um from a ptap")
    result = check(tmp_path, tie(0, 0) + n_plus(16, 0), rules.check_latchup)
    assert result.problem is None and result.violations == []


def test_n_plus_25um_from_a_tie_fails(tmp_path):
    print("LU.b: N+ outside NWell 25 um from a ptap")
    result = check(tmp_path, tie(0, 0) + n_plus(26, 0), rules.check_latchup)
    assert len(result.violations) == 1
    # the far corner of the 1 um square is 26 um from the tie
    assert result.violations[0].measured == pytest.approx(26.0, abs=0.01)
    assert result.violations[0].x == pytest.approx(27.0)


def test_reach_is_exactly_20um(tmp_path):
    print("LU.b: far edge of N+ 20.0 um from a ptap passes, 20.1 um fails")
    assert check(tmp_path, tie(0, 0) + n_plus(20, 0), rules.check_latchup).violations == []
    assert len(check(tmp_path, tie(0, 0) + n_plus(20.1, 0), rules.check_latchup).violations) == 1
    print("LU.b: far corner of N+ 19.8 um off a corner of the ptap passes, 20.5 um fails")
    assert check(tmp_path, tie(0, 0) + n_plus(14, 14), rules.check_latchup).violations == []
    result = check(tmp_path, tie(0, 0) + n_plus(14.5, 14.5), rules.check_latchup)
    assert len(result.violations) == 1
    assert result.violations[0].measured == pytest.approx(20.506, abs=0.01)


def test_every_part_of_a_long_n_plus_counts(tmp_path):
    print("LU.b: N+ strip from 5 um to 30 um off a ptap")
    result = check(tmp_path, tie(0, 0) + n_plus(6, 0, width=25), rules.check_latchup)
    assert len(result.violations) == 1
    assert result.violations[0].measured == pytest.approx(30.0, abs=0.01)


def test_only_n_plus_outside_nwell_and_only_ties_outside_nwell_count(tmp_path):
    print("LU.b: N+ inside NWell 25 um from a ptap is not checked")
    shapes = tie(0, 0) + n_plus(26, 0) + [(NWELL, (25, -1, 28, 2))]
    assert check(tmp_path, shapes, rules.check_latchup).violations == []
    print("LU.b: P+ inside NWell next to N+ is no substrate tie")
    shapes = tie(0, 0) + n_plus(41, 0) + tie(37, 0) + [(NWELL, (36, -1, 39, 2))]
    assert len(check(tmp_path, shapes, rules.check_latchup).violations) == 1


def ring_tie(size):
    shapes = []
    for box in [(0, 0, size, 1), (0, size - 1, size, size), (0, 0, 1, size), (size - 1, 0, size, size)]:
        x1, y1, x2, y2 = box
        shapes += [(ACTIV, box), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    return shapes


def test_ring_tie_reaches_inside(tmp_path):
    print("LU.b: N+ in the middle of a 30 um ptap ring")
    assert check(tmp_path, ring_tie(30) + n_plus(14.5, 14.5), rules.check_latchup).violations == []
    print("LU.b: N+ in the middle of a 60 um ptap ring")
    assert len(check(tmp_path, ring_tie(60) + n_plus(29.5, 29.5), rules.check_latchup).violations) == 1


def test_n_plus_without_any_tie_is_a_violation(tmp_path):
    print("LU.b: N+ in a layout without a substrate tie")
    result = check(tmp_path, n_plus(0, 0) + n_plus(5, 0), rules.check_latchup)
    assert result.problem is None
    assert len(result.violations) == 2
    assert all(violation.measured is None for violation in result.violations)


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_reports_the_farthest_first(tmp_path, near_first):
    print(f"LU.b: N+ 25 um and 40 um from a ptap, {'near' if near_first else 'far'} one drawn first")
    near, far = n_plus(26, 0), n_plus(-41, 0)
    shapes = tie(0, 0) + (near + far if near_first else far + near)
    result = check(tmp_path, shapes, rules.check_latchup)
    assert len(result.violations) == 2
    assert result.violations[0].measured == pytest.approx(41.0, abs=0.01)
    assert result.violations[0].x == pytest.approx(-41.0)


# wide metal spacing

def metal_pair(layer, width, space, length, other_width=None, offset=0.0):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, offset, width + space + other_width, offset + length))]


def test_metal1_wide_line_needs_0_22um(tmp_path):
    print("M1.e: 0.5 um lines 0.25 um apart over 2 um")
    assert check(tmp_path, metal_pair(METAL1, 0.5, 0.25, 2), rules.check_wide_spacing).violations == []
    print("M1.e: 0.5 um lines 0.2 um apart over 2 um")
    result = check(tmp_path, metal_pair(METAL1, 0.5, 0.2, 2), rules.check_wide_spacing)
    assert len(result.violations) == 1
    assert result.violations[0].rule == "M1.e"
    assert result.violations[0].measured == pytest.approx(0.2)


def test_run_up_to_the_threshold_is_not_flagged(tmp_path):
    for run in (0.99, 1.0):
        print(f"M1.e: 0.5 um lines 0.2 um apart over a {run} um run")
        shapes = metal_pair(METAL1, 0.5, 0.2, 2, offset=2 - run)
        assert check(tmp_path, shapes, rules.check_wide_spacing).violations == []
    print("M1.e: the same over a 1.01 um run")
    shapes = metal_pair(METAL1, 0.5, 0.2, 2, offset=2 - 1.01)
    assert len(check(tmp_path, shapes, rules.check_wide_spacing).violations) == 1


def test_lines_0_3um_wide_are_not_wide(tmp_path):
    print("M1.e: 0.3 um lines 0.2 um apart over 5 um")
    assert check(tmp_path, metal_pair(METAL1, 0.3, 0.2, 5), rules.check_wide_spacing).violations == []


@pytest.mark.parametrize("wide_first", [True, False])
def test_one_wide_line_is_enough(tmp_path, wide_first):
    print(f"M1.e: 0.5 um and 0.2 um lines 0.2 um apart, {'wide' if wide_first else 'narrow'} one on the left")
    widths = (0.5, 0.2) if wide_first else (0.2, 0.5)
    shapes = metal_pair(METAL1, widths[0], 0.2, 2, other_width=widths[1])
    result = check(tmp_path, shapes if wide_first else shapes[::-1], rules.check_wide_spacing)
    assert len(result.violations) == 1


@pytest.mark.parametrize("closer_left", [True, False])
def test_closest_neighbour_is_reported_first(tmp_path, closer_left):
    print(f"M1.e: neighbours 0.10 um and 0.15 um off a wide line, closer one {'left' if closer_left else 'right'}")
    left, right = (0.10, 0.15) if closer_left else (0.15, 0.10)
    shapes = [(METAL1, (-left - 0.2, 0, -left, 3)), (METAL1, (0, 0, 1, 3)), (METAL1, (1 + right, 0, 1.2 + right, 3))]
    result = check(tmp_path, shapes, rules.check_wide_spacing)
    assert len(result.violations) == 2
    worst = result.violations[0]
    assert worst.measured == pytest.approx(0.10)
    assert (worst.x < 0) == closer_left


@pytest.mark.parametrize("name, layer, width, close, apart, run, short_run", [
    ("M2.f", METAL2, 12, 0.5, 0.7, 12, 9.9),
    ("TM2.bR", TOPMETAL2, 6, 4, 5, 60, 40),
])
def test_long_wide_lines_need_the_wider_space(tmp_path, name, layer, width, close, apart, run, short_run):
    print(f"{name}: {width} um wide lines {close} um apart over {run} um")
    result = check(tmp_path, metal_pair(layer, width, close, run), rules.check_wide_spacing)
    assert [violation.rule for violation in result.violations] == [name]
    print(f"{name}: the same {apart} um apart")
    assert check(tmp_path, metal_pair(layer, width, apart, run), rules.check_wide_spacing).violations == []
    print(f"{name}: {close} um apart over {short_run} um")
    assert check(tmp_path, metal_pair(layer, width, close, short_run), rules.check_wide_spacing).violations == []


def test_spot_breaking_both_rules_counts_once_under_the_worst(tmp_path):
    print("M2.e and M2.f: 12 um wide Metal2 0.2 um apart over 12 um")
    result = check(tmp_path, metal_pair(METAL2, 12, 0.2, 12), rules.check_wide_spacing)
    assert len(result.violations) == 1
    assert result.violations[0].rule == "M2.f"
    assert result.violations[0].required == 0.6


@pytest.mark.parametrize("name, layer", [("M3.e", (30, 0)), ("M4.e", (50, 0)), ("M5.e", (67, 0))])
def test_upper_metals_need_0_24um(tmp_path, name, layer):
    print(f"{name}: 0.5 um lines 0.22 um and 0.25 um apart over 2 um")
    result = check(tmp_path, metal_pair(layer, 0.5, 0.22, 2), rules.check_wide_spacing)
    assert [violation.rule for violation in result.violations] == [name]
    assert check(tmp_path, metal_pair(layer, 0.5, 0.25, 2), rules.check_wide_spacing).violations == []


def test_topmetal2_narrower_than_5um_is_free(tmp_path):
    print("TM2.bR: 4 um wide lines 4 um apart over 60 um")
    assert check(tmp_path, metal_pair(TOPMETAL2, 4, 4, 60), rules.check_wide_spacing).violations == []


# command line

CLEAN = tie(0, 0) + n_plus(16, 0) + metal_pair(METAL1, 0.5, 0.25, 2)


def test_clean_layout_passes(tmp_path):
    print("command line: clean layout")
    done = run_script(write_gds(tmp_path / "clean.gds", CLEAN))
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "rules: 0 violations"


def test_layout_with_violations_fails(tmp_path):
    print("command line: one LU.b and one M1.e violation")
    shapes = tie(0, 0) + n_plus(26, 0) + metal_pair(METAL1, 0.5, 0.2, 2)
    done = run_script(write_gds(tmp_path / "dirty.gds", shapes))
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[-1] == "rules: 2 violations"
    assert any(line.startswith("LU.b: 1 violation, worst first: (27.000, ") for line in lines)
    assert any(line.startswith("wide metal spacing: 1 violation, worst first: M1.e") for line in lines)


def test_cell_is_flattened(tmp_path):
    print("command line: N+ 25 um from the tie inside a placed subcell")
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("kokarev_core"), layout.create_cell("device")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(26, 0))))
    for layer, box in tie(0, 0) + metal_pair(METAL1, 0.5, 0.25, 2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "nested.gds"))
    done = run_script(tmp_path / "nested.gds")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "rules: 1 violation"


def test_named_cell_is_checked(tmp_path):
    print("command line: two top cells, the clean one named")
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in [("kokarev_core", CLEAN), ("scratch", n_plus(0, 0))]:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))
    assert run_script(tmp_path / "two.gds", "--cell", "kokarev_core").returncode == 0
    print("command line: two top cells, none named")
    assert run_script(tmp_path / "two.gds").returncode == 2


def test_missing_file_fails(tmp_path):
    print("command line: missing file")
    done = run_script(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr


def test_garbled_files_fail(tmp_path):
    print("command line: text in place of GDS")
    (tmp_path / "text.gds").write_text("not a layout\n")
    assert run_script(tmp_path / "text.gds").returncode == 2
    print("command line: GDS cut in half")
    whole = write_gds(tmp_path / "whole.gds", CLEAN).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    assert run_script(tmp_path / "cut.gds").returncode == 2
    print("command line: empty file")
    (tmp_path / "empty.gds").write_bytes(b"")
    assert run_script(tmp_path / "empty.gds").returncode == 2


def test_missing_cell_fails(tmp_path):
    print("command line: cell not in the file")
    done = run_script(write_gds(tmp_path / "clean.gds", CLEAN), "--cell", "kokarev_amp")
    assert done.returncode == 2
    assert "no cell kokarev_amp" in done.stderr


def test_empty_cell_fails(tmp_path):
    print("command line: cell without shapes")
    assert run_script(write_gds(tmp_path / "blank.gds", [])).returncode == 2


def test_missing_layers_fail(tmp_path):
    print("command line: no Activ, so LU.b cannot be judged")
    done = run_script(write_gds(tmp_path / "metal.gds", metal_pair(METAL1, 0.5, 0.25, 2)))
    assert done.returncode == 2
    assert "LU.b: not checked" in done.stdout
    print("command line: no metal, so the spacing rules cannot be judged")
    done = run_script(write_gds(tmp_path / "front.gds", tie(0, 0) + n_plus(16, 0)))
    assert done.returncode == 2
    assert "wide metal spacing: not checked" in done.stdout
