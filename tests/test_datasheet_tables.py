# =============================================================================
# test_datasheet_tables.py        datasheet tables from a run folder
# =============================================================================

import pytest

import datasheet_tables
import figures


def run_folder(tmp_path, noise_tt="noise_ph1_uv = 83.8\nnoise_ph2_uv = 234.2\n"):
    spec = tmp_path / "spec"
    for corner, text in (("tt", noise_tt), ("ss_cold", "noise_ph1_uv = 75.0\nnoise_ph2_uv = 194.7\n"),
                         ("ff_hot", "noise_ph1_uv = 95.5\nnoise_ph2_uv = 287.3\n")):
        folder = spec / "model" / corner / "int1_noise"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text + "noise_in_uv = 1\nota_share_of_4ktc = 2\n")
    return str(spec)


def test_noise_figures_land_in_their_corner_columns(tmp_path):
    text = datasheet_tables.noise_table(run_folder(tmp_path))
    lines = text.splitlines()
    start = lines.index("   * - ph2, X1 referred to the input (uV RMS)")
    assert lines[start + 1:start + 4] == ["     - 234.2", "     - 194.7", "     - 287.3"]


def test_missing_figure_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        datasheet_tables.noise_table(run_folder(tmp_path, noise_tt="noise_ph1_uv = 83.8\n"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        datasheet_tables.power_table(str(tmp_path / "nothing"))
