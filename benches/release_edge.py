#!/usr/bin/env python3
# ============================================================================
# release_edge.py  rising CLK edges from RST_N to the release
# ============================================================================
"""Usage: release_edge.py [FILE]   (default $SIGNOFF_DIR/modulator.dat)

Prints release_edges, the number of rising CLK edges after RST_N rises up
to and including the one on which int_rst falls.
"""

import sys

import numpy as np

import bitstream
import wrdata

COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(xdut.int_rst)")

# int_rst leaves dsm_ctrl's register a flip-flop delay after its CLK edge,
# so an edge counts when it comes no later than this before the release.
CLOCK_TO_RELEASE_S = 5e-9


class ReleaseError(Exception):
    pass


def release_edges(data):
    time = data["time"]
    clk = data["v(clk)"]
    rst_n = data["v(rst_n)"]
    int_rst = data["v(xdut.int_rst)"]

    for name, value in (("clk", clk), ("rst_n", rst_n), ("int_rst", int_rst)):
        if value.max() - value.min() < 0.25 * (clk.max() - clk.min()) or value.max() <= value.min():
            raise ReleaseError(f"{name} never switches")

    pin = bitstream.crossings(time, rst_n, bitstream.mid_level(rst_n), rising=True)
    if pin.size == 0:
        raise ReleaseError("RST_N never rises")
    releases = bitstream.crossings(time, int_rst, bitstream.mid_level(int_rst), rising=False)
    releases = releases[releases > pin[0]]
    if releases.size == 0:
        raise ReleaseError("int_rst does not fall after RST_N rises")
    if int_rst[0] < bitstream.mid_level(int_rst):
        raise ReleaseError("int_rst is low before RST_N rises")

    rises = bitstream.crossings(time, clk, bitstream.mid_level(clk), rising=True)
    counted = rises[(rises > pin[0]) & (rises <= releases[0])]
    if counted.size == 0 or releases[0] - counted[-1] > CLOCK_TO_RELEASE_S:
        raise ReleaseError(f"int_rst falls at {releases[0]:.6g} s, not just after a CLK edge")
    return counted.size


def main(argv):
    try:
        edges = release_edges(wrdata.load(bitstream.record_path(argv), COLUMNS))
    except (ReleaseError, wrdata.WrdataError) as error:
        print(f"release_edge.py: {error}", file=sys.stderr)
        return 1
    print(f"release_edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
