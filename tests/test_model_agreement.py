# =============================================================================
# test_model_agreement.py        replayed first integrator against transistors
# =============================================================================

import dataclasses
import json
import os

import pytest

import model_bench
import model_sim

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


@pytest.fixture(scope="module")
def corner():
    with open(os.path.join(CASES, "model_parameters_tt.json")) as handle:
        values = json.load(handle)
    values["errors"] = tuple(values["errors"])
    values["noise"] = 0.0
    return model_sim.Parameters(**values)


@pytest.fixture(scope="module")
def record():
    return model_bench.load_record(os.path.join(CASES, "dsm2_dc_tt.txt"))


def figure(tmp_path, parameters, record, tag):
    program = model_sim.build(parameters, str(tmp_path), tag)
    return model_bench.agreement(program, str(tmp_path), record)


def test_record_holds_the_256_clocks_of_the_row(record):
    assert record["u"].size == 256
    assert set(record["v"]) == {-1.0, 1.0}


def test_corner_parameters_agree_with_the_transistors(tmp_path, corner, record):
    values = figure(tmp_path, corner, record, "corner")
    assert values["int1_rms_error_pct"] < 10


def test_ci1_of_24_units_is_caught(tmp_path, corner, record):
    values = figure(tmp_path, dataclasses.replace(corner, a1=4 / 24), record, "ci1_24")
    assert values["int1_rms_error_pct"] > 10


@pytest.mark.parametrize("shift", [1e-4, -1e-4])
def test_small_input_shift_moves_the_figure_little(tmp_path, corner, record, shift):
    base = figure(tmp_path, corner, record, "base")["int1_rms_error_pct"]
    shifted = dict(record, u=record["u"] + shift)
    moved = figure(tmp_path, corner, shifted, "shifted")["int1_rms_error_pct"]
    assert abs(moved - base) < 1
