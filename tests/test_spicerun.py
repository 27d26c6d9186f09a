# ============================================================================
# test_spicerun.py  deck assembly of the command benches
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

DECK = """title line
.param speed    = 1
.param dc_fs    = 0.25
.param tclk     = {speed > 0.5 ? 488.28125n : 3.90625u}
.include cells/dsm.spice
.include cells/ota.spice
vdd vdd 0 {vdd}
.end
"""


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.2\n.param speed=0.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends ota\n.SUBCKT cmfb a b\n.ends\n")
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "dsm.spice").write_text(".subckt dsm\n.ends\n")
    return header, netlist, root


def test_row_parameter_comes_from_the_header(inputs):
    header, netlist, root = inputs
    text = spicerun.assemble(DECK, header, netlist, root)
    assert ".param speed    = 1" not in text
    assert ".param dc_fs    = 0.25" in text
    assert "tclk" in text


def test_title_first_and_netlist_cells_dropped(inputs):
    header, netlist, root = inputs
    lines = spicerun.assemble(DECK, header, netlist, root).splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert f".include {root / 'cells' / 'dsm.spice'}" in lines
    assert not any("ota.spice" in line for line in lines)


def test_root_filled_in_deck_and_included_file(inputs):
    header, netlist, root = inputs
    (root / "cells" / "logic.spice").write_text(
        '.subckt logic a\n.model m d_cosim(sim_args=["$ROOT/build/logic.vvp"])\n.ends\n')
    deck = DECK.replace(".include cells/ota.spice",
                        ".include cells/logic.spice\n* image $ROOT/build/logic.vvp")
    lines = spicerun.assemble(deck, header, netlist, root).splitlines()
    image = f"{root.resolve()}/build/logic.vvp"
    assert f'.model m d_cosim(sim_args=["{image}"])' in lines
    assert f"* image {image}" in lines
    assert not any("logic.spice" in line or "$ROOT" in line for line in lines)
    assert f".include {root / 'cells' / 'dsm.spice'}" in lines


def test_missing_include_fails(inputs):
    header, netlist, root = inputs
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.assemble(DECK.replace("dsm.spice", "nothere.spice"), header, netlist, root)


def test_empty_deck_fails(inputs):
    header, netlist, root = inputs
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.assemble("", header, netlist, root)


def test_step_limit_scaled():
    text = spicerun.shorter_step("title\n.tran {tclk/100} {tstop} 0 {tclk/100}\n.end\n", 0.8)
    assert ".tran {tclk/100} {tstop} 0 {(tclk/100)*0.8}" in text


@pytest.mark.parametrize("deck", [
    "title\n.tran {tclk/100} {tstop}\n.end\n",
    "title\n.end\n",
    "title\n.tran 1n 1u 0 1n\n.tran 1n 2u 0 1n\n",
])
def test_step_limit_needs_one_tran_line(deck):
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.shorter_step(deck, 0.8)


def test_retry_after_timestep_too_small(inputs, tmp_path, monkeypatch):
    header, netlist, root = inputs
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.tran {tclk/100} {tstop} 0 {tclk/100}\n.end\n")
    calls = []

    def once(text, folder, name, timeout):
        calls.append((name, text))
        if len(calls) == 1:
            raise spicerun.SpiceRunError("ngspice stopped with 'timestep too small'")
        return "ok"

    monkeypatch.setattr(spicerun, "once", once)
    text, retries = spicerun.run(deck, header, netlist, tmp_path / "run", "deck", 10, 0.8)
    assert (text, retries) == ("ok", 1)
    assert calls[1][0] == "deck_retry" and "*0.8}" in calls[1][1]


def test_no_retry_for_other_errors(inputs, tmp_path, monkeypatch):
    header, netlist, root = inputs
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.tran {tclk/100} {tstop} 0 {tclk/100}\n.end\n")

    def once(text, folder, name, timeout):
        raise spicerun.SpiceRunError("ngspice exited with 1")

    monkeypatch.setattr(spicerun, "once", once)
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.run(deck, header, netlist, tmp_path / "run", "deck", 10, 0.8)


# ---------------------------------------------------------------- XSPICE time points

def test_spiceinit_keeps_trtol(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    monkeypatch.setattr(spicerun, "PDK_ROOT", tmp_path)
    lines = spicerun.spiceinit().splitlines()
    assert "set xtrtol=7" in lines and "set num_threads=1" in lines
    assert f"osdi '{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in lines


@pytest.mark.parametrize("message, fails", [
    ("Override trtol to 7 for xspice 'A' devices", False),
    ("Reducing trtol to 1 for xspice 'A' devices", True),
])
def test_run_with_trtol_cut_fails(tmp_path, monkeypatch, message, fails):
    def ngspice(command, cwd, stdout, stderr, timeout):
        stdout.write(f"{message}\nNo. of Data Rows : 10\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spicerun.subprocess, "run", ngspice)
    if fails:
        with pytest.raises(spicerun.SpiceRunError, match="trtol"):
            spicerun.once("title\n.end\n", tmp_path, "deck", 10)
    else:
        assert message in spicerun.once("title\n.end\n", tmp_path, "deck", 10)


@pytest.mark.parametrize("message", [
    "/work/build/ctrl/dsm_ctrl.vvp: Unable to open input file.",
    "Instance: a.xdut.xctrl.xgates.alogic   Message: Warning: mismatched XSPICE/co-simulator "
    "input counts: 4/0.",
])
def test_run_without_logic_image_fails(tmp_path, monkeypatch, message):
    def ngspice(command, cwd, stdout, stderr, timeout):
        stdout.write(f"{message}\nNo. of Data Rows : 10\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spicerun.subprocess, "run", ngspice)
    with pytest.raises(spicerun.SpiceRunError, match="co-simulation"):
        spicerun.once("title\n.end\n", tmp_path, "deck", 10)
