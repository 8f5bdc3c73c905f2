"""Amplitude and spectrum of one settled pulse from the pulse testbench's record."""
import os
import sys

from . import measure
from .record import RecordError, read_columns, resample, rising_edges

# the first two triggers wake the block, the third gives the settled pulse
SETTLED = 2


def analyse(time, trigger, out):
    edges = rising_edges(time, trigger, 0.5 * max(trigger))
    if edges.size <= SETTLED:
        raise RecordError(f"found {edges.size} trigger edges, expected more than {SETTLED}")
    edge = edges[SETTLED]
    _, pulse = resample(time, out, edge, edge + measure.RECORD, measure.STEP)
    measure.check_ends(pulse)

    frequency, level = measure.spectrum(pulse)
    return {
        "vpp_mv": measure.vpp(pulse) * 1e3,
        "bw10_ghz": measure.bandwidth_10db(frequency, level) * 1e-9,
        "below1g_db": measure.below_1ghz_db(frequency, level),
        "net_area_pct": measure.net_area_pct(pulse),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pulse.txt")
    try:
        time, trigger, out = read_columns(path, ["v(trig)", "v(out)"])
        figures = analyse(time, trigger, out)
    except RecordError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
