# =============================================================================
# test_top_overload.py        top_overload figures from a synthetic record
# =============================================================================

import os

import numpy as np
import pytest

import loop
import top_overload
import waveform

FS      = 4.096e6
START   = 20
RESET   = 30
RELEASE = 34
COUNT   = 2048
TONE    = 0.25
DECK = f""".param vdd=1.8
.param fs      = 4.096e6
.param fin     = {{3*fs/2048}}
.param tone    = {TONE}
.param start   = {START}
.param nclk    = {COUNT}
.param vrp     = 1.4
.param vrn     = 0.4
"""


def synthetic(folder, resets=True):
    """The ideal loop on the tone from the release on, with rst high in the reset."""
    clocks = RELEASE + COUNT + 2
    n = np.arange(clocks)
    fin = 3 * FS / 2048
    u = np.where(n >= RELEASE, 2 * TONE * np.sin(2 * np.pi * fin * (n + 0.5) / FS), 0.0)
    v, x1, x2 = loop.run(u)
    points = 8
    t = (np.arange(clocks * points) + 0.5) / FS / points
    clock = np.arange(clocks * points) // points
    phase = (np.arange(clocks * points) % points) / points
    ph1 = np.where(phase < 0.5, 1.8, 0.0)
    rst = np.where(resets & (clock >= RESET) & (clock < RELEASE), 1.8, 0.0)
    dout = np.where(v[np.maximum(clock - 1, 0)] > 0, 1.8, 0.0)
    columns = (t, 0.9 + x1[clock] / 2, 0.9 - x1[clock] / 2, 0.9 + x2[clock] / 2,
               0.9 - x2[clock] / 2, ph1, dout, rst)
    with open(os.path.join(folder, "top_overload.txt"), "w") as handle:
        handle.write("time v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ph1) v(dout) v(rst)\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)


def test_ideal_loop_after_the_reset_converts_the_tone(tmp_path):
    synthetic(str(tmp_path))
    values = top_overload.figures(str(tmp_path))
    assert values["overload_resets"] == 1
    assert values["overload_release_clocks"] == pytest.approx(RELEASE, abs=0.1)
    assert values["sndr_db"] > 70
    assert abs(values["tone_gain_pct"]) < 1
    assert (tmp_path / "top_overload_record.txt").read_text().count("\n") == top_overload.FIRST + 2


def test_no_reset_in_the_overload_is_an_error(tmp_path):
    synthetic(str(tmp_path), resets=False)
    with pytest.raises(waveform.RecordError):
        top_overload.figures(str(tmp_path))
