#!/usr/bin/env python3
# ============================================================================
# ctrl_flow.py  stock OpenROAD flow on dsm_ctrl, violations and slack
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": LIBS / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBS / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, timeout):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                env=env, timeout=timeout)
    if result.returncode != 0:
        fail(f"{command[0]} failed, see {log}")


def route_violations(text):
    """Detailed-route DRC count and antenna violations of the final pass."""
    drc = re.findall(r"Number of violations = (\d+)", text)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not drc or not nets or not pins:
        raise ValueError("no violation or antenna count in the detailed-route log")
    return int(drc[-1]) + int(nets[-1]) + int(pins[-1])


def slack(text, name):
    found = re.findall(rf"^{name} = (-?[0-9.]+(?:e-?\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} not found once in the timing log")
    return float(found[0])


def worst_slack(text):
    return min(slack(text, "setup_slack_ns"), slack(text, "hold_slack_ns"))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    env = dict(os.environ)
    env.update(CTRL_RTL=str(ROOT / "rtl" / "dsm_ctrl.sv"),
               CTRL_SDC=str(FLOW / "dsm_ctrl.sdc"),
               CTRL_FLOW_DIR=str(FLOW),
               NUM_CORES="1")

    # ------------------------------------------------------------ flow
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}"]
    run(make + ["clean_all"], work / "clean.log", env, 600)
    run(make + ["finish"], work / "flow.log", env, 1800)

    base = "ihp-sg13g2/dsm_ctrl/base"
    results = work / "results" / base
    logs = work / "logs" / base
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        fail("the detailed-route log is missing")
    try:
        violations = route_violations(route_log.read_text())
    except ValueError as error:
        fail(str(error))

    # ------------------------------------------------------------ timing
    figures = {}
    for corner, lib in CORNERS.items():
        env_sta = dict(env, CTRL_ODB=str(results / "6_final.odb"),
                       CTRL_FINAL_SDC=str(results / "6_final.sdc"),
                       CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_LIB=str(lib),
                       PLATFORM_DIR=str(Path(flow_home) / "platforms" / "ihp-sg13g2"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, env_sta, 600)
        try:
            text = log.read_text()
            figures[corner] = worst_slack(text)
        except ValueError as error:
            fail(f"{corner}: {error}")

    print(f"violations = {violations}")
    print(f"slow_slack_ns = {figures['slow']:.4f}")
    print(f"fast_slack_ns = {figures['fast']:.4f}")


if __name__ == "__main__":
    main()
