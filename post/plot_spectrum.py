# =============================================================================
# plot_spectrum.py        bitstream spectrum of a top_spectrum run, as PNG
# =============================================================================

import os
import subprocess
import sys
import tempfile

import numpy as np

import figures
import top_spectrum
import waveform

GNUPLOT = """set terminal pngcairo size 640,420 font ",10" noenhanced
set output "{png}"
set logscale x
set xrange [{low}:{high}]
set yrange [-160:0]
set grid
set xlabel "Frequency (Hz)"
set ylabel "Power (dBFS, Hann window)"
set title "{title}"
set arrow from {band},-160 to {band},0 nohead dt 2
plot "{data}" using 1:2 with lines notitle
"""


def spectrum_dbfs(bits):
    """Hann-windowed power spectrum, 0 dBFS for a full-scale sine."""
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(bits.size) / bits.size)
    amplitude = np.abs(np.fft.rfft(bits * taper)) / (taper.sum() / 2)
    return 20 * np.log10(np.maximum(amplitude, 1e-12))


def main():
    try:
        run, arguments = figures.run_arguments(sys.argv[1:])
    except figures.FigureError as error:
        sys.exit(f"plot_spectrum: {error}")
    if len(arguments) != 2:
        sys.exit("usage: plot_spectrum.py --commit HASH --date YYYY-MM-DD RUN_FOLDER OUTPUT.png")
    folder, png = arguments
    try:
        params = waveform.deck_params(os.path.join(folder, "run.sp"))
        record = waveform.read_wrdata(os.path.join(folder, "top_spectrum.txt"))
        edges, bits = waveform.decisions(record, params["vdd"])
        bits = bits[edges > params["settle"] / params["fs"]][: int(params["nclk"])]
        sndr = top_spectrum.figures(folder)["sndr_db"]
    except (waveform.RecordError, ValueError, KeyError) as error:
        sys.exit(f"plot_spectrum: {error}")

    level = spectrum_dbfs(bits)
    frequency = np.arange(level.size) * params["fs"] / bits.size
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as data:
        for f, p in zip(frequency[1:], level[1:]):
            data.write(f"{f:.6e} {p:.3f}\n")
    script = GNUPLOT.format(png=png, data=data.name, low=frequency[1], high=params["fs"] / 2,
                            band=params["fs"] / (2 * top_spectrum.OSR),
                            title=f"top_spectrum, tt, {bits.size} clocks, SNDR {sndr:.1f} dB (first integrator extracted)"
                                  f"\\nrun of {run}")
    subprocess.run(["gnuplot"], input=script, text=True, check=True)
    os.remove(data.name)
    print(f"sndr_db = {sndr:.2f}")
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
