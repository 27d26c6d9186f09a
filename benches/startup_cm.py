#!/usr/bin/env python3
# ============================================================================
# startup_cm.py  integrator common-mode error after power-up
# ============================================================================
"""Read startup.dat from the run folder and print cm_error_mv, idd_ua and
dout_errors.

Usage: startup_cm.py [FILE]   (default $SIGNOFF_DIR/startup.dat)
"""

import os
import sys

import numpy as np

import wrdata

SETTLE_CYCLES = 64
SUPPLY_CYCLES = 8
DOUT_CYCLES = 32
RAMP_DONE = 0.99
COLUMNS = ("time", "v(vdd)", "v(clk)", "v(xdut.int_rst)", "v(xdut.int1p)", "v(xdut.int1n)",
           "v(xdut.int2p)", "v(xdut.int2n)", "v(xdut.vcmo)", "v(xdut.d)", "v(dout)", "i(vdd)")
INTEGRATORS = {"int1": ("v(xdut.int1p)", "v(xdut.int1n)"),
               "int2": ("v(xdut.int2p)", "v(xdut.int2n)")}


class StartupError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load(path):
    return wrdata.load(path, COLUMNS)


def rising_crossings(time, value, level):
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, value, level):
    return rising_crossings(time, -value, -level)


# ---------------------------------------------------------------- measurement

def measure(data):
    """Worst |Vocm - vcmo| in mV of each integrator, mid-p1 and mid-p2 of
    the cycle that starts 64 clock cycles after the supply ramp ends, and
    the supply current in uA over the last 8 whole clock cycles. Neither
    stretch may hold the integrators in reset."""
    time = data["time"]
    supply = data["v(vdd)"]
    clk = data["v(clk)"]

    final = supply[-1]
    if final <= 0 or supply[0] > 0.5 * final:
        raise StartupError("vdd does not ramp up from 0 V")
    ramp_end = time[np.argmax(supply >= RAMP_DONE * final)]

    swing = clk.max() - clk.min()
    if swing < 0.5 * final:
        raise StartupError("clk never toggles")
    rises = rising_crossings(time, clk, clk.min() + swing / 2)
    rises = rises[rises > ramp_end]
    if rises.size < SETTLE_CYCLES + 2:
        raise StartupError(f"only {max(rises.size - 1, 0)} clk cycles after the ramp, "
                           f"{SETTLE_CYCLES + 1} needed")
    start, stop = rises[SETTLE_CYCLES], rises[SETTLE_CYCLES + 1]
    samples = np.array([start + 0.25 * (stop - start), start + 0.75 * (stop - start)])

    vcmo = np.interp(samples, time, data["v(xdut.vcmo)"])
    errors = {}
    for name, (positive, negative) in INTEGRATORS.items():
        common = 0.5 * (np.interp(samples, time, data[positive])
                        + np.interp(samples, time, data[negative]))
        errors[name] = float(np.max(np.abs(common - vcmo))) * 1e3

    # both judged stretches must lie after the hold of dsm_ctrl
    held = data["v(xdut.int_rst)"] > 0.5 * final
    for first, last in ((start, stop), (rises[-SUPPLY_CYCLES - 1], rises[-1])):
        inside = (time >= first) & (time <= last)
        if np.any(held[inside]) or np.interp(first, time, data["v(xdut.int_rst)"]) > 0.5 * final:
            raise StartupError(f"int_rst is high between {first:.4g} and {last:.4g} s")

    # ngspice gives the current that a supply delivers as negative
    idd = -wrdata.average(time, data["i(vdd)"], rises[-SUPPLY_CYCLES - 1], rises[-1]) * 1e6
    if idd <= 0:
        raise StartupError(f"supply current {idd:.4g} uA, the supply must deliver current")
    return errors, idd


def dout_errors(data):
    """Cycles among the last 32 whole clock cycles in which DOUT differs from
    the comparator decision that its register takes at the falling CLK edge.

    The latch output d changes just after CLK rises, so each decision is read
    halfway through the high phase, and DOUT halfway through the low phase
    that follows, when the register has taken it.
    """
    time = data["time"]
    clk = data["v(clk)"]
    level = 0.5 * data["v(vdd)"][-1]
    rises = rising_crossings(time, clk, level)
    falls = falling_crossings(time, clk, level)
    if rises.size < DOUT_CYCLES + 1:
        raise StartupError(f"only {max(rises.size - 1, 0)} clk cycles, {DOUT_CYCLES} needed "
                           "for DOUT")

    errors = 0
    for start, stop in zip(rises[-DOUT_CYCLES - 1:-1], rises[-DOUT_CYCLES:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise StartupError(f"cycle at {start:.4g} s has {inside.size} falling clk edges")
        decision = np.interp(0.5 * (start + inside[0]), time, data["v(xdut.d)"]) > level
        dout = np.interp(0.5 * (inside[0] + stop), time, data["v(dout)"]) > level
        errors += int(decision != dout)
    return errors


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    try:
        data = load(path)
        errors, idd = measure(data)
        register = dout_errors(data)
    except (StartupError, wrdata.WrdataError) as error:
        print(f"startup_cm.py: {error}", file=sys.stderr)
        return 1
    print(f"int1_cm_error_mv = {errors['int1']:.4g}")
    print(f"int2_cm_error_mv = {errors['int2']:.4g}")
    print(f"cm_error_mv = {max(errors.values()):.4g}")
    print(f"idd_ua = {idd:.4g}")
    print(f"dout_errors = {register}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
