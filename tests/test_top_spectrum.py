# =============================================================================
# test_top_spectrum.py        top_spectrum SNDR from a synthetic record
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

import loop
import spectrum

ROOT = os.path.join(os.path.dirname(__file__), "..")
SETTLE = 128
COUNT = 4096
POINTS = 8


def synthetic(folder, amplitude=0.70711):
    """A record of the ideal loop's decisions, with ph1 and the retimed dout as the deck saves them."""
    clocks = SETTLE + COUNT + 1
    u = amplitude * np.sin(2 * np.pi * 3 / COUNT * np.arange(clocks))
    v, _, _ = loop.run(u)
    tclk = 1 / 4.096e6
    index = np.arange(clocks * POINTS)
    clock = index // POINTS
    phase = (index % POINTS) / POINTS
    time = (index + 0.5) * tclk / POINTS
    ph1 = np.where(phase < 0.5, 1.8, 0.0)
    dout = np.where(v[np.maximum(clock - 1, 0)] > 0, 1.8, 0.0)
    with open(os.path.join(folder, "top_spectrum.txt"), "w") as handle:
        handle.write("time v(xdut.ph1) v(dout)\n")
        for row in zip(time, ph1, dout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f".param vdd=1.8\n.param fs = 4.096e6\n.param fin = {{3*fs/4096}}\n"
                     f".param settle = {SETTLE}\n.param nclk = {COUNT}\n")
    return spectrum.sndr_db(v[SETTLE:SETTLE + COUNT], 3, COUNT // 256)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "post", "top_spectrum.py")],
                            capture_output=True, text=True, env=environment)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in values.items()}


def test_reads_the_decisions_of_each_clock(tmp_path):
    expected = synthetic(tmp_path)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["sndr_db"] == pytest.approx(expected, abs=0.01)
    assert 75 < values["sndr_db"] < 85


def test_smaller_tone_reads_lower(tmp_path):
    full = synthetic(tmp_path)
    small = synthetic(tmp_path, amplitude=0.70711 / 100)
    code, values = run_post(tmp_path)
    assert code == 0
    assert values["sndr_db"] == pytest.approx(small, abs=0.01)
    assert full - small > 25


def test_missing_record_fails(tmp_path):
    synthetic(tmp_path)
    os.remove(tmp_path / "top_spectrum.txt")
    code, values = run_post(tmp_path)
    assert code != 0 and not values


def test_short_record_fails(tmp_path):
    synthetic(tmp_path)
    path = tmp_path / "top_spectrum.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    code, values = run_post(tmp_path)
    assert code != 0 and not values
