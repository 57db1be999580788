# ----------------------------------------------------------------------------
# test_sweep_table.py   tests of the sweep table generator
# ----------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import sweep_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


def place(tmp_path, run, case):
    folder = tmp_path / run / "spec"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, case), folder / "table.md")


def test_rows_keep_met_and_missed(tmp_path):
    place(tmp_path, "sf_low_cold", "sweep_table.md")
    table = sweep_table.sweep_rows(str(tmp_path), ["sf_low_cold"])
    rows = table[0][1]
    assert [row["Worst"] for row in rows] == ["0.21", "9.5"]
    assert rows[1]["Status"] == "missed on the schematic"
    text = sweep_table.render("Crossed corners", "make corners", table, "2026-01-01")
    assert "missed on the schematic" in text
    assert "9.5 mV" in text


def test_run_without_table_is_listed(tmp_path):
    place(tmp_path, "sf_low_cold", "sweep_table.md")
    table = sweep_table.sweep_rows(str(tmp_path), ["fs_high_hot", "sf_low_cold"])
    assert table[0] == ("fs_high_hot", None)
    text = sweep_table.render("Crossed corners", "make corners", table, "2026-01-01")
    assert "no result, the run failed" in text


def test_garbled_table_fails(tmp_path):
    place(tmp_path, "sf_low_cold", "sweep_table_garbled.md")
    with pytest.raises(sweep_table.SweepError):
        sweep_table.sweep_rows(str(tmp_path), ["sf_low_cold"])
    assert sweep_table.main(["sweep_table.py", "T", "c", str(tmp_path),
                             str(tmp_path / "out.rst"), "sf_low_cold"]) == 1
