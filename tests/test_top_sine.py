# =============================================================================
# test_top_sine.py        top_sine figures from a synthetic record
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

import loop

ROOT = os.path.join(os.path.dirname(__file__), "..")
FS = 4.096e6
SETTLE = 128
COUNT = 768
AMP = 0.35355
DECK = f""".param vdd=1.8
.param fs     = 4.096e6
.param fin    = {{fs/384}}
.param amp    = {AMP}
.param settle = {SETTLE}
.param nclk   = {COUNT}
.param vrp    = 1.4
.param vrn    = 0.4
"""


def synthetic(folder, sign=1.0, kick=0.0, gain=1.0, step_noise=0.0, retimed=True):
    """A record built from the ideal loop: X1 held through each clock, one kick.

    step_noise adds a white error of that RMS to every X1 step. dout changes on
    the rising clock edge after each decision, or as ph1 falls if not retimed.
    """
    clocks = SETTLE + COUNT + 1
    n = np.arange(clocks)
    tclk = 1 / FS
    u = gain * 2 * AMP * np.sin(2 * np.pi * FS / 384 * (n + 0.5) * tclk)
    v, x1, _ = loop.run(u)
    x1 = sign * x1 + np.cumsum(np.random.default_rng(7).normal(0.0, step_noise, clocks))
    points = 16
    t = (np.arange(clocks * points) + 0.5) * tclk / points
    clock = np.arange(clocks * points) // points
    phase = (np.arange(clocks * points) % points) / points
    ph1 = np.where(phase < 0.5, 1.8, 0.0)
    state = np.where(phase < 0.5, x1[clock], x1[np.maximum(clock, 0)])
    middle = clocks * points // 2 + points // 2 + 2
    state[middle] += np.copysign(kick, state[middle])
    lag = 1 if retimed else (phase < 0.5)
    dout = np.where(v[np.maximum(clock - lag, 0)] > 0, 1.8, 0.0)
    with open(os.path.join(folder, "top_sine.txt"), "w") as handle:
        handle.write("time v(xdut.x1p) v(xdut.x1n) v(xdut.ph1) v(dout)\n")
        for row in zip(t, 0.9 + state / 2, 0.9 - state / 2, ph1, dout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK)
    return 100 * np.max(np.abs(x1[SETTLE:-1]))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "post", "top_sine.py")],
                            capture_output=True, text=True, env=environment)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sampled_swing_is_the_state_peak(tmp_path, sign):
    peak = synthetic(tmp_path, sign=sign)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["int1_swing_pct"] == pytest.approx(peak, abs=0.01)
    assert values["gain_error_pct"] < 0.05


def test_retimed_and_direct_decisions_read_alike(tmp_path):
    synthetic(tmp_path, retimed=False)
    code, direct = run_post(tmp_path)
    synthetic(tmp_path, retimed=True)
    code_retimed, retimed = run_post(tmp_path)
    assert code == 0 and code_retimed == 0
    assert retimed == direct


def test_kick_shows_in_the_waveform_peak_only(tmp_path):
    peak = synthetic(tmp_path, kick=0.6)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["int1_swing_pct"] == pytest.approx(peak, abs=0.01)
    assert values["int1_wave_peak_pct"] > peak + 30


def test_larger_stimulus_reads_as_gain(tmp_path):
    synthetic(tmp_path, gain=1.02)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["gain_signed_pct"] == pytest.approx(2.0, abs=0.05)


def test_ideal_loop_leaves_no_step_residual(tmp_path):
    synthetic(tmp_path)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["int1_step_residual_uv"] < 1.0


def test_step_noise_reads_as_its_rms(tmp_path):
    synthetic(tmp_path, step_noise=50e-6)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["int1_step_residual_uv"] == pytest.approx(50.0, rel=0.15)


def test_missing_record_fails(tmp_path):
    synthetic(tmp_path)
    os.remove(tmp_path / "top_sine.txt")
    code, values = run_post(tmp_path)
    assert code != 0 and not values


def test_short_record_fails(tmp_path):
    synthetic(tmp_path)
    path = tmp_path / "top_sine.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, values = run_post(tmp_path)
    assert code != 0 and not values
