#!/usr/bin/env python3
# ============================================================================
# model_bench.py  block simulations and the modulator model
# ============================================================================
"""Usage:
    model_bench.py sndr [--amplitude V] [--no-noise] [--keep-bits FILE]
    model_bench.py ones --dc-fs X --skip N --count M
                        [--start V1 V2 BIT --states FILE --state-cycles K]

Runs at the corner in SIGNOFF_* (signoff sets them) and prints name = value
lines for every block figure the model takes.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_margin  # noqa: E402
import sndr as sndr_measure  # noqa: E402
import spicerun  # noqa: E402

DECKS = ROOT / "model" / "decks"
MODEL_SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "model" / "model_tb.sv"]

FULL_SCALE = 0.5              # differential reference (V)
TCLK_NS = {1: 488.28125, 0: 3906.25}
CYCLES = 65536
RESET_CYCLES = 16
SKIP_CYCLES = 256             # dropped after the reset before the record
TONE_BIN = 53
SEED = 1
# Mismatch can put the comparator threshold tens of mV off, so a coarse
# pair of ramps finds it first and a fine pair, centred there, resolves it.
COARSE_CYCLES = 40            # decisions on each ramp of the coarse run
COARSE_SPAN = 60e-3           # its ramps run SPAN either side of zero (V)
COMPARATOR_CYCLES = 100       # decisions on each ramp of the fine run
COMPARATOR_SPAN = 2e-3        # SPAN either side of the coarse threshold (V)
SWEEP_MARKER = "swing_sweep"
SWING_POINTS = 17
SWING_POINTS_LOST = 3         # of 17, each failed point is printed as a figure
SWING_TOLERANCE = 0.01        # output against its split (V)
PARAMETER_FILE = "model_parameters.json"   # kept in SIGNOFF_DIR for the level sweep


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- corner

class Corner:
    def __init__(self):
        names = ("CORNER", "VDD", "TEMP", "SPEED", "DIR", "HEADER", "NETLIST")
        missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        speed = float(os.environ["SIGNOFF_SPEED"])
        if speed not in (0.0, 1.0):
            raise BenchError(f"SIGNOFF_SPEED is {speed}, not 0 or 1")
        self.speed = int(speed)


# ---------------------------------------------------------------- ngspice

def run_deck(corner, name, text, sweep_marker=None):
    """Write a deck into its own folder under SIGNOFF_DIR, run it, return the folder and log.

    Error lines after sweep_marker in the log belong to sweep points whose
    operating point failed. The caller drops those points.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spicerun.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    checked = log.split(sweep_marker)[0] if sweep_marker and sweep_marker in log else log
    for line in checked.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "Reference value" not in line:
            raise BenchError(f"{name}: {line.strip()}")
        if "timestep too small" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return folder, log


def deck_from_template(corner, template):
    text = (DECKS / template).read_text()
    text = text.replace("@HEADER@", str(corner.header)).replace("@NETLIST@", str(corner.netlist))
    text = text.replace("@ROOT@", str(ROOT))
    return flat_core_nodes(text, corner.netlist)


def deck_from_bench(corner, bench):
    """A loop deck of benches/ with the kit and cells of this corner in place of its own."""
    text = spicerun.assemble((ROOT / "benches" / bench).read_text(), corner.header, corner.netlist)
    return flat_core_nodes(text, corner.netlist)


def flat_core_nodes(text, netlist):
    """Name the op-amp nodes of an extracted core as its flat netlist does (xota_NAME)."""
    if not core_is_extracted(netlist):
        return text
    cores = re.findall(r"^(x\w+)\s.*\bint1_core\s*$", text, re.MULTILINE | re.IGNORECASE)
    for core in cores:
        text = re.sub(rf"\b{core}\.xota\.", f"{core}.xota_", text, flags=re.IGNORECASE)
    return text


def core_body(netlist):
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+int1_core\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist}: no int1_core")
    return match.group(0)


def core_is_extracted(netlist):
    return not re.search(r"^xota\s", core_body(netlist), re.MULTILINE | re.IGNORECASE)


