# ============================================================================
# test_state_match.py  tests of the cycle-by-cycle state comparison
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "state_match.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import state_match  # noqa: E402

PERIOD = 488.28125e-9
EDGE = 0.5e-9
VDD = 1.2
RESET_HALVES = 8              # int_rst falls at 4 T, a falling CLK edge


# ---------------------------------------------------------------- records

def record(v1, v2, bits):
    return {"v1": np.array(v1, dtype=float), "v2": np.array(v2, dtype=float),
            "bits": np.array(bits, dtype=int)}


def known_states(cycles):
    index = np.arange(cycles + 1)
    v1 = 0.2 * np.sin(0.7 * index)
    v2 = 0.3 * np.cos(0.45 * index)
    bits = (v2 > 0).astype(int)
    return v1, v2, bits


def pair(cycles=60):
    v1, v2, bits = known_states(cycles)
    return record(v1, v2, bits), record(v1[1:], v2[1:], bits[1:])


# ---------------------------------------------------------------- comparison

def test_equal_records_agree():
    transistor, model = pair()
    figures = state_match.compare(transistor, model)
    assert figures["state_cycles"] == 61
    assert figures["int1_state_rms"] == 0.0
    assert figures["int2_state_rms"] == 0.0


@pytest.mark.parametrize("model_bit", [0, 1])
def test_known_step_and_parting_cycle(model_bit):
    transistor, model = pair()
    model["v1"][4:] += 0.010                  # cycles 5 on
    model["v2"] -= 0.020
    transistor["bits"][12] = 1 - model_bit    # cycle 12
    model["bits"][11] = model_bit
    model["bits"][20] = 1 - model["bits"][20]
    transistor["bits"][13:] = model["bits"][12:]
    figures = state_match.compare(transistor, model)
    assert figures["state_cycles"] == 12
    assert figures["int1_state_rms"] == pytest.approx(math.sqrt(8 / 12) * 0.010 / 0.5)
    assert figures["int2_state_rms"] == pytest.approx(0.020 / 0.5)


def test_rms_window_stops_at_32_cycles():
    transistor, model = pair()
    model["v1"][19:] -= 0.010                 # cycles 20 on
    figures = state_match.compare(transistor, model)
    assert figures["state_cycles"] == 61
    assert figures["int1_state_rms"] == pytest.approx(math.sqrt(13 / 32) * 0.010 / 0.5)
    assert figures["int2_state_rms"] == 0.0


def test_short_or_mismatched_records_fail():
    transistor, model = pair(cycles=20)
    with pytest.raises(state_match.StateError):
        state_match.compare(transistor, model)
    transistor, model = pair()
    with pytest.raises(state_match.StateError):
        state_match.compare(transistor, record(model["v1"][:-1], model["v2"][:-1],
                                               model["bits"][:-1]))
    model["v2"][3] = np.nan
    with pytest.raises(state_match.StateError):
        state_match.compare(transistor, model)


# ---------------------------------------------------------------- model file

def write_model(path, model):
    path.write_text("".join(f"{a:.9e} {b:.9e} {c}\n"
                            for a, b, c in zip(model["v1"], model["v2"], model["bits"])))


def test_model_file_reads_back(tmp_path):
    _, model = pair()
    write_model(tmp_path / "states.txt", model)
    read = state_match.load_model(tmp_path / "states.txt", 60)
    assert np.allclose(read["v1"], model["v1"])
    assert np.array_equal(read["bits"], model["bits"])


@pytest.mark.parametrize("name", ["model_states_short.txt", "model_states_garbled.txt",
                                  "no_such_file.txt"])
def test_model_file_cut_short_or_garbled_fails(name):
    with pytest.raises(state_match.StateError):
        state_match.load_model(CASES / name, 40)


# ---------------------------------------------------------------- transistor waveforms

def write_dat(path, cycles=60, states=None, cm=None):
    """An ngspice-style wrdata file with CLK rising at (k + 1/2) T.

    Each p2 (CLK low) holds the state that the rising edge ending it reads,
    and each p1 holds a different one, so a read on the wrong side of the
    edge is seen. DOUT holds a cycle's bit from its falling CLK edge and the
    opposite bit in p1.
    """
    v1, v2, bits = known_states(cycles) if states is None else states
    halves = RESET_HALVES + 2 * (len(v1) + 1)
    times, columns = [], []
    for half in range(halves):
        start = half * PERIOD / 2
        p2 = half % 2 == 0
        cycle = (half - RESET_HALVES) // 2
        if p2 and 0 <= cycle < len(v1):
            a, b = v1[cycle], v2[cycle]
        else:
            a, b = 0.5, -0.4
        common = 0.6 if cm is None or not 0 <= cycle < len(v1) or not p2 else cm[cycle]
        bit_cycle = (half - RESET_HALVES - 2) // 2
        bit = bits[bit_cycle] if 0 <= bit_cycle < len(bits) else 0
        if not p2:
            bit = 1 - bit
        row = [0.0 if p2 else VDD, VDD if half < RESET_HALVES else 0.0, bit * VDD,
               -100e-6, common + a / 2, common - a / 2, 0.6 + b / 2, 0.6 - b / 2]
        for moment in (start + EDGE, start + PERIOD / 2 - EDGE):
            times.append(moment)
            columns.append(row)
    names = ["time"] + list(state_match.COLUMNS[1:])
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in [moment] + row)
              for moment, row in zip(times, columns)]
    path.write_text("\n".join(lines) + "\n")


def test_transistor_states_at_each_p2_end(tmp_path):
    write_dat(tmp_path / "modulator.dat")
    found = state_match.transistor_record(state_match.load(tmp_path / "modulator.dat"))
    v1, v2, bits = known_states(60)
    assert len(found["bits"]) == 61
    assert np.allclose(found["v1"], v1, atol=1e-9)
    assert np.allclose(found["v2"], v2, atol=1e-9)
    assert np.array_equal(found["bits"], bits)


@pytest.mark.parametrize("start", [0.8, 0.4])
def test_common_mode_move_over_32_cycles(tmp_path, start):
    cycles = np.arange(61)
    cm = 0.6 + (start - 0.6) * np.exp(-cycles / 4.0)
    write_dat(tmp_path / "modulator.dat", cm=cm)
    found = state_match.transistor_record(state_match.load(tmp_path / "modulator.dat"))
    assert np.allclose(found["v1"], known_states(60)[0], atol=1e-9)
    assert state_match.cm_move(found) == pytest.approx(1000 * (cm[32] - cm[0]), abs=1e-6)


def test_whole_script_on_equal_records(tmp_path):
    write_dat(tmp_path / "modulator.dat")
    _, model = pair()
    write_model(tmp_path / "states.txt", model)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "modulator.dat"),
                             str(tmp_path / "states.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["state_cycles"] == "61"
    assert float(printed["int1_state_rms"]) < 1e-6
    assert float(printed["int2_state_rms"]) < 1e-6


def test_transistor_record_cut_short_fails(tmp_path):
    write_dat(tmp_path / "modulator.dat", states=known_states(20))
    with pytest.raises(state_match.StateError):
        state_match.transistor_record(state_match.load(tmp_path / "modulator.dat"))


def test_garbled_waveform_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "bitstream_garbled.dat"),
                             str(CASES / "model_states_short.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
