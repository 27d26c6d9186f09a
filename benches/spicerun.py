#!/usr/bin/env python3
# ============================================================================
# spicerun.py  run a plain deck from a command bench
# ============================================================================
"""Assemble a deck against $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run it.

A command bench gets the kit's models at its corner in the header and the
listed cells (drawn ones extracted) in the netlist. The deck keeps its own
defaults for the row parameters and includes the levels above the leaf
cells itself, as it does when run by hand.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class SpiceRunError(Exception):
    pass


def subckt_names(netlist_text):
    return {match.lower() for match in
            re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def param_names(header_text):
    return {match.lower() for match in
            re.findall(r"^\s*\.param\s+(\w+)\s*=", header_text, re.M | re.I)}


def assemble(deck_text, header_path, netlist_path, root=ROOT):
    """The deck with the header and netlist in front of its own lines.

    Includes of cells that the netlist holds are dropped, the others get
    absolute paths, and .param lines that the header sets are dropped so
    that the row's value is the one simulated. $ROOT stands for the
    project's root, as in a deck that signoff runs, and an included file
    that names it is written into the deck with the path filled in.
    """
    header_path = Path(header_path)
    netlist_path = Path(netlist_path)
    held = subckt_names(netlist_path.read_text())
    fixed = param_names(header_path.read_text())
    lines = deck_text.splitlines()
    if not lines:
        raise SpiceRunError("empty deck")

    body = []
    for line in lines[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = Path(include.group(1).strip("'\""))
            if path.stem.lower() in held:
                continue
            if not path.is_absolute():
                path = root / path
            if not path.is_file():
                raise SpiceRunError(f"deck includes a missing file {path}")
            text = path.read_text()
            if "$ROOT" in text:
                body.extend(rooted(text, root).splitlines())
            else:
                body.append(f".include {path}")
            continue
        param = re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.I)
        if param and param.group(1).lower() in fixed:
            continue
        body.append(rooted(line, root))

    return "\n".join([lines[0],
                      f".include {header_path}",
                      f".include {netlist_path}"] + body) + "\n"


def rooted(text, root):
    return text.replace("$ROOT", str(Path(root).resolve()))


def shorter_step(deck_text, scale):
    """The deck with the step limit of its .tran line scaled by scale."""
    lines = deck_text.splitlines()
    found = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            if len(fields) != 5:
                raise SpiceRunError(f"the .tran line has no step limit: {line}")
            fields[4] = "{(%s)*%g}" % (fields[4].strip("{}"), scale)
            lines[number] = " ".join(fields)
            found += 1
    if found != 1:
        raise SpiceRunError(f"{found} .tran lines, one expected")
    return "\n".join(lines) + "\n"


def spiceinit():
    """Our own .spiceinit: one thread, and the kit's OSDI models from its own file.

    Any XSPICE device (the bridges and d_cosim of dsm_ctrl) makes ngspice
    cut trtol from 7 to 1 for the whole circuit and multiply the analog time
    points. xtrtol keeps the default.
    """
    kit = PDK_ROOT / "ihp-sg13g2"
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceRunError(f"the kit's {source} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"]
    for line in source.read_text().splitlines():
        if line.strip().startswith("osdi"):
            lines.append(line.replace("$PDK_ROOT/$PDK", str(kit))
                         .replace("$PDK_ROOT", str(PDK_ROOT)))
    return "\n".join(lines) + "\n"


def run(deck_path, header_path, netlist_path, folder, name, timeout, retry_scale=None):
    """Run one deck in folder; the log is name.log. Errors raise.

    With retry_scale, a run that stops with 'timestep too small' runs once
    more with its step limit scaled by retry_scale, as name_retry.
    Returns the log text and the number of retries.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text = assemble(Path(deck_path).read_text(), header_path, netlist_path)
    try:
        return once(text, folder, name, timeout), 0
    except SpiceRunError as error:
        if retry_scale is None or "timestep too small" not in str(error):
            raise
    return once(shorter_step(text, retry_scale), folder, f"{name}_retry", timeout), 1


def once(text, folder, name, timeout):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if re.search(r"timestep too small", text, re.I):
        raise SpiceRunError(f"ngspice stopped with 'timestep too small', see {log}")
    if result.returncode != 0:
        raise SpiceRunError(f"ngspice exited with {result.returncode}, see {log}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"doAnalyses: .*failed"):
        if re.search(pattern, text, re.M | re.I):
            raise SpiceRunError(f"ngspice reported a failed run, see {log}")
    # A co-simulation whose image cannot be loaded leaves its outputs at 0
    # and the transient goes on, so its messages fail the run.
    for pattern in (r"Unable to open input file", r"mismatched XSPICE/co-simulator"):
        if re.search(pattern, text, re.I):
            raise SpiceRunError(f"the logic co-simulation did not start, see {log}")
    if re.search(r"Reducing trtol", text):
        raise SpiceRunError(f"ngspice cut trtol for XSPICE devices, see {log}")
    return text
