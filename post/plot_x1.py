# =============================================================================
# plot_x1.py        first-integrator output of a top_sine run, as PNG
# =============================================================================

import os
import subprocess
import sys
import tempfile

import figures
import top_sine
import waveform

GNUPLOT = """set terminal pngcairo size 640,420 font ",10" noenhanced
set output "{png}"
set grid
set xlabel "Time (us)"
set ylabel "X1 (share of the reference, %)"
set title "{title}"
plot "{wave}" using 1:2 with lines lc rgb "#b0b0b0" title "waveform", \\
     "{state}" using 1:2 with points pt 7 ps 0.4 lc rgb "#1f5fbf" title "sampled at the end of ph1"
"""


def main():
    try:
        run, arguments = figures.run_arguments(sys.argv[1:])
    except figures.FigureError as error:
        sys.exit(f"plot_x1: {error}")
    if len(arguments) != 3:
        sys.exit("usage: plot_x1.py --commit HASH --date YYYY-MM-DD RUN_FOLDER CORNER OUTPUT.png")
    folder, corner, png = arguments
    try:
        params = waveform.deck_params(os.path.join(folder, "run.sp"))
        record = waveform.read_wrdata(os.path.join(folder, "top_sine.txt"))
        values = top_sine.figures(folder)
    except (waveform.RecordError, ValueError) as error:
        sys.exit(f"plot_x1: {error}")
    time = record["time"]
    full_scale = params["vrp"] - params["vrn"]
    x1 = waveform.column(record, "xdut.x1p") - waveform.column(record, "xdut.x1n")
    edges, _ = waveform.decisions(record, params["vdd"])
    state = waveform.sample(time, x1, edges - top_sine.X1_SETUP)
    start = params["settle"] / params["fs"]

    files = []
    for t, v in ((time, x1), (edges - top_sine.X1_SETUP, state)):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        for ti, vi in zip(t, v):
            if ti >= start:
                handle.write(f"{ti * 1e6:.6f} {100 * vi / full_scale:.4f}\n")
        handle.close()
        files.append(handle.name)
    title = (f"top_sine, {corner}, -3 dBFS at fs/384: sampled peak {values['int1_swing_pct']:.1f} %, "
             f"waveform peak {values['int1_wave_peak_pct']:.1f} % (extracted)\\nrun of {run}")
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    script = GNUPLOT.format(png=png, wave=files[0], state=files[1], title=title)
    subprocess.run(["gnuplot"], input=script, text=True, check=True)
    for name in files:
        os.remove(name)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