def read_table(path):
    """Columns of a wrdata file by name; a complex vector gives two columns."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: non-finite value")
    return {name: rows[:, index] for index, name in enumerate(names)}


# ---------------------------------------------------------------- op-amp figures

def gain_table(points):
    """Swept points as (output V, gain dB) pairs in rising order of output,
    which the model interpolates and holds beyond the ends."""
    table = sorted((float(swing), float(gain)) for swing, gain in points)
    if len(table) < 2:
        raise BenchError(f"{len(table)} swing points, at least 2 needed")
    if any(later[0] - earlier[0] < 1e-4 for earlier, later in zip(table, table[1:])):
        raise BenchError("two swing points at the same output")
    if not all(math.isfinite(value) for point in table for value in point):
        raise BenchError("non-finite swing point")
    return table


def table_gain(table, output):
    swing = [point[0] for point in table]
    gain = [point[1] for point in table]
    return float(np.interp(output, swing, gain))


def noise_fit(frequency, density):
    """White level (V^2/Hz) and 1/f corner (Hz) of an input-referred spectrum.

    The white level is the lowest density below 10 MHz, the corner comes from
    the flicker part at 1 kHz, where S = Sw (1 + fc/f).
    """
    power = density ** 2
    usable = frequency <= 10e6
    white = float(np.min(power[usable]))
    at_1k = float(np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(power))))
    corner = (at_1k / white - 1.0) * 1e3
    return white, max(corner, 0.0)


def opamp_figures(corner, stage):
    name = f"opamp{stage}"
    folder, log = run_deck(corner, name, deck_from_template(corner, f"{name}.sp"),
                           sweep_marker=SWEEP_MARKER)
    operating = read_table(folder / "opamp_op.dat")

    points, failed = swing_points(log, name)
    table = gain_table(points)

    noise = read_table(folder / "opamp_noise.dat")
    white, flicker_corner = noise_fit(noise["frequency"], noise["inoise_spectrum"])
    cin = float(read_table(folder / "opamp_cin.dat")["cin"][0])
    return {
        "gain": table,
        "gain_db": table_gain(table, 0.0),
        "gain_min_db": min(point[1] for point in points),
        "vos": float(operating["vos"][0]),
        "cm_error": float(operating["cm_error"][0]),
        "white": white,
        "flicker_corner": flicker_corner,
        "cin": cin,
        "swing_failed": failed,
    }


def swing_points(log, name):
    """(output, gain dB) pairs of the swing sweep, and the number of points
    whose operating point failed. Such a point prints no output voltage, or
    one that is not its split, as when the fallback transient stopped short."""
    points, failed = [], 0
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "swing_point":
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{name}: garbled line {line!r}") from None
        if len(numbers) == 2:
            failed += 1
        elif len(numbers) != 3:
            raise BenchError(f"{name}: garbled line {line!r}")
        elif abs(numbers[1] - numbers[0]) > SWING_TOLERANCE:
            failed += 1
        else:
            points.append((numbers[1], numbers[2]))
    if len(points) + failed != SWING_POINTS:
        raise BenchError(f"{name}: {len(points) + failed} swing points, {SWING_POINTS} expected")
    if failed > SWING_POINTS_LOST or not any(abs(point[0]) < 0.05 for point in points):
        raise BenchError(f"{name}: {failed} swing points without an operating point")
    return points, failed


# ---------------------------------------------------------------- loop figures

def loop_figures(corner, stage):
    name = f"loop{stage}"
    folder, _ = run_deck(corner, name, deck_from_bench(corner, f"int{stage}_loop.sp"))
    try:
        frequency, dm = loop_margin.load(str(folder / "loop_dm.dat"), ["t_p2"])
        margin, crossing = loop_margin.phase_margin(frequency, dm["t_p2"])
    except loop_margin.LoopError as problem:
        raise BenchError(f"{name}: {problem}") from None
    return {"pm": margin, "fc": crossing}


# ---------------------------------------------------------------- slew

def slew_rates(time, vout, edges):
    """Slope of each edge between 20 and 80 % of its step, in V/s of the
    differential output, as (rising, falling).

    Each level counts from the last time the output was below it, so the
    feedthrough kick and any ringing before the output stays past a level
    are left out.
    """
    rates = {}
    for index, start in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        window = (time >= start) & (time < stop)
        t, v = time[window], vout[window]
        if len(t) < 10:
            raise BenchError("too few points after an edge")
        initial = float(vout[time < start][-1])
        final = float(v[-1])
        step = final - initial
        if abs(step) < 0.1:
            raise BenchError(f"edge at {start * 1e9:.0f} ns moves the output by {step:.3f} V")
        progress = (v - initial) / step
        crossings = []
        for level in (0.2, 0.8):
            below = np.nonzero(progress < level)[0]
            if len(below) == 0 or below[-1] + 1 >= len(t):
                raise BenchError(f"edge at {start * 1e9:.0f} ns does not stay past {level:.0%}")
            crossings.append(t[below[-1] + 1])
        duration = crossings[1] - crossings[0]
        if duration <= 0:
            raise BenchError(f"edge at {start * 1e9:.0f} ns has no 20 to 80 % interval")
        rates["rise" if step > 0 else "fall"] = 0.6 * abs(step) / duration
    if set(rates) != {"rise", "fall"}:
        raise BenchError("slew run lacks a rising or a falling edge")
    return rates["rise"], rates["fall"]


def slew_figures(corner, stage):
    name = f"slew{stage}"
    folder, _ = run_deck(corner, name, deck_from_template(corner, f"{name}.sp"))
    table = read_table(folder / "slew.dat")
    t_fall_edge = 1.7e-6 if corner.speed else 8.2e-6
    rise, fall = slew_rates(table["time"], table["vout"], [0.2e-6, t_fall_edge])
    return {"rise": rise, "fall": fall}


# ---------------------------------------------------------------- comparator

def comparator_thresholds(time, q, ramp, tclk, cycles, vdd):
    """Input at which q turns high on the rising ramp and low on the falling one.

    Each threshold is the midpoint between the last decision against the
    ramp's direction and the one after it, so a few decisions that dither
    near the threshold count with it. Returns (offset, hysteresis) in V.
    """
    edges = tclk / 4 + np.arange(2 * cycles) * tclk + 0.5e-9
    if edges[-1] + 0.45 * tclk > time[-1]:
        raise BenchError("comparator run ends before its last decision")
    level = np.interp(edges, time, ramp)
    decision = np.interp(edges + 0.45 * tclk, time, q) > vdd / 2
    thresholds = []
    for half, wanted in ((slice(0, cycles), True), (slice(cycles, 2 * cycles), False)):
        part, values = decision[half], level[half]
        against = np.nonzero(part != wanted)[0]
        if len(against) == 0 or against[-1] + 1 >= cycles or part[0] == wanted:
            raise BenchError("comparator decisions do not turn on a ramp")
        last = against[-1]
        thresholds.append(0.5 * (values[last] + values[last + 1]))
    rising, falling = thresholds
    return 0.5 * (rising + falling), rising - falling


def ramp_deck(text, cycles, span, centre):
    """The comparator deck with its ramp's decisions, span and centre set."""
    for name, value in (("cycles", f"{cycles}"), ("vspan", f"{span:.9g}"),
                        ("vcentre", f"{centre:.9g}")):
        text, found = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}",
                              text, flags=re.MULTILINE)
        if found != 1:
            raise BenchError(f"comparator deck has {found} .param {name} lines")
    return text


