# ============================================================================
# wrdata.py  reader and average of ngspice wrdata files
# ============================================================================
"""Read a file written with wr_singlescale and wr_vecnames set."""

import os

import numpy as np


class WrdataError(Exception):
    pass


def load(path, columns):
    """Return a dict of column name to array from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WrdataError(f"{path}: fewer than two data rows")

    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise WrdataError(f"{path}: header lacks {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: non-finite value")

    data = {name: table[:, names.index(name)] for name in columns}
    # ngspice writes a point twice at some breakpoints, so a repeated time
    # is dropped and only a step back in time is an error.
    if np.any(np.diff(data["time"]) < 0):
        raise WrdataError(f"{path}: time steps back")
    keep = np.append(np.diff(data["time"]) > 0, True)
    data = {name: values[keep] for name, values in data.items()}
    return data


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2)
    return area / (stop - start)
