"""Failure and reset counts of the sequencer's testbenches in Icarus and Verilator, on the RTL
and on a netlist synthesised with the kit's standard cells."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
TESTBENCH = [os.path.join(ROOT, "model", "channel_model.sv"),
             os.path.join(ROOT, "tb", "sequencer_tb.sv")]
BENCH = [RTL] + TESTBENCH
RESET_BENCH = [RTL, os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")]
BUILD_JOBS = 2
RUNS = ("icarus", "settle2", "verilator", "gate")
CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(CELLS, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = [os.path.join(CELLS, "verilog", name)
               for name in ("primitives.v", "sky130_fd_sc_hd.v")]

# The cone from en_sync stops at flop outputs, so it holds exactly the flops that sample
# en_sync. Yosys needs the cells' port directions from the Liberty file to follow it.
SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl}
synth -top sequencer -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
log en_sync registers
select -count w:en_sync %co*:-[Q] t:sky130_fd_sc_hd__df* %i
write_verilog -noattr sequencer_netlist.v
"""


class BenchError(Exception):
    """A simulator that is missing, fails, or prints no count."""


def count(text, name, source):
    """The value of the one 'name = N' line in a simulator's output."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise BenchError(f"{source}: {len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if match is None:
        raise BenchError(f"{source}: garbled count line '{lines[0].strip()}'")
    return int(match.group(1))


def fsm_recodings(log):
    """FSMs that Yosys re-encoded, from a synthesis log that shows the recoding pass."""
    if "Executing FSM_RECODE pass" not in log:
        raise BenchError("synthesis: the log shows no FSM recoding pass")
    return len(re.findall(r"^Recoding FSM", log, re.MULTILINE))


def en_sync_registers(log):
    """Flops that sample the first synchroniser stage, from the synthesis log."""
    counts = re.findall(r"^en_sync registers\n(\d+) objects\.$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"synthesis: {len(counts)} counts of en_sync registers, expected one")
    return int(counts[0])


def figures(outputs, reset, synthesis):
    """The bench's figures from each testbench run's output, the reset test's and the
    synthesis log. A recoded state register or an en_sync that reaches more than one flop
    counts as a failure."""
    values = {f"{name}_failures": count(outputs.get(name, ""), "failures", name)
              for name in RUNS}
    values["fsm_recodings"] = fsm_recodings(synthesis)
    values["en_sync_registers"] = en_sync_registers(synthesis)
    values["failures"] = (sum(values[f"{name}_failures"] for name in RUNS)
                          + values["fsm_recodings"] + (values["en_sync_registers"] != 1))
    values["reset_unknowns"] = count(reset, "reset_unknowns", "reset test")
    return values


def run(command, log, directory, environment=None):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=directory, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace",
                            env=environment)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, "
                         f"see {log}")
    return result.stdout


def fresh(directory, name):
    path = os.path.join(directory, name)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    return path


def kit_files():
    """The Liberty file and cell models of the kit's standard cells."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    paths = [os.path.join(pdk_root, path) for path in [LIBERTY] + CELL_MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    return paths[0], paths[1:]


def icarus_run(directory, sources, options=()):
    run(["iverilog", "-g2012", *options, "-s", "sequencer_tb", "-o", "sequencer_tb.vvp"]
        + sources, os.path.join(directory, "build.log"), directory)
    return run(["vvp", "-n", "sequencer_tb.vvp"], os.path.join(directory, "run.log"), directory)


def simulate(directory):
    """Build every testbench from source in directory, run it, and return the outputs of the
    testbench runs, the reset test and the synthesis."""
    liberty, cell_models = kit_files()
    outputs = {}

    folders = {name: fresh(directory, name) for name in RUNS + ("reset",)}
    verilator = folders["verilator"]

    # the sequencer alone must be lint-clean, the testbench only of default warnings
    run(["verilator", "--lint-only", "-Wall", RTL], os.path.join(verilator, "lint.log"), verilator)

    outputs["icarus"] = icarus_run(folders["icarus"], BENCH, ["-Wall"])
    outputs["settle2"] = icarus_run(folders["settle2"], BENCH,
                                    ["-Wall", "-P", "sequencer_tb.SETTLE=2"])

    # every delay in the testbench and the model is positive, so no #0 scheduling is built
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", str(BUILD_JOBS),
         "--top-module", "sequencer_tb", "--Mdir", "obj", "-o", "sequencer_tb"] + BENCH,
        os.path.join(verilator, "build.log"), verilator)
    outputs["verilator"] = run([os.path.join(verilator, "obj", "sequencer_tb")],
                               os.path.join(verilator, "run.log"), verilator)

    gate = folders["gate"]
    with open(os.path.join(gate, "synthesis.ys"), "w") as handle:
        handle.write(SYNTHESIS.format(liberty=liberty, rtl=RTL))

    # yosys's abc stalls on a long TMPDIR
    synthesis = run(["yosys", "-s", "synthesis.ys"], os.path.join(gate, "synthesis.log"), gate,
                    dict(os.environ, TMPDIR="/tmp"))
    outputs["gate"] = icarus_run(gate, ["sequencer_netlist.v"] + cell_models + TESTBENCH,
                                 ["-DGATE_LEVEL"])

    reset = folders["reset"]
    run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_reset_tb", "-o", "reset_tb.vvp"]
        + RESET_BENCH, os.path.join(reset, "build.log"), reset)
    reset_text = run(["vvp", "-n", "reset_tb.vvp"], os.path.join(reset, "run.log"), reset)

    return outputs, reset_text, synthesis


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="build and run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero on any failure or unknown output")
    arguments = parser.parse_args(argv)
    if not arguments.directory:
        print("seq: no build folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    directory = os.path.abspath(arguments.directory)

    try:
        outputs, reset, synthesis = simulate(directory)
        values = figures(outputs, reset, synthesis)
    except (BenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for name, text in outputs.items():
        for line in text.splitlines():
            if line.startswith("fail at"):
                print(f"{name}: {line}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    if arguments.strict and (values["failures"] or values["reset_unknowns"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
