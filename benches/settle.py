#!/usr/bin/env python3
# ============================================================================
# settle.py  integrator settling time after a reference step
# ============================================================================

import os
import sys

import numpy as np

# wrdata columns: time, differential output, time, p2, time, differential
# reference
DATA_FILE = "int1_step.txt"
TOLERANCE = 1e-3          # fraction of the step
MIN_REF_STEP = 0.1        # V, smallest reference step accepted
MIN_OUT_STEP = 1e-3       # V, smallest output step accepted
END_LEVEL = 0.9           # p2 level, as a fraction of its swing, that ends the window


class MeasureError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.shape[1] < 6 or data.shape[0] < 10:
        raise MeasureError(f"{path}: expected 6 columns and 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 3], data[:, 5]


def crossing(time, signal, level, rising, after):
    above = signal >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        return None
    i = edges[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def settle_time(time, output, phase, reference, tolerance=TOLERANCE):
    high, low = phase.max(), phase.min()
    if high - low < 0.5:
        raise MeasureError("p2 does not switch")
    half = 0.5 * (high + low)

    ref_shift = reference - reference[0]
    ref_step = ref_shift[np.argmax(np.abs(ref_shift))]
    if abs(ref_step) < MIN_REF_STEP:
        raise MeasureError("no reference step")
    moved = np.nonzero(np.abs(ref_shift) > 0.5 * abs(ref_step))[0]
    t_step = time[moved[0]]

    t_rise = crossing(time, phase, half, True, t_step)
    if t_rise is None:
        raise MeasureError("no p2 rise after the reference step")
    t_fall = crossing(time, phase, low + END_LEVEL * (high - low), False, t_rise)
    if t_fall is None:
        raise MeasureError("p2 does not fall after the step")

    v_start = np.interp(t_rise, time, output)
    v_final = np.interp(t_fall, time, output)
    step = v_final - v_start
    if abs(step) < MIN_OUT_STEP:
        raise MeasureError(f"output step of {step:.3g} V is too small")
    band = tolerance * abs(step)

    window = (time >= t_rise) & (time <= t_fall)
    t_win = np.concatenate(([t_rise], time[window], [t_fall]))
    v_win = np.concatenate(([v_start], output[window], [v_final]))
    outside = np.nonzero(np.abs(v_win - v_final) > band)[0]
    last = outside[-1]
    if last + 1 >= t_win.size:
        return t_fall - t_rise, step
    # entry into the band, interpolated
    error_out = abs(v_win[last] - v_final)
    error_in = abs(v_win[last + 1] - v_final)
    fraction = (error_out - band) / (error_out - error_in) if error_out > error_in else 1.0
    t_settle = t_win[last] + fraction * (t_win[last + 1] - t_win[last])
    return t_settle - t_rise, step


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, output, phase, reference = load(os.path.join(folder, DATA_FILE))
        settle, step = settle_time(time, output, phase, reference)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"step_mv = {step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
