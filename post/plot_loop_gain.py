# =============================================================================
# plot_loop_gain.py        OTA1 loop gain of ota1_loop runs, as PNG
# =============================================================================

import os
import subprocess
import sys

import numpy as np

import figures

GNUPLOT = """set terminal pngcairo size 640,560 font ",10" noenhanced
set output "{png}"
set multiplot layout 2,1 title "{title}"
set logscale x
set grid
set xrange [10:1e9]
set ylabel "Loop gain (dB)"
set format x ""
plot {magnitude}
set format x "%g"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set yrange [-200:20]
plot {phase}
unset multiplot
"""


def read(path):
    """Frequency, magnitude and phase of the differential loop gain."""
    with open(path) as handle:
        header = handle.readline().split()
        if header[:3] != ["frequency", "dm_db", "dm_deg"]:
            raise ValueError(f"{path}: unexpected columns {header}")
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: no data, or rows of the wrong length")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def main():
    try:
        run, arguments = figures.run_arguments(sys.argv[1:])
    except figures.FigureError as error:
        sys.exit(f"plot_loop_gain: {error}")
    if len(arguments) < 3:
        sys.exit("usage: plot_loop_gain.py --commit HASH --date YYYY-MM-DD OUTPUT.png TITLE RUN_FOLDER...")
    png, title, folders = arguments[0], f"{arguments[1]}\\nrun of {run}", arguments[2:]
    magnitude, phase = [], []
    for folder in folders:
        path = os.path.join(folder, "ota1_loop.txt")
        try:
            read(path)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_loop_gain: {error}")
        corner = os.path.basename(os.path.normpath(folder))
        magnitude.append(f'"{path}" using 1:2 with lines title "{corner}"')
        phase.append(f'"{path}" using 1:3 with lines title "{corner}"')
    script = GNUPLOT.format(png=png, title=title, magnitude=", ".join(magnitude),
                            phase=", ".join(phase))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    subprocess.run(["gnuplot"], input=script, text=True, check=True)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
