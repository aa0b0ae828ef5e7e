# Command bench helpers
import pytest

from kokarev import bench, common
from kokarev.measure import CircuitStateError, MeasurementError, check_hold


def test_check_hold_accepts_a_still_point():
    print("a point that moves 0.01 % passes")
    check_hold(0.6000, 0.60006)
    check_hold(0.6000, 0.59994)


@pytest.mark.parametrize("start, end", [(0.5586, 0.6026), (0.6026, 0.5586), (0.6000, 0.6004), (0.6000, 0.5996)])
def test_check_hold_refuses_a_point_that_moves(start, end):
    print(f"a point from {start} to {end} fails")
    with pytest.raises(CircuitStateError, match="moved"):
        check_hold(start, end)


def test_check_hold_refuses_bad_input():
    with pytest.raises(CircuitStateError, match="zero"):
        check_hold(0.0, 0.6)
    with pytest.raises(MeasurementError):
        check_hold(float("nan"), 0.6)
    with pytest.raises(MeasurementError):
        check_hold(0.6, "x")


def test_trim_sequence_steps_through_every_code():
    print("the pin waveforms give codes 0 to 15 in order, bit 0 fastest")
    lines = bench.trim_sequence(1.2)
    assert [line.split()[0] for line in lines] == ["vtrim0", "vtrim1", "vtrim2", "vtrim3"]
    waves = []
    for line in lines:
        numbers = [float(field) for field in line[line.index("(") + 1:line.index(")")].split()]
        waves.append((numbers[0::2], numbers[1::2]))
    for code in range(16):
        middle = bench.TRIM_HOLD_S + (code + 0.5) * bench.TRIM_WINDOW_S
        levels = []
        for times, values in waves:
            level = values[0]
            for time, value in zip(times, values):
                if time <= middle:
                    level = value
            levels.append(level)
        read = sum((1 << bit) for bit, level in enumerate(levels) if level > 0.6)
        assert read == code, f"window {code} drives code {read}"


@pytest.mark.parametrize("code", [0, 5, 8, 15])
def test_tied_pins_put_each_high_bit_and_en_on_the_supply_node(code):
    print(f"code {code}: a high bit and en are tied to the supply node, a low bit to ground")
    lines = bench.tied_pins(code)
    ends = {line.split()[0]: line.split()[2] for line in lines}
    assert ends.pop("venable") == "supply"
    assert ends == {f"vtrim{bit}": "supply" if (code >> bit) & 1 else "0" for bit in range(4)}
    assert all(line.split()[1].endswith("_drive") and line.split()[3:] == ["dc", "0"] for line in lines)


def test_tied_deck_ties_the_pins_and_drives_the_supply_with_ac(tmp_path, monkeypatch):
    print("the tied deck drops the quiet pin sources, ties the pins and puts ac on the supply")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kokarev_core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = bench.tied_deck(8, "0.1p", taps=True).splitlines()
    assert not any("pins.spice" in line for line in lines)
    assert [line for line in lines if line.startswith("vsupply ")] == ["vsupply supply 0 dc {vdd} ac 1"]
    assert [line for line in lines if line.startswith("venable ")] == ["venable enable_drive supply dc 0"]
    assert "vtrim3 trim3_drive supply dc 0" in lines and "vtrim0 trim0_drive 0 dc 0" in lines
    assert sum(line.startswith("echo tied_tap ") for line in lines) == 16
    assert lines.index("reset") < lines.index("ac dec 10 1 1e6")