def comparator_figures(corner):
    template = deck_from_template(corner, "comparator.sp")
    tclk = TCLK_NS[corner.speed] * 1e-9
    centre = 0.0
    for name, cycles, span in (("comparator_coarse", COARSE_CYCLES, COARSE_SPAN),
                               ("comparator", COMPARATOR_CYCLES, COMPARATOR_SPAN)):
        folder, _ = run_deck(corner, name, ramp_deck(template, cycles, span, centre))
        table = read_table(folder / "comparator.dat")
        offset, hysteresis = comparator_thresholds(
            table["time"], table["v(q)"], table["v(ramp)"], tclk, cycles, corner.vdd)
        centre = offset
    return {"offset": offset, "hysteresis": hysteresis}


# ---------------------------------------------------------------- virtual ground

def plate_wiring(netlist, plate="vgp", skip=("outp", "topp", "gp")):
    """Extracted capacitance from a plate net of int1_core to nets other than
    its own Ci, Cs and gate, in F."""
    total = 0.0
    found = False
    for line in core_body(netlist).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        if plate in nodes:
            found = True
            other = (nodes - {plate}) or {plate}
            if other & set(skip):
                continue
            total += spice_number(fields[3])
    if not found:
        raise BenchError(f"{netlist}: int1_core has no extracted capacitance on {plate}; "
                         "is it the schematic?")
    return total


