"""Block runs, the real-number model and a transistor sweep at one corner, compared code by code."""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from . import measure
from .record import RecordError, print_figures, read_columns, resample, rising_edges
from .steps import read_codes

CODES = 16
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# wake-up in clocks of the 100 MHz bench clock
CLOCK_NS = 10.0
SYNC_CLOCKS = 1
SETTLE_CLOCKS = 1

# the pulse testbench's first two triggers wake the block
SETTLED = 2

# the two simulators must print the same delays
SIMULATOR_TOLERANCE_PS = 0.01

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# codes at which the delay pair runs to fix t0, k and m
FIT_CODES = (0, 7, 15)

PARAMETERS = ["t0_ps", "k_ps_per_ohm", "m"] + [f"r{code}_ohm" for code in range(CODES)] + [
    f"moment{code}_ohm_ps" for code in range(CODES)] + ["latency_ps", "vpp_mv", "rail_ns"]


class SimulationError(Exception):
    """A simulation that did not run to its end."""


def read_figure(text, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise RecordError(f"{name}: unparsed number {found[0]!r}") from error
    if not math.isfinite(value):
        raise RecordError(f"{name} is {found[0]}")
    return value


def fit_delay(delays, resistances, moments):
    """t0, k and m of delay = t0 + k R - m M/R from the pair's delays at FIT_CODES.

    delays, resistances and moments are indexed by code; only FIT_CODES are read.
    """
    try:
        rows = [[1.0, resistances[code], -moments[code] / resistances[code]] for code in FIT_CODES]
        right = [delays[code] for code in FIT_CODES]
    except (KeyError, IndexError, ZeroDivisionError) as error:
        raise RecordError(f"no delay, resistance or moment at code {error}") from error
    if not np.all(np.isfinite(rows)) or not np.all(np.isfinite(right)):
        raise RecordError("a delay, resistance or moment at codes 0, 7 and 15 is not a number")
    if not resistances[FIT_CODES[0]] < resistances[FIT_CODES[1]] < resistances[FIT_CODES[2]]:
        raise RecordError("the ladder does not grow through codes 0, 7 and 15")
    if not delays[FIT_CODES[0]] < delays[FIT_CODES[1]] < delays[FIT_CODES[2]]:
        raise RecordError("the pair's delay does not grow through codes 0, 7 and 15")
    matrix = np.array(rows, dtype=float)
    if abs(np.linalg.det(matrix / np.abs(matrix).max(axis=0))) < 1e-9:
        raise RecordError("codes 0, 7 and 15 leave t0, k and m undetermined")
    t0, slope, charge = np.linalg.solve(matrix, np.array(right, dtype=float))
    return float(t0), float(slope), float(charge)


def model_delays(t0, slope, charge, resistances, moments):
    return [t0 + slope * resistance - charge * moment / resistance
            for resistance, moment in zip(resistances, moments)]


def delay_error(model, transistor):
    """Worst |model - transistor| in percent of the transistors' full scale, and its code."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != (CODES,) or transistor.shape != (CODES,):
        raise RecordError(f"need {CODES} codes from the model and the transistors")
    fullscale = transistor[-1] - transistor[0]
    if fullscale <= 0:
        raise RecordError("the transistor delay does not grow from code 0 to code 15")
    error = np.abs(model - transistor)
    worst = int(np.argmax(error))
    return float(100 * error[worst] / fullscale), worst


def pulse_figures(time, trigger, delayed, out):
    """Amplitude and the latency from the delayed edge to the pulse's energy centre.

    The settled pulse is the one after the third trigger. Its energy centre is the time that the
    channel testbench gives a pulse.
    """
    edges = rising_edges(time, trigger, 0.5 * np.max(trigger))
    if edges.size <= SETTLED:
        raise RecordError(f"found {edges.size} trigger edges, expected more than {SETTLED}")
    edge = edges[SETTLED]
    after = rising_edges(time, delayed, 0.5 * np.max(delayed))
    after = after[after > edge]
    if after.size == 0:
        raise RecordError("no delayed edge after the settled trigger")

    grid, pulse = resample(time, out, edge, edge + measure.RECORD, measure.STEP)
    measure.check_ends(pulse)
    latency = measure.centre(grid, pulse) - after[0]
    if latency <= 0:
        raise RecordError("the pulse comes before its delayed edge")
    return {"vpp_mv": measure.vpp(pulse) * 1e3, "latency_ps": latency * 1e12}


def wake_ns(rail_ns):
    return (SYNC_CLOCKS + SETTLE_CLOCKS) * CLOCK_NS + rail_ns


def parameter_text(values):
    """The model's +channel_params file, one 'name value' line a parameter."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"no value for {', '.join(missing)}")
    return "".join(f"{name} {values[name]:.9g}\n" for name in PARAMETERS)


def compare_simulators(outputs):
    """The model's delays per code, the same from every simulator."""
    delays = {name: read_codes(text, "model_delay_{}_ps") for name, text in outputs.items()}
    names = list(delays)
    for name in names[1:]:
        spread = np.max(np.abs(np.subtract(delays[name], delays[names[0]])))
        if spread > SIMULATOR_TOLERANCE_PS:
            raise RecordError(f"{name} and {names[0]} differ by {spread:.3f} ps")
    return delays[names[0]]


def resolve_includes(text, folder):
    """The deck's own .include paths taken from its folder, since the copy runs in the corner's."""

    def absolute(match):
        path = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, match[3])
        if not os.path.isabs(path):
            path = os.path.join(folder, path)
        if not os.path.exists(path):
            raise SimulationError(f"{match[0].strip()}: {path} does not exist")
        return f"{match[1]}{match[2]}{path}{match[2]}"

    return re.sub(r"""(?im)^(\.include\s+)(["']?)([^"'\s]+)\2""", absolute, text)


