# ----------------------------------------------------------------------------
# test_run_logic.py   figures and failures of the logic bench runner
# ----------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import run_logic  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def test_figures_of_a_passed_bench():
    figures = run_logic.parse("sequencer", case("sequencer_tb_passed.log"))
    assert figures["failures"] == 0
    assert figures["checks"] == 61836
    assert figures["readbacks"] == 646


def test_failures_are_counted_not_refused():
    figures = run_logic.parse("sequencer", case("sequencer_tb_failed.log"))
    assert figures["failures"] == 5


def test_unfinished_bench_fails():
    with pytest.raises(run_logic.LogicError, match="did not finish"):
        run_logic.parse("sequencer", case("sequencer_tb_stopped.log"))
    with pytest.raises(run_logic.LogicError):
        run_logic.parse("sequencer", "")


def test_bench_that_compared_nothing_fails():
    with pytest.raises(run_logic.LogicError, match="readbacks"):
        run_logic.parse("sequencer", case("sequencer_tb_no_readback.log"))


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(run_logic.LogicError, match="unreadable"):
        run_logic.parse("sequencer", case("sequencer_tb_garbled.log"))
    with pytest.raises(run_logic.LogicError, match="twice"):
        run_logic.parse("reset", case("reset_tb_twice.log"))


def test_reset_figures_and_start_from_unknown():
    assert run_logic.parse("reset", case("reset_tb_passed.log"))["unknown_outputs"] == 0
    with pytest.raises(run_logic.LogicError, match="unknown before reset"):
        run_logic.parse("reset", case("reset_tb_known_before.log"))


def test_figures_of_the_other_bench_are_not_taken():
    with pytest.raises(run_logic.LogicError):
        run_logic.parse("reset", case("sequencer_tb_passed.log"))


def test_usage():
    assert run_logic.main(["run_logic.py"]) == 2
    assert run_logic.main(["run_logic.py", "nonsense"]) == 2


def test_failed_build_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(run_logic.BENCHES, "reset",
                        dict(run_logic.BENCHES["reset"], target="build/no_such_bench.vvp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main(["run_logic.py", "reset"]) == 1


def test_reset_test_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main(["run_logic.py", "reset"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unknown_outputs = 0" in lines
    assert "unknown_before = 42" in lines
    assert (tmp_path / "reset_tb.log").is_file()
