"""Amplitude and spectrum of one settled pulse from the pulse testbench's record."""
import sys

from . import measure
from .record import RecordError, report, resample, rising_edges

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
    return report("pulse", "pulse.txt", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
