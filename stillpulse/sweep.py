"""Delay linearity and pulse spectrum from the sweep testbench's record."""
import sys

import numpy as np

from . import measure
from .record import RecordError, report, resample, rising_edges

CODES = 16
WARMUP = 1


def analyse(time, trigger, out):
    edges = rising_edges(time, trigger, 0.5 * np.max(trigger))
    if edges.size != WARMUP + CODES:
        raise RecordError(f"found {edges.size} trigger edges, expected {WARMUP + CODES}")

    pulses = []
    for edge in edges[WARMUP:]:
        _, pulse = resample(time, out, edge, edge + measure.RECORD, measure.STEP)
        measure.check_ends(pulse)
        pulses.append(pulse)

    delays = [measure.lag(pulse, pulses[0]) for pulse in pulses]
    fullscale, dnl, inl = measure.linearity(delays)

    bandwidths, lowbands = [], []
    for pulse in pulses:
        frequency, level = measure.spectrum(pulse)
        bandwidths.append(measure.bandwidth_10db(frequency, level))
        lowbands.append(measure.below_1ghz_db(frequency, level))
    areas = [measure.net_area_pct(pulse) for pulse in pulses]

    figures = {f"delay_{code}_ps": delay * 1e12 for code, delay in enumerate(delays)}
    figures.update({
        "fullscale_ps": fullscale * 1e12,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "vpp_mv": min(measure.vpp(pulse) for pulse in pulses) * 1e3,
        "bw10_ghz": min(bandwidths) * 1e-9,
        "below1g_db": min(lowbands),
        "net_area_pct": max(areas, key=abs),
    })
    return figures


def main(argv):
    return report("sweep", "sweep.txt", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
