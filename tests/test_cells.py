# Generated netlists against their writer
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_generated_cells_match_their_writer(tmp_path):
    print("rewriting the regular cells into a scratch folder")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "write_regular_cells.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert written == ["kokarev_npn_array.spice", "kokarev_trim.spice"]
    for name in written:
        committed = (ROOT / "cells" / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"cells/{name} differs from its writer"


def test_array_has_nine_q1_devices_and_216_q2_devices():
    lines = [line.split() for line in (ROOT / "cells" / "kokarev_npn_array.spice").read_text().splitlines()
             if line.startswith(("xq_", "xd_"))]
    devices = [fields for fields in lines if fields[0].startswith("xq_")]
    q1 = [fields for fields in devices if fields[1:4] == ["qa", "qa", "vss"]]
    q2 = [fields for fields in devices if fields[1:4] == ["qb", "qb", "vss"]]
    print(f"array: {len(q1)} Q1 and {len(q2)} Q2 devices")
    assert len(q1) == 9 and len(q2) == 216 and len(devices) == 225
    # Q1 is the centre site of the 21 x 21 grid
    assert sorted(fields[0] for fields in q1) == sorted(
        f"xq_r{row:02d}c{column:02d}" for row in range(9, 12) for column in range(9, 12))
    # no device carries m=, since copies made with m share one mismatch draw
    assert not any(field.startswith("m=") for fields in lines for field in fields)


def test_ring_dummies_balance_the_q2_substrate_junctions():
    lines = [line.split() for line in (ROOT / "cells" / "kokarev_npn_array.spice").read_text().splitlines()
             if line.startswith("xd_")]
    on_qa = [fields for fields in lines if fields[1:5] == ["qa", "qa", "qa", "vss"]]
    on_vss = [fields for fields in lines if fields[1:5] == ["vss", "vss", "vss", "vss"]]
    print(f"ring: {len(on_qa)} dummies on qa, {len(on_vss)} on vss")
    assert len(lines) == 216
    # qa then carries 9 + 207 collector-substrate junctions, as many as the 216 of Q2
    assert len(on_qa) == 207 and len(on_vss) == 9
    inner = range(3, 18)
    assert not any(int(fields[0][4:6]) in inner and int(fields[0][7:9]) in inner for fields in lines)


def test_trim_tree_selects_each_tap_by_its_code():
    # Walk the select tree for every code and check that it reaches the tap of that code.
    devices = {}
    for line in (ROOT / "cells" / "kokarev_trim.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xs"):
            drain, gate, source = fields[1:4]
            devices.setdefault(drain, []).append((gate, source))
    for code in range(16):
        node = "vref"
        for bit in (3, 2, 1, 0):
            level = "trim%d" % bit if (code >> bit) & 1 else "trim%db" % bit
            sources = [source for gate, source in devices[node] if gate == level]
            assert len(sources) == 1, f"code {code}: {node} has no single switch on {level}"
            node = sources[0]
        expected = "vtop" if code == 15 else f"tap_{code:02d}"
        assert node == expected, f"code {code} reaches {node}"
