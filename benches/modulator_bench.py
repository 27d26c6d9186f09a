#!/usr/bin/env python3
# ============================================================================
# modulator_bench.py  whole circuit beside the model at one DC input
# ============================================================================
"""Run benches/modulator.sp, measure it, and compare with the model.

Prints ones, ones_error and idd_ua of the transistors, model_ones of the
real-number model (block figures simulated here, at the same corner, input,
speed and counted window) and ones_delta, their difference. The model then
runs without noise from the transistors' integrator states at their first
p2 end after the release, and state_cycles, int1_state_rms and
int2_state_rms compare the two cycle by cycle.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import bitstream
import spicerun
import state_match
import wrdata

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 3600


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    return found


def python(script, *arguments, folder):
    result = subprocess.run([sys.executable, str(ROOT / script), *arguments],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{script} failed")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    dc_fs = os.environ.get("SIGNOFF_DC_FS", "0.25")

    # ------------------------------------------------------------ transistors
    # A Newton iterate that diverges at a clock edge stops a run now and then
    # with 'timestep too small' (design notes, section 1.4). Such a run is
    # made once more with a step limit 20 % shorter, and the retry is printed.
    _, retries = spicerun.run(ROOT / "benches" / "modulator.sp", header, netlist, folder,
                              "modulator", TIMEOUT_S, retry_scale=0.8)
    measured = figures(python("benches/bitstream.py", str(folder / "modulator.dat"),
                              folder=folder))
    measured.update(figures(python("benches/release_edge.py", str(folder / "modulator.dat"),
                                   folder=folder)))
    transistor = state_match.transistor_record(state_match.load(folder / "modulator.dat"))
    state_cycles = len(transistor["bits"]) - 1

    # ------------------------------------------------------------ model
    # The start states go in fixed point, because argparse takes a negative
    # number with an exponent for an option.
    states_file = folder / "model" / "model_states.txt"
    model_out = python("model/model_bench.py", "ones", "--dc-fs", dc_fs,
                       "--skip", str(bitstream.SKIP_CYCLES),
                       "--count", str(bitstream.COUNT_CYCLES),
                       "--start", f"{transistor['v1'][0]:.9f}", f"{transistor['v2'][0]:.9f}",
                       str(int(transistor["bits"][0])),
                       "--states", str(states_file), "--state-cycles", str(state_cycles),
                       folder=folder / "model")
    model = figures(model_out)
    agreement = state_match.compare(transistor,
                                    state_match.load_model(states_file, state_cycles))
    agreement["int1_cm_move_mv"] = state_match.cm_move(transistor)

    for name in ("ones", "ones_error", "idd_ua", "release_edges"):
        print(f"{name} = {measured[name]:.6g}")
    print(model_out.strip())
    print(f"ones_delta = {abs(measured['ones'] - model['model_ones']):.6g}")
    print(f"# model without noise from the transistors' states at cycle 0, "
          f"{state_cycles} cycles compared")
    print(f"start_int1_v = {transistor['v1'][0]:.6g}")
    print(f"start_int2_v = {transistor['v2'][0]:.6g}")
    for name, value in agreement.items():
        print(f"{name} = {value:.6g}")
    print(f"spice_retries = {retries}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, spicerun.SpiceRunError,
            state_match.StateError, bitstream.BitstreamError, wrdata.WrdataError,
            subprocess.TimeoutExpired) as error:
        print(f"modulator_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
