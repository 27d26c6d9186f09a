# ============================================================================
# test_loop_margin.py  tests of the loop phase-margin measurement
# ============================================================================

import importlib.util
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_margin.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loop_margin", SCRIPT)
loop_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_margin)

FREQUENCY = np.logspace(2, math.log10(2e9), 294)


# ---------------------------------------------------------------- loop models

def two_pole(gain, first, second, frequency=FREQUENCY):
    """Loop gain with two real poles (Hz), positive at DC."""
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def three_pole(gain, first, second, third, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second) * (1 + s / third))


def exact_margin(poles, gain):
    """Phase margin of a real-pole loop, found by bisection on |T| = 1."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / p) for p in poles)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    phase = -sum(math.degrees(math.atan(low / p)) for p in poles)
    return 180 + phase, low


def sixty_degree_loop():
    """Gain 1e4, poles at 667 Hz and 10 MHz: 60.0 degrees at 5.77 MHz."""
    second = 10e6
    crossing = second * math.tan(math.radians(30))
    first = crossing * math.hypot(1, crossing / second) / 1e4
    return 1e4, first, second


# ---------------------------------------------------------------- files

def write_loop(path, names, vectors, frequency=FREQUENCY):
    """Write an ngspice wrdata file with one frequency column and re/im pairs."""
    header = " frequency      " + "".join(f" {name:<15s} {name:<15s}" for name in names)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for index, f in enumerate(frequency):
            fields = [f" {f:.8e}"]
            for vector in vectors:
                fields.append(f" {vector[index].real: .8e} {vector[index].imag: .8e}")
            handle.write("".join(fields) + "\n")


def write_op(path, values):
    names = ["cm_p1", "cm_p2", "cm_dm_p1", "cm_dm_p2"]
    with open(path, "w") as handle:
        handle.write(" vdd            " + "".join(f" {name:<15s}" for name in names) + "\n")
        handle.write(" 1.20000000e+00" + "".join(f" {value: .8e}" for value in values) + "\n")


def make_run(folder, dm, cm, op=(0.005, 0.005, 0.004, 0.004)):
    folder.mkdir(parents=True, exist_ok=True)
    write_loop(folder / "loop_dm.dat", ["t_p1", "t_p2"], dm)
    write_loop(folder / "loop_cm.dat", ["t_p1", "t_p2"], cm)
    write_op(folder / "loop_op.dat", op)
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


def parse(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.strip().splitlines())}


# ---------------------------------------------------------------- known answers

def test_sixty_degrees():
    gain, first, second = sixty_degree_loop()
    margin, crossing = loop_margin.phase_margin(FREQUENCY, two_pole(gain, first, second))
    expected, expected_crossing = exact_margin((first, second), gain)
    assert expected == pytest.approx(60.0, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_crossing_frequency_is_not_doubled():
    gain, first, second = sixty_degree_loop()
    _, crossing = loop_margin.phase_margin(FREQUENCY, two_pole(gain, first, second))
    assert crossing == pytest.approx(5.774e6, rel=0.01)


def test_margin_past_minus_180_is_negative():
    loop = three_pole(1e4, 1e3, 2e6, 3e6)
    margin, _ = loop_margin.phase_margin(FREQUENCY, loop)
    expected, _ = exact_margin((1e3, 2e6, 3e6), 1e4)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_lowest_of_several_crossings():
    # A resonance above the first crossing lifts the gain through 0 dB again.
    gain, first, second = sixty_degree_loop()
    s = 1j * FREQUENCY
    peak = 200e6
    resonance = 1 / (1 + s / (peak * 20) + (s / peak) ** 2)
    loop = two_pole(gain, first, second) * resonance * 60
    margin, crossing = loop_margin.phase_margin(FREQUENCY, loop)
    assert crossing > 150e6
    assert margin < 10


def test_script_on_known_loops(tmp_path):
    gain, first, second = sixty_degree_loop()
    dm = [two_pole(gain, first, second), two_pole(gain, first, second * 2)]
    cm = [two_pole(300, 1e4, 3e6), two_pole(300, 1e4, 6e6)]
    result = run_script(make_run(tmp_path / "run", dm, cm))
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["pm_p1_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["pm_p2_deg"] == pytest.approx(exact_margin((first, second * 2), gain)[0], abs=0.3)
    assert figures["ugf_p1_mhz"] == pytest.approx(5.774, rel=0.01)
    assert figures["cm_pm_p1_deg"] == pytest.approx(exact_margin((1e4, 3e6), 300)[0], abs=0.3)
    assert figures["cm_error_p1_mv"] == pytest.approx(5.0, abs=1e-6)


# ---------------------------------------------------------------- the worst of two phases

@pytest.mark.parametrize("order", ["p1_worse", "p2_worse"])
def test_worst_phase_in_both_orders(tmp_path, order):
    gain, first, second = sixty_degree_loop()
    good = two_pole(gain, first, second * 3)
    bad = two_pole(gain, first, second)
    cm_good = two_pole(300, 1e4, 6e6)
    cm_bad = two_pole(300, 1e4, 1e6)
    dm = [bad, good] if order == "p1_worse" else [good, bad]
    cm = [cm_good, cm_bad] if order == "p1_worse" else [cm_bad, cm_good]
    result = run_script(make_run(tmp_path / order, dm, cm))
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["pm_deg"] == min(figures["pm_p1_deg"], figures["pm_p2_deg"])
    assert figures["cm_pm_deg"] == pytest.approx(exact_margin((1e4, 1e6), 300)[0], abs=0.3)
    assert figures["cm_pm_deg"] == min(figures["cm_pm_p1_deg"], figures["cm_pm_p2_deg"])


# ---------------------------------------------------------------- inputs that must fail

def test_positive_feedback_fails():
    gain, first, second = sixty_degree_loop()
    with pytest.raises(loop_margin.LoopError):
        loop_margin.phase_margin(FREQUENCY, -two_pole(gain, first, second))


def test_no_crossing_fails():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.phase_margin(FREQUENCY, two_pole(1e12, 1.0, 1e12))


def test_common_mode_off_fails(tmp_path):
    gain, first, second = sixty_degree_loop()
    loop = two_pole(gain, first, second)
    folder = make_run(tmp_path / "run", [loop, loop], [loop, loop], op=(0.005, 0.025, 0.0, 0.0))
    result = run_script(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "20 mV" in result.stderr


@pytest.mark.parametrize("missing", ["loop_op.dat", "loop_dm.dat", "loop_cm.dat"])
def test_missing_file_fails(tmp_path, missing):
    gain, first, second = sixty_degree_loop()
    loop = two_pole(gain, first, second)
    folder = make_run(tmp_path / "run", [loop, loop], [loop, loop])
    (folder / missing).unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case, target", [("loop_dm_garbled.dat", "loop_dm.dat"),
                                          ("loop_cm_short_row.dat", "loop_cm.dat"),
                                          ("loop_op_no_dm.dat", "loop_op.dat")])
def test_garbled_file_fails(tmp_path, case, target):
    gain, first, second = sixty_degree_loop()
    loop = two_pole(gain, first, second)
    folder = make_run(tmp_path / "run", [loop, loop], [loop, loop])
    shutil.copy(CASES / case, folder / target)
    result = run_script(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_margin.main(["loop_margin.py"]) != 0
