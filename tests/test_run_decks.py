# ----------------------------------------------------------------------------
# test_run_decks.py   include expansion and failures of the deck runner
# ----------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import run_decks  # noqa: E402


def test_includes_inlined_and_root_written_out():
    text = run_decks.expand(os.path.join(HERE, "cases", "include_outer.spice"))
    lines = text.splitlines()
    assert "Vb b 0 1" in lines
    assert f"Va a 0 {run_decks.ROOT}" in lines
    assert not any(".include" in line for line in lines)
    assert lines.index(f"Va a 0 {run_decks.ROOT}") < lines.index("Vb b 0 1")


def test_missing_and_looping_includes_fail():
    with pytest.raises(measure.MeasureError):
        run_decks.expand(os.path.join(HERE, "cases", "no_such_deck.spice"))
    with pytest.raises(measure.MeasureError):
        run_decks.expand(os.path.join(HERE, "cases", "include_loop.spice"))


def test_command_needs_its_environment(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert run_decks.main(["run_decks.py", "line", "benches/line_fast.spice"]) == 2
    assert run_decks.main(["run_decks.py", "nonsense", "benches/line_fast.spice"]) == 2
    assert run_decks.main(["run_decks.py", "line"]) == 2


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    with pytest.raises(measure.MeasureError):
        run_decks.run_deck("tests/cases/failing_deck.spice", str(tmp_path), str(header), str(netlist))


def test_probes_follow_a_flat_extraction():
    body = "E1 w 0 poly(2) xdut.xrow.xcell0.topp 0 xdut.xrow.xcell0.botp 0 0 1 -1\nsave v(xdut.xrow.fbn)\n"
    flat = ".subckt spuram_row a b\nX1 xcell0_topp xcell0_botp cap_cmim\nX2 fbn fx vss vss nmos\n.ends\n"
    rewritten = run_decks.flat_probes(body, flat)
    assert "xdut.xrow.xcell0_topp 0 xdut.xrow.xcell0_botp" in rewritten
    assert "v(xdut.xrow.fbn)" in rewritten
    schematic = ".subckt spuram_row a b\nXcell0 a b spuram_cell\n.ends\n"
    assert run_decks.flat_probes(body, schematic) == body


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(measure.MeasureError):
        run_decks.run_deck("tests/cases/failing_deck.spice", str(tmp_path), str(header),
                           str(tmp_path / "no_cells.spice"))
