"""Pulse errors, wake-up time and burst power from the channel testbench's record."""
import os
import sys

import numpy as np

from . import measure
from .record import RecordError, read_columns, resample, rising_edges

MIN_VPP = 60e-3
# half an LSB at the smallest full scale that the delay rows allow (150 ps over 15 steps)
DELAY_TOLERANCE = 5e-12
ARMED_SPAN = 3e-9
WINDOW = 1e-9
WINDOW_STEP = 0.1e-9
QUIET_VPP = 30e-3
SETTLE_GUARD = 2e-9
SKIPPED_PULSES = 2


def quiet_violations(time, out, armed_edges, start, stop):
    """Separate runs of 1 ns windows outside the armed pulses with more than 30 mV peak-to-peak."""
    block = int(round(WINDOW_STEP / measure.STEP))
    per_window = int(round(WINDOW / WINDOW_STEP))
    blocks = int((stop - start) / WINDOW_STEP)
    _, level = resample(time, out, start, start + blocks * WINDOW_STEP, measure.STEP)
    shaped = level[:blocks * block].reshape(blocks, block)
    high, low = shaped.max(axis=1), shaped.min(axis=1)

    events = 0
    inside_run = False
    for first in range(blocks - per_window + 1):
        left = start + first * WINDOW_STEP
        right = left + WINDOW
        if any(left < edge + ARMED_SPAN and right > edge for edge in armed_edges):
            inside_run = False
            continue
        span = slice(first, first + per_window)
        loud = high[span].max() - low[span].min() > QUIET_VPP
        if loud and not inside_run:
            events += 1
        inside_run = loud
    return events


def analyse(time, enable, arm, trigger, out, current, vdd):
    threshold = 0.5 * vdd
    enable_edges = rising_edges(time, enable, threshold)
    if enable_edges.size == 0:
        raise RecordError("enable never rises")
    enable_time = enable_edges[0]

    edges = rising_edges(time, trigger, threshold)
    armed = [edge for edge in edges if np.interp(edge, time, arm) > threshold]
    if len(armed) < SKIPPED_PULSES + 2:
        raise RecordError(f"only {len(armed)} armed triggers in the record")

    pulses = []
    for edge in armed:
        grid, pulse = resample(time, out, edge, edge + measure.RECORD, measure.STEP)
        pulses.append((grid, pulse))
    reference = pulses[-1][1]
    if measure.vpp(reference) < MIN_VPP:
        raise RecordError("the last armed pulse, the settled reference, is out of spec")

    missed = 0
    first_good = None
    for grid, pulse in pulses:
        good = (measure.vpp(pulse) >= MIN_VPP
                and abs(measure.lag(pulse, reference)) <= DELAY_TOLERANCE)
        if good and first_good is None:
            first_good = measure.centre(grid, pulse)
        missed += not good

    loud = quiet_violations(time, out, armed, time[0] + SETTLE_GUARD, time[-1])

    start, stop = armed[SKIPPED_PULSES], armed[-1]
    grid, supply = resample(time, current, start, stop, measure.STEP)
    power = -vdd * np.mean(supply)

    figures = {
        "armed_triggers": len(armed),
        "missed_pulses": missed,
        "loud_windows": loud,
        "pulse_errors": missed + loud,
        "power_mw": power * 1e3,
    }
    if first_good is not None:
        figures["wake_ns"] = (first_good - enable_time) * 1e9
    return figures


def main(argv):
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(directory, "channel.txt")
    try:
        vdd = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("channel: no supply voltage (SIGNOFF_VDD or a second argument)", file=sys.stderr)
        return 1
    try:
        columns = read_columns(path, ["v(en)", "v(arm)", "v(trig)", "v(out)", "i(vdd)"])
        figures = analyse(*columns, vdd)
    except RecordError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "wake_ns" not in figures:
        print("channel: no in-spec pulse, so no wake-up time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
