# ============================================================================
# test_rules.py  tests of the own LU.b and wide-metal spacing checks
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts  # noqa: E402

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True)


def counts(tmp_path, shapes):
    path = rule_layouts.write(tmp_path / "case.gds", shapes)
    return {rule: len(items) for rule, items in rules.check(path).items()}


# ---------------------------------------------------------------- LU.b
@pytest.mark.parametrize("dx, dy, flagged", [
    (19.9, 0, False), (20.2, 0, True),                  # along x
    (0, 19.9, False), (0, 20.2, True),                  # along y
    (-19.9, 0, False), (-20.2, 0, True),                # the other side
    (14.0, 14.0, False), (14.4, 14.4, True),            # diagonal, 19.80 and 20.36 um
])
def test_tie_reach(tmp_path, dx, dy, flagged):
    # The N+ square's far corner lies (dx, dy) from the tie's near corner.
    if dx < 0:
        shapes = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1),
                  ("Activ", dx, 0, dx + 1, 1)]
    else:
        shapes = rule_layouts.tie_case(dx, dy)
    assert (counts(tmp_path, shapes)["LU.b"] > 0) == flagged


def test_tie_reach_ignores_n_plus_in_a_well(tmp_path):
    assert counts(tmp_path, rule_layouts.tie_case(40, 0, in_well=True))["LU.b"] == 0


def test_tie_in_a_well_is_no_substrate_tie(tmp_path):
    shapes = rule_layouts.tie_case(5, 0) + [("NWell", -2, -2, 0.5, 0.5)]
    assert counts(tmp_path, shapes)["LU.b"] == 1


# ---------------------------------------------------------------- wide-metal spacing
@pytest.mark.parametrize("rule, layer, wide, space, run, flagged", [
    ("M1.e", "Metal1", 0.31, 0.21, 1.1, True),
    ("M1.e", "Metal1", 0.31, 0.22, 1.1, False),        # exactly the rule
    ("M1.e", "Metal1", 0.30, 0.19, 1.1, False),        # not wider than 0.3
    ("M1.e", "Metal1", 0.31, 0.21, 1.0, False),        # run not above 1
    ("M1.f", "Metal1", 10.1, 0.59, 10.1, True),
    ("M1.f", "Metal1", 10.1, 0.60, 10.1, False),
    ("M1.f", "Metal1", 10.1, 0.59, 9.9, False),
    ("M3.e", "Metal3", 0.40, 0.23, 1.1, True),
    ("M3.e", "Metal3", 0.40, 0.24, 1.1, False),
    ("M3.e", "Metal3", 0.39, 0.22, 1.1, False),        # not wider than 0.39
    ("M5.f", "Metal5", 10.1, 0.59, 10.1, True),
    ("M5.f", "Metal5", 9.9, 0.59, 10.1, False),
    ("TM2.bR", "TopMetal2", 5.1, 4.9, 50.5, True),
    ("TM2.bR", "TopMetal2", 5.1, 5.0, 50.5, False),
    ("TM2.bR", "TopMetal2", 5.1, 4.9, 49.5, False),
    ("TM2.bR", "TopMetal2", 4.9, 4.9, 50.5, False),
])
@pytest.mark.parametrize("narrow_left", [False, True])
def test_wide_spacing(tmp_path, rule, layer, wide, space, run, flagged, narrow_left):
    narrow = 2.0 if layer == "TopMetal2" else 0.25
    shapes = rule_layouts.pair_case(layer, wide, narrow, space, run, narrow_left)
    found = counts(tmp_path, shapes)
    assert (found[rule] > 0) == flagged
    assert {name: count for name, count in found.items() if name != rule and count} == {}


# ---------------------------------------------------------------- command line
def test_exit_status_and_report(tmp_path):
    clean = rule_layouts.write(tmp_path / "clean.gds", rule_layouts.pair_case("Metal1", 0.31, 0.25, 0.22, 1.1))
    broken = rule_layouts.write(tmp_path / "broken.gds", rule_layouts.pair_case("Metal1", 0.31, 0.25, 0.21, 1.1))
    assert run(clean).returncode == 0
    result = run(broken)
    assert result.returncode == 1
    assert "M1.e    1 violations" in result.stdout
    assert "space 0.210 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    result = run(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode == 2