def test_missing_leaves_reads_the_netlist(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kokarev_core a b\n.ends\n.SUBCKT Kokarev_Amp c d\n.ends\n")
    missing = common.missing_leaves(netlist)
    print(f"missing: {missing}")
    assert "kokarev_core" not in missing and "kokarev_amp" not in missing
    assert missing == ["kokarev_npn_array", "kokarev_resistors", "kokarev_trim", "kokarev_bias", "kokarev_startup",
                       "kokarev_supervisor", "kokarev_iout"]


def test_missing_leaves_refuses_a_foreign_or_missing_netlist(tmp_path):
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(".subckt something a b\n.ends\n")
    with pytest.raises(MeasurementError, match="none of the reference"):
        common.missing_leaves(foreign)
    with pytest.raises(MeasurementError, match="cannot read"):
        common.missing_leaves(tmp_path / "absent.spice")


def test_echoed_reads_tagged_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("noise\ndrift_point -20 0.598 0.598 0.07 0.0001\n"
                                      "drift_point 105 0.596 0.596 0.1 0.0001\n")
    rows = common.echoed(tmp_path, "run", "drift_point", 2, 5)
    assert rows[1] == [105.0, 0.596, 0.596, 0.1, 0.0001]
    with pytest.raises(MeasurementError, match="expected 3"):
        common.echoed(tmp_path, "run", "drift_point", 3, 5)
    (tmp_path / "bad.log").write_text("drift_point -20 0.598 x 0.07 0.0001\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        common.echoed(tmp_path, "bad", "drift_point", 1, 5)


def test_finished_points_leave_out_stopped_power_ups(tmp_path):
    # -7.5 C stopped before the hold (short line), 5 C stopped inside it (early end), 17.5 C
    # has no end line, and 30 C finished.
    (tmp_path / "run.log").write_text(
        "drift_point -7.5 0.000808778 -1.14637E-05 7.29367E-05\n"
        "drift_end -7.5 6.14e-05\n"
        "drift_point 5 0.5998 0.5998 0.077 -0.0009\n"
        "drift_end 5 0.00029\n"
        "drift_point 17.5 0.5999 0.5999 0.081 -0.0009\n"
        "drift_end 17.5\n"
        "drift_point 30 0.6002 0.600207 0.0851 -0.00097\n"
        "drift_end 30 0.0003\n"
        "Error: timestep too small\n")
    found = common.finished_points(tmp_path, "run", [-7.5, 5.0, 17.5, 30.0])
    assert sorted(found) == [30.0]
    assert found[30.0] == [30.0, 0.6002, 0.600207, 0.0851, -0.00097]


def test_drift_control_holds_each_temperature_on_its_own(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kokarev_core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    control = common.drift_control([-20.0, 105.0], common.HOLD)
    assert control[0] == ".control" and control[-1] == ".endc"
    assert control.count("reset") == 2 and control.count("destroy all") == 2
    assert control.count(common.HOLD) == 2
    assert "option temp=105" in control
    assert [line for line in control if line.startswith("echo drift_end")] == [
        "echo drift_end -20 $&t_end", "echo drift_end 105 $&t_end"]


def test_unguessed_cell_drops_only_the_nodeset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cell = (common.ROOT / "cells" / "kokarev.spice").read_text().splitlines()
    written = common.unguessed_cell().read_text().splitlines()
    assert not [line for line in written if line.lower().startswith(".nodeset")]
    kept = [line for line in cell if not line.lower().startswith(".nodeset")]
    assert written[1:] == kept
    assert len(kept) < len(cell)


def test_unguessed_cell_refuses_a_cell_without_guess(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "kokarev.spice").write_text(".subckt kokarev a b\n.ends\n")
    monkeypatch.setattr(common, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        common.unguessed_cell()


def test_powerup_deck_starts_from_zero_without_guess(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kokarev_core a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    deck = common.circuit(7)
    assert "kokarev_unguessed.spice" in deck
    assert f"pwl(0 0 {common.POWERUP_RAMP} {{vdd}})" in deck
    assert common.HOLD.endswith(" uic")
    steady = common.circuit(7, powerup=False)
    assert f'{common.ROOT}/cells/kokarev.spice"' in steady
    assert "dc {vdd}" in steady


def test_run_powerup_retries_a_stopped_transient_on_other_steps_then_with_options(tmp_path, monkeypatch):
    print("a stopped transient runs again at other steps, then with the stall options; other failures do not")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def fake(deck, name):
        calls.append((name, deck.splitlines()[-1]))
        assert (common.STALL_OPTIONS in deck.splitlines()) == name.endswith(("_retry3", "_retry4"))
        if len(calls) < 5:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 6e-05\n")
            raise MeasurementError(f"{name}: ngspice exited 1")
        return f"folder of {name}"

    monkeypatch.setattr(common, "run_ngspice", fake)
    folder, run = common.run_powerup("* deck", [".control", common.HOLD], "drift_points")
    assert (folder, run) == ("folder of drift_points_retry4", "drift_points_retry4")
    assert calls == [("drift_points", common.HOLD),
                     ("drift_points_retry1", common.STEP_RETRIES[0]),
                     ("drift_points_retry2", common.STEP_RETRIES[1]),
                     ("drift_points_retry3", common.STALL_HOLDS[0]),
                     ("drift_points_retry4", common.STALL_HOLDS[1])]

    def broken(deck, name):
        (tmp_path / f"{name}.log").write_text("Error: no such vector\n")
        raise MeasurementError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(common, "run_ngspice", broken)
    with pytest.raises(MeasurementError, match="exited 1"):
        common.run_powerup("* deck", [".control", common.HOLD], "offset_point")


def fake_curve_run(tmp_path, calls, stalls):
    # An ngspice stand-in for the drift curve: each temperature in stalls[run] stops, the others
    # finish at Vref = 0.6 V, less 0.1 mV with the stall options.
    def run(deck, name):
        lines = deck.splitlines()
        temps = [float(line.split("=")[1]) for line in lines if line.startswith("option temp=")]
        options = common.STALL_OPTIONS in lines
        calls.append((name, temps, options))
        vref = 0.6 - (1e-4 if options else 0.0)
        log = []
        for temp in temps:
            if temp in stalls.get(name, ()):
                log += [f"drift_point {temp:g} 0.0008 -1e-05 7e-05", f"drift_end {temp:g} 6e-05"]
            else:
                log += [f"drift_point {temp:g} {vref} {vref} 0.08 0.0001", f"drift_end {temp:g} 0.0003"]
        stopped = any(temp in stalls.get(name, ()) for temp in temps)
        (tmp_path / f"{name}.log").write_text("\n".join(log + (["Timestep too small"] if stopped else [])) + "\n")
        if stopped:
            raise MeasurementError(f"{name}: ngspice reported 'timestep too small'")
        return tmp_path
    return run


def curve_setup(tmp_path, monkeypatch, stalls):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kokarev_core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(common, "tap_voltages", lambda: [600.0 + 5 * (code - 7) for code in range(16)])
    monkeypatch.setattr(common, "circuit", lambda code, cload="5p", powerup=True: "* deck")
    calls = []
    monkeypatch.setattr(common, "run_ngspice", fake_curve_run(tmp_path, calls, stalls))
    return calls


def test_drift_curve_runs_only_the_stopped_points_again(tmp_path, monkeypatch):
    print("a point that stops runs again alone at other steps, without the stall options")
    calls = curve_setup(tmp_path, monkeypatch, {"drift_points": (17.5,), "drift_points_retry1": (17.5,)})
    code, temps, vrefs = common.trimmed_curve()
    assert code == 7 and list(vrefs) == [0.6] * 11
    assert [(name, points, options) for name, points, options in calls[1:]] == [
        ("drift_points_retry1", [17.5], False), ("drift_points_retry2", [17.5], False)]
    assert len(calls[0][1]) == 11


def test_drift_curve_takes_the_stall_options_at_every_point_or_none(tmp_path, monkeypatch):
    print("once a point needs the stall options, every point of the curve is run with them")
    stalls = {"drift_points": (17.5,), "drift_points_retry1": (17.5,), "drift_points_retry2": (17.5,)}
    calls = curve_setup(tmp_path, monkeypatch, stalls)
    code, temps, vrefs = common.trimmed_curve()
    assert calls[-1][0] == "drift_points_retry3" and calls[-1][2] and len(calls[-1][1]) == 11
    assert list(vrefs) == pytest.approx([0.5999] * 11)


def test_run_powerup_gives_up_after_the_last_hold(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def stopped(deck, name):
        (tmp_path / f"{name}.log").write_text("Timestep too small\n")
        raise MeasurementError(f"{name}: ngspice reported 'timestep too small'")

    monkeypatch.setattr(common, "run_ngspice", stopped)
    with pytest.raises(MeasurementError, match="retry4"):
        common.run_powerup("* deck", [".control", common.HOLD], "tap_point")
