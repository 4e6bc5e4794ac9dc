# =============================================================================
# test_figures.py        reader of printed figures
# =============================================================================

import pytest

import figures


def test_known_answer_among_other_lines():
    text = "Circuit: x\nalpha = 1.5\nNote: step = small one\n  beta   =  -2e-3  \n"
    assert figures.read(text, ["alpha", "beta"]) == {"alpha": 1.5, "beta": -0.002}


def test_equal_repeats_are_one_figure():
    assert figures.read("g = 4e-4\ng = 0.0004\n", ["g"]) == {"g": 4e-4}


@pytest.mark.parametrize("text", ["g = 1\ng = 2\n", "g = 2\ng = 1\n"])
def test_unequal_repeats_fail_in_either_order(text):
    with pytest.raises(figures.FigureError, match="unequal"):
        figures.read(text, ["g"])


def test_unequal_repeats_of_other_names_are_ignored():
    text = "tsample = 1e-6\ntsample = 2e-6\ng = 5e-4\n"
    assert figures.read(text, ["g"]) == {"g": 5e-4}


@pytest.mark.parametrize("text", ["", "g =\n", "gain = 1\n", "g: 1\n"])
def test_missing_figure_fails(text):
    with pytest.raises(figures.FigureError, match="printed no g"):
        figures.read(text, ["g"])


@pytest.mark.parametrize("word", ["abc", "1.2.3", "nan", "inf", "-inf", "5e-4V"])
def test_garbled_value_fails(word):
    with pytest.raises(figures.FigureError):
        figures.read(f"g = {word}\n", ["g"])


def test_run_is_named_by_commit_and_date():
    assert figures.run_name("ff82848", "2026-12-23") == "commit ff82848 on 23 December 2026"


@pytest.mark.parametrize("commit", ["", None, "/work/runs/ci_ff82848", "ff828", "FF82848x"])
def test_run_without_a_commit_fails(commit):
    with pytest.raises(figures.FigureError, match="not a commit"):
        figures.run_name(commit, "2026-12-23")


@pytest.mark.parametrize("date", ["", None, "23 December 2026", "2026-13-01"])
def test_run_without_a_date_fails(date):
    with pytest.raises(figures.FigureError, match="not a date"):
        figures.run_name("ff82848", date)


def test_run_options_leave_the_other_arguments():
    run, rest = figures.run_arguments(["--rst", "--commit", "ff82848", "a.toml",
                                       "--date", "2026-12-23", "values.csv"])
    assert run == "commit ff82848 on 23 December 2026"
    assert rest == ["--rst", "a.toml", "values.csv"]


def test_missing_run_option_fails():
    with pytest.raises(SystemExit):
        figures.run_arguments(["--commit", "ff82848", "values.csv"])
