# =============================================================================
# figures.py        reader of the figures a bench prints
# =============================================================================

import argparse
import datetime
import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def printed(text):
    """Every "name = word" line of a log, as a dict of lists of words."""
    words = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match:
            words.setdefault(match.group(1), []).append(match.group(2))
    return words


def read(text, names, source="bench"):
    """The named figures of a log, as a dict of floats.

    Other lines are skipped, because ngspice's own measure lines repeat inside
    loops. A named figure that is missing, is not a finite number, or is
    printed twice with unequal values raises FigureError.
    """
    words = printed(text)
    values = {}
    for name in names:
        if name not in words:
            raise FigureError(f"{source} printed no {name}")
        numbers = set()
        for word in words[name]:
            try:
                number = float(word)
            except ValueError:
                raise FigureError(f"{source}: {name} = {word!r} is not a number") from None
            if not math.isfinite(number):
                raise FigureError(f"{source}: {name} = {word!r} is not finite")
            numbers.add(number)
        if len(numbers) > 1:
            raise FigureError(f"{source}: {name} printed with unequal values "
                              f"{', '.join(words[name])}")
        values[name] = numbers.pop()
    return values


# -----------------------------------------------------------------------------
# Name of a run
# -----------------------------------------------------------------------------

MONTHS = ("January", "February", "March", "April", "May", "June", "July",
          "August", "September", "October", "November", "December")


def run_name(commit, date):
    """'commit ff82848 on 23 December 2026' from a commit hash and an ISO date."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise FigureError(f"{commit!r} is not a commit hash")
    try:
        day = datetime.date.fromisoformat(date or "")
    except ValueError:
        raise FigureError(f"{date!r} is not a date of the form YYYY-MM-DD") from None
    return f"commit {commit} on {day.day} {MONTHS[day.month - 1]} {day.year}"


def run_arguments(arguments):
    """The run's name from --commit and --date, and the other arguments.

    A generated file names its run by these two, never by the folder that
    held the run, which is a path of one machine.
    """
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    known, rest = parser.parse_known_args(arguments)
    return run_name(known.commit, known.date), rest
