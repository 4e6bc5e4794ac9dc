# =============================================================================
# datasheet_tables.py        model, power and noise tables from a run
# =============================================================================

import os
import sys

import figures
from results_table import list_table

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD_TT = 1.8

MODEL_ROWS = (
    ("SNDR, worst tone of the set (dB)", "model", "sndr_db", "{:.2f}"),
    ("Worst tone (Hz)", "model", "sndr_worst_tone_hz", "{:.1f}"),
    ("Worst tone without thermal noise (dB)", "model", "sndr_worst_tone_quiet_db", "{:.2f}"),
    ("Worst tone without step error (dB)", "model", "sndr_worst_tone_linear_db", "{:.2f}"),
    ("Dynamic range (dB)", "model", "dr_db", "{:.2f}"),
    ("X1 RMS error against the transistors, replayed (%)", "model", "int1_rms_error_pct", "{:.3f}"),
    ("X1 RMS error, free-running, gates nothing (%)", "model", "int1_rms_free_error_pct", "{:.2f}"),
    ("X1 peak of the model, 65536 clocks (%)", "model", "model_x1_peak_pct", "{:.1f}"),
    ("X1 sampled peak of top_sine, transistors (%)", "top_sine", "int1_swing_pct", "{:.1f}"),
    ("Thermal noise at the input, per sample (uV RMS)", "model", "noise_in_uv", "{:.1f}"),
)

NOISE_ROWS = (
    ("ph1, across Cs1 (uV RMS)", "noise_ph1_uv", "{:.1f}"),
    ("ph2, switches' kT/C at the input (uV RMS)", "noise_ph2_ktc_uv", "{:.1f}"),
    ("ph2, OTA through Cs1 at the input (uV RMS)", "noise_ota_uv", "{:.1f}"),
    ("ph2, OTA through Cp, first difference (uV RMS)", "noise_ota_cp_uv", "{:.1f}"),
    ("Both phases, at the input (uV RMS)", "noise_in_uv", "{:.1f}"),
    ("OTA share of 4kT/Cs1, estimate (limit 1.0)", "ota1_noise_share", "{:.2f}"),
)

def log_path(spec, bench, corner, name):
    """The log that holds a bench's figure. int1_noise is read from the model
    bench's own run of it, because no row reads it directly."""
    if bench == "int1_noise":
        return os.path.join(spec, "model", corner, "int1_noise", "run.log")
    if bench == "model":
        return os.path.join(spec, bench, corner, "command.log")
    if bench == "top_sine" and name != "power_uw":
        return os.path.join(spec, bench, corner, "post.log")
    return os.path.join(spec, bench, corner, "run.log")


def figure(spec, bench, corner, name):
    """One printed figure of a bench's run at a corner."""
    path = log_path(spec, bench, corner, name)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise figures.FigureError(f"{path}: {error}")
    return figures.read(text, [name], path)[name]


def model_table(spec):
    rows = []
    for label, bench, name, form in MODEL_ROWS:
        rows.append([label] + [form.format(figure(spec, bench, corner, name)) for corner in CORNERS])
    return list_table(["Figure"] + list(CORNERS), rows)


def noise_table(spec):
    rows = []
    for label, name, form in NOISE_ROWS:
        rows.append([label] + [form.format(figure(spec, "int1_noise", corner, name))
                               for corner in CORNERS])
    return list_table(["Figure"] + list(CORNERS), rows)


def power_table(spec):
    ota1 = figure(spec, "ota_op", "tt", "ota1_current_ua") * VDD_TT
    ota2 = figure(spec, "ota_op", "tt", "ota2_current_ua") * VDD_TT
    rows = [["OTA1, quiescent (ota_op)", f"{ota1:.1f}"],
            ["OTA2, quiescent (ota_op)", f"{ota2:.1f}"],
            ["clock_gen with its loads (clock_gen)", f"{figure(spec, 'clock_gen', 'tt', 'clock_power_uw'):.1f}"],
            ["comparator (comparator)", f"{figure(spec, 'comparator', 'tt', 'comparator_power_uw'):.2f}"],
            ["boot_switch, both (switch_sfdr)", f"{figure(spec, 'switch_sfdr', 'tt', 'power_uw'):.2f}"],
            ["Whole modulator, -3 dBFS tone (top_sine)", f"{figure(spec, 'top_sine', 'tt', 'power_uw'):.1f}"]]
    return list_table(["Block and bench", "Power at tt (uW)"], rows)


def main():
    try:
        run, arguments = figures.run_arguments(sys.argv[1:])
    except figures.FigureError as error:
        sys.exit(f"datasheet_tables: {error}")
    if len(arguments) != 2:
        sys.exit("usage: datasheet_tables.py --commit HASH --date YYYY-MM-DD RUN_SPEC_FOLDER OUTPUT_FOLDER")
    spec, out = arguments
    try:
        tables = {"model": model_table(spec), "power": power_table(spec), "noise": noise_table(spec)}
    except figures.FigureError as error:
        sys.exit(f"datasheet_tables: {error}")
    for name, text in tables.items():
        with open(os.path.join(out, f"table_{name}.rst"), "w") as handle:
            handle.write(f".. Written by post/datasheet_tables.py from the run of {run}, not by hand.\n\n")
            handle.write(text + "\n")


if __name__ == "__main__":
    main()
