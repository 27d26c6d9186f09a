# ============================================================================
# test_startup_cm.py  tests of the start-up common-mode measurement
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup_cm.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("startup_cm", SCRIPT)
startup_cm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_cm)

PERIOD = 488.28125e-9
EDGE = 1e-9
VDD = 1.2
RAMP = 10e-6
HEADER = (" time            v(vdd)          v(clk)          v(xdut.int_rst) v(xdut.int1p)"
          "   v(xdut.int1n)   v(xdut.int2p)   v(xdut.int2n)   v(xdut.vcmo)    v(xdut.d)"
          "       v(dout)         i(vdd)\n")

# supply current in the last 8 cycles (clk high, clk low) and before them
SUPPLY_HIGH = 100e-6
SUPPLY_LOW = 260e-6
SUPPLY_EARLY = 900e-6


# ---------------------------------------------------------------- waveform writer

def decision(cycle):
    return VDD if cycle % 3 == 0 else 0.0


def write_dat(path, cycles=70, int1=(0.012, -0.020), int2=(0.007, 0.004), ramp=True,
              sign=-1, held=range(0, 24), flipped=(), rising_register=False):
    """Write an ngspice-style wrdata file.

    The clock starts at the end of the supply ramp. Each integrator's output
    common mode sits (p1, p2) volts off vcmo in cycle 64 after the ramp, and
    0.3 V off in every other cycle, so a miscounted cycle shows. The supply
    current differs between clock phases in the last 8 cycles and is far
    higher before them, so a misplaced or short window shows. int_rst is
    high in the cycles listed in held.

    The comparator decides just after each rising edge, one in three cycles
    high. DOUT takes the decision at the falling edge, or at the rising edge
    with rising_register, and shows the wrong level after the falling edge
    of the cycles listed in flipped.
    """
    vcmo = VDD / 2
    rows = []
    for cycle in range(cycles):
        start = RAMP + (cycle + 0.5) * PERIOD
        for offset, clk, phase in ((0, 0, 1), (EDGE, VDD, 0), (PERIOD / 2, VDD, 0),
                                   (PERIOD / 2 + EDGE, 0, 1), (PERIOD - EDGE, 0, 1)):
            shift = [(0.3, 0.3), (0.3, 0.3)]
            if cycle == 64:
                shift = [(int1[phase], 0), (int2[phase], 0)]
            time = start + offset
            supply = SUPPLY_EARLY
            if cycle >= cycles - 9:
                supply = SUPPLY_HIGH if clk else SUPPLY_LOW
            comparator = decision(cycle) if offset else decision(cycle - 1)
            if rising_register:
                dout = decision(cycle - 1) if offset else decision(cycle - 2)
            elif offset > PERIOD / 2:
                dout = decision(cycle)
                if cycle in flipped:
                    dout = VDD - dout
            else:
                dout = decision(cycle - 1)
            rows.append([time, VDD, clk, VDD if cycle in held else 0,
                         vcmo + shift[0][0] + 0.15, vcmo + shift[0][0] - 0.15,
                         vcmo + shift[1][0] - 0.1, vcmo + shift[1][0] + 0.1, vcmo,
                         comparator, dout, sign * supply])
    table = np.array(rows)
    ramp_rows = []
    for time in np.linspace(0, RAMP, 11):
        level = VDD * time / RAMP if ramp else VDD
        ramp_rows.append([time, level, 0, level, level / 2, level / 2, level / 2, level / 2,
                          level / 2, 0, 0, sign * SUPPLY_EARLY])
    table = np.vstack((ramp_rows, table))
    with open(path, "w") as handle:
        handle.write(HEADER)
        for row in table:
            handle.write(" " + "  ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run_main(path, capsys):
    code = startup_cm.main(["startup_cm.py", str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# ---------------------------------------------------------------- known answers

def test_known_error(tmp_path, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "startup.dat"), capsys)
    assert code == 0
    assert figures["int1_cm_error_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["int2_cm_error_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(20.0, abs=0.01)


def test_known_supply_current(tmp_path, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "startup.dat"), capsys)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(180.0, abs=0.5)


def test_supply_current_window_follows_run_length(tmp_path, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "startup.dat", cycles=75), capsys)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(180.0, abs=0.5)


def test_worst_integrator_first_order(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat", int1=(0.031, 0.002), int2=(0.001, 0.017))
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["cm_error_mv"] == pytest.approx(31.0, abs=0.01)


def test_worst_integrator_second_order(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat", int1=(0.002, 0.017), int2=(-0.044, 0.001))
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["cm_error_mv"] == pytest.approx(44.0, abs=0.01)


def test_worst_phase_both_orders(tmp_path, capsys):
    for int1, worst in (((0.005, -0.009), 9.0), ((-0.009, 0.005), 9.0)):
        path = write_dat(tmp_path / "startup.dat", int1=int1, int2=(0, 0))
        code, figures, _ = run_main(path, capsys)
        assert code == 0
        assert figures["int1_cm_error_mv"] == pytest.approx(worst, abs=0.01)


# ---------------------------------------------------------------- DOUT register
# The last 32 whole cycles of a 70-cycle record are cycles 37 to 68.

def test_dout_register_without_errors(tmp_path, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "startup.dat"), capsys)
    assert code == 0
    assert figures["dout_errors"] == 0


def test_dout_known_count(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat", flipped=(20, 37, 50, 68, 69))
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["dout_errors"] == 3


def test_dout_window_starts_at_cycle_37(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat", flipped=(36, 60))
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["dout_errors"] == 1


def test_dout_window_follows_run_length(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat", cycles=75, flipped=(41, 42, 73))
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["dout_errors"] == 2


def test_register_on_rising_edge_is_counted(tmp_path, capsys):
    # every change of decision shows: 21 of the 32 cycles
    path = write_dat(tmp_path / "startup.dat", rising_register=True)
    code, figures, _ = run_main(path, capsys)
    assert code == 0
    assert figures["dout_errors"] == 21


def test_environment_folder(tmp_path):
    write_dat(tmp_path / "startup.dat")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "cm_error_mv = 20" in result.stdout


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run_main(tmp_path / "startup.dat", capsys)
    assert code != 0 and not figures and "no such file" in error


@pytest.mark.parametrize("name", ["startup_garbled.dat", "startup_no_vcmo.dat",
                                  "startup_garbled_dout.dat"])
def test_garbled_file_fails(name, capsys):
    code, figures, error = run_main(CASES / name, capsys)
    assert code != 0 and not figures and error


def test_missing_supply_current_fails(capsys):
    code, figures, error = run_main(CASES / "startup_no_idd.dat", capsys)
    assert code != 0 and not figures and "i(vdd)" in error


def test_missing_comparator_fails(capsys):
    code, figures, error = run_main(CASES / "startup_no_d.dat", capsys)
    assert code != 0 and not figures and "v(xdut.d)" in error


def test_missing_dout_fails(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:10] + line.split()[11:]) for line in lines)
                    + "\n")
    code, figures, error = run_main(path, capsys)
    assert code != 0 and not figures and "v(dout)" in error


def test_supply_sourcing_current_fails(tmp_path, capsys):
    code, figures, error = run_main(write_dat(tmp_path / "startup.dat", sign=1), capsys)
    assert code != 0 and not figures and "supply" in error


def test_too_short_fails(tmp_path, capsys):
    code, figures, error = run_main(write_dat(tmp_path / "startup.dat", cycles=64), capsys)
    assert code != 0 and not figures and "cycles" in error


@pytest.mark.parametrize("held", [range(0, 24), range(20, 60)])
def test_reset_before_read_is_accepted(held, tmp_path, capsys):
    code, figures, _ = run_main(write_dat(tmp_path / "startup.dat", held=held), capsys)
    assert code == 0
    assert figures["cm_error_mv"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("held", [range(0, 70), range(60, 65), range(64, 65), range(66, 67)])
def test_reset_in_judged_cycles_fails(held, tmp_path, capsys):
    code, figures, error = run_main(write_dat(tmp_path / "startup.dat", held=held), capsys)
    assert code != 0 and not figures and "int_rst" in error


def test_missing_internal_reset_fails(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3] + line.split()[4:]) for line in lines)
                    + "\n")
    code, figures, error = run_main(path, capsys)
    assert code != 0 and not figures and "v(xdut.int_rst)" in error


def test_no_ramp_fails(tmp_path, capsys):
    code, figures, error = run_main(write_dat(tmp_path / "startup.dat", ramp=False), capsys)
    assert code != 0 and not figures and "ramp" in error


# ---------------------------------------------------------------- repeated time points

def edit_rows(path, edit):
    lines = path.read_text().splitlines()
    lines = lines[:1] + edit(lines[1:])
    path.write_text("\n".join(lines) + "\n")


def test_repeated_time_point_is_dropped(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat")
    reference = run_main(path, capsys)
    edit_rows(path, lambda rows: rows[:300] + [rows[300]] + rows[300:])
    assert run_main(path, capsys) == reference


def test_time_stepping_back_fails(tmp_path, capsys):
    path = write_dat(tmp_path / "startup.dat")
    edit_rows(path, lambda rows: rows[:300] + [rows[301], rows[300]] + rows[302:])
    code, figures, error = run_main(path, capsys)
    assert code != 0 and not figures and "steps back" in error
