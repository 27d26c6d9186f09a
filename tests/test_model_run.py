# ============================================================================
# test_model_run.py  tests of the model in Icarus and its comparator ramps
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import state_match  # noqa: E402

FLAT_TABLE = [[-0.8, 80.0], [0.8, 80.0]]


def parameters(**changes):
    values = {"GAIN1_TABLE": FLAT_TABLE, "GAIN2_TABLE": FLAT_TABLE,
              "NOISE_ON": 0, "SEED": 1}
    values.update(changes)
    return values


# ---------------------------------------------------------------- start from given states

@pytest.mark.parametrize("bit, dac", [(1, 0.5), (0, -0.5)])
def test_first_cycle_from_the_start_state(tmp_path, bit, dac):
    states = tmp_path / "states.txt"
    model_bench.run_model(tmp_path, parameters(), 1,
                          ["+mode=dc", "+dc=0.125", "+cycles=40", f"+states={states}",
                           "+v1_start=0.1", "+v2_start=-0.05", f"+d_start={bit}"], "start")
    record = state_match.load_model(states, 40)
    # half of each integrator's input difference in one cycle, less the
    # settling and reference errors of a few 1e-4
    assert record["v1"][0] == pytest.approx(0.1 + 0.5 * (0.125 - dac), abs=2e-3)
    assert record["v2"][0] == pytest.approx(-0.05 + 0.5 * (0.1 - dac), abs=2e-3)
    assert record["bits"][0] == int(record["v2"][0] > 0)


def test_model_without_a_gain_table_stops(tmp_path):
    values = parameters()
    del values["GAIN2_TABLE"]
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, values, 1, ["+mode=dc", "+dc=0", "+cycles=4"], "bare")


def test_low_gain_point_costs_its_share(tmp_path):
    # at 20 dB over the outputs the first cycle moves by a tenth less
    states = tmp_path / "states.txt"
    low = [[-0.8, 20.0], [0.8, 20.0]]
    model_bench.run_model(tmp_path, parameters(GAIN1_TABLE=low), 1,
                          ["+mode=dc", "+dc=0.0", "+cycles=40", f"+states={states}",
                           "+v1_start=0.0", "+v2_start=0.0", "+d_start=0"], "low")
    record = state_match.load_model(states, 40)
    assert 0.20 < record["v1"][0] < 0.235


# ---------------------------------------------------------------- comparator ramps

def test_ramp_deck_sets_each_parameter():
    text = (model_bench.DECKS / "comparator.sp").read_text()
    deck = model_bench.ramp_deck(text, 40, 60e-3, -12.5e-3)
    assert ".param cycles = 40" in deck
    assert ".param vspan = 0.06" in deck
    assert ".param vcentre = -0.0125" in deck
    with pytest.raises(model_bench.BenchError):
        model_bench.ramp_deck("title\n.param cycles = 3\n", 40, 60e-3, 0.0)


@pytest.mark.parametrize("offset", [23e-3, -41e-3])
def test_coarse_then_fine_ramps_find_a_far_threshold(offset):
    tclk = 488.28125e-9
    centre = 0.0
    for cycles, span in ((model_bench.COARSE_CYCLES, model_bench.COARSE_SPAN),
                         (model_bench.COMPARATOR_CYCLES, model_bench.COMPARATOR_SPAN)):
        time = np.arange(0, tclk / 4 + 2 * cycles * tclk, tclk / 40)
        turn = tclk / 4 + (cycles + 0.25) * tclk
        ramp = np.interp(time, [0, tclk / 4, turn, time[-1]],
                         [centre - span, centre - span, centre + span, centre - span])
        q = np.zeros_like(time)
        for edge in tclk / 4 + np.arange(2 * cycles) * tclk:
            q[time >= edge + 2e-9] = 1.2 if np.interp(edge + 0.5e-9, time, ramp) > offset else 0.0
        centre, hysteresis = model_bench.comparator_thresholds(time, q, ramp, tclk, cycles, 1.2)
    assert centre == pytest.approx(offset, abs=2 * model_bench.COMPARATOR_SPAN
                                   / model_bench.COMPARATOR_CYCLES)
