# =============================================================================
# results_table.py        Markdown table of a sign-off run's figures
# =============================================================================

import csv
import glob
import os
import re
import sys
import tomllib

import figures

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def measured(values_csv):
    """Values by row and place, as signoff wrote them."""
    table = {}
    with open(values_csv, newline="") as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], {})[entry["where"]] = entry
    return table


def worst(row, entries):
    numbers = [float(entry["value"]) for entry in entries]
    return max(numbers) if "max" in row and "min" not in row else min(numbers)


def extracted_cells(spec_folder, bench):
    """Cells that a bench's runs simulated on the project's extracted netlists."""
    names = set()
    for path in glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice")):
        with open(path) as handle:
            names |= set(re.findall(r"^\* (\S+), extracted by the project", handle.read(), re.M))
    return sorted(names)


# Command benches that simulate no transistor netlist of their own
COMMAND_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}

HEADER = ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Mismatch, worst", "Source"]


def source(row, found, spec_folder):
    netlist = {entry["netlist"] for entry in found.values()}
    if not netlist:
        return "not measured"
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if spec_folder is None:
        return ", ".join(sorted(netlist))
    cells = extracted_cells(spec_folder, bench)
    if not cells:
        return ", ".join(sorted(netlist))
    return "extracted " + " and ".join(cells)


def table(config, values_csv, spec_folder=None):
    """One list of cells a row. With the run's spec folder, rows whose benches
    simulated extracted leaves name those leaves in place of the netlist."""
    values = measured(values_csv)
    lines = []
    for row in rows(config):
        found = values.get(row["name"], {})
        cells = [found[corner]["value"] if corner in found else "" for corner in CORNERS]
        samples = [entry for where, entry in found.items() if "sample" in where]
        spread = f"{worst(row, samples):g} ({len(samples)} samples)" if samples else ""
        lines.append([row["name"], limit(row), row.get("unit", "")] + cells
                     + [spread, source(row, found, spec_folder)])
    return lines


def markdown(config, values_csv, spec_folder=None):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for cells in table(config, values_csv, spec_folder):
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def list_table(header, rows):
    """reStructuredText list-table of a header and rows of cells."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def rst(config, values_csv, spec_folder=None):
    return list_table(HEADER, table(config, values_csv, spec_folder))


def header(run):
    return f".. Written by post/results_table.py from the run of {run}, not by hand.\n"


def main(arguments):
    rst_wanted = "--rst" in arguments
    arguments = [argument for argument in arguments if argument != "--rst"]
    run = None
    if rst_wanted:
        try:
            run, arguments = figures.run_arguments(arguments)
        except figures.FigureError as error:
            sys.exit(f"results_table: {error}")
    if len(arguments) != 2 or not os.path.exists(arguments[1]):
        sys.exit("usage: results_table.py [--rst --commit HASH --date YYYY-MM-DD] CONFIG VALUES_CSV")
    config, values_csv = arguments
    if rst_wanted:
        print(header(run))
        print(rst(config, values_csv, os.path.dirname(values_csv)))
    else:
        print(markdown(config, values_csv, os.path.dirname(values_csv)))


if __name__ == "__main__":
    main(sys.argv[1:])
