# =============================================================================
# test_model.py        loop model against the loop equations
# =============================================================================

import numpy as np
import pytest

import loop
import model_sim

SETTLE = 64
COUNT = 4096


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def sine(count, cycles=3, amplitude=0.7, offset=0.01):
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def ideal(g=0.0, **changes):
    return model_sim.Parameters(a1=loop.A1, a2=loop.A2, c1=loop.C1, c2=loop.C2, g=g, **changes)


# -----------------------------------------------------------------------------
# Ideal parameters give the bits of post/loop.py
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("g", [0.0, 5e-4])
def test_ideal_model_gives_the_bits_of_the_equations(folder, g):
    program = model_sim.build(ideal(g), folder, f"ideal_{g:g}")
    u = sine(SETTLE + COUNT)
    record = model_sim.run(program, folder, f"ideal_{g:g}", count=COUNT, settle=SETTLE,
                           stimulus=u, trace=True)
    bits, x1, x2 = loop.run(u, g=g)
    assert np.array_equal(record.bits, bits[SETTLE:])
    assert np.allclose(record.x1, x1[SETTLE:], atol=1e-9)
    assert np.allclose(record.x2, x2[SETTLE:], atol=1e-9)


def test_built_in_tone_matches_the_ideal_loop_figure(folder):
    program = model_sim.build(ideal(), folder, "tone")
    sndr, record = model_sim.tone_sndr(program, folder, 17, 0.70711, count=16384)
    count = 16384
    n = np.arange(model_sim.SETTLE + count)
    u = 0.70711 * np.sin(2 * np.pi * 17 / count * (n + 0.5))
    bits, _, _ = loop.run(u)
    mismatched = np.count_nonzero(record.bits != bits[model_sim.SETTLE:])
    assert mismatched <= 2
    assert sndr > 70


# -----------------------------------------------------------------------------
# Each corner term moves the step as its equation says
# -----------------------------------------------------------------------------

def one_step(folder, parameters, tag, u=0.3, v=-1.0, start=(0.1, 0.2)):
    program = model_sim.build(parameters, folder, tag)
    record = model_sim.run(program, folder, tag, count=2, settle=0, stimulus=[u, u],
                           decisions=[v, v], start=start, trace=True)
    return record.x1[1], record.x2[1]


def test_step_error_is_interpolated_between_the_measured_steps(folder):
    errors = (-3.0, -2.0, -1.0, 1.0, 2.0, 4.0)
    x1, _ = one_step(folder, ideal(errors=errors), "step", u=0.3, v=-1.0)
    # U - V = 1.3, between the steps 1.0 (+2 %) and 1.70711 (+4 %)
    error = 2.0 + (4.0 - 2.0) * (1.3 - 1.0) / (1.70711 - 1.0)
    assert x1 == pytest.approx(0.1 + loop.A1 * 1.3 * (1 + error / 100), abs=1e-9)


def test_step_error_is_held_beyond_the_largest_step(folder):
    errors = (-3.0, -2.0, -1.0, 1.0, 2.0, 4.0)
    x1, _ = one_step(folder, ideal(errors=errors), "held", u=-0.9, v=1.0)
    assert x1 == pytest.approx(0.1 + loop.A1 * -1.9 * (1 - 3.0 / 100), abs=1e-9)


def test_leakage_follows_the_ota_gain(folder):
    x1, x2 = one_step(folder, ideal(gain1_db=40.0, gain2_db=20.0), "leak")
    assert x1 == pytest.approx((1 - loop.A1 / 100) * 0.1 + loop.A1 * 1.3, abs=1e-9)
    assert x2 == pytest.approx((1 - loop.A2 / 10) * 0.2 + loop.A2 * 0.1, abs=1e-9)


def test_resonator_feeds_minus_g_x2(folder):
    x1, _ = one_step(folder, ideal(g=0.01), "resonator")
    assert x1 == pytest.approx(0.1 + loop.A1 * 1.3 - 0.01 * 0.2, abs=1e-9)


