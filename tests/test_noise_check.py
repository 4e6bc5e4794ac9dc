# =============================================================================
# test_noise_check.py        clocked noise record against its estimate
# =============================================================================

import math

import numpy as np
import pytest

import noise_check

PERIOD = 1 / noise_check.FS


def write_record(folder, held, sigma=6e-3, tnoise_ns=4):
    """ph1 in the first half of each clock, ph2 in the second, cs1 taking
    each clock's value in mid ph1."""
    rows = []
    previous = held[0]
    for clock, value in enumerate(held):
        start = clock * PERIOD
        for offset, level, ph1, ph2 in ((0.0, previous, 0.0, 0.0), (5e-9, previous, 1.8, 0.0),
                                        (0.2 * PERIOD, previous, 1.8, 0.0),
                                        (0.2 * PERIOD + 1e-9, value, 1.8, 0.0),
                                        (0.45 * PERIOD, value, 1.8, 0.0), (0.5 * PERIOD, value, 0.0, 0.0),
                                        (0.55 * PERIOD, value, 0.0, 1.8), (0.97 * PERIOD, value, 0.0, 1.8)):
            rows.append((start + offset, level, 0.0, sigma * (-1) ** clock, ph1, ph2))
        previous = value
    with open(folder / noise_check.RECORD, "w") as handle:
        handle.write("time cs1 x1 vnoise ph1 ph2\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / "run.log").write_text(f"sigma_uv = {sigma * 1e6}\ntnoise_ns = {tnoise_ns}\n")


def write_estimate(path, estimate_uv, sigma=6e-3, hold_ns=4):
    path.write_text(f"ref_sigma_uv = {sigma * 1e6}\nref_hold_ns = {hold_ns}\n"
                    f"ref_estimate_uv = {estimate_uv}\nref_x1_ratio_uv = {1.1 * estimate_uv}\n")


def test_white_record_reads_its_own_rms(tmp_path):
    generator = np.random.default_rng(7)
    noise = 2e-3 * generator.standard_normal(1024)
    parity = np.where(np.arange(1024) % 2, -1.0, 1.0)
    write_record(tmp_path, parity + noise)
    write_estimate(tmp_path / "estimate.log", 2000.0)
    values = noise_check.check(str(tmp_path / "estimate.log"), [str(tmp_path)], 1.8)
    assert values["clocks"] > 1000
    own = [noise[start::2][1:] - noise[start::2][1:].mean() for start in (0, 1)]
    assert values["cs1_tran_uv"] == pytest.approx(1e6 * np.sqrt(np.mean(np.concatenate(own) ** 2)), rel=0.01)
    assert values["source_rms_uv"] == pytest.approx(6000, rel=1e-3)


def test_parity_values_are_removed(tmp_path):
    parity = np.where(np.arange(1024) % 2, -1.0, 1.0)
    write_record(tmp_path, parity + 1e-3 * np.random.default_rng(1).standard_normal(1024))
    write_estimate(tmp_path / "estimate.log", 1000.0)
    values = noise_check.check(str(tmp_path / "estimate.log"), [str(tmp_path)], 1.8)
    assert values["cs1_tran_uv"] < 1200


def test_other_source_is_refused(tmp_path):
    write_record(tmp_path, np.zeros(64), sigma=5e-3)
    write_estimate(tmp_path / "estimate.log", 1000.0)
    with pytest.raises(noise_check.CheckError):
        noise_check.check(str(tmp_path / "estimate.log"), [str(tmp_path)], 1.8)


def test_record_without_band_bins_is_refused(tmp_path):
    write_record(tmp_path, np.zeros(128))
    write_estimate(tmp_path / "estimate.log", 1000.0)
    with pytest.raises(noise_check.CheckError):
        noise_check.check(str(tmp_path / "estimate.log"), [str(tmp_path)], 1.8)


def test_in_band_bins_of_white_noise():
    generator = np.random.default_rng(3)
    powers = [noise_check.in_band_power(generator.standard_normal(4096)) for _ in range(400)]
    assert 10 * math.log10(np.mean(powers) / (2 * 16 / 4096)) == pytest.approx(0, abs=0.3)
