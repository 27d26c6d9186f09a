# ============================================================================
# test_release_edge.py  tests of the reset release edge count
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import release_edge  # noqa: E402

PERIOD = 488.28125e-9
VDD = 1.2
EDGE = 1e-9


def record(path, pin_rise, release, low_before=False, cycles=20):
    """CLK rising at (k + 1/2) periods, RST_N rising at pin_rise, int_rst falling at release."""
    grid = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    clk = np.where((grid % PERIOD) >= PERIOD / 2, VDD, 0.0)

    def step(moment, before, after):
        return np.interp(grid, [0, moment, moment + EDGE, grid[-1] + 1],
                         [before, before, after, after])

    rst_n = step(pin_rise, 0.0, VDD)
    int_rst = step(release, 0.0 if low_before else VDD, 0.0)
    if low_before:
        int_rst = np.where(grid < PERIOD, 0.0, np.where(grid < release, VDD, int_rst))
    with open(path, "w") as handle:
        handle.write(" time  v(clk)  v(rst_n)  v(xdut.int_rst)\n")
        for row in zip(grid, clk, rst_n, int_rst):
            handle.write(" " + "  ".join(f"{value: .9e}" for value in row) + "\n")
    return path


def run(path, capsys):
    code = release_edge.main(["release_edge.py", str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("edges", [4, 5, 6])
def test_release_after_known_edge(tmp_path, capsys, edges):
    pin = 8 * PERIOD
    release = pin + (edges - 1) * PERIOD + PERIOD / 2 + 0.3e-9
    code, out, _ = run(record(tmp_path / "m.dat", pin, release), capsys)
    assert code == 0
    assert out.strip() == f"release_edges = {edges}"


def test_release_between_edges_fails(tmp_path, capsys):
    pin = 8 * PERIOD
    release = pin + 4 * PERIOD + PERIOD / 2 + 100e-9
    code, _, err = run(record(tmp_path / "m.dat", pin, release), capsys)
    assert code == 1
    assert "not just after a CLK edge" in err


# ---------------------------------------------------------------- bad inputs

def test_release_before_pin_fails(tmp_path, capsys):
    code, _, err = run(record(tmp_path / "m.dat", 12 * PERIOD, 6 * PERIOD + PERIOD / 2 + 0.3e-9),
                       capsys)
    assert code == 1


def test_reset_low_from_the_start_fails(tmp_path, capsys):
    pin = 8 * PERIOD
    release = pin + 4 * PERIOD + PERIOD / 2 + 0.3e-9
    code, _, err = run(record(tmp_path / "m.dat", pin, release, low_before=True), capsys)
    assert code == 1
    assert "low before" in err


def test_missing_rst_n_column_fails(tmp_path, capsys):
    path = tmp_path / "m.dat"
    path.write_text(" time  v(clk)  v(xdut.int_rst)\n 0 0 1.2\n 1e-9 1.2 1.2\n 2e-9 0 0\n")
    code, _, err = run(path, capsys)
    assert code == 1
    assert "v(rst_n)" in err


def test_missing_file_fails(tmp_path, capsys):
    code, _, _ = run(tmp_path / "none.dat", capsys)
    assert code == 1
