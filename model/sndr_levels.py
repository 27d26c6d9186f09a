#!/usr/bin/env python3
# ============================================================================
# sndr_levels.py  model SNDR over input level at three corners
# ============================================================================
"""Usage: sndr_levels.py [--out build/sndr_levels] [--jobs 2] [--from-run build/signoff/dsm]

Runs the model bench once per corner and speed through signoff sim, which
simulates the blocks and leaves the model parameters in its run folder, then
sweeps the input level with those parameters in Icarus. With --from-run it
takes the parameters that the model bench of a sign-off run left instead.
Writes levels.csv and the -6 dBFS bitstreams into the output folder.
"""

import argparse
import concurrent.futures
import csv
import json
import math
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SPEEDS = (1, 0)
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, 0)


def block_run(out, corner, speed):
    """signoff sim of the model bench; returns the parameters, or an error text."""
    folder = out / "runs" / f"{corner}_{speed}"
    command = ["signoff", "sim", "signoff/dsm.toml", "model", "--corner", corner,
               "--at", f"speed={speed}", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"signoff_{corner}_{speed}.log").write_text(result.stdout + result.stderr)
    found = list(folder.glob(f"spec/model/*/{model_bench.PARAMETER_FILE}"))
    if len(found) != 1:
        return None, f"no model parameters ({result.stdout.strip()[-300:]})"
    return json.loads(found[0].read_text()), None


def signoff_parameters(run, corner, speed):
    """The model parameters that a sign-off run's model bench left, or an error text."""
    path = run / "spec" / "model" / f"{corner}_speed_{speed}" / model_bench.PARAMETER_FILE
    if not path.is_file():
        return None, f"no model parameters in {path}"
    return json.loads(path.read_text()), None


def sweep(out, corner, speed, run=None):
    rows = []
    if run is None:
        parameters, problem = block_run(out, corner, speed)
    else:
        parameters, problem = signoff_parameters(run, corner, speed)
    if parameters is None:
        return [(corner, speed, level, "", problem) for level in LEVELS_DBFS]
    folder = out / "model" / f"{corner}_{speed}"
    folder.mkdir(parents=True, exist_ok=True)
    for level in LEVELS_DBFS:
        amplitude = model_bench.FULL_SCALE * 10 ** (level / 20)
        label = f"level_{-level}"
        try:
            value, _, _, record = model_bench.sine_sndr(folder, parameters, speed, amplitude,
                                                        label=label)
        except model_bench.BenchError as error:
            rows.append((corner, speed, level, "", str(error)))
            continue
        if level == -6:
            (out / f"bits_{corner}_{speed}.txt").write_text(
                "".join(f"{int(bit)}\n" for bit in record))
        rows.append((corner, speed, level, f"{value:.2f}", ""))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sndr_levels")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--from-run", help="take the block figures from this sign-off run "
                                          "of dsm.toml instead of simulating the blocks again")
    options = parser.parse_args(argv)
    run = (ROOT / options.from_run).resolve() if options.from_run else None
    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    cases = [(corner, speed) for corner in CORNERS for speed in SPEEDS]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for result in pool.map(lambda case: sweep(out, *case, run=run), cases):
            rows.extend(result)

    with open(out / "levels.csv", "w", newline="") as handle:
        handle.write("# written by model/sndr_levels.py (make sndr-levels), model SNDR, noise estimated\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "speed", "level_dbfs", "sndr_db", "error"])
        writer.writerows(rows)
    failed = [row for row in rows if row[4]]
    for row in rows:
        text = row[3] if row[3] else f"failed: {row[4]}"
        print(f"{row[0]:10s} speed={row[1]} {row[2]:4d} dBFS  {text}")
    print(f"# SNDR with kT/C and op-amp noise is an estimate; {len(failed)} of {len(rows)} "
          f"points failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
