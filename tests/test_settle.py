# ============================================================================
# test_settle.py  tests of the settling-time script
# ============================================================================

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "settle.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("settle", SCRIPT)
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)


def measure(name):
    return settle.settle_time(*settle.load(CASES / name))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)


# ---------------------------------------------------------------- known answers

def test_single_pole_step():
    # -0.25 V with tau = 10 ns from the 50 % point of p2 at 500 ns, after an
    # earlier p2 that settles with tau = 20 ns before the reference moves
    seconds, step = measure("settle_known.txt")
    assert step == pytest.approx(-0.25, abs=1e-6)
    assert seconds * 1e9 == pytest.approx(10 * math.log(1000), abs=0.1)


def test_tolerance_scales_time():
    time, output, phase, reference = settle.load(CASES / "settle_known.txt")
    seconds, _ = settle.settle_time(time, output, phase, reference, tolerance=1e-2)
    assert seconds * 1e9 == pytest.approx(10 * math.log(100), abs=0.1)


def test_sign_of_step_does_not_matter():
    time, output, phase, reference = settle.load(CASES / "settle_known.txt")
    seconds, step = settle.settle_time(time, -output, phase, -reference)
    assert step == pytest.approx(0.25, abs=1e-6)
    assert seconds * 1e9 == pytest.approx(10 * math.log(1000), abs=0.1)


# ---------------------------------------------------------------- last excursion wins

def test_late_excursion_sets_the_time():
    seconds, _ = measure("settle_late_glitch.txt")
    assert 104.0 <= seconds * 1e9 <= 105.0


def test_early_excursion_is_ignored():
    seconds, _ = measure("settle_early_glitch.txt")
    assert seconds * 1e9 == pytest.approx(10 * math.log(1000), abs=0.1)


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / settle.DATA_FILE).write_text((CASES / "settle_garbled.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_no_reference_step_fails():
    with pytest.raises(settle.MeasureError):
        measure("settle_no_step.txt")


def test_script_prints_figure(tmp_path):
    (tmp_path / settle.DATA_FILE).write_text((CASES / "settle_known.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(69.08, abs=0.1)
