"""Endpoint-fit linearity of the per-code figures that a block testbench prints."""
import os
import re
import sys

from . import measure
from .record import RecordError, print_figures

CODES = 16

# bench: (figure printed for each code, figures printed from it)
BENCHES = {
    "ladder": ("r_{}_ohm", {"dnl": "r_dnl_lsb"}),
    "delay": ("delay_{}_ps", {"fullscale": "fullscale_ps", "dnl": "dnl_lsb"}),
}


def read_codes(text, pattern):
    """The value printed for every code, in code order."""
    values = []
    for code in range(CODES):
        name = re.escape(pattern.format(code))
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{pattern.format(code)} printed {len(found)} times, expected once")
        try:
            values.append(float(found[0]))
        except ValueError as error:
            raise RecordError(f"{pattern.format(code)}: unparsed number {found[0]!r}") from error
    return values


def analyse(bench, text):
    pattern, names = BENCHES[bench]
    fullscale, dnl, _ = measure.linearity(read_codes(text, pattern))
    figures = {"fullscale": fullscale, "dnl": dnl}
    return {printed: figures[key] for key, printed in names.items()}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"steps: name one bench of {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    bench = argv[1]
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            figures = analyse(bench, handle.read())
    except OSError as error:
        print(f"steps: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except RecordError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
