# =============================================================================
# model_sweeps.py        model SNDR against amplitude and tone frequency
# =============================================================================

import argparse
import json
import os
import subprocess
import sys

import numpy as np

import model_sim
import spectrum

AMPLITUDES_DBFS = np.arange(-80, 1, 5)
FREQUENCIES_HZ = np.arange(500, 16001, 500)
TONE_BIN = 17
TONE_DBFS = -3.0

GNUPLOT = """set terminal pngcairo size 640,420 font ",10" noenhanced
set output "{png}"
set grid
set xlabel "{xlabel}"
set ylabel "SNDR (dB)"
set title "{title}"
set key bottom right
{extra}
plot {plots}
"""


def sweep_amplitude(program, folder):
    rows = []
    for level in AMPLITUDES_DBFS:
        amplitude = 10 ** (level / 20)
        try:
            sndr, _ = model_sim.tone_sndr(program, folder, TONE_BIN, amplitude)
            rows.append((level, sndr, ""))
        except (ValueError, model_sim.ModelError) as error:
            rows.append((level, float("nan"), str(error)))
    return rows


def sweep_frequency(program, folder):
    rows = []
    step = model_sim.FS / model_sim.COUNT
    amplitude = 10 ** (TONE_DBFS / 20)
    for frequency in FREQUENCIES_HZ:
        signal_bin = int(round(frequency / step))
        try:
            sndr, _ = model_sim.tone_sndr(program, folder, signal_bin, amplitude)
            rows.append((signal_bin * step, sndr, ""))
        except (ValueError, model_sim.ModelError) as error:
            rows.append((signal_bin * step, float("nan"), str(error)))
    return rows


def write_rows(path, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {header} sndr_db failure\n")
        for x, sndr, failure in rows:
            handle.write(f"{x:.6g} {sndr:.4f} {failure}\n")


def plot(png, xlabel, title, corners, extra=""):
    plots = ", ".join(f'"{path}" using 1:2 with linespoints title "{corner}"'
                      for corner, path in corners)
    script = GNUPLOT.format(png=png, xlabel=xlabel, title=title, extra=extra, plots=plots)
    subprocess.run(["gnuplot"], input=script, text=True, check=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder of the sweep results, build/sweeps")
    parser.add_argument("figures", help="folder of the PNG files, doc/figures")
    parser.add_argument("corners", nargs="+", help="CORNER=RUN_FOLDER of a model bench run")
    args = parser.parse_args()

    amplitude_files, frequency_files = [], []
    failed = False
    for item in args.corners:
        corner, run_folder = item.split("=", 1)
        try:
            with open(os.path.join(run_folder, "model_parameters.json")) as handle:
                values = json.load(handle)
            values["errors"] = tuple(values["errors"])
            parameters = model_sim.Parameters(**values)
        except (OSError, ValueError, TypeError) as error:
            print(f"{corner}: no model parameters ({error})", file=sys.stderr)
            failed = True
            continue
        folder = os.path.join(args.out, corner)
        program = model_sim.build(parameters, folder)
        amplitude_rows = sweep_amplitude(program, folder)
        frequency_rows = sweep_frequency(program, folder)
        write_rows(os.path.join(folder, "amplitude.txt"), "level_dbfs", amplitude_rows)
        write_rows(os.path.join(folder, "frequency.txt"), "frequency_hz", frequency_rows)
        amplitude_files.append((corner, os.path.join(folder, "amplitude.txt")))
        frequency_files.append((corner, os.path.join(folder, "frequency.txt")))
        for label, rows in (("amplitude", amplitude_rows), ("frequency", frequency_rows)):
            for x, sndr, failure in rows:
                if failure:
                    print(f"{corner} {label} {x:g}: {failure}", file=sys.stderr)
        worst = min(sndr for _, sndr, failure in frequency_rows if not failure)
        peak = max(sndr for _, sndr, failure in amplitude_rows if not failure)
        print(f"{corner}: worst -3 dBFS tone {worst:.2f} dB, peak SNDR {peak:.2f} dB")

    os.makedirs(args.figures, exist_ok=True)
    if amplitude_files:
        plot(os.path.join(args.figures, "sndr_amplitude.png"), "Input level (dBFS)",
             "Model SNDR against input level, 1062.5 Hz tone (noise from .noise, an estimate)", amplitude_files)
        plot(os.path.join(args.figures, "sndr_frequency.png"), "Tone frequency (Hz)",
             "Model SNDR against tone frequency, -3 dBFS (noise from .noise, an estimate)", frequency_files,
             extra="set arrow from graph 0, first 80 to graph 1, first 80 nohead dt 2")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
