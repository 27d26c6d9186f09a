# ============================================================================
# test_clock_guard.py  breakpoints of the clock guard in ngspice
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "benches" / "clock_guard.spice"
TCLK = 488.28125e-9

DECK = """clock guard test
.param tclk = {tclk}
.include {guard}
vclk clk 0 pulse(0 1.2 {{{delay}}} 1n 1n {{tclk/2 - 1n}} {{tclk}})
rclk clk 0 1k
xclockguard 0 clock_guard delay={{{delay}}} period={{tclk}} pulses={pulses}
.tran {{tclk/100}} {{6*tclk}} 0 {{tclk/100}}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {out} v(clk) v(xclockguard.guard)
.endc
.end
"""


def simulate(tmp_path, delay, pulses=0):
    out = tmp_path / "guard.dat"
    deck = tmp_path / "guard.sp"
    deck.write_text(DECK.format(tclk=TCLK, guard=GUARD, delay=delay, pulses=pulses, out=out))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(out, skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def clock_edges(first, count):
    rising = [first + k * TCLK for k in range(count)]
    falling = [edge + TCLK / 2 for edge in rising]
    return rising, falling


# ---------------------------------------------------------------- edges
@pytest.mark.parametrize("delay, first", [
    ("tclk/2", TCLK / 2),
    ("tclk/2 + 0.0731*tclk", TCLK / 2 + 0.0731 * TCLK),
])
def test_guard_ramps_start_half_a_nanosecond_after_each_clock_edge(tmp_path, delay, first):
    time, clk, guard = simulate(tmp_path, delay)
    rising, falling = clock_edges(first, 5)
    for edge in rising + falling:
        mark = edge + 0.5e-9
        assert np.min(np.abs(time - mark)) < 1e-12, f"no time point at {mark:.6g} s"
    for edge in rising:
        assert np.interp(edge + 0.45e-9, time, guard) < 0.01
        assert np.interp(edge + 1.05e-9, time, guard) > 0.99
        assert np.interp(edge + 1.05e-9, time, clk) > 1.19
    for edge in falling:
        assert np.interp(edge + 0.45e-9, time, guard) > 0.99
        assert np.interp(edge + 1.05e-9, time, guard) < 0.01
        assert np.interp(edge + 1.05e-9, time, clk) < 0.01


def test_guard_stops_after_its_pulse_count(tmp_path):
    time, _, guard = simulate(tmp_path, "tclk/2", pulses=3)
    after = time > TCLK / 2 + 3 * TCLK
    assert guard[~after].max() > 0.99
    assert guard[after].max() < 0.01
