# ============================================================================
# test_merge_fingers.py  tests of the extracted-netlist finger merge
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("xm")]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_join_with_their_sums():
    merged, before, after = merge_fingers.merge((CASES / "merge_pair.spice").read_text())
    assert (before, after) == (5, 2)
    rows = devices(merged)
    load = next(row for row in rows if row[2] == "cm")
    values = params(load)
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(6e-6)
    assert float(values["ad"]) == pytest.approx(0.68e-12 + 0.38e-12 + 0.68e-12)
    assert float(values["as"]) == pytest.approx(0.38e-12 + 0.68e-12 + 0.38e-12)


def test_swapped_finger_adds_to_the_other_side():
    merged, _, _ = merge_fingers.merge((CASES / "merge_pair.spice").read_text())
    load = next(row for row in devices(merged) if row[2] == "cm")
    values = params(load)
    # the second finger of the case has drain and source the other way round
    assert load[1] == "xp" and load[3] == "sp1"
    assert float(values["pd"]) == pytest.approx(4.68e-6 + 2.38e-6 + 4.68e-6)


def test_other_gate_or_length_stays_apart():
    merged, _, _ = merge_fingers.merge((CASES / "merge_pair.spice").read_text())
    rows = devices(merged)
    assert len(rows) == 2
    other = next(row for row in rows if row[2] == "cmc")
    assert params(other)["l"] == "2u"


def test_shorted_dummy_dropped_and_wiring_kept():
    merged, _, _ = merge_fingers.merge((CASES / "merge_pair.spice").read_text())
    assert "vss vss cap_cmim" not in merged
    assert "xp outp cap_cmim" in merged
    assert "Cw0 xp vss 1.5e-15" in merged


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b\nX0 a b sg13_lv_nmos w=2u l=1u\n.ends c\n")
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(bad), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
