#!/usr/bin/env python3
# =============================================================================
# noise_table.py        ph2 noise of integrator1 by contributor group
# =============================================================================
"""Reads the ph2 noise summary that int1_noise writes with table=1 and prints
a Markdown table of contributor groups and cumulative frequencies.

    python3 post/noise_table.py RUN_FOLDER... > table.md
"""

import math
import os
import re
import sys

GROUPS = ("input pair", "first-stage loads", "Miller resistors", "output stage", "CMFB",
          "switches and references", "bias", "next stage", "other")
FRACTIONS = (0.25, 0.50, 0.90)
CMFB_NETS = {"cmctrl", "cmref", "refoutp", "refoutn", "refctlp", "refctln"}
OUTPUT_NETS = {"outp", "outn", "gatep", "gaten"}
REFERENCE_SOURCES = {"rcm", "rrp", "rrn"}

# -----------------------------------------------------------------------------
# ngspice ASCII raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot in an ASCII raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(count):
                name = lines[index + 1 + offset].split()[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
            index += count
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    values = []
    for line in lines[index:]:
        words = line.split()
        if words:
            values.append(float(words[-1].split(",")[0]))
    vectors = {name: [] for name in names}
    for point in range(points):
        for number, name in enumerate(names):
            vectors[name].append(values[point * count + number])
    return vectors


# -----------------------------------------------------------------------------
# Devices of the simulated cells, by terminal nets
# -----------------------------------------------------------------------------

def read_cells(path):
    """Instance name -> (nets, model) for each subcircuit of cells.spice."""
    cells, current = {}, None
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            terms = [word.lower() for word in words[1:] if "=" not in word]
            current[keyword] = (terms[:-1], terms[-1])
    return cells


def ota_group(nets, model):
    """Contributor group of one OTA device, from its nets."""
    net_set = set(nets)
    if net_set & CMFB_NETS:
        return "CMFB"
    if "res" in model:
        return "Miller resistors" if any(net.startswith("miller") for net in nets) else "other"
    gate = nets[1] if len(nets) == 4 else None
    if gate in ("inp", "inn"):
        return "input pair"
    if "nbias" in net_set or net_set & {"loadp", "loadn"}:
        return "first-stage loads"
    if net_set & OUTPUT_NETS:
        return "output stage"
    return "bias"


def classify(path, cells):
    """Group of one noise source, named by its instance path."""
    parts = path.split(".")
    top = parts[0]
    if top == "xota" and len(parts) > 1:
        nets, model = cells["ota"].get(parts[1], ([], ""))
        return ota_group(nets, model) if nets else "other"
    if top in ("xsc",) or top in REFERENCE_SOURCES:
        return "switches and references"
    if top in ("xbias", "xref2"):
        return "bias"
    if top in ("xsc2", "xadd"):
        return "next stage"
    return "other"


# Device totals: MOSFETs as onoise_total.m.PATH.mMODEL, resistors of the kit as
# onoise_total_r.PATH.x0.rPART, plain resistors as onoise_total_rNAME. The
# density curves drop "_total" from each name.
DEVICE_PATTERNS = (
    re.compile(r"^onoise(_total)?\.m\.(?P<path>.+)\.m[^.]+$"),
    re.compile(r"^onoise(_total)?_r\.(?P<path>.+)\.x\d+\.r(body|head|end)$"),
    re.compile(r"^onoise(_total)?_(?P<path>r[^._]+)$"),
)


def device_path(name):
    """Instance path of a device's own vector, or None for its components."""
    for pattern in DEVICE_PATTERNS:
        match = pattern.match(name)
        if match:
            return match.group("path")
    return None


def device_totals(totals):
    """Mean-square output noise of each instance path."""
    powers = {}
    for name, values in totals.items():
        path = device_path(name)
        if path is not None:
            powers[path] = powers.get(path, 0.0) + values[0] ** 2
    return powers


# -----------------------------------------------------------------------------
# Cumulative noise against frequency
# -----------------------------------------------------------------------------

def cumulative(frequency, density):
    total, running = 0.0, [0.0]
    for index in range(1, len(frequency)):
        step = frequency[index] - frequency[index - 1]
        total += 0.5 * (density[index] ** 2 + density[index - 1] ** 2) * step
        running.append(total)
    return running


def crossing(frequency, running, fraction):
    target = fraction * running[-1]
    for index in range(1, len(running)):
        if running[index] >= target:
            low, high = running[index - 1], running[index]
            weight = (target - low) / (high - low) if high > low else 0.0
            return math.exp(math.log(frequency[index - 1])
                            + weight * math.log(frequency[index] / frequency[index - 1]))
    return float("nan")


def below(frequency, running, limit):
    for index, value in enumerate(frequency):
        if value >= limit:
            return running[index] / running[-1]
    return 1.0


# -----------------------------------------------------------------------------
# Table of one run folder
# -----------------------------------------------------------------------------

def table(folder):
    cells = read_cells(os.path.join(folder, "cells.spice"))
    totals = read_raw(os.path.join(folder, "int1_noise_ph2_total.raw"))
    density = read_raw(os.path.join(folder, "int1_noise_ph2_density.raw"))
    total = totals["onoise_total"][0] ** 2
    groups = {group: 0.0 for group in GROUPS}
    for path, power in device_totals(totals).items():
        groups[classify(path, cells)] += power
    frequency = density["frequency"]
    running = cumulative(frequency, density["onoise_spectrum"])

    group_running = {group: [0.0] * len(frequency) for group in GROUPS}
    for name, values in density.items():
        path = device_path(name)
        if path is None:
            continue
        share = cumulative(frequency, values)
        target = group_running[classify(path, cells)]
        for index, value in enumerate(share):
            target[index] += value

    lines = [f"Run folder: {folder}", "",
             f"X1 noise in ph2: {1e6 * math.sqrt(total):.2f} uV RMS, "
             f"summed devices {100 * sum(groups.values()) / total:.1f} % of it", "",
             "| group | share % | below 10 MHz % | below 100 MHz % |",
             "|---|---|---|---|"]
    for group in GROUPS:
        if groups[group] <= 0.0:
            continue
        own = group_running[group]
        low = below(frequency, own, 10e6) * 100 if own[-1] > 0 else 0.0
        mid = below(frequency, own, 100e6) * 100 if own[-1] > 0 else 0.0
        lines.append(f"| {group} | {100 * groups[group] / total:.1f} | {low:.0f} | {mid:.0f} |")
    lines += ["", "| part of the ph2 noise | below MHz |", "|---|---|"]
    for fraction in FRACTIONS:
        lines.append(f"| {100 * fraction:.0f} % | {crossing(frequency, running, fraction) / 1e6:.2f} |")
    lines.append(f"| share below 10 MHz | {100 * below(frequency, running, 10e6):.0f} % |")
    lines.append(f"| share below 100 MHz | {100 * below(frequency, running, 100e6):.0f} % |")
    return "\n".join(lines)


def main(folders):
    if not folders:
        sys.exit(__doc__)
    print("\n\n".join(table(folder) for folder in folders))


if __name__ == "__main__":
    main(sys.argv[1:])
