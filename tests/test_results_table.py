# =============================================================================
# test_results_table.py        README table from a run's values
# =============================================================================

import os
import subprocess
import sys

import pytest

import results_table

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join("tests", "cases", "results_table")


def table(spec_folder=None):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text = results_table.markdown(os.path.join(CASE, "config.toml"),
                                      os.path.join(CASE, "values.csv"), spec_folder)
    finally:
        os.chdir(cwd)
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_included_rows_come_first():
    assert list(table()) == ["gain", "gain_mismatch", "delay", "range"]


def test_corners_land_in_their_columns():
    cells = table()["gain"]
    assert cells[3:6] == ["73.5", "74.2", "69.1"]


def test_worst_sample_of_a_lower_limit_is_the_least():
    assert table()["gain_mismatch"][6] == "73.4 (3 samples)"


def test_worst_of_an_upper_limit_is_the_greatest():
    rows = results_table.rows(os.path.join(ROOT, CASE, "limits.toml"))
    entries = [{"value": "2.8"}, {"value": "1.7"}]
    assert results_table.worst({"max": 3}, entries) == 2.8
    assert results_table.worst({"max": 3}, entries[::-1]) == 2.8
    assert results_table.worst(rows[0], entries) == 1.7
    assert results_table.worst(rows[0], entries[::-1]) == 1.7


def test_unmeasured_row_says_so():
    cells = table()["range"]
    assert cells[1] == "at least 88 (stretch)"
    assert cells[-1].startswith("not measured")


def test_extracted_leaves_are_named_from_every_corner():
    cells = table(CASE)
    assert cells["gain"][-1].strip(" |") == "extracted integ1_sc and ota"
    assert cells["gain_mismatch"][-1].strip(" |") == "extracted integ1_sc and ota"


def test_schematic_bench_keeps_its_label():
    cells = table(CASE)
    assert cells["delay"][-1].strip(" |") == "schematic"
    assert cells["range"][-1].strip(" |") == "not measured"
    assert table()["gain"][-1].strip(" |") == "schematic"


def test_model_rows_name_the_model(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nrange,tt,90.1,dB,schematic\n")
    cells = {line[0]: line for line in results_table.table(
        os.path.join(ROOT, CASE, "config.toml"), str(values), str(tmp_path))}
    assert cells["range"][3] == "90.1"
    assert cells["range"][-1] == "model"


def test_rst_table_has_a_row_for_each_spec_row():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        text = results_table.rst(os.path.join(CASE, "config.toml"),
                                 os.path.join(CASE, "values.csv"), CASE)
    finally:
        os.chdir(cwd)
    assert text.startswith(".. list-table::")
    assert [line[7:] for line in text.splitlines() if line.startswith("   * - ")] == \
        ["Row", "gain", "gain_mismatch", "delay", "range"]
    assert "     - extracted integ1_sc and ota" in text.splitlines()


def run_script(*arguments):
    return subprocess.run([sys.executable, "post/results_table.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_rst_names_its_run_by_commit_and_date():
    result = run_script("--rst", "--commit", "ff82848", "--date", "2026-12-23",
                        os.path.join(CASE, "config.toml"), os.path.join(CASE, "values.csv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == (".. Written by post/results_table.py from the run of "
                                             "commit ff82848 on 23 December 2026, not by hand.")
    assert "values.csv" not in result.stdout


@pytest.mark.parametrize("options", [[], ["--commit", "ff82848"], ["--date", "2026-12-23"],
                                     ["--commit", CASE, "--date", "2026-12-23"]])
def test_rst_without_its_run_fails(options):
    result = run_script("--rst", *options, os.path.join(CASE, "config.toml"),
                        os.path.join(CASE, "values.csv"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_values_fail():
    result = run_script("--rst", "--commit", "ff82848", "--date", "2026-12-23",
                        os.path.join(CASE, "config.toml"), os.path.join(CASE, "none.csv"))
    assert result.returncode != 0
    assert result.stdout == ""
