# ============================================================================
# test_model_bench.py  tests of the model bench's block measurements
# ============================================================================

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402


# ---------------------------------------------------------------- slew

def edge_wave(time, start, initial, final, rate, kick=0.0):
    """A ramp at rate (V/s) from initial to final after start, with an
    optional wrong-way kick decaying over 3 ns as the feedthrough does."""
    step = final - initial
    ramp = np.clip((time - start) * rate / abs(step), 0.0, 1.0)
    wave = initial + step * ramp
    after = time >= start
    wave[after] -= np.sign(step) * kick * np.exp(-(time[after] - start) / 1e-9)
    return np.where(after, wave, initial)


def two_edges(first_rate, second_rate, first_up, kick=0.0):
    time = np.arange(0, 3e-6, 0.2e-9)
    low, high = (-0.3, 0.3) if first_up else (0.3, -0.3)
    first = edge_wave(time, 0.2e-6, low, high, first_rate, kick)
    second = edge_wave(time, 1.7e-6, high, low, second_rate, kick)
    return time, np.where(time < 1.7e-6, first, second)


@pytest.mark.parametrize("first_up", [True, False])
def test_slew_rates_keep_each_edge(first_up):
    time, wave = two_edges(20e6, 5e6, first_up)
    rise, fall = model_bench.slew_rates(time, wave, [0.2e-6, 1.7e-6])
    if first_up:
        assert rise == pytest.approx(20e6, rel=0.02)
        assert fall == pytest.approx(5e6, rel=0.02)
    else:
        assert fall == pytest.approx(20e6, rel=0.02)
        assert rise == pytest.approx(5e6, rel=0.02)


def test_slew_rates_skip_the_feedthrough():
    time, wave = two_edges(10e6, 10e6, True, kick=0.5)
    rise, fall = model_bench.slew_rates(time, wave, [0.2e-6, 1.7e-6])
    assert rise == pytest.approx(10e6, rel=0.05)
    assert fall == pytest.approx(10e6, rel=0.05)


