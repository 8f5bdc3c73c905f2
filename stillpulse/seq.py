"""Failure and reset counts of the sequencer's testbenches in Icarus and Verilator."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCH = [RTL, os.path.join(ROOT, "model", "channel_model.sv"),
         os.path.join(ROOT, "tb", "sequencer_tb.sv")]
RESET_BENCH = [RTL, os.path.join(ROOT, "tb", "sequencer_reset_tb.sv")]
BUILD_JOBS = 2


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


def figures(icarus, verilator, reset):
    """The bench's figures from the three simulators' outputs."""
    icarus_failures = count(icarus, "failures", "icarus")
    verilator_failures = count(verilator, "failures", "verilator")
    return {
        "icarus_failures": icarus_failures,
        "verilator_failures": verilator_failures,
        "failures": icarus_failures + verilator_failures,
        "reset_unknowns": count(reset, "reset_unknowns", "reset test"),
    }


def run(command, log, directory):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=directory, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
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


def simulate(directory):
    """Build every testbench from source in directory, run it, and return the outputs."""
    icarus = fresh(directory, "icarus")
    verilator = fresh(directory, "verilator")
    reset = fresh(directory, "reset")

    # the sequencer alone must be lint-clean, the testbench only of default warnings
    run(["verilator", "--lint-only", "-Wall", RTL], os.path.join(verilator, "lint.log"), verilator)

    run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_tb", "-o", "sequencer_tb.vvp"] + BENCH,
        os.path.join(icarus, "build.log"), icarus)
    icarus_text = run(["vvp", "-n", "sequencer_tb.vvp"], os.path.join(icarus, "run.log"), icarus)

    # every delay in the testbench and the model is positive, so no #0 scheduling is built
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", str(BUILD_JOBS),
         "--top-module", "sequencer_tb", "--Mdir", "obj", "-o", "sequencer_tb"] + BENCH,
        os.path.join(verilator, "build.log"), verilator)
    verilator_text = run([os.path.join(verilator, "obj", "sequencer_tb")],
                         os.path.join(verilator, "run.log"), verilator)

    run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_reset_tb", "-o", "reset_tb.vvp"]
        + RESET_BENCH, os.path.join(reset, "build.log"), reset)
    reset_text = run(["vvp", "-n", "reset_tb.vvp"], os.path.join(reset, "run.log"), reset)

    return icarus_text, verilator_text, reset_text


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
        outputs = simulate(directory)
        values = figures(*outputs)
    except (BenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for simulator, text in zip(("icarus", "verilator"), outputs):
        for line in text.splitlines():
            if line.startswith("fail at"):
                print(f"{simulator}: {line}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    if arguments.strict and (values["failures"] or values["reset_unknowns"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
