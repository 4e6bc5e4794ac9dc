# =============================================================================
# noise_check.py        clocked noise record against the int1_noise estimate
# =============================================================================

import argparse
import math
import os
import sys

import numpy as np

import figures
import waveform

FS = 4.096e6
OSR = 128
RECORD = "int1_noise_tran.txt"


class CheckError(ValueError):
    pass


def logged(log, names):
    """The named figures of a run log."""
    if not os.path.isfile(log):
        raise CheckError(f"{log}: no such log")
    with open(log) as handle:
        return figures.read(handle.read(), names, log)


# -----------------------------------------------------------------------------
# Samples between ph2 and ph1
# -----------------------------------------------------------------------------

def held_samples(folder, vdd, skip=2):
    """Voltage across Cs1 in each gap after ph2, with the mean of each parity
    removed, because V alternates and each parity holds its own value."""
    record = waveform.read_wrdata(os.path.join(folder, RECORD))
    time = waveform.column(record, "time")
    ph1 = waveform.column(record, "ph1")
    ph2 = waveform.column(record, "ph2")
    falls = waveform.crossings(time, ph2, vdd / 2, falling=True)
    rises = waveform.crossings(time, ph1, vdd / 2)
    instants = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            instants.append(0.5 * (fall + later[0]))
    instants = np.array(instants[skip:])
    if band_bins(instants.size) < 1:
        raise CheckError(f"{folder}: {instants.size} clocks leave no bin in the band")
    period = np.diff(instants)
    if np.any(np.abs(period * FS - 1) > 0.02):
        raise CheckError(f"{folder}: a clock is missing or doubled in the record")

    held = waveform.sample(time, waveform.column(record, "cs1"), instants)
    for parity in (0, 1):
        held[parity::2] -= held[parity::2].mean()
    # the source holds each value until the next time point
    source = waveform.column(record, "vnoise")
    weights = np.diff(time)
    return held, float(np.sqrt(np.sum(source[:-1] ** 2 * weights) / np.sum(weights)))


def band_bins(size):
    """Bins from the first up to FS / (2 OSR)."""
    return int(math.floor(size / (2 * OSR) + 1e-9))


def in_band_power(sequence):
    """Power of a per-clock sequence in the band's bins. The sequence is white
    noise with no tone, so no window is needed, and a window would leave fewer
    independent bins in the band."""
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / sequence.size ** 2
    return float(np.sum(spectrum[1:band_bins(sequence.size) + 1]))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def check(estimate_log, tran_folders, vdd):
    estimate = logged(estimate_log, ("ref_sigma_uv", "ref_hold_ns", "ref_estimate_uv",
                                     "ref_x1_ratio_uv"))
    sigma = estimate["ref_sigma_uv"]
    hold = estimate["ref_hold_ns"]
    predicted = estimate["ref_estimate_uv"]
    ratio = estimate["ref_x1_ratio_uv"]

    parts, sources = [], []
    for folder in tran_folders:
        run = logged(os.path.join(folder, "run.log"), ("sigma_uv", "tnoise_ns"))
        if not math.isclose(run["sigma_uv"], sigma, rel_tol=1e-6) or \
           not math.isclose(run["tnoise_ns"], hold, rel_tol=1e-6):
            raise CheckError(f"{folder}: its source is not the one of {estimate_log}")
        held, source = held_samples(folder, vdd)
        parts.append(held)
        sources.append(source)
    held = np.concatenate(parts)

    variance = float(np.mean(held ** 2)) * held.size / (held.size - 2 * len(parts))
    measured = 1e6 * math.sqrt(variance)
    in_band = 1e6 * math.sqrt(np.mean([in_band_power(part) for part in parts]))
    in_band_predicted = predicted * math.sqrt(np.mean([2 * band_bins(part.size) / part.size
                                                       for part in parts]))
    return {
        "clocks": held.size,
        "source_rms_uv": 1e6 * float(np.mean(sources)),
        "cs1_tran_uv": measured,
        "cs1_estimate_uv": predicted,
        "cs1_x1_ratio_uv": ratio,
        "tran_over_estimate_db": 20 * math.log10(measured / predicted),
        "tran_over_x1_ratio_db": 20 * math.log10(measured / ratio),
        "variance_spread_db": 10 * math.log10(1 + math.sqrt(2 / held.size)),
        "in_band_tran_uv": in_band,
        "in_band_estimate_uv": in_band_predicted,
        "in_band_over_estimate_db": 20 * math.log10(in_band / in_band_predicted),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("estimate_log")
    parser.add_argument("tran_folders", nargs="+")
    arguments = parser.parse_args()
    try:
        values = check(arguments.estimate_log, arguments.tran_folders, arguments.vdd)
    except (CheckError, figures.FigureError, waveform.RecordError) as error:
        sys.exit(f"noise_check: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
