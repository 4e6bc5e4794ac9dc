# =============================================================================
# test_loop_tones.py        ideal-loop SNDR against tone frequency
# =============================================================================

import pytest

import loop
import loop_tones


def test_tone_lands_on_its_coherent_bin():
    actual, _ = loop_tones.sndr_at(1.06e3, count=16384)
    assert actual == pytest.approx(1000.0, abs=0.5)


def test_third_harmonic_in_band_costs_sndr():
    # At 5.3 kHz the loop's own third harmonic (15.9 kHz) falls in the band.
    _, low = loop_tones.sndr_at(1.06e3, count=16384)
    _, high = loop_tones.sndr_at(5.3e3, count=16384)
    assert low > high + 3


def test_resonator_feeds_minus_g_x2():
    v, x1, x2 = loop.run([0.0, 0.0], x1=0.0, x2=0.4, g=0.01)
    assert x1[1] == pytest.approx(loop.A1 * (0.0 - v[0]) - 0.01 * 0.4, abs=1e-12)
    assert x2[1] == pytest.approx(0.4, abs=1e-12)


def test_resonator_lifts_the_worst_tone_and_its_sign_matters():
    _, none = loop_tones.sndr_at(5.3e3, count=16384)
    _, right = loop_tones.sndr_at(5.3e3, count=16384, g=5e-4)
    _, crossed = loop_tones.sndr_at(5.3e3, count=16384, g=-5e-4)
    assert right > none + 2
    assert crossed < none


def test_tone_set_spans_the_band_and_the_dense_window():
    bins = loop_tones.tone_set()
    step = loop_tones.FS / loop_tones.COUNT
    assert bins[0] * step == pytest.approx(1e3, abs=step)
    assert bins[-1] * step == pytest.approx(15e3, abs=step)
    dense = [b for b in bins if 4.4e3 <= b * step <= 5.4e3]
    assert len(dense) == 16
