"""Wiring resistance from the shaper's supply pins to each lobe driver's source.

Reads the resistor network that layout/extract_rc.tcl writes. Magic hangs each MOS terminal off
the wiring through resistors for its diffusion and diffusion contacts, tens to hundreds of ohms,
which the kit's device models already carry. Those are shorted, so each figure is the local
interconnect, vias and metal from the driver's source strips to the pin.
"""
import re
import sys

import numpy as np

from .record import RecordError, print_figures

TAPS = "abcde"
SUPPLIES = {"vdd": "pfet", "vss": "nfet"}

# A terminal's first resistor is its own from 5 ohm, and beyond it a lump is 20 ohm or more:
# the diffusion, its contacts and the local interconnect between them. A via or a metal
# segment is smaller, and well and substrate resistance lie above the range.
LUMP_MIN_OHM = 5.0
LUMP_CHAIN_OHM = 20.0
LUMP_MAX_OHM = 1000.0

SUFFIXES = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


def net(node):
    """The net of a split node: vdd.n12 and vdd.t3 lie on vdd."""
    return NODE_SUFFIX.sub("", node)


def value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|m|k|g)?(?:ohm)?", text.lower())
    if not found:
        raise RecordError(f"unparsed resistance {text!r}")
    return float(found.group(1)) * SUFFIXES[found.group(2) or ""]


def parse(text):
    """Resistors and MOS devices of the first subcircuit, and its port names."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    resistors = []
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                break
            ports = words[2:]
        elif head == ".ends":
            break
        elif ports is None:
            continue
        elif head.startswith("r"):
            if len(words) < 4:
                raise RecordError(f"resistor without a value: {line}")
            ohms = value(words[3])
            if ohms < 0:
                raise RecordError(f"negative resistance: {line}")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("x") or head.startswith("m"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and "fet" in nodes[4]:
                devices.append({"name": words[0], "terminals": nodes[:4], "model": nodes[4]})
    if ports is None:
        raise RecordError("no subcircuit in the netlist")
    if not resistors:
        raise RecordError("the netlist holds no resistors, so it is not a resistance extraction")
    return ports, resistors, devices


def lobe_drivers(devices):
    """For each tap, the lobe driver's source terminals on vdd and on vss.

    Each tap gates its pre-driver, whose drain net is the drive node, and the lobe drivers
    are the devices gated by the drive node.
    """
    drivers = {}
    for tap in TAPS:
        drives = set()
        for device in devices:
            drain, gate, source, _ = device["terminals"]
            if net(gate) == tap:
                drives |= {net(node) for node in (drain, source)} - set(SUPPLIES)
        if len(drives) != 1:
            raise RecordError(f"tap {tap} drives {len(drives)} nets, expected one drive node")
        drive = drives.pop()
        for supply, kind in SUPPLIES.items():
            sources = []
            for device in devices:
                drain, gate, source, _ = device["terminals"]
                if net(gate) == drive and kind in device["model"]:
                    sources += [node for node in (drain, source) if net(node) == supply]
            if not sources:
                raise RecordError(f"no {kind} lobe driver with its source on {supply} for tap {tap}")
            drivers[(supply, tap)] = sources
    return drivers


def source_resistance(resistors, devices, supply, sources):
    """Resistance from the pin to a driver's sources, the driver's current shared evenly by them.

    The figure is the highest voltage on any source for one ampere, so a finger far from the
    others shows.
    """
    wires = [(a, b, ohms) for a, b, ohms in resistors if net(a) == supply and net(b) == supply]
    terminals = {node for device in devices for node in (device["terminals"][0], device["terminals"][2])
                 if net(node) == supply}
    if not any(supply in (a, b) for a, b, _ in wires):
        raise RecordError(f"pin {supply} is on no resistor")

    # the lumps hanging off each terminal: its own first resistor, and on from there every
    # resistor of contact or diffusion size, which a single via or a wire segment never reaches
    lumps = set(terminals)
    grown = True
    while grown:
        grown = False
        for a, b, ohms in wires:
            if (a in lumps) == (b in lumps) or ohms > LUMP_MAX_OHM:
                continue
            inside, node = (a, b) if a in lumps else (b, a)
            if node == supply:
                continue
            if ohms >= LUMP_CHAIN_OHM or (ohms >= LUMP_MIN_OHM and inside in terminals):
                lumps.add(node)
                grown = True

    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    for a, b, ohms in wires:
        if LUMP_MIN_OHM <= ohms <= LUMP_MAX_OHM and a in lumps and b in lumps:
            parent[root(a)] = root(b)
        else:
            kept.append((a, b, ohms))

    # nodal analysis on the part joined to the pin, the pin at zero
    links = {}
    for a, b, _ in kept:
        links.setdefault(root(a), set()).add(root(b))
        links.setdefault(root(b), set()).add(root(a))
    pin = root(supply)
    reached = {pin}
    frontier = [pin]
    while frontier:
        node = frontier.pop()
        for other in links.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in sources:
        if root(node) not in reached:
            raise RecordError(f"source {node} is not joined to pin {supply}")

    order = sorted(reached - {pin})
    index = {node: number for number, node in enumerate(order)}
    conductance = np.zeros((len(order), len(order)))
    for a, b, ohms in kept:
        i, j = index.get(root(a)), index.get(root(b))
        if root(a) == root(b) or root(a) not in reached:
            continue
        if ohms == 0:
            raise RecordError(f"zero-ohm resistor between {a} and {b}")
        g = 1.0 / ohms
        for near, far in ((i, j), (j, i)):
            if near is not None:
                conductance[near, near] += g
                if far is not None:
                    conductance[near, far] -= g
    current = np.zeros(len(order))
    for node in sources:
        if root(node) != pin:
            current[index[root(node)]] += 1.0 / len(sources)
    voltage = np.linalg.solve(conductance, current) if order else current
    return float(max(voltage[index[root(node)]] if root(node) != pin else 0.0 for node in sources))


def analyse(text):
    _, resistors, devices = parse(text)
    drivers = lobe_drivers(devices)
    figures = {}
    for supply in SUPPLIES:
        for tap in TAPS:
            figures[f"r_{supply}_{tap}_ohm"] = source_resistance(resistors, devices, supply, drivers[(supply, tap)])
    return figures


def main(argv):
    if len(argv) != 2:
        print("supply_wiring: give the resistance extraction, CELL_rc.spice", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            figures = analyse(handle.read())
    except OSError as error:
        print(f"supply_wiring: cannot read {argv[1]}: {error}", file=sys.stderr)
        return 1
    except RecordError as error:
        print(f"supply_wiring: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
