# =============================================================================
# results_table.py        Markdown table of a sign-off run's figures
# =============================================================================

import csv
import glob
import os
import re
import sys
import tomllib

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


def source(row, found, spec_folder):
    netlist = {entry["netlist"] for entry in found.values()}
    if not netlist:
        return "not measured"
    if spec_folder is None:
        return ", ".join(sorted(netlist))
    cells = extracted_cells(spec_folder, row["figure"].split(".")[0])
    if not cells:
        return ", ".join(sorted(netlist))
    return "extracted " + " and ".join(cells)


def markdown(config, values_csv, spec_folder=None):
    """The table; with the run's spec folder, rows whose benches simulated
    extracted leaves name those leaves in place of the netlist column."""
    values = measured(values_csv)
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Mismatch, worst | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows(config):
        found = values.get(row["name"], {})
        cells = [found[corner]["value"] if corner in found else "" for corner in CORNERS]
        samples = [entry for where, entry in found.items() if "sample" in where]
        spread = f"{worst(row, samples):g} ({len(samples)} samples)" if samples else ""
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {spread} | {source(row, found, spec_folder)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.exists(sys.argv[2]):
        sys.exit("usage: results_table.py CONFIG VALUES_CSV")
    print(markdown(sys.argv[1], sys.argv[2], os.path.dirname(sys.argv[2])))
