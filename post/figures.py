# =============================================================================
# figures.py        reader of the figures a bench prints
# =============================================================================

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
