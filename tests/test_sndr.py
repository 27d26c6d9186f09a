# ============================================================================
# test_sndr.py  tests of the bitstream SNDR measurement
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import sndr  # noqa: E402

TONE_BIN = 53


# ---------------------------------------------------------------- signals

def ideal_modulator(amplitude, length, tone_bin=TONE_BIN):
    """Boser-Wooley loop with ideal parts: integrator gains 1/2, DAC +-1.

    Returns the input, the output and the quantization error e = v - 4 y2,
    for which v[n] = u[n-2] + e[n] - 2 e[n-1] + e[n-2] holds exactly.
    """
    n = np.arange(length)
    u = amplitude * np.sin(2 * np.pi * tone_bin * n / length)
    v = np.empty(length)
    e = np.empty(length)
    y1 = y2 = 0.0
    for index in range(length):
        v[index] = 1.0 if y2 >= 0 else -1.0
        e[index] = v[index] - 4 * y2
        y1, y2 = y1 + 0.5 * (u[index] - v[index]), y2 + 0.5 * (y1 - v[index])
    return u, v, e


def in_band_noise(noise, osr, tone_bin):
    """In-band power of a tone-free sequence over the bins that sndr counts as noise."""
    power = sndr.spectrum(noise)
    band = len(noise) // (2 * osr)
    keep = np.ones(band + 1, dtype=bool)
    keep[:sndr.DC_BINS] = False
    keep[tone_bin - sndr.SIGNAL_BINS:tone_bin + sndr.SIGNAL_BINS + 1] = False
    return power[:band + 1][keep].sum(), keep.sum()


def tone_with_noise(amplitude, sigma, length, tone_bin, seed=7):
    generator = np.random.default_rng(seed)
    n = np.arange(length)
    return (amplitude * np.sin(2 * np.pi * tone_bin * n / length + 0.3)
            + sigma * generator.standard_normal(length))


def expected_white_snr(amplitude, sigma, length, noise_bins):
    return 10 * np.log10(amplitude ** 2 * length / 4 / (sigma ** 2 * noise_bins))


# ---------------------------------------------------------------- known answers

def test_ideal_modulator_matches_its_own_error():
    length = 65536
    u, v, e = ideal_modulator(0.5, length)
    value, tone = sndr.sndr(v)
    assert tone == TONE_BIN

    shaped = e.copy()
    shaped[1:] -= 2 * e[:-1]
    shaped[2:] += e[:-2]
    assert np.allclose(v[2:], u[:-2] + shaped[2:])

    noise, _ = in_band_noise(shaped, sndr.OSR, TONE_BIN)
    expected = 10 * np.log10(0.5 ** 2 * length / 4 / noise)
    assert abs(value - expected) < 0.2
    assert 80 < value < 95


def test_white_noise_known_snr():
    length = 1 << 18
    tone_bin = 211
    samples = tone_with_noise(0.5, 0.01, length, tone_bin)
    value, tone = sndr.sndr(samples)
    assert tone == tone_bin
    noise_bins = length // 256 + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_BINS + 1)
    assert abs(value - expected_white_snr(0.5, 0.01, length, noise_bins)) < 0.3


def test_band_wrong_by_two_is_visible():
    _, v, _ = ideal_modulator(0.5, 65536)
    at_128, _ = sndr.sndr(v, osr=128)
    at_64, _ = sndr.sndr(v, osr=64)
    at_256, _ = sndr.sndr(v, osr=256)
    # second-order shaping gains 15 dB per octave of OSR
    assert at_128 - at_64 > 10
    assert at_256 - at_128 > 10

    length = 1 << 18
    samples = tone_with_noise(0.5, 0.01, length, 211)
    white_128, _ = sndr.sndr(samples, osr=128)
    white_64, _ = sndr.sndr(samples, osr=64)
    assert 2.5 < white_128 - white_64 < 3.5


def test_tone_off_its_bin():
    length = 1 << 18
    samples = tone_with_noise(0.5, 0.01, length, 211.4)
    value, tone = sndr.sndr(samples)
    assert tone == 211
    noise_bins = length // 256 + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_BINS + 1)
    assert abs(value - expected_white_snr(0.5, 0.01, length, noise_bins)) < 0.3


def test_distortion_counts_as_noise():
    length = 65536
    n = np.arange(length)
    clean = 0.5 * np.sin(2 * np.pi * TONE_BIN * n / length)
    distorted = clean + 0.005 * np.sin(2 * np.pi * 3 * TONE_BIN * n / length)
    value, _ = sndr.sndr(distorted + 1e-7 * np.random.default_rng(3).standard_normal(length))
    assert abs(value - 40.0) < 0.1


# ---------------------------------------------------------------- files

def test_file_round_trip(tmp_path):
    _, v, _ = ideal_modulator(0.5, 65536)
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if x > 0 else "0\n" for x in v))
    bits = sndr.load_bits(path)
    assert sndr.sndr(sndr.bits_to_levels(bits))[0] == pytest.approx(sndr.sndr(v)[0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sndr.BitstreamError):
        sndr.load_bits(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["model_bits_garbled.txt", "model_bits_empty.txt"])
def test_bad_file_fails(case):
    with pytest.raises(sndr.BitstreamError):
        sndr.load_bits(CASES / case)


def test_short_record_fails():
    with pytest.raises(sndr.BitstreamError):
        sndr.sndr(np.ones(100))


def test_command_line_fails_on_garbled_file():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "sndr.py"),
                             str(CASES / "model_bits_garbled.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_given_tone_bin_at_low_levels():
    length = 65536
    noise_bins = length // 256 + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_BINS + 1)
    samples = tone_with_noise(4e-3, 0.01, length, TONE_BIN)
    given, tone = sndr.sndr(samples, tone=TONE_BIN)
    assert tone == TONE_BIN
    assert abs(given - expected_white_snr(4e-3, 0.01, length, noise_bins)) < 0.5

    buried = tone_with_noise(1e-4, 0.01, length, TONE_BIN)
    given, tone = sndr.sndr(buried, tone=TONE_BIN)
    assert tone == TONE_BIN
    assert given < 0
