# =============================================================================
# pair_bench.py        deck run with OTA1's input-pair currents saved
# =============================================================================

"""Runs a bench deck that reads the currents of OTA1's input pair.

    python3 post/pair_bench.py BENCH INSTANCE SUBCKT GATE_P GATE_N BIAS

The pair is found in the simulated netlist ($SIGNOFF_NETLIST) as the MOSFETs
of SUBCKT whose gates sit on GATE_P and GATE_N and whose sources share one
net, and the reference diode as the MOSFETs with gate and drain on BIAS.
Their names change with every extraction, so the deck is given them in
pair.inc: a save line for each pair device, and the variables pair_p, pair_n
and reference, each a sum of the devices' drain currents below INSTANCE.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR  = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|"
                    r"timestep too small", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def cards(text):
    """Cards with continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_devices(text, name):
    """(instance, drain, gate, source, model) of each MOSFET in subckt name."""
    devices, inside = [], False
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) >= 5 and MOSFET.match(fields[4]):
            devices.append((words[0].lower(), fields[0].lower(), fields[1].lower(),
                            fields[2].lower(), fields[4].lower()))
    return devices


def find_pair(text, subckt, gates):
    """Devices of each side of the pair, as {gate net: [(instance, model)]}."""
    devices = subckt_devices(text, subckt)
    if not devices:
        raise BenchError(f"no MOSFETs in subckt {subckt}")
    sides, shared = {}, None
    for gate in gates:
        found = [device for device in devices if device[2] == gate.lower()]
        if not found:
            raise BenchError(f"no MOSFET of {subckt} has its gate on {gate}")
        sides[gate] = found
        # drain and source may come in either order
        for device in found:
            ends = {device[1], device[3]}
            shared = ends if shared is None else shared & ends
    if not shared:
        raise BenchError(f"the devices on {', '.join(gates)} share no source net")
    return {gate: [(device[0], device[4]) for device in found] for gate, found in sides.items()}


def find_diode(text, subckt, net):
    """Devices with gate and drain on net, as [(instance, model)]."""
    # Magic may write the diode's drain as its source.
    net = net.lower()
    found = [(device[0], device[4]) for device in subckt_devices(text, subckt)
             if device[2] == net and net in (device[1], device[3])]
    if not found:
        raise BenchError(f"no MOSFET of {subckt} has gate and drain on {net}")
    return found


def vector(instance, device, model):
    return f"@m.{instance}.{device}.m{model}[id]"


def total(instance, devices):
    # Magic writes drain and source of some fingers the other way round, so
    # each finger's current is taken without its sign.
    return " + ".join(f"abs({vector(instance, device, model)})" for device, model in devices)


def pair_include(sides, diode, instance, gates):
    lines = ["* input-pair currents, found in the simulated netlist"]
    for gate in gates:
        for device, model in sides[gate]:
            lines.append(f".save {vector(instance, device, model)}")
    lines.append(".control")
    for label, gate in zip(("pair_p", "pair_n"), gates):
        lines.append(f'set {label} = "{total(instance, sides[gate])}"')
    lines.append(f'set reference = "{total(instance, diode)}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def told(match):
    """A deck's own .param line, with the value given by signoff sim --at."""
    value = os.environ.get(f"SIGNOFF_{match.group(1).upper()}")
    return match.group(0) if value is None else f".param {match.group(1)} = {value}"


def compose(bench, folder, header, netlist):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = PARAMETER.sub(told, body)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(body.replace("$ROOT", ROOT))
    return deck


def simulate(deck, folder):
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT,
                                cwd=folder, env=dict(os.environ, ROOT=ROOT))
    with open(log_path) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({result.returncode}), see {log_path}: "
                         + "; ".join(bad[:3]))
    return text


def main():
    if len(sys.argv) != 7:
        sys.exit(__doc__)
    bench, instance, subckt, gate_p, gate_n, bias = sys.argv[1:]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"{bench}: run by signoff only ({error})")

    try:
        with open(netlist) as handle:
            text = handle.read()
        sides = find_pair(text, subckt, (gate_p, gate_n))
        diode = find_diode(text, subckt, bias)
        with open(os.path.join(folder, "pair.inc"), "w") as handle:
            handle.write(pair_include(sides, diode, instance, (gate_p, gate_n)))
        text = simulate(compose(bench, folder, header, netlist), folder)
    except (BenchError, OSError) as error:
        sys.exit(f"{bench}: {error}")

    for label, devices in ((gate_p, sides[gate_p]), (gate_n, sides[gate_n]), (bias, diode)):
        print(f"# {label}: " + " ".join(device for device, _ in devices))
    printed = 0
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
            printed += 1
    if not printed:
        sys.exit(f"{bench}: the deck printed no figure")


if __name__ == "__main__":
    main()