def test_slew_rates_need_a_step():
    time = np.arange(0, 3e-6, 0.2e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_rates(time, np.zeros_like(time), [0.2e-6, 1.7e-6])


# ---------------------------------------------------------------- noise and gain

def test_noise_fit_known_spectrum():
    frequency = np.logspace(1, 8, 71)
    white, corner = 1.2e-15, 75e3
    density = np.sqrt(white * (1 + corner / frequency))
    density[frequency > 2e7] *= 1 + frequency[frequency > 2e7] / 2e7
    fitted_white, fitted_corner = model_bench.noise_fit(frequency, density)
    assert fitted_white == pytest.approx(white, rel=0.02)
    assert fitted_corner == pytest.approx(corner, rel=0.05)


def test_gain_table_follows_the_points_in_order():
    swing = np.linspace(0.8, -0.8, 17)
    gain = 68.0 + 0.8 * swing - 3.0 * swing ** 2
    table = model_bench.gain_table(list(zip(swing, gain)))
    assert [point[0] for point in table] == pytest.approx(sorted(swing))
    assert model_bench.table_gain(table, 0.0) == pytest.approx(68.0)
    assert model_bench.table_gain(table, 0.05) == pytest.approx(
        0.5 * (68.0 + 68.0 + 0.08 - 0.03))


def test_gain_table_keeps_a_step_and_holds_the_ends():
    swing = np.linspace(-0.8, 0.8, 17)
    gain = np.where(swing > 0.5, 40.0, 68.0)
    table = model_bench.gain_table(list(zip(swing, gain)))
    assert model_bench.table_gain(table, 0.7) == pytest.approx(40.0)
    assert model_bench.table_gain(table, 1.0) == pytest.approx(40.0)
    assert model_bench.table_gain(table, -1.0) == pytest.approx(68.0)


def test_gain_table_needs_distinct_points():
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_table([(0.0, 68.0)])
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_table([(0.0, 68.0), (0.0, 67.0), (0.4, 66.0)])


# ---------------------------------------------------------------- netlist

def test_plate_wiring_sums_the_other_nets():
    total = model_bench.plate_wiring(CASES / "model_core_caps.spice")
    assert total == pytest.approx(33.7e-15 + 10.7e-15 + 0.5e-15)


def test_plate_wiring_needs_extracted_caps():
    with pytest.raises(model_bench.BenchError):
        model_bench.plate_wiring(ROOT / "cells" / "int1_core.spice")


def test_spice_numbers():
    assert model_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("3.3e-14") == pytest.approx(3.3e-14)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("abc")


def test_flat_core_nodes_only_for_extracted(tmp_path):
    deck = "xd1 a b int1_core\n.nodeset v(xd1.xota.tail)=0.7 v(xload.xota.tail)=0.1\n"
    extracted = model_bench.flat_core_nodes(deck, CASES / "model_core_caps.spice")
    assert "v(xd1.xota_tail)" in extracted
    assert "v(xload.xota.tail)" in extracted
    schematic = model_bench.flat_core_nodes(deck, ROOT / "cells" / "int1_core.spice")
    assert schematic == deck


def test_templates_include_only_existing_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    corner = type("Corner", (), {"header": header, "netlist": ROOT / "cells" / "int1_core.spice"})()
    for template in sorted((ROOT / "model" / "decks").glob("*.sp")):
        text = model_bench.deck_from_template(corner, template.name)
        assert "@" not in text, template.name
        for path in re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            assert pathlib.Path(path).is_file(), f"{template.name} includes {path}"


# ---------------------------------------------------------------- comparator

def comparator_run(rising_threshold, falling_threshold, cycles=100, tclk=488.28125e-9,
                   span=1e-3, vdd=1.2):
    """q of an ideal comparator with the given thresholds on the deck's ramps."""
    time = np.arange(0, tclk / 4 + 2 * cycles * tclk, tclk / 40)
    turn = tclk / 4 + (cycles + 0.25) * tclk
    ramp = np.interp(time, [0, tclk / 4, turn, time[-1]], [-span, -span, span, -span])
    q = np.zeros_like(time)
    edges = tclk / 4 + np.arange(2 * cycles) * tclk
    for index, edge in enumerate(edges):
        level = np.interp(edge + 0.5e-9, time, ramp)
        threshold = rising_threshold if index < cycles else falling_threshold
        q[time >= edge + 2e-9] = vdd if level > threshold else 0.0
    return time, q, ramp


@pytest.mark.parametrize("rising, falling", [(300e-6, -100e-6), (-100e-6, 300e-6)])
def test_comparator_thresholds_both_orders(rising, falling):
    time, q, ramp = comparator_run(rising, falling)
    offset, hysteresis = model_bench.comparator_thresholds(time, q, ramp, 488.28125e-9, 100, 1.2)
    assert offset == pytest.approx((rising + falling) / 2, abs=15e-6)
    assert hysteresis == pytest.approx(rising - falling, abs=25e-6)


def test_comparator_that_never_turns_fails():
    time, q, ramp = comparator_run(5e-3, 5e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_thresholds(time, q, ramp, 488.28125e-9, 100, 1.2)


def test_slew_rates_skip_ringing_before_the_slew():
    time, wave = two_edges(4e6, 4e6, True)
    ring = (time > 0.2e-6) & (time < 0.23e-6)
    wave[ring] += 0.5 * np.sin(2 * np.pi * (time[ring] - 0.2e-6) / 6e-9)
    rise, fall = model_bench.slew_rates(time, wave, [0.2e-6, 1.7e-6])
    assert rise == pytest.approx(4e6, rel=0.05)
    assert fall == pytest.approx(4e6, rel=0.05)


# ---------------------------------------------------------------- swing sweep

def swing_log(failed_at=(), stray_at=()):
    lines = []
    for index, split in enumerate(np.linspace(-0.8, 0.8, 17)):
        output = split - 0.0003
        if index in failed_at:
            lines.append(f"swing_point {split:.1f}  75.7417")
        elif index in stray_at:
            lines.append(f"swing_point {split:.1f} {split - 0.23:.4f} 75.1")
        else:
            lines.append(f"swing_point {split:.1f} {output:.4f} {70 - 3 * split ** 2:.4f}")
    return "\n".join(["noise", "swing_sweep"] + lines)


def test_swing_points_drop_a_failed_point():
    points, failed = model_bench.swing_points(swing_log(failed_at=(12,)), "opamp1")
    assert failed == 1
    assert len(points) == 16
    assert all(abs(point[0] - 0.4) > 1e-3 for point in points)


def test_swing_points_drop_a_stray_solution():
    points, failed = model_bench.swing_points(swing_log(stray_at=(2,)), "opamp2")
    assert failed == 1
    assert all(abs(point[0] + 0.83) > 0.01 for point in points)


def test_swing_points_fail_without_the_centre_or_with_many_lost():
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_points(swing_log(failed_at=(8,)), "opamp1")
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_points(swing_log(failed_at=(1, 3, 5, 7)), "opamp1")
    with pytest.raises(model_bench.BenchError):
        model_bench.swing_points("\n".join(swing_log().splitlines()[:-1]), "opamp1")


def test_comparator_dither_counts_with_the_threshold():
    time, q, ramp = comparator_run(0.0, 0.0)
    tclk = 488.28125e-9
    # one stray high decision on the falling ramp, 2 cycles past its threshold
    stray = tclk / 4 + 152 * tclk
    q[(time >= stray + 2e-9) & (time < stray + tclk)] = 1.2
    offset, hysteresis = model_bench.comparator_thresholds(time, q, ramp, tclk, 100, 1.2)
    assert hysteresis == pytest.approx(40e-6, abs=25e-6)


def test_ratio_wiring_takes_the_coupling_across_off():
    sampling, integrating = model_bench.ratio_wiring(CASES / "model_ratio_caps.spice")
    assert sampling == pytest.approx(0.5 * (6.1 + 6.2 - 1.6 - 1.7) * 1e-15)
    assert integrating == pytest.approx(0.5 * (13.7 + 13.9 - 1.5 - 1.1) * 1e-15)


def test_negative_start_states_parse(monkeypatch, capsys):
    for name in ("CORNER", "VDD", "TEMP", "SPEED", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    code = model_bench.main(["ones", "--dc-fs", "0.25", "--skip", "8", "--count", "200",
                             "--start", "-0.123456789", "-0.000012345", "1",
                             "--states", "states.txt", "--state-cycles", "40"])
    assert code == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
