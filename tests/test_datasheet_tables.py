# =============================================================================
# test_datasheet_tables.py        datasheet tables from a run folder
# =============================================================================

import os
import subprocess
import sys

import pytest

import datasheet_tables
import figures

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_folder(tmp_path, noise_tt="noise_ph1_uv = 83.8\nnoise_ph2_ktc_uv = 234.2\n"):
    spec = tmp_path / "spec"
    for corner, text in (("tt", noise_tt), ("ss_cold", "noise_ph1_uv = 75.0\nnoise_ph2_ktc_uv = 194.7\n"),
                         ("ff_hot", "noise_ph1_uv = 95.5\nnoise_ph2_ktc_uv = 287.3\n")):
        folder = spec / "model" / corner / "int1_noise"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text + "noise_in_uv = 1\nota1_noise_share = 2\nnoise_ota_uv = 3\nnoise_ota_cp_uv = 4\n")
    return str(spec)


def test_noise_figures_land_in_their_corner_columns(tmp_path):
    text = datasheet_tables.noise_table(run_folder(tmp_path))
    lines = text.splitlines()
    start = lines.index("   * - ph2, switches' kT/C at the input (uV RMS)")
    assert lines[start + 1:start + 4] == ["     - 234.2", "     - 194.7", "     - 287.3"]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        datasheet_tables.noise_table(run_folder(tmp_path, noise_tt="noise_ph1_uv = 83.8\n"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        datasheet_tables.power_table(str(tmp_path / "nothing"))


def whole_run(tmp_path):
    """A run folder with every log that the three tables read."""
    spec = run_folder(tmp_path)
    for corner in datasheet_tables.CORNERS:
        model = [f"{name} = 1.5" for _, bench, name, _ in datasheet_tables.MODEL_ROWS if bench == "model"]
        for bench, log, text in (("model", "command.log", "\n".join(model)),
                                 ("top_sine", "post.log", "int1_swing_pct = 23.4"),
                                 ("top_sine", "run.log", "power_uw = 161.8"),
                                 ("ota_op", "run.log", "ota1_current_ua = 50\nota2_current_ua = 20"),
                                 ("clock_gen", "run.log", "clock_power_uw = 30"),
                                 ("comparator", "run.log", "comparator_power_uw = 2"),
                                 ("switch_sfdr", "run.log", "power_uw = 1")):
            folder = os.path.join(spec, bench, corner)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, log), "w") as handle:
                handle.write(text + "\n")
    return spec


def run_script(*arguments):
    return subprocess.run([sys.executable, "post/datasheet_tables.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_tables_name_their_run_by_commit_and_date(tmp_path):
    spec = whole_run(tmp_path)
    result = run_script("--commit", "ff82848", "--date", "2026-12-23", spec, str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in ("model", "power", "noise"):
        lines = (tmp_path / f"table_{name}.rst").read_text().splitlines()
        assert lines[0] == (".. Written by post/datasheet_tables.py from the run of "
                            "commit ff82848 on 23 December 2026, not by hand.")
    power = (tmp_path / "table_power.rst").read_text().splitlines()
    assert power[power.index("   * - OTA1, quiescent (ota_op)") + 1] == "     - 90.0"


@pytest.mark.parametrize("options", [[], ["--commit", "ff82848"], ["--date", "2026-12-23"],
                                     ["--commit", "ff82848", "--date", "23 December 2026"]])
def test_tables_without_their_run_fail(tmp_path, options):
    spec = whole_run(tmp_path)
    result = run_script(*options, spec, str(tmp_path))
    assert result.returncode != 0
    assert not list(tmp_path.glob("table_*.rst"))