def wire_between(netlist, first, second):
    """Extracted wiring capacitance of int1_core between two nets, in F."""
    total = 0.0
    for line in core_body(netlist).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        if {fields[1].lower(), fields[2].lower()} == {first, second}:
            total += spice_number(fields[3])
    return total


def ratio_wiring(netlist):
    """Extracted wiring in parallel with Cs1 and Ci1 for a differential
    charge, each the mean of both sides less the coupling across, in F.

    The wiring beside Ci1 slows the integrator and the wiring beside Cs1
    speeds it, so the model takes both into the capacitor ratio.
    """
    sampling = 0.5 * (wire_between(netlist, "topp", "botp") + wire_between(netlist, "topn", "botn")
                      - wire_between(netlist, "topp", "botn") - wire_between(netlist, "topn", "botp"))
    integrating = 0.5 * (wire_between(netlist, "vgp", "outp") + wire_between(netlist, "vgn", "outn")
                         - wire_between(netlist, "vgp", "outn") - wire_between(netlist, "vgn", "outp"))
    return sampling, integrating


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * suffixes.get(suffix[:1], 1.0)


# ---------------------------------------------------------------- model parameters

def block_figures(corner):
    figures = {}
    for stage in (1, 2):
        figures[f"opamp{stage}"] = opamp_figures(corner, stage)
        figures[f"loop{stage}"] = loop_figures(corner, stage)
        figures[f"slew{stage}"] = slew_figures(corner, stage)
    figures["comparator"] = comparator_figures(corner)
    figures["cp1_wire"] = plate_wiring(corner.netlist)
    figures["cs1_wire"], figures["ci1_wire"] = ratio_wiring(corner.netlist)
    return figures


# Switch and wire parts of each virtual ground, which the op-amp decks do not
# see: top-plate and reset switch drains, and the int2 wire estimate.
SWITCH_CAP_INT1 = 2 * 4e-15
SWITCH_CAP_INT2 = 2 * 1.5e-15 + 10e-15


def model_parameters(corner, figures, noise):
    opamp1, opamp2 = figures["opamp1"], figures["opamp2"]
    cp1 = opamp1["cin"] + figures["cp1_wire"] + SWITCH_CAP_INT1
    cp2 = opamp2["cin"] + SWITCH_CAP_INT2
    parameters = {
        "CP1": cp1,
        "CP2": cp2,
        "CS1_WIRE": figures["cs1_wire"],
        "CI1_WIRE": figures["ci1_wire"],
        "GAIN1_TABLE": opamp1["gain"],
        "GAIN2_TABLE": opamp2["gain"],
        "FC1": figures["loop1"]["fc"],
        "PM1": figures["loop1"]["pm"],
        "FC2": figures["loop2"]["fc"],
        "PM2": figures["loop2"]["pm"],
        "SR1_RISE": figures["slew1"]["rise"],
        "SR1_FALL": figures["slew1"]["fall"],
        "SR2_RISE": figures["slew2"]["rise"],
        "SR2_FALL": figures["slew2"]["fall"],
        "VOS_CMP": figures["comparator"]["offset"],
        "HYST_CMP": figures["comparator"]["hysteresis"],
        "VOS1": opamp1["vos"],
        "VOS2": opamp2["vos"],
        "TEMP_C": corner.temp,
        "SV1_WHITE": opamp1["white"],
        "F1_CORNER": opamp1["flicker_corner"],
        "SV2_WHITE": opamp2["white"],
        "F2_CORNER": opamp2["flicker_corner"],
        "NOISE_ON": 1 if noise else 0,
        "SEED": SEED,
    }
    return parameters


