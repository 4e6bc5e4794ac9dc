# =============================================================================
# top_overload.py        states, bits and SNDR after the overload reset
# =============================================================================

import os

import numpy as np

import sinefit
import spectrum
import waveform

OSR         = 128
X1_SETUP    = 1e-9
FIRST       = 16
MEAN_LENGTH = 64


def figures(folder):
    params = waveform.deck_params(os.path.join(folder, "run.sp"))
    record = waveform.read_wrdata(os.path.join(folder, "top_overload.txt"))
    for name in ("vdd", "fs", "fin", "tone", "start", "nclk", "vrp", "vrn"):
        if name not in params:
            raise waveform.RecordError(f"deck has no parameter {name}")
    time = record["time"]
    vdd = params["vdd"]
    period = 1 / params["fs"]
    full_scale = params["vrp"] - params["vrn"]

    # overload resets and the release of the first
    rst = waveform.column(record, "rst")
    rises = waveform.crossings(time, rst, vdd / 2)
    falls = waveform.crossings(time, rst, vdd / 2, falling=True)
    rises = rises[rises > params["start"] * period]
    if rises.size == 0:
        raise waveform.RecordError("the controller never reset the loop in the overload")
    release = falls[falls > rises[0]]
    if release.size == 0:
        raise waveform.RecordError("the overload reset is never released")
    release = release[0]

    # clocks after the release
    edges, bits = waveform.decisions(record, vdd)
    after = edges > release
    count = int(params["nclk"])
    if after.sum() < count:
        raise waveform.RecordError(f"{after.sum()} clocks after the release, {count} needed")
    edges, bits = edges[after][:count], bits[after][:count]
    states = {}
    for side in ("x1", "x2"):
        signal = waveform.column(record, f"xdut.{side}p") - waveform.column(record, f"xdut.{side}n")
        states[side] = waveform.sample(time, signal, edges - X1_SETUP) / full_scale
    mean = np.convolve(bits, np.ones(MEAN_LENGTH) / MEAN_LENGTH, mode="valid")

    with open(os.path.join(folder, "top_overload_record.txt"), "w") as handle:
        handle.write(f"# the first {FIRST} clocks after the overload reset's release "
                     f"at clock {release / period:.2f}\n")
        handle.write("# clock x1 x2 bit\n")
        for index in range(FIRST):
            handle.write(f"{edges[index] / period:9.2f} {states['x1'][index]:+.5f} "
                         f"{states['x2'][index]:+.5f} {bits[index]:+.0f}\n")

    signal_bin = round(params["fin"] / params["fs"] * count)
    tone = 2 * params["tone"] / full_scale * np.sin(2 * np.pi * params["fin"] * edges)
    return {
        "overload_resets": float(rises.size),
        "overload_release_clocks": release / period,
        "x1_first_pct": 100 * states["x1"][0],
        "x2_first_pct": 100 * states["x2"][0],
        "x1_peak_pct": 100 * float(np.max(np.abs(states["x1"]))),
        "x2_peak_pct": 100 * float(np.max(np.abs(states["x2"]))),
        "bit_mean_first": float(mean[0]),
        "bit_mean_peak": float(np.max(np.abs(mean))),
        "tone_gain_pct": sinefit.gain_error_pct(bits, tone, params["fin"] / params["fs"]),
        "sndr_db": spectrum.sndr_db(bits, signal_bin, count // (2 * OSR)),
    }


if __name__ == "__main__":
    waveform.report("top_overload", figures, 4)
