"""Share of the drawn ladder's wiring in its resistance at every code."""
import math
import os
import re
import sys

from .model import read_figure
from .record import RecordError, print_figures

CODES = 16
NETLISTS = ("c", "rc")
PORTS = ("src", "d0", "d1", "d2", "d3", "vdd", "vss")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# kit device sizes that Magic writes in SI units, and the factor to the um that the kit's models take
SIZES = {"w": 1e6, "l": 1e6, "ad": 1e12, "as": 1e12, "pd": 1e6, "ps": 1e6}

# limits on what the wiring adds, against the ladder without it
FULLSCALE_PCT = 1.0
STEP_LSB = 0.05


def number(word):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise RecordError(f"unparsed number {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def simulable(text, name, ports=PORTS):
    """Magic's flat netlist of the ladder as .subckt NAME with the ports in the given order.

    Kit devices get their sizes in um, as the kit's models take them, and '#' leaves the node names.
    """
    headers = re.findall(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*)[ \t]*$", text)
    if len(headers) != 1:
        raise RecordError(f"expected one .subckt, found {len(headers)}")
    found = headers[0][1].split()
    if sorted(found) != sorted(ports):
        raise RecordError(f"ports {' '.join(found)}, expected {' '.join(ports)}")
    lines, devices = [], 0
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            lines.append(f".subckt {name} {' '.join(ports)}")
            continue
        if words[0].lower() == ".ends":
            lines.append(f".ends {name}")
            continue
        words = [word.replace("#", "_h") for word in words]
        if words[0][0] in "Xx":
            devices += 1
            for index, word in enumerate(words):
                key, equals, value = word.partition("=")
                if equals and key.lower() in SIZES:
                    words[index] = f"{key}={number(value) * SIZES[key.lower()]:.6g}"
        lines.append(" ".join(words))
    if not devices or not lines[-1].startswith(".ends"):
        raise RecordError("the netlist holds no devices or no .ends")
    return "\n".join(lines) + "\n"


def read_resistances(text, netlist):
    """The resistance printed for every code of one netlist, as r_NETLIST_CODE_ohm, in code order."""
    values = []
    for code in range(CODES):
        name = f"r_{netlist}_{code}_ohm"
        value = read_figure(text, name)
        if value <= 0:
            raise RecordError(f"{name} = {value} is no resistance")
        values.append(value)
    return values


def shares(without, wired):
    """What the wiring adds to the resistance span, in percent of it, and to each step, in LSB.

    The span is the resistance at code 15 less code 0 and the LSB a fifteenth of it, both without
    the wiring.
    Step k runs from code k to code k + 1.
    """
    if len(without) != CODES or len(wired) != CODES:
        raise RecordError(f"need {CODES} codes on both netlists")
    fullscale = without[-1] - without[0]
    if fullscale <= 0:
        raise RecordError(f"the ladder without wiring does not rise from code 0 to 15 ({without[0]:.6g} to {without[-1]:.6g} ohm)")
    lsb = fullscale / (CODES - 1)
    steps = [((wired[k + 1] - wired[k]) - (without[k + 1] - without[k])) / lsb for k in range(CODES - 1)]
    fullscale_pct = 100.0 * ((wired[-1] - wired[0]) - fullscale) / fullscale
    return fullscale_pct, steps


def figures(text):
    """The figures of one run: the full-scale share and the step share of largest size."""
    without = read_resistances(text, "c")
    wired = read_resistances(text, "rc")
    fullscale_pct, steps = shares(without, wired)
    worst = max(range(len(steps)), key=lambda k: abs(steps[k]))
    return {
        "wiring_fullscale_pct": fullscale_pct,
        "wiring_step_lsb": steps[worst],
        "wiring_worst_step": worst + 1,
    }


def failures(found):
    """The limits that one run's figures pass."""
    missed = []
    if abs(found["wiring_fullscale_pct"]) > FULLSCALE_PCT:
        missed.append(f"wiring adds {found['wiring_fullscale_pct']:.3g}% to the resistance from code 0 to 15, limit {FULLSCALE_PCT:g}%")
    if abs(found["wiring_step_lsb"]) > STEP_LSB:
        step = found["wiring_worst_step"]
        missed.append(f"wiring moves the resistance step from code {step - 1} to {step} by {found['wiring_step_lsb']:.3g} LSB, limit {STEP_LSB:g} LSB")
    return missed


def table(text):
    """Every code with and without the wiring, and every step's share."""
    without = read_resistances(text, "c")
    wired = read_resistances(text, "rc")
    _, steps = shares(without, wired)
    lines = [f"{'code':>4} {'without (ohm)':>14} {'with (ohm)':>11} {'wiring (ohm)':>13} {'step (LSB)':>11}"]
    for code in range(CODES):
        step = f"{steps[code - 1]:11.4f}" if code else f"{'':>11}"
        lines.append(f"{code:4d} {without[code]:14.2f} {wired[code]:11.2f} {wired[code] - without[code]:13.2f} {step}")
    return "\n".join(lines)


def prepare(folder):
    """Write ladder_wiring.spice beside Magic's two netlists, as ladder_c and ladder_rc."""
    parts = []
    for netlist in NETLISTS:
        with open(os.path.join(folder, f"ladder_{netlist}.spice")) as handle:
            parts.append(simulable(handle.read(), f"ladder_{netlist}"))
    with open(os.path.join(folder, "ladder_wiring.spice"), "w") as handle:
        handle.write("* written by stillpulse.ladder_wiring from Magic's extraction of the drawn ladder\n")
        handle.write("\n".join(parts))


PENDING_KEY = "resistance:ladder"


def listed(pending):
    """Whether the pending list holds the ladder's wiring as an unmet figure."""
    with open(pending) as handle:
        return any(line.split()[:1] == [PENDING_KEY] for line in handle)


def judge(arguments, pending=None):
    """Each argument is CORNER=RUN_LOG. Returns 1 on a missing or garbled run, and on a limit
    passed unless the pending list names the miss."""
    runs = []
    for argument in arguments:
        corner, separator, path = argument.partition("=")
        if not separator or not corner or not path:
            print(f"ladder_wiring: expected CORNER=RUN_LOG, got {argument!r}", file=sys.stderr)
            return 1
        runs.append((corner, path))
    if not runs:
        print("ladder_wiring: name at least one CORNER=RUN_LOG", file=sys.stderr)
        return 1

    missed = []
    for corner, path in runs:
        try:
            with open(path) as handle:
                text = handle.read()
            found = figures(text)
            print(f"ladder resistance at {corner}, src at 0.3 of the supply")
            print(table(text))
        except OSError as error:
            print(f"ladder_wiring: cannot read {path}: {error}", file=sys.stderr)
            return 1
        except RecordError as error:
            print(f"ladder_wiring: {corner}: {error}", file=sys.stderr)
            return 1
        print_figures(found)
        print()
        missed += [f"{corner}: {line}" for line in failures(found)]

    for line in missed:
        print(f"ladder_wiring: {line}", file=sys.stderr)
    if missed and pending is not None:
        try:
            if listed(pending):
                print(f"ladder_wiring: missed, listed in {pending} as {PENDING_KEY}")
                return 0
        except OSError as error:
            print(f"ladder_wiring: cannot read {pending}: {error}", file=sys.stderr)
            return 1
    return 1 if missed else 0


def main(argv):
    if len(argv) == 3 and argv[1] == "prepare":
        try:
            prepare(argv[2])
        except OSError as error:
            print(f"ladder_wiring: {error}", file=sys.stderr)
            return 1
        except RecordError as error:
            print(f"ladder_wiring: {argv[2]}: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) >= 4 and argv[1] == "judge" and argv[2] == "--pending":
        return judge(argv[4:], pending=argv[3])
    if len(argv) >= 2 and argv[1] == "judge":
        return judge(argv[2:])
    print("ladder_wiring: prepare FOLDER, or judge [--pending FILE] CORNER=RUN_LOG ...", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
