# =============================================================================
# merge_parallel.py        extracted netlist with parallel fingers merged
# =============================================================================

"""Rewrites a flat extracted subcircuit for simulation.

MOSFET fingers that share model, length, finger width and all four nets
(source and drain in either order) become one device with nf fingers and the
summed width and junction areas. Capacitors with both plates on one net and
MOSFETs with all four terminals on one net (shorted dummies, whose junctions
sit at zero bias) are dropped. Every other element, parasitic capacitors
included, is kept as it is.
"""

import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _lines(text):
    """Cards with their continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise NetlistError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip())
    return cards


def _number(text, card):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"parameter value {text!r} is not a number: {card}") from None


def _element(card):
    """(name, nets, model, parameters) of an X card, parameters as floats."""
    words = card.split()
    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"element with too few fields: {card}")
    parameters = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = _number(value, card)
    return words[0], words[1:split - 1], words[split - 1], parameters


def _format(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist text with parallel fingers merged and shorted dummies dropped."""
    cards = _lines(text)
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no .subckt in the netlist")
    if not any(card.lower().startswith(".ends") for card in cards):
        raise NetlistError("no .ends in the netlist")

    out = []
    groups = {}
    for card in cards:
        if not card[:1] in ("X", "x"):
            out.append(card)
            continue
        name, nets, model, parameters = _element(card)
        if CAPACITOR.match(model):
            if len(nets) != 2:
                raise NetlistError(f"capacitor without two plates: {card}")
            if nets[0] != nets[1]:
                out.append(card)
            continue
        if not MOSFET.match(model):
            out.append(card)
            continue
        if len(nets) != 4:
            raise NetlistError(f"MOSFET without four nets: {card}")
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"MOSFET without {key}: {card}")
        if len(set(nets)) == 1:
            continue
        fingers = parameters.get("nf", 1.0)
        drain, gate, source, body = nets
        key = (model, gate, body, *sorted((drain, source)), parameters["l"], parameters["w"] / fingers)
        if key not in groups:
            first = {field: value for field, value in parameters.items() if field not in SUMMED}
            first.update({field: 0.0 for field in SUMMED if field in parameters}, nf=0.0)
            groups[key] = [name, nets, model, first]
            out.append(key)
        merged = groups[key][3]
        merged["nf"] += fingers
        for field in SUMMED:
            if field in parameters:
                merged[field] = merged.get(field, 0.0) + parameters[field]

    lines = []
    for item in out:
        if isinstance(item, tuple):
            name, nets, model, parameters = groups[item]
            fields = " ".join(f"{key}={_format(value)}" for key, value in parameters.items())
            lines.append(f"{name} {' '.join(nets)} {model} {fields}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as source:
        text = merge(source.read())
    with open(sys.argv[2], "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
