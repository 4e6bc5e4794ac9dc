# =============================================================================
# test_waveform.py        record reader, edges, samples and deck parameters
# =============================================================================

import numpy as np
import pytest

import waveform


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-6, 20001)
    v = np.sin(2 * np.pi * 1e6 * t)
    rising = waveform.crossings(t, v, 0.5)
    falling = waveform.crossings(t, v, 0.5, falling=True)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 1e6), abs=1e-11)
    assert falling[0] == pytest.approx((0.5 - np.arcsin(0.5) / (2 * np.pi)) * 1e-6, abs=1e-11)
    assert rising.size == 2 and falling.size == 2


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert waveform.sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(waveform.RecordError):
        waveform.sample(t, v, [2.5])
    with pytest.raises(waveform.RecordError):
        waveform.sample(t, v, [])


def test_decisions_read_each_clock():
    t = np.linspace(0, 4e-6, 40001)
    ph1 = np.where((t % 1e-6) < 0.5e-6, 1.8, 0.0)
    bit = np.where(((t - 0.5e-6) // 1e-6) % 2 == 0, 1.8, 0.0)
    edges, bits = waveform.decisions({"time": t, "ph1": ph1, "dout": bit}, 1.8,
                                     phase="ph1", delay=0.2e-6)
    assert edges == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=1e-9)
    assert list(bits) == [1.0, -1.0, 1.0, -1.0]


def test_retimed_bit_belongs_to_the_edge_before():
    tclk = 1 / 4.096e6
    t = np.linspace(0, 6 * tclk, 60001)
    ph1 = np.where((t % tclk) < tclk / 2, 1.8, 0.0)
    decided = [1.0, -1.0, -1.0, 1.0, -1.0, 1.0]
    clock = np.minimum((t // tclk).astype(int), 5)
    # the bit of the edge in clock n appears on dout at the start of clock n + 1
    dout = np.where(np.r_[[0.0], decided][clock] > 0, 1.8, 0.0)
    edges, bits = waveform.decisions({"time": t, "ph1": ph1, "dout": dout}, 1.8, phase="ph1")
    assert edges == pytest.approx((np.arange(5) + 0.5) * tclk, abs=1e-10)
    assert list(bits) == decided[:5]


def test_read_wrdata(tmp_path):
    path = tmp_path / "r.txt"
    write(path, ["time", "v(a)"], [np.arange(5.0), np.arange(5.0) * 2])
    record = waveform.read_wrdata(path)
    assert waveform.column(record, "a") == pytest.approx(np.arange(5.0) * 2)
    with pytest.raises(waveform.RecordError):
        waveform.column(record, "b")


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1 x\n2 3\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1 2\n0.5 2\n",
    "time v(a)\n0 1\n1 nan\n",
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "r.txt"
    path.write_text(text)
    with pytest.raises(waveform.RecordError):
        waveform.read_wrdata(path)


def test_repeated_time_point_keeps_the_later(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time v(a)\n0 1\n1 2\n1 3\n2 4\n")
    record = waveform.read_wrdata(path)
    assert list(record["time"]) == [0, 1, 2]
    assert list(record["v(a)"]) == [1, 3, 4]


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.RecordError):
        waveform.read_wrdata(tmp_path / "none.txt")


def test_deck_params(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.7\n.param fs     = 4.096e6\n"
                    ".param fin    = {fs/384}\n.param tclk={1/fs} amp=0.35\n.param odd={foo(1)}\n")
    params = waveform.deck_params(deck)
    assert params["vdd"] == 1.7
    assert params["fin"] == pytest.approx(4.096e6 / 384)
    assert params["tclk"] == pytest.approx(1 / 4.096e6)
    assert params["amp"] == 0.35
    assert "odd" not in params
