#!/usr/bin/env python3
# ============================================================================
# state_match.py  integrator states of the transistors against the model
# ============================================================================
"""Usage: state_match.py MODULATOR_DAT MODEL_STATES

Cycle 0 is the first p2 end after the integrator reset falls, where the
model starts from the transistors' states and decision. Prints state_cycles,
the first later cycle whose bits differ, and int1_state_rms and
int2_state_rms, the rms state difference over the cycles up to it (at most
the first 32) as a fraction of the reference. int1_cm_move_mv is how far
the first integrator's output common mode moves from cycle 0 to cycle 32,
which the model does not follow.
"""

import math
import sys

import numpy as np

import bitstream
import wrdata

FULL_SCALE = 0.5              # differential reference (V)
READ_BEFORE = 1e-9            # state read this long before the rising CLK crossing
RMS_CYCLES = 32
COLUMNS = bitstream.COLUMNS + ("v(xdut.int1p)", "v(xdut.int1n)",
                               "v(xdut.int2p)", "v(xdut.int2n)")


class StateError(Exception):
    pass


# ---------------------------------------------------------------- transistors

def load(path):
    return wrdata.load(path, COLUMNS)


def transistor_record(data):
    """States at every p2 end from the first after the release, and the bit
    decided at each, as arrays v1, v2 (V, differential), cm1 (V, int1
    common mode) and bits.

    p2 ends a few gate delays after CLK rises (clkgen's NAND of the inverted
    CLK), so the state is read just before the rising CLK crossing. DOUT is
    read as the bitstream measurement reads it, between the falling CLK edge
    and the next rising one.
    """
    time = data["time"]
    clk = data["v(clk)"]
    int_rst = data["v(xdut.int_rst)"]
    release = bitstream.release_time(time, clk, int_rst)

    threshold = bitstream.mid_level(clk)
    rises = bitstream.crossings(time, clk, threshold, rising=True)
    falls = bitstream.crossings(time, clk, threshold, rising=False)
    rises = rises[rises > release + READ_BEFORE]
    again = bitstream.crossings(time, int_rst, bitstream.mid_level(int_rst), rising=True)
    again = again[again > release]
    if again.size:
        rises = rises[rises < again[0]]
    if rises.size < RMS_CYCLES + 2:
        raise StateError(f"only {max(rises.size - 2, 0)} cycles after the start, "
                         f"{RMS_CYCLES} needed")

    # one bit for each p2 end but the last
    bits = bitstream.read_bits(time, data["v(dout)"], rises, falls, threshold)

    read = rises[:-1] - READ_BEFORE
    v1 = np.interp(read, time, data["v(xdut.int1p)"] - data["v(xdut.int1n)"])
    v2 = np.interp(read, time, data["v(xdut.int2p)"] - data["v(xdut.int2n)"])
    cm1 = np.interp(read, time, 0.5 * (data["v(xdut.int1p)"] + data["v(xdut.int1n)"]))
    return {"v1": v1, "v2": v2, "cm1": cm1, "bits": bits}


def cm_move(transistor):
    """Move of int1's output common mode from cycle 0 to cycle 32, in mV."""
    cm1 = transistor["cm1"]
    if len(cm1) <= RMS_CYCLES or not np.all(np.isfinite(cm1[:RMS_CYCLES + 1])):
        raise StateError("no int1 common mode over the first cycles")
    return 1000 * (cm1[RMS_CYCLES] - cm1[0])


# ---------------------------------------------------------------- model

def load_model(path, cycles):
    """The model's v1, v2 and bit for cycles 1 to cycles, one line each."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise StateError(f"{path}: {error.strerror}") from None
    if len(lines) != cycles:
        raise StateError(f"{path}: {len(lines)} cycles, {cycles} expected")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 3 or fields[2] not in ("0", "1"):
            raise StateError(f"{path}:{number}: garbled line")
        try:
            rows.append((float(fields[0]), float(fields[1]), int(fields[2])))
        except ValueError:
            raise StateError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StateError(f"{path}: non-finite value")
    return {"v1": table[:, 0], "v2": table[:, 1], "bits": table[:, 2].astype(int)}


# ---------------------------------------------------------------- comparison

def compare(transistor, model):
    """First cycle whose bits differ, and the rms state differences as a
    fraction of full scale.

    transistor holds cycles 0 to N, model cycles 1 to N. The states of the
    cycle where the bits part still follow the same decisions, so they are
    counted. With no differing bit, state_cycles is N + 1.
    """
    cycles = len(model["bits"])
    if len(transistor["bits"]) != cycles + 1:
        raise StateError(f"{len(transistor['bits']) - 1} transistor cycles against "
                         f"{cycles} of the model")
    if cycles < RMS_CYCLES:
        raise StateError(f"only {cycles} cycles compared, {RMS_CYCLES} needed")
    for name in ("v1", "v2", "bits"):
        if len(transistor[name]) != cycles + 1 or len(model[name]) != cycles:
            raise StateError(f"{name} has the wrong length")
        if not np.all(np.isfinite(transistor[name])) or not np.all(np.isfinite(model[name])):
            raise StateError(f"{name} holds a non-finite value")

    parted = np.nonzero(transistor["bits"][1:] != model["bits"])[0]
    state_cycles = int(parted[0]) + 1 if parted.size else cycles + 1
    window = min(state_cycles, RMS_CYCLES, cycles)
    figures = {"state_cycles": state_cycles}
    for name in ("v1", "v2"):
        difference = transistor[name][1:window + 1] - model[name][:window]
        figures[f"int{name[1]}_state_rms"] = math.sqrt(np.mean(difference ** 2)) / FULL_SCALE
    return figures


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        transistor = transistor_record(load(argv[1]))
        model = load_model(argv[2], len(transistor["bits"]) - 1)
        figures = compare(transistor, model)
        figures["int1_cm_move_mv"] = cm_move(transistor)
    except (StateError, bitstream.BitstreamError, wrdata.WrdataError) as error:
        print(f"state_match.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
