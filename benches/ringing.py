#!/usr/bin/env python3
# ============================================================================
# ringing.py  overshoot and ringing of a small step
# ============================================================================

import os
import sys

import numpy as np

# wrdata columns: time, output held in p1, time, output held in p2, time,
# step marker
DATA_FILE = "int1_ring.txt"
PHASES = ("p1", "p2")
BASE_SPAN = 0.25          # fraction of the window after the step, taken before it as the start level
FINAL_SPAN = 0.2          # fraction of the record after the step used as the final level
BAND = 0.01               # fraction of the step, a ring lobe counts above it
MIN_MARKER = 0.1          # V, smallest marker step accepted
MIN_STEP = 1e-3           # V, smallest output step accepted
MAX_RIPPLE = 0.05         # fraction of the step allowed in the start and final spans


class MeasureError(Exception):
    pass


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if data.shape[1] != 6 or data.shape[0] < 20:
        raise MeasureError(f"{path}: expected 6 columns and 20 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, {"p1": data[:, 1], "p2": data[:, 3]}, data[:, 5]


def step_time(time, marker):
    shift = marker - marker[0]
    size = shift[np.argmax(np.abs(shift))]
    if abs(size) < MIN_MARKER:
        raise MeasureError("no step marker")
    # The step starts where the marker leaves its start level, so that the
    # start span holds no part of the response.
    moved = np.nonzero(np.abs(shift) > 0.01 * abs(size))[0]
    return time[max(moved[0] - 1, 0)], np.sign(size)


def lobes(time, error):
    """Peak of each excursion of the error between its zero crossings."""
    sign = np.sign(error)
    sign[sign == 0] = 1
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    bounds = np.concatenate(([0], edges, [error.size]))
    return [error[start:end][np.argmax(np.abs(error[start:end]))]
            for start, end in zip(bounds[:-1], bounds[1:])]


def response(time, output, t_step, marker_sign):
    t_end = time[-1]
    before = time <= t_step
    if np.count_nonzero(before) < 5 or t_end <= t_step:
        raise MeasureError("record does not span the step")

    base_span = (time >= t_step - BASE_SPAN * (t_end - t_step)) & before
    final_span = time >= t_end - FINAL_SPAN * (t_end - t_step)
    if np.count_nonzero(base_span) < 3 or np.count_nonzero(final_span) < 3:
        raise MeasureError("too few points before or after the step")
    v_start = output[base_span].mean()
    v_final = output[final_span].mean()
    step = v_final - v_start
    if abs(step) < MIN_STEP:
        raise MeasureError(f"output step of {step:.3g} V is too small")

    # A positive step at the op-amp gates moves the output down, so a step
    # that follows the marker is a wiring or sign fault.
    if np.sign(step) == marker_sign:
        raise MeasureError("output step has the sign of the marker")
    if np.ptp(output[base_span]) > MAX_RIPPLE * abs(step):
        raise MeasureError("output is not settled before the step")
    if np.ptp(output[final_span]) > MAX_RIPPLE * abs(step):
        raise MeasureError("output is not settled at the end of the record")

    # error in units of the step, positive beyond the final level
    after = time >= t_step
    error = (output[after] - v_final) / step
    reached = np.nonzero(error >= 0)[0]
    if reached.size == 0:
        raise MeasureError("output never reaches its final level")
    peaks = [abs(value) for value in lobes(time[after][reached[0]:], error[reached[0]:])]
    overshoot = max(0.0, peaks[0]) if peaks else 0.0
    counted = [value for value in peaks if value > BAND]
    decay = peaks[1] / peaks[0] if len(peaks) > 1 and peaks[0] > BAND else 0.0
    return {"overshoot": overshoot, "peaks": len(counted), "decay": decay, "step": step}


def measure(time, outputs, marker):
    t_step, marker_sign = step_time(time, marker)
    return {phase: response(time, outputs[phase], t_step, marker_sign) for phase in PHASES}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(*load(os.path.join(folder, DATA_FILE)))
    except MeasureError as error:
        print(f"ringing.py: {error}", file=sys.stderr)
        return 1
    for phase in PHASES:
        result = results[phase]
        print(f"overshoot_{phase}_pct = {100 * result['overshoot']:.3f}")
        print(f"peaks_{phase} = {result['peaks']}")
        print(f"decay_{phase} = {result['decay']:.4f}")
        print(f"step_{phase}_mv = {1000 * result['step']:.4f}")
    print(f"overshoot_pct = {100 * max(r['overshoot'] for r in results.values()):.3f}")
    print(f"ring_peaks = {max(r['peaks'] for r in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