def printed_figures(figures):
    opamp1, opamp2 = figures["opamp1"], figures["opamp2"]
    return [
        ("int1_cm_error_mv", 1000 * opamp1["cm_error"]),
        ("int1_gain_db", opamp1["gain_db"]),
        ("int1_gain_min_db", opamp1["gain_min_db"]),
        ("int1_swing_points_failed", opamp1["swing_failed"]),
        ("int1_cin_ff", 1e15 * opamp1["cin"]),
        ("int1_plate_wire_ff", 1e15 * figures["cp1_wire"]),
        ("int1_cs_wire_ff", 1e15 * figures["cs1_wire"]),
        ("int1_ci_wire_ff", 1e15 * figures["ci1_wire"]),
        ("int1_crossover_mhz", figures["loop1"]["fc"] / 1e6),
        ("int1_pm_deg", figures["loop1"]["pm"]),
        ("int1_slew_rise_v_per_us", figures["slew1"]["rise"] / 1e6),
        ("int1_slew_fall_v_per_us", figures["slew1"]["fall"] / 1e6),
        ("int1_vos_uv", 1e6 * opamp1["vos"]),
        ("int1_noise_white_nv", 1e9 * math.sqrt(opamp1["white"])),
        ("int1_flicker_corner_khz", opamp1["flicker_corner"] / 1e3),
        ("int2_cm_error_mv", 1000 * opamp2["cm_error"]),
        ("int2_gain_db", opamp2["gain_db"]),
        ("int2_gain_min_db", opamp2["gain_min_db"]),
        ("int2_swing_points_failed", opamp2["swing_failed"]),
        ("int2_cin_ff", 1e15 * opamp2["cin"]),
        ("int2_crossover_mhz", figures["loop2"]["fc"] / 1e6),
        ("int2_pm_deg", figures["loop2"]["pm"]),
        ("int2_slew_rise_v_per_us", figures["slew2"]["rise"] / 1e6),
        ("int2_slew_fall_v_per_us", figures["slew2"]["fall"] / 1e6),
        ("int2_vos_uv", 1e6 * opamp2["vos"]),
        ("int2_noise_white_nv", 1e9 * math.sqrt(opamp2["white"])),
        ("int2_flicker_corner_khz", opamp2["flicker_corner"] / 1e3),
        ("comparator_offset_uv", 1e6 * figures["comparator"]["offset"]),
        ("comparator_hysteresis_uv", 1e6 * figures["comparator"]["hysteresis"]),
    ]


# ---------------------------------------------------------------- Icarus

