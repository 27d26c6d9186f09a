#!/usr/bin/env python3
# ============================================================================
# ctrl_netlist.py  synthesise dsm_ctrl to SPICE and an Icarus image
# ============================================================================
"""Synthesise rtl/dsm_ctrl.sv to the kit's standard cells with Yosys and
write the gate netlist as a SPICE subcircuit of kit cell instances, and as
Verilog compiled with the kit's cell models into a vvp image for d_cosim.

Usage: ctrl_netlist.py OUTPUT.spice
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "dsm_ctrl.sv"
TOP = "dsm_ctrl"
CELLS_SUBCKT = "dsm_ctrl_cells"
COSIM_TOP = "dsm_ctrl_cosim"
INVERTED = ("int_rst", "store_rst")
PORTS = ("clk", "rst_n", "speed", "bit_in", "int_rst", "store_rst", "speed_sync", "dout")
SUPPLIES = ("vdd", "vss")

# Tie cells become the supply nets themselves, and fill or decap cells
# carry no transistors that a transient run needs.
TIES = {"sg13g2_tiehi": "vdd", "sg13g2_tielo": "vss"}
SKIPPED = re.compile(r"sg13g2_(fill|decap)_\d+$")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- kit files

def stdcell_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        raise NetlistError(f"no standard-cell library under {folder}")
    return folder


def subcircuit_pins(spice_path):
    """Pin order of every .subckt in the kit's standard-cell SPICE."""
    pins = {}
    for line in spice_path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# ---------------------------------------------------------------- synthesis

def synthesise(liberty, json_path, verilog_path, log_path):
    script = "; ".join([
        f"read_verilog -sv {SOURCE}",
        f"hierarchy -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
        f"write_verilog -noattr {verilog_path}",
    ])
    with open(log_path, "w") as log:
        result = subprocess.run(["yosys", "-p", script], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed, see {log_path}")


# ---------------------------------------------------------------- netlist

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def net_names(module):
    """Name of every bit: ports and public nets first, then Yosys's own."""
    names = {}
    hidden = 0
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if net.get("hide_name", 0):
                hidden += 1
                names[bit] = f"net{hidden}"
            else:
                names[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")
    return names


def write_netlist(json_path, pins, output):
    design = json.loads(json_path.read_text())
    module = design["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the synthesis result")
    if tuple(module["ports"]) != PORTS:
        raise NetlistError(f"ports {tuple(module['ports'])}, expected {PORTS}")

    names = net_names(module)
    constants = {"0": "vss", "1": "vdd"}
    for cell in module["cells"].values():
        if cell["type"] in TIES:
            for bits in cell["connections"].values():
                for bit in bits:
                    names[bit] = TIES[cell["type"]]

    lines = []
    counts = {}
    ordered = sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))
    for name, cell in ordered:
        kind = cell["type"]
        if kind in TIES or SKIPPED.match(kind):
            continue
        if kind not in pins:
            raise NetlistError(f"cell {kind} has no subcircuit in the kit's SPICE")
        nodes = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{name} ({kind}) has no single net on {pin}")
            bit = bits[0]
            nodes.append(constants[bit] if isinstance(bit, str) else names[bit])
        counts[kind] = counts.get(kind, 0) + 1
        short = kind.removeprefix("sg13g2_")
        lines.append(f"x{short}_{counts[kind]:<3} {' '.join(nodes)} {kind}")

    header = [
        "* " + "=" * 76,
        f"* {output.name}  {TOP} synthesised to the kit's standard cells",
        "* " + "=" * 76,
        "* Written by rtl/ctrl_netlist.py from rtl/dsm_ctrl.sv with the typ 1.20 V",
        "* library. Cells: " + ", ".join(f"{count} {kind.removeprefix('sg13g2_')}"
                                       for kind, count in sorted(counts.items())) + ".",
        "",
        f".subckt {CELLS_SUBCKT} {' '.join(PORTS + SUPPLIES)}",
    ]
    output.write_text("\n".join(header + lines + [f".ends {CELLS_SUBCKT}", ""]))
    return counts


# ---------------------------------------------------------------- Icarus image

def write_top(json_path, output):
    """Top module of the image, the ports of dsm_ctrl in their order.

    d_cosim maps its input vector and then its output vector onto the top
    module's ports in order, so every input must come before every output.
    d_cosim holds every output at 0 until the logic runs, and that includes
    the analog operating point, so int_rst and store_rst leave the image
    inverted (as int_rst_b and store_rst_b) and its subcircuit turns them
    back, which keeps the integrators and the class-AB stores in reset there.
    """
    design = json.loads(json_path.read_text())
    module = design["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the synthesis result")
    ports = module["ports"]
    if tuple(ports) != PORTS:
        raise NetlistError(f"ports {tuple(ports)}, expected {PORTS}")
    directions = [ports[name].get("direction") for name in PORTS]
    if any(direction not in ("input", "output") for direction in directions):
        raise NetlistError(f"port directions {directions}, only input and output expected")
    if directions != sorted(directions):
        raise NetlistError("an input of dsm_ctrl follows an output")

    outer = [f"{name}_b" if name in INVERTED else name for name in PORTS]
    declarations = ",\n".join(f"    {direction:<6} wire {name}"
                               for name, direction in zip(outer, directions))
    width = max(len(name) for name in PORTS)
    connections = ",\n".join(f"        .{name:<{width}} ({name})" for name in PORTS)
    inverted = [f"    wire {name};" for name in INVERTED] + [""] + \
               [f"    assign {name}_b = ~{name};" for name in INVERTED]
    # Without a timescale of its own the image starts with no events at all,
    # and every output stays 0 inside ngspice.
    output.write_text("\n".join([
        "`timescale 1ns/1ps",
        "// " + "=" * 76,
        f"// {output.name}  dsm_ctrl gate netlist as the d_cosim top",
        "// " + "=" * 76,
        "// Written by rtl/ctrl_netlist.py.",
        "",
        f"module {COSIM_TOP} (",
        declarations,
        ");",
        "",
    ] + inverted + [
        "",
        f"    {TOP} gates (",
        connections,
        "    );",
        "",
        "endmodule",
        "",
    ]))


def compile_image(top, gates, cell_models, image, log_path):
    """Compile the top module, the gate netlist and the kit's cell models.

    iverilog prints 'sorry: ifnone ...' for the specify blocks of the kit's
    flip-flops and still builds the image, so only its exit status counts.
    """
    image.unlink(missing_ok=True)
    command = ["iverilog", "-o", str(image), "-s", COSIM_TOP,
               str(top), str(gates)] + [str(path) for path in cell_models]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not image.is_file():
        raise NetlistError(f"iverilog failed, see {log_path}")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    output = pathlib.Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        folder = stdcell_folder()
        liberty = folder / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
        pins = subcircuit_pins(folder / "spice" / "sg13g2_stdcell.spice")
        json_path = output.with_suffix(".json")
        gates = output.with_name(f"{TOP}_gates.v")
        synthesise(liberty, json_path, gates, output.with_suffix(".yosys.log"))
        counts = write_netlist(json_path, pins, output)

        top = output.with_name(f"{COSIM_TOP}.v")
        image = output.with_suffix(".vvp")
        write_top(json_path, top)
        models = [folder / "verilog" / "sg13g2_stdcell.v", folder / "verilog" / "sg13g2_udp.v"]
        compile_image(top, gates, models, image, output.with_suffix(".iverilog.log"))
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"ctrl_netlist.py: {error}", file=sys.stderr)
        return 1
    print(f"{output}: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
    print(f"{image}: {top.name}, {gates.name} and the kit's cell models")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
