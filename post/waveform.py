# =============================================================================
# waveform.py        transient records, edges and clocked samples
# =============================================================================

import ast
import operator
import os
import re
import sys
import warnings

import numpy as np


class RecordError(ValueError):
    pass


# -----------------------------------------------------------------------------
# ngspice wrdata files
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise RecordError(f"{path}: no vector names on the first line")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[1] if data.size else 0} columns for "
                          f"{len(header)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RecordError(f"{path}: time goes backwards")
    # breakpoints repeat a time point; keep the later one
    data = data[np.r_[step > 0, True]]
    return {name: data[:, column] for column, name in enumerate(header)}


def column(record, name):
    for key in (name, f"v({name})", name.lower()):
        if key in record:
            return record[key]
    raise RecordError(f"no vector {name} in the record")


# -----------------------------------------------------------------------------
# Edges and samples
# -----------------------------------------------------------------------------

def crossings(time, signal, level, falling=False):
    """Times at which signal crosses level, rising edges unless falling."""
    above = signal > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Signal at the given instants, linearly interpolated."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise RecordError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError("sampling instant outside the record")
    return np.interp(instants, time, signal)


# dout is retimed on the rising clk edge, half a clock after ph1 falls, so each
# bit is read a quarter of a clock after that edge.
DOUT_DELAY = 0.75 / 4.096e6


def decisions(record, vdd, phase="xdut.ph1", output="dout", delay=DOUT_DELAY):
    """Falling edges of ph1 and the bit decided at each, as +1 or -1."""
    time = record["time"]
    edges = crossings(time, column(record, phase), vdd / 2, falling=True)
    edges = edges[edges + delay < time[-1]]
    if edges.size == 0:
        raise RecordError(f"{phase} never falls")
    level = sample(time, column(record, output), edges + delay)
    return edges, np.where(level > vdd / 2, 1.0, -1.0)


# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg}


def _evaluate(node, known):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in known:
        return known[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_evaluate(node.left, known), _evaluate(node.right, known))
    if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_evaluate(node.operand, known))
    raise RecordError(f"cannot evaluate {ast.dump(node)}")


def deck_params(path):
    """Numeric .param values of a deck, in order, later ones overriding."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such deck")
    known = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if len(words) < 2 or words[0].lower() != ".param":
                continue
            for name, text in _assignments(words[1]):
                text = text.strip().strip("{}'")
                try:
                    known[name] = _evaluate(ast.parse(text, mode="eval").body, known)
                except (SyntaxError, RecordError):
                    continue
    return known


def _assignments(text):
    for match in _ASSIGNMENT.finditer(text):
        yield match.group(1).lower(), match.group(2)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return folder


def report(bench, figures, digits):
    """Print a post script's figures as name = value, or exit non-zero."""
    try:
        values = figures(run_folder())
    except (RecordError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.{digits}f}")
