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
