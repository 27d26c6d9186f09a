# ============================================================================
# test_bitstream.py  tests of the modulator bitstream measurement
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bitstream.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("bitstream", SCRIPT)
bitstream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitstream)

PERIOD = 488.28125e-9
EDGE = 1e-9
VDD = 1.2
RELEASE_CYCLE = 3.3          # rst_n rises inside cycle 3
FIRST_COUNTED = 12           # rising edges at 4 T to 11 T are skipped
COUNTED = 200


# ---------------------------------------------------------------- waveform writer

def counted_bits():
    """125 ones in 200 bits, so ones = 0.625."""
    return [1 if (5 * index) % 8 < 5 else 0 for index in range(COUNTED)]


def write_dat(path, cycles=220, bits=None, release=RELEASE_CYCLE, p1_inverted=False,
              idd=(300e-6, 100e-6, 1000e-6)):
    """Write an ngspice-style wrdata file.

    Every bit before the counted window is 1 and every bit after it is 0, and
    the supply current steps at the window edges (before, inside, after), so
    a misplaced window changes both figures.
    """
    if bits is None:
        bits = counted_bits()
    last = FIRST_COUNTED + len(bits)
    level = {k: 1 for k in range(FIRST_COUNTED)}
    level.update({FIRST_COUNTED + j: b for j, b in enumerate(bits)})

    times, clk, dout = [], [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        bit = level.get(cycle, 0) * VDD
        early = (VDD - bit) if p1_inverted else bit
        for offset, c, d in ((0, 0, None), (EDGE, VDD, None), (2 * EDGE, VDD, None),
                             (3 * EDGE, VDD, early), (PERIOD / 2 - 2 * EDGE, VDD, early),
                             (PERIOD / 2, VDD, bit), (PERIOD / 2 + EDGE, 0, bit)):
            times.append(start + offset)
            clk.append(c)
            dout.append(d)
    # dout holds the previous bit until 2 ns after the rising edge
    previous = 0.0
    for index, value in enumerate(dout):
        if value is None:
            dout[index] = previous
        else:
            previous = value

    window = (FIRST_COUNTED * PERIOD + EDGE / 2, last * PERIOD + EDGE / 2)
    extra = [window[0] - 1e-12, window[0] + 1e-12, window[1] - 1e-12, window[1] + 1e-12]
    if release is not None:
        extra += [release * PERIOD, release * PERIOD + EDGE]
    time = np.array(times)
    grid = np.unique(np.concatenate((time, extra)))
    clk = np.interp(grid, time, clk)
    dout = np.interp(grid, time, dout)
    if release is None:
        rst_n = np.zeros_like(grid)
    else:
        rst_n = np.interp(grid, [0, release * PERIOD, release * PERIOD + EDGE, grid[-1] + 1],
                          [0, 0, VDD, VDD])
    supply = np.where(grid < window[0], -idd[0], np.where(grid < window[1], -idd[1], -idd[2]))

    with open(path, "w") as handle:
        handle.write(" time            v(clk)          v(rst_n)        v(dout)         i(vdd)\n")
        for row in zip(grid, clk, rst_n, dout, supply):
            handle.write(" " + "  ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run_main(path, monkeypatch, capsys, dc_fs=None):
    if dc_fs is None:
        monkeypatch.delenv("SIGNOFF_DC_FS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DC_FS", str(dc_fs))
    code = bitstream.main(["bitstream.py", str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# ---------------------------------------------------------------- known answers

def test_known_density_and_current(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "modulator.dat"), monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)
    assert figures["ones_error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_dc_fs_from_environment(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "modulator.dat"), monkeypatch, capsys,
                                dc_fs=-0.5)
    assert code == 0
    assert figures["ones_error"] == pytest.approx(0.375, abs=1e-9)


def test_sampled_in_p2_not_p1(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", p1_inverted=True)
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)


def test_window_edges(tmp_path, monkeypatch, capsys):
    # one single 1 at the first and last counted cycle
    bits = [1] + [0] * (COUNTED - 2) + [1]
    code, figures, _ = run_main(write_dat(tmp_path / "modulator.dat", bits=bits),
                                monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(2 / COUNTED, abs=1e-9)


def test_current_sign_and_scale(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", idd=(0.0, 250e-6, 0.0))
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(250.0, rel=1e-3)


def test_environment_folder(tmp_path):
    write_dat(tmp_path / "modulator.dat")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DC_FS": "0.25",
                                 "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "ones = 0.625" in result.stdout


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_main(tmp_path / "modulator.dat", monkeypatch, capsys)
    assert code != 0 and not figures and "no such file" in error


@pytest.mark.parametrize("name", ["bitstream_garbled.dat", "bitstream_no_rst.dat",
                                  "bitstream_truncated.dat"])
def test_garbled_file_fails(name, monkeypatch, capsys):
    code, figures, error = run_main(CASES / name, monkeypatch, capsys)
    assert code != 0 and not figures and error


def test_too_short_fails(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", cycles=FIRST_COUNTED + COUNTED - 1)
    code, figures, error = run_main(path, monkeypatch, capsys)
    assert code != 0 and not figures and "cycles" in error


def test_reset_never_released_fails(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", release=None)
    code, figures, error = run_main(path, monkeypatch, capsys)
    assert code != 0 and not figures and "rst_n never rises" in error


# ---------------------------------------------------------------- repeated time points

def edit_rows(path, edit):
    lines = path.read_text().splitlines()
    lines = lines[:1] + edit(lines[1:])
    path.write_text("\n".join(lines) + "\n")


def test_repeated_time_point_is_dropped(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat")
    edit_rows(path, lambda rows: rows[:500] + [rows[500]] + rows[500:])
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_time_stepping_back_fails(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat")
    edit_rows(path, lambda rows: rows[:500] + [rows[501], rows[500]] + rows[502:])
    code, figures, error = run_main(path, monkeypatch, capsys)
    assert code != 0 and not figures and "steps back" in error
