#!/usr/bin/env python3
# ============================================================================
# bitstream.py  ones-density and supply current of the modulator
# ============================================================================
"""Read modulator.dat from the run folder and print ones, ones_error, idd_ua.

Usage: bitstream.py [FILE]   (default $SIGNOFF_DIR/modulator.dat)
"""

import os
import sys

import numpy as np

import wrdata

SKIP_CYCLES = 8
COUNT_CYCLES = 200
COLUMNS = ("time", "v(clk)", "v(xdut.int_rst)", "v(dout)", "i(vdd)")


class BitstreamError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load(path):
    return wrdata.load(path, COLUMNS)


# ---------------------------------------------------------------- waveform helpers

def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mid_level(value):
    return 0.5 * (value.min() + value.max())


def release_time(time, clk, int_rst):
    """First fall of int_rst: the release of the integrators by dsm_ctrl, not
    by the RST_N pin."""
    clk_swing = clk.max() - clk.min()
    if clk_swing <= 0:
        raise BitstreamError("clk never toggles")
    if int_rst.max() - int_rst.min() < 0.25 * clk_swing:
        raise BitstreamError("int_rst never falls")
    releases = crossings(time, int_rst, mid_level(int_rst), rising=False)
    if releases.size == 0:
        raise BitstreamError("int_rst never falls")
    return releases[0]


def read_bits(time, dout, edges, falls, threshold):
    """One DOUT bit for each cycle between consecutive rising clk edges.

    DOUT is registered on the falling clk edge, so each bit is read halfway
    between that edge and the next rising one.
    """
    bits = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise BitstreamError(f"cycle at {start:.4g} s has {inside.size} falling clk edges")
        bits.append(np.interp(0.5 * (inside[0] + stop), time, dout) > threshold)
    return np.array(bits, dtype=int)


def record_path(argv, name="modulator.dat"):
    """The record named on the command line, or name in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


# ---------------------------------------------------------------- measurement

def measure(data, dc_fs):
    time = data["time"]
    clk = data["v(clk)"]
    int_rst = data["v(xdut.int_rst)"]
    release = release_time(time, clk, int_rst)

    # counted cycles, from rising clk edge to rising clk edge
    threshold = mid_level(clk)
    rises = crossings(time, clk, threshold, rising=True)
    falls = crossings(time, clk, threshold, rising=False)
    rises = rises[rises > release]
    needed = SKIP_CYCLES + COUNT_CYCLES
    if rises.size < needed + 1:
        raise BitstreamError(f"only {max(rises.size - 1, 0)} whole clk cycles after reset, "
                             f"{needed} needed")
    edges = rises[SKIP_CYCLES:needed + 1]
    again = crossings(time, int_rst, mid_level(int_rst), rising=True)
    if np.any((again > release) & (again < edges[-1])):
        raise BitstreamError("int_rst rises again before the counted window ends")

    bits = read_bits(time, data["v(dout)"], edges, falls, threshold)
    ones = float(np.mean(bits))
    idd = -wrdata.average(time, data["i(vdd)"], edges[0], edges[-1])
    return {
        "ones": ones,
        "ones_error": abs(ones - (1 + dc_fs) / 2),
        "idd_ua": idd * 1e6,
    }


def main(argv):
    path = record_path(argv)
    try:
        dc_fs = float(os.environ.get("SIGNOFF_DC_FS", "0.25"))
        figures = measure(load(path), dc_fs)
    except (BitstreamError, wrdata.WrdataError, ValueError) as error:
        print(f"bitstream.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
