# =============================================================================
# test_plot_loop_gain.py        reader of the loop-gain record
# =============================================================================

import pytest

import plot_loop_gain


def write(tmp_path, text):
    path = tmp_path / "ota1_loop.txt"
    path.write_text(text)
    return str(path)


def test_columns_are_frequency_magnitude_phase(tmp_path):
    path = write(tmp_path, " frequency dm_db dm_deg cm_db cm_deg\n"
                           " 10 70.0 1.5 72.0 1.2\n 100 69.0 -3.0 71.0 -2.0\n")
    frequency, magnitude, phase = plot_loop_gain.read(path)
    assert list(frequency) == [10, 100]
    assert list(magnitude) == [70.0, 69.0]
    assert list(phase) == [1.5, -3.0]


def test_swapped_columns_fail(tmp_path):
    path = write(tmp_path, " frequency dm_deg dm_db\n 10 1.5 70\n 100 -3 69\n")
    with pytest.raises(ValueError):
        plot_loop_gain.read(path)


def test_empty_record_fails(tmp_path):
    path = write(tmp_path, " frequency dm_db dm_deg cm_db cm_deg\n")
    with pytest.raises(ValueError):
        plot_loop_gain.read(path)