def test_swing_limit_clips_both_states(folder):
    x1, x2 = one_step(folder, ideal(x1_max=0.15, x2_max=0.21), "clip", start=(0.1, 0.2))
    assert x1 == pytest.approx(0.15, abs=1e-12)
    assert x2 == pytest.approx(0.21, abs=1e-12)


# -----------------------------------------------------------------------------
# Noise is a seeded sequence
# -----------------------------------------------------------------------------

def test_noise_repeats_with_its_seed_and_has_its_size(folder):
    u = np.zeros(2048)
    decisions = np.where(np.arange(2048) % 2, 1.0, -1.0)
    runs = []
    for tag, seed in (("seed_a", 7), ("seed_b", 7), ("seed_c", 8)):
        program = model_sim.build(ideal(noise=1e-3, seed=seed), folder, tag)
        record = model_sim.run(program, folder, tag, count=2048, settle=0, stimulus=u,
                               decisions=decisions, trace=True)
        runs.append(record.x1)
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    # X1 moves by a1 (e - V) each clock, so the noise is the step less its DAC part
    noise = (np.diff(runs[0]) - loop.A1 * -decisions[:-1]) / loop.A1
    assert np.std(noise) == pytest.approx(1e-3, rel=0.1)


def test_ota_noise_through_cp_is_a_first_difference(folder):
    count = 8192
    u = np.zeros(count)
    decisions = np.where(np.arange(count) % 2, 1.0, -1.0)
    program = model_sim.build(ideal(noise_ota=1e-3, cp_ratio=0.3, seed=3), folder, "cp")
    record = model_sim.run(program, folder, "cp", count=count, settle=0, stimulus=u,
                           decisions=decisions, trace=True)
    noise = (np.diff(record.x1) - loop.A1 * -decisions[:-1]) / loop.A1

    # each step holds (1 + r) vn[n] - r vn[n-1]
    assert np.std(noise) == pytest.approx(1e-3 * np.hypot(1.3, 0.3), rel=0.03)
    lag = np.corrcoef(noise[1:], noise[:-1])[0, 1]
    assert lag == pytest.approx(-0.3 * 1.3 / (1.3**2 + 0.3**2), abs=0.04)

    # sums over 64 clocks keep only the vn part
    sums = noise[:8128].reshape(-1, 64).sum(axis=1)
    assert np.std(sums) == pytest.approx(8e-3, rel=0.15)


# -----------------------------------------------------------------------------
# Failures are errors, never figures
# -----------------------------------------------------------------------------

def test_short_input_record_fails(folder):
    program = model_sim.build(ideal(), folder, "short")
    with pytest.raises(model_sim.ModelError):
        model_sim.run(program, folder, "short", count=8, settle=0, stimulus=np.zeros(4))


@pytest.mark.parametrize("stimulus, decisions", [
    ([0.0, 0.0, np.nan, 0.0], None),
    ([0.0, 0.0, 0.0, 0.0], [1, -1, np.nan, 1]),
    ([0.0, 0.0, 0.0, 0.0], [1, 0, 1, 1]),
])
def test_unreadable_input_record_fails(folder, stimulus, decisions):
    program = model_sim.build(ideal(), folder, "garbled")
    with pytest.raises(model_sim.ModelError):
        model_sim.run(program, folder, "garbled", count=4, settle=0, stimulus=stimulus,
                      decisions=decisions)


def test_parameter_that_is_not_finite_fails(folder):
    with pytest.raises(model_sim.ModelError):
        model_sim.build(ideal(g=float("nan")), folder, "nan")


def test_relative_folder_is_taken_from_the_caller(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    program = model_sim.build(ideal(), "relative", "relative")
    record = model_sim.run(program, "relative", "relative", count=16, settle=0,
                           stimulus=np.zeros(16))
    assert record.bits.size == 16