def write_parameters(path, parameters):
    """A module of defparams; a table goes to a file of its own beside it."""
    path = pathlib.Path(path)
    lines = ["module corner_parameters;"]
    for name, value in parameters.items():
        if isinstance(value, (list, tuple)):
            table = path.with_name(f"{path.stem}_{name.lower()}.txt")
            table.write_text("".join(f"{row[0]:.9e} {row[1]:.9e}\n" for row in value))
            lines.append(f'    defparam model_tb.dut.{name} = "{table}";')
        elif isinstance(value, int):
            lines.append(f"    defparam model_tb.dut.{name} = {value};")
        else:
            lines.append(f"    defparam model_tb.dut.{name} = {value:.9e};")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, speed, arguments, label):
    """Compile and run model_tb with the corner's parameters, return the bits."""
    folder = pathlib.Path(folder).resolve()
    parameter_file = folder / f"{label}_parameters.sv"
    write_parameters(parameter_file, parameters)
    binary = folder / f"{label}.vvp"
    bits_file = folder / f"{label}_bits.txt"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + \
        [str(source) for source in MODEL_SOURCES] + [str(parameter_file)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    command = ["vvp", "-n", str(binary), f"+tclk_ns={TCLK_NS[speed]}",
               f"+out={bits_file}", f"+reset_cycles={RESET_CYCLES}"] + arguments
    # vvp runs in the folder, so that a model stopped at time zero leaves no
    # default bits file in the project.
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError(f"vvp exited with {result.returncode}: {result.stdout.strip()[-200:]}")
    states = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(v[12]_peak) = ([-+0-9.eE]+)", line.strip())
        if match:
            states[match.group(1)] = float(match.group(2))
    try:
        bits = sndr_measure.load_bits(bits_file)
    except sndr_measure.BitstreamError as problem:
        raise BenchError(str(problem)) from None
    return bits, states


def sine_sndr(folder, parameters, speed, amplitude, label="sine"):
    bits, states = run_model(folder, parameters, speed,
                             ["+mode=sine", f"+amplitude={amplitude}", f"+tone_bin={TONE_BIN}",
                              f"+tone_cycles={CYCLES}", f"+cycles={CYCLES + SKIP_CYCLES}"],
                             label)
    record = bits[SKIP_CYCLES:]
    if len(record) != CYCLES:
        raise BenchError(f"{len(record)} bits recorded, {CYCLES} expected")
    try:
        value, tone = sndr_measure.sndr(sndr_measure.bits_to_levels(record), tone=TONE_BIN)
    except sndr_measure.BitstreamError as problem:
        raise BenchError(f"model bitstream: {problem}") from None
    return value, tone, states, record


# ---------------------------------------------------------------- commands

def print_figures(figures):
    for name, value in printed_figures(figures):
        print(f"{name} = {value:.4g}")
    print(f"# comparator thresholds are resolved to {2e6 * COMPARATOR_SPAN / COMPARATOR_CYCLES:.0f}"
          " uV, the fine ramp's step")


def command_sndr(corner, options):
    figures = block_figures(corner)
    parameters = model_parameters(corner, figures, noise=not options.no_noise)
    (corner.folder / PARAMETER_FILE).write_text(json.dumps(parameters, indent=1) + "\n")
    print_figures(figures)
    value, tone, states, record = sine_sndr(corner.folder, parameters, corner.speed,
                                            options.amplitude)
    # The bitstream stays in the run folder for the datasheet's spectrum.
    bits_text = "".join(f"{int(b)}\n" for b in record)
    (corner.folder / "bits.txt").write_text(bits_text)
    if options.keep_bits:
        pathlib.Path(options.keep_bits).write_text(bits_text)
    print(f"int1_peak_v = {states.get('v1_peak', float('nan')):.4g}")
    print(f"int2_peak_v = {states.get('v2_peak', float('nan')):.4g}")
    print(f"tone_bin = {tone}")
    note = "" if options.no_noise else ", an estimate: kT/C and op-amp noise from .noise"
    print(f"# SNDR at {20 * math.log10(options.amplitude / FULL_SCALE):.1f} dBFS{note}")
    print(f"sndr_db = {value:.2f}")
    return 0


def command_ones(corner, options):
    figures = block_figures(corner)
    parameters = model_parameters(corner, figures, noise=True)
    print_figures(figures)
    bits, _ = run_model(corner.folder, parameters, corner.speed,
                        ["+mode=dc", f"+dc={options.dc_fs * FULL_SCALE}",
                         f"+cycles={options.skip + options.count}"], "ones")
    if len(bits) != options.skip + options.count:
        raise BenchError(f"{len(bits)} bits, {options.skip + options.count} expected")
    ones = float(np.mean(bits[options.skip:]))
    print("# ones-density of the model, with its noise an estimate")
    print(f"model_ones = {ones:.4f}")

    # noiseless run from the transistors' states at their first p2 end
    if options.states:
        quiet = dict(parameters, NOISE_ON=0)
        v1, v2, bit = options.start
        run_model(corner.folder, quiet, corner.speed,
                  ["+mode=dc", f"+dc={options.dc_fs * FULL_SCALE}",
                   f"+cycles={options.state_cycles}", f"+states={options.states}",
                   f"+v1_start={v1:.9e}", f"+v2_start={v2:.9e}", f"+d_start={int(bit)}"],
                  "states")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sine = commands.add_parser("sndr")
    sine.add_argument("--amplitude", type=float, default=FULL_SCALE / 2,
                      help="differential peak (V), 0.25 for -6 dBFS")
    sine.add_argument("--no-noise", action="store_true")
    sine.add_argument("--keep-bits")
    dc = commands.add_parser("ones")
    dc.add_argument("--dc-fs", type=float, required=True)
    dc.add_argument("--skip", type=int, required=True)
    dc.add_argument("--count", type=int, required=True)
    dc.add_argument("--start", type=float, nargs=3, metavar=("V1", "V2", "BIT"),
                    help="integrator states (V, differential) and decision to start from")
    dc.add_argument("--states", help="file for the states of the run from --start")
    dc.add_argument("--state-cycles", type=int, default=0)
    options = parser.parse_args(argv)

    try:
        corner = Corner()
        if options.command == "sndr":
            return command_sndr(corner, options)
        if options.count <= 0 or options.skip < 0:
            raise BenchError("--count must be positive and --skip not negative")
        if options.states and (options.start is None or options.state_cycles <= 0
                               or options.start[2] not in (0.0, 1.0)):
            raise BenchError("--states needs --start V1 V2 BIT (0 or 1) and --state-cycles")
        return command_ones(corner, options)
    except (BenchError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