class Corner:
    """One corner's run folder, with the header and cells that signoff gives."""

    def __init__(self, environment):
        try:
            self.directory = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set") from error
        for path in (self.directory, self.header, self.netlist):
            if not os.path.exists(path):
                raise SimulationError(f"{path} does not exist")
        with open(os.path.join(self.directory, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def write_deck(self, name, source, lines=(), includes=()):
        """The source deck with the corner's models and cells after its title line."""
        with open(source) as handle:
            title, body = handle.read().split("\n", 1)
        body = resolve_includes(body, os.path.dirname(os.path.abspath(source)))
        inserted = [f".include {path}" for path in (self.header, self.netlist, *includes)]
        path = os.path.join(self.directory, name + ".sp")
        with open(path, "w") as handle:
            handle.write("\n".join([title, *inserted, *lines, body]))
        return path

    def spice(self, name, source, lines=(), includes=()):
        deck = self.write_deck(name, source, lines, includes)
        return self.run(name, ["ngspice", "-b", deck])

    def run(self, name, command):
        """Run one step in the corner's folder and keep its output in NAME.log."""
        print(f"model: {name}", file=sys.stderr)
        try:
            result = subprocess.run(command, cwd=self.directory, capture_output=True, text=True)
        except OSError as error:
            raise SimulationError(f"{name}: {error}") from error
        text = result.stdout + result.stderr
        with open(os.path.join(self.directory, name + ".log"), "w") as handle:
            handle.write(text)
        if result.returncode != 0:
            raise SimulationError(f"{name} exited with {result.returncode}, see {name}.log")
        if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{name} reported an error, see {name}.log")
        return text


def project_path(*parts):
    return os.path.join(ROOT, *parts)


def simulate_model(corner, parameters_path):
    sources = [project_path("model", "channel_model.sv"), project_path("model", "delay_sweep.sv")]
    option = f"+channel_params={parameters_path}"
    outputs = {}

    corner.run("icarus_build", [
        "iverilog", "-g2012", "-s", "delay_sweep", "-o", "delay_sweep.vvp", *sources])
    outputs["icarus"] = corner.run("icarus", ["vvp", "-n", "delay_sweep.vvp", option])

    # the model's delays are run-time values, so their zero-delay warning is expected
    corner.run("verilator_build", [
        "verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-ZERODLY",
        "--top-module", "delay_sweep", "-Mdir", "verilator", "-o", "delay_sweep", *sources])
    outputs["verilator"] = corner.run("verilator", [os.path.join("verilator", "delay_sweep"), option])

    return compare_simulators(outputs)


def run(environment):
    corner = Corner(environment)

    # pair at three codes, then the ladder alone
    text = corner.spice("pair", project_path("model", "decks", "pair.sp"))
    pair = {code: read_figure(text, f"pair_delay_{code}_ps") for code in FIT_CODES}
    text = corner.spice("ladder", project_path("model", "decks", "ladder.sp"))
    resistances = read_codes(text, "r_{}_ohm")
    moments = read_codes(text, "moment_{}_ohm_ps")
    t0, slope, charge = fit_delay(pair, resistances, moments)

    # pulse generator and gated rail
    corner.spice("pulse", project_path("benches", "pulse.sp"))
    pulse = pulse_figures(*read_columns(
        os.path.join(corner.directory, "pulse.txt"), ["v(trig)", "v(delayed)", "v(out)"]))
    channel = project_path("cells", "channel.spice")
    text = corner.spice("rail", project_path("model", "decks", "rail.sp"), includes=[channel])
    rail = read_figure(text, "rail_ns")

    # the model at these parameters
    values = {"t0_ps": t0, "k_ps_per_ohm": slope, "m": charge, "rail_ns": rail, **pulse}
    values.update({f"r{code}_ohm": resistance for code, resistance in enumerate(resistances)})
    values.update({f"moment{code}_ohm_ps": moment for code, moment in enumerate(moments)})
    parameters_path = os.path.join(corner.directory, "channel_params.txt")
    with open(parameters_path, "w") as handle:
        handle.write(parameter_text(values))
    model = simulate_model(corner, parameters_path)

    # transistors, code stepped
    text = corner.spice("delay", project_path("benches", "delay.sp"))
    transistor = read_codes(text, "delay_{}_ps")
    error, worst = delay_error(model, transistor)

    with open(os.path.join(corner.directory, "delays.txt"), "w") as handle:
        handle.write("code model_ps transistor_ps ladder_ohm moment_ohm_ps\n")
        for code in range(CODES):
            handle.write(f"{code} {model[code]:.3f} {transistor[code]:.3f} {resistances[code]:.2f} "
                         f"{moments[code]:.1f}\n")

    return {
        "delay_error_pct": error,
        "error_code": worst,
        "t0_ps": t0,
        "k_ps_per_ohm": slope,
        "m": charge,
        "vpp_mv": pulse["vpp_mv"],
        "latency_ps": pulse["latency_ps"],
        "rail_ns": rail,
        "wake_ns": wake_ns(rail),
        "model_fullscale_ps": model[-1] - model[0],
        "fullscale_ps": transistor[-1] - transistor[0],
        "pair_delay_7_ps": pair[7],
    }


def main(argv):
    try:
        figures = run(os.environ)
    except (RecordError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
