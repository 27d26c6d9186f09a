# ============================================================================
# test_ringing.py  tests of the small-step ringing script
# ============================================================================

import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ringing.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ringing", SCRIPT)
ringing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ringing)

# Each case holds a second-order step with wn = 120 Mrad/s after a marker step at
# 1 us: -5 mV at zeta = 0.5 held in p1 and -3 mV at zeta = 0.7 held in p2,
# unless the case name says otherwise.
OVERSHOOT_HALF = np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.5**2))
OVERSHOOT_SEVEN = np.exp(-np.pi * 0.7 / np.sqrt(1 - 0.7**2))
OVERSHOOT_LIGHT = np.exp(-np.pi * 0.15 / np.sqrt(1 - 0.15**2))


def measure(name):
    return ringing.measure(*ringing.load(CASES / name))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)


def figures_of(folder, case):
    (folder / ringing.DATA_FILE).write_text((CASES / case).read_text())
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ---------------------------------------------------------------- known answers

def test_second_order_overshoot():
    results = measure("ring_known.txt")
    assert results["p1"]["overshoot"] == pytest.approx(OVERSHOOT_HALF, abs=1e-3)
    assert results["p2"]["overshoot"] == pytest.approx(OVERSHOOT_SEVEN, abs=1e-3)
    assert results["p1"]["step"] == pytest.approx(-5e-3, rel=1e-3)
    assert results["p2"]["step"] == pytest.approx(-3e-3, rel=1e-3)


def test_decay_ratio_and_peaks():
    # Successive lobes of a second-order step shrink by the overshoot itself:
    # 16.3, 2.7 and 0.4 % at zeta = 0.5, of which two lie above the 1 % band.
    results = measure("ring_known.txt")
    assert results["p1"]["decay"] == pytest.approx(OVERSHOOT_HALF, abs=2e-3)
    assert results["p1"]["peaks"] == 2
    assert results["p2"]["peaks"] == 1


def test_light_damping_is_caught():
    results = measure("ring_sustained.txt")
    assert results["p1"]["overshoot"] == pytest.approx(OVERSHOOT_LIGHT, abs=2e-3)
    assert results["p1"]["decay"] == pytest.approx(OVERSHOOT_LIGHT, abs=5e-3)
    assert results["p1"]["peaks"] == 9


def test_worst_phase_in_either_order(tmp_path):
    figures = figures_of(tmp_path, "ring_known.txt")
    assert figures["overshoot_pct"] == pytest.approx(100 * OVERSHOOT_HALF, abs=0.1)
    assert figures["ring_peaks"] == 2

    time, outputs, marker = ringing.load(CASES / "ring_known.txt")
    swapped = {"p1": outputs["p2"], "p2": outputs["p1"]}
    results = ringing.measure(time, swapped, marker)
    assert results["p2"]["overshoot"] == pytest.approx(OVERSHOOT_HALF, abs=1e-3)
    assert results["p1"]["overshoot"] == pytest.approx(OVERSHOOT_SEVEN, abs=1e-3)
    data = np.loadtxt(CASES / "ring_known.txt")
    data[:, [1, 3]] = data[:, [3, 1]]
    np.savetxt(tmp_path / ringing.DATA_FILE, data)
    result = run_script(tmp_path)
    assert "overshoot_pct = 16.3" in result.stdout
    assert "overshoot_p2_pct = 16.3" in result.stdout


def test_script_prints_figures(tmp_path):
    figures = figures_of(tmp_path, "ring_known.txt")
    assert figures["overshoot_p1_pct"] == pytest.approx(16.30, abs=0.1)
    assert figures["overshoot_p2_pct"] == pytest.approx(4.60, abs=0.1)
    assert figures["step_p1_mv"] == pytest.approx(-5.0, abs=0.01)


# ---------------------------------------------------------------- glitches

def test_early_glitch_is_ignored():
    # a 20 mV pulse at 0.6 us, well before the span that sets the start level
    results = measure("ring_early_glitch.txt")
    assert results["p1"]["overshoot"] == pytest.approx(OVERSHOOT_HALF, abs=1e-3)


def test_glitch_before_step_fails():
    with pytest.raises(ringing.MeasureError, match="not settled before"):
        measure("ring_glitch_before_step.txt")


def test_step_with_the_sign_of_the_marker_fails():
    time, outputs, marker = ringing.load(CASES / "ring_known.txt")
    with pytest.raises(ringing.MeasureError, match="sign"):
        ringing.measure(time, outputs, -marker)


def test_no_marker_fails():
    time, outputs, marker = ringing.load(CASES / "ring_known.txt")
    with pytest.raises(ringing.MeasureError, match="no step marker"):
        ringing.measure(time, outputs, np.zeros_like(marker))


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "overshoot" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / ringing.DATA_FILE).write_text((CASES / "ring_garbled.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "overshoot" not in result.stdout
