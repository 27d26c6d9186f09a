#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet plots of the op-amp and the first integrator
# ============================================================================
"""Usage: plots.py INT1_RUN DSM_RUN [OUT]

INT1_RUN and DSM_RUN are the output folders of `signoff run
signoff/int1.toml` and `signoff run signoff/dsm.toml` (build/signoff/int1
and build/signoff/dsm in CI). Writes opamp_bode.png and int1_step.png into
OUT (default doc/).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ("typical", "slow_cold", "fast_hot")


def table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    return {name: rows[:, column] for column, name in enumerate(names)}


def bode(int1_run, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        for speed, style in ((1, "-"), (0, "--")):
            path = Path(int1_run) / "spec" / "core_ac" / f"{corner}_speed_{speed}" / "core_ac.dat"
            if not path.is_file():
                raise FileNotFoundError(path)
            data = table(path)
            keep = data["frequency"] <= 1e8
            label = f"{corner}, {'2.048 MS/s' if speed else '256 kS/s'}"
            gain_axis.semilogx(data["frequency"][keep], data["gain"][keep], style, label=label)
            phase_axis.semilogx(data["frequency"][keep], data["phase"][keep], style)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=6, ncol=2)
    gain_axis.set_title("int1_core op-amp, extracted, open loop with its array")
    figure.tight_layout()
    figure.savefig(out / "opamp_bode.png", dpi=90)


def step(dsm_run, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        path = Path(dsm_run) / "spec" / "int1_step" / f"{corner}_speed_1" / "int1_step.txt"
        if not path.is_file():
            raise FileNotFoundError(path)
        rows = np.loadtxt(path)
        time, output, phase, reference = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]
        changed = time[np.nonzero(np.abs(reference - reference[0]) > 0.25)[0][0]]
        high = phase > 0.5 * phase.max()
        rises = time[1:][high[1:] & ~high[:-1]]
        step = rises[rises >= changed][0]
        keep = (time > step - 50e-9) & (time < step + 300e-9)
        axis.plot((time[keep] - step) * 1e9, output[keep], label=corner)
    axis.set_xlabel("time from the rise of p2 after the reference step (ns)")
    axis.set_ylabel("int1 output (V, differential)")
    axis.set_title("int1 step response, 2.048 MS/s, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "int1_step.png", dpi=90)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[3]) if len(argv) == 4 else DOC
    out.mkdir(parents=True, exist_ok=True)
    bode(argv[1], out)
    step(argv[2], out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
