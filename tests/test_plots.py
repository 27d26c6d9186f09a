# ============================================================================
# test_plots.py  tests of the datasheet plot scripts
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import plot_levels  # noqa: E402


# ---------------------------------------------------------------- level table

def test_levels_skip_comment_and_failed_points():
    curves = plot_levels.read_levels(CASES / "levels_known.csv")
    assert curves == {("typical", 1): [(-20.0, 60.0), (-6.0, 74.0)],
                      ("typical", 0): [(-6.0, 76.5)]}


def test_levels_without_values_fail():
    with pytest.raises(SystemExit):
        plot_levels.read_levels(CASES / "levels_empty.csv")


def test_levels_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_levels.read_levels(tmp_path / "levels.csv")


# ---------------------------------------------------------------- bitstreams

def test_bits_from_signoff_run(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical_speed_0"
    folder.mkdir(parents=True)
    (folder / "bits.txt").write_text("1\n0\n")
    assert plot_levels.bits_file(tmp_path, 0) == folder / "bits.txt"
    with pytest.raises(SystemExit):
        plot_levels.bits_file(tmp_path, 1)


def test_bits_of_level_sweep_first(tmp_path):
    (tmp_path / "bits_typical_1.txt").write_text("1\n")
    folder = tmp_path / "spec" / "model" / "typical_speed_1"
    folder.mkdir(parents=True)
    (folder / "bits.txt").write_text("0\n")
    assert plot_levels.bits_file(tmp_path, 1) == tmp_path / "bits_typical_1.txt"


# ---------------------------------------------------------------- op-amp and step plots

def test_plots_fail_without_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"),
                             str(tmp_path / "int1"), str(tmp_path / "dsm"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "opamp_bode.png").exists()


# ---------------------------------------------------------------- level sweep parameters

def test_level_sweep_reads_signoff_parameters(tmp_path):
    import sndr_levels
    folder = tmp_path / "spec" / "model" / "typical_speed_1"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text('{"CS1_UNITS": 6.0}\n')
    parameters, problem = sndr_levels.signoff_parameters(tmp_path, "typical", 1)
    assert parameters == {"CS1_UNITS": 6.0} and problem is None
    parameters, problem = sndr_levels.signoff_parameters(tmp_path, "typical", 0)
    assert parameters is None and "no model parameters" in problem
