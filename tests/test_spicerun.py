# ============================================================================
# test_spicerun.py  deck assembly of the command benches
# ============================================================================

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
