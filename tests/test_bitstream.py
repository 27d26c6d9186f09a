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
RELEASE_CYCLE = 3.3          # int_rst falls inside cycle 3
FIRST_COUNTED = 12           # rising edges at 4 T to 11 T are skipped
COUNTED = 200
COLUMNS = ("time", "v(clk)", "v(xdut.int_rst)", "v(dout)", "i(vdd)")


# ---------------------------------------------------------------- waveform writer

def counted_bits():
    """125 ones in 200 bits, so ones = 0.625."""
    return [1 if (5 * index) % 8 < 5 else 0 for index in range(COUNTED)]


def write_dat(path, cycles=220, bits=None, release=RELEASE_CYCLE, pin_release=None,
              reassert=None, p1_garbage=False, idd=(300e-6, 100e-6, 1000e-6)):
    """Write an ngspice-style wrdata file.

    Every bit before the counted window is 1 and every bit after it is 0, and
    the supply current steps at the window edges (before, inside, after), so
    a misplaced window changes both figures. DOUT takes the bit of a cycle
    2 ns after its falling clk edge and holds it until the next falling edge.
    With pin_release, a v(rst_n) column rises at that cycle.
    """
    if bits is None:
        bits = counted_bits()
    first = FIRST_COUNTED if release is None else int(release) + 1 + bitstream.SKIP_CYCLES
    last = first + len(bits)
    level = {k: 1 for k in range(first)}
    level.update({first + j: b for j, b in enumerate(bits)})

    times, clk, dout = [], [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        previous = level.get(cycle - 1, 0) * VDD
        bit = level.get(cycle, 0) * VDD
        early = (VDD - previous) if p1_garbage else previous
        for offset, c, d in ((0, 0, previous), (EDGE, VDD, previous), (3 * EDGE, VDD, early),
                             (PERIOD / 2 - 2 * EDGE, VDD, early), (PERIOD / 2, VDD, previous),
                             (PERIOD / 2 + EDGE, 0, previous), (PERIOD / 2 + 2 * EDGE, 0, previous),
                             (PERIOD / 2 + 3 * EDGE, 0, bit)):
            times.append(start + offset)
            clk.append(c)
            dout.append(d)

    window = (first * PERIOD + EDGE / 2, last * PERIOD + EDGE / 2)
    extra = [window[0] - 1e-12, window[0] + 1e-12, window[1] - 1e-12, window[1] + 1e-12]
    for moment in (release, pin_release, reassert):
        if moment is not None:
            extra += [moment * PERIOD, moment * PERIOD + EDGE]
    time = np.array(times)
    grid = np.unique(np.concatenate((time, extra)))
    clk = np.interp(grid, time, clk)
    dout = np.interp(grid, time, dout)

    def step(moment, before, after):
        if moment is None:
            return np.full_like(grid, before)
        return np.interp(grid, [0, moment * PERIOD, moment * PERIOD + EDGE, grid[-1] + 1],
                         [before, before, after, after])

    int_rst = step(release, VDD, 0)
    if reassert is not None:
        int_rst = np.maximum(int_rst, step(reassert, 0, VDD))
    supply = np.where(grid < window[0], -idd[0], np.where(grid < window[1], -idd[1], -idd[2]))

    columns = [grid, clk, int_rst, dout, supply]
    names = list(COLUMNS)
    if pin_release is not None:
        columns.insert(2, step(pin_release, 0, VDD))
        names.insert(2, "v(rst_n)")
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<14}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + f"{row[0]: .9e}  "
                         + "  ".join(f"{value: .6e}" for value in row[1:]) + "\n")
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
    path = write_dat(tmp_path / "modulator.dat", p1_garbage=True)
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)


def test_sampled_after_the_register(tmp_path, monkeypatch, capsys):
    # A read at the falling edge itself still sees the previous bit (a 1
    # from before the window) and gives 2 ones; a read one cycle late loses
    # the first bit and gives none.
    bits = [1] + [0] * (COUNTED - 1)
    code, figures, _ = run_main(write_dat(tmp_path / "modulator.dat", bits=bits),
                                monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(1 / COUNTED, abs=1e-9)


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
    assert code != 0 and not figures and "int_rst never falls" in error


def test_reset_again_inside_window_fails(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", reassert=FIRST_COUNTED + 50.5)
    code, figures, error = run_main(path, monkeypatch, capsys)
    assert code != 0 and not figures and "rises again" in error


def test_reset_again_after_window_is_ignored(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", reassert=FIRST_COUNTED + COUNTED + 2.5)
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)


# ---------------------------------------------------------------- internal reset against the pin

def test_window_follows_internal_reset(tmp_path, monkeypatch, capsys):
    # int_rst falls in cycle 9, so counting starts at 18 T; a window taken
    # from the pin would start at 12 T with six ones from before it.
    path = write_dat(tmp_path / "modulator.dat", release=9.4, pin_release=RELEASE_CYCLE)
    code, figures, _ = run_main(path, monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_pin_and_internal_reset_case(monkeypatch, capsys):
    # RST_N rises in cycle 3 and int_rst falls in cycle 8, as dsm_ctrl
    # releases the integrators five rising edges after the pin.
    code, figures, _ = run_main(CASES / "bitstream_pin_before_int_rst.dat", monkeypatch, capsys)
    assert code == 0
    assert figures["ones"] == pytest.approx(0.625, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)


def test_pin_column_alone_fails(tmp_path, monkeypatch, capsys):
    path = write_dat(tmp_path / "modulator.dat", pin_release=RELEASE_CYCLE)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xdut.int_rst)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep)
                              for line in lines) + "\n")
    code, figures, error = run_main(path, monkeypatch, capsys)
    assert code != 0 and not figures and "v(xdut.int_rst)" in error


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
