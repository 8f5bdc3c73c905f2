"""Pulse errors, wake-up time and burst power from the channel testbench's record."""
import os
import sys

import numpy as np

from . import measure
from .record import (RecordError, falling_edges, print_figures, read_columns, resample,
                     rising_edges)

COLUMNS = ["v(clk)", "v(rst_n)", "v(en)", "v(sleep)", "v(trig)", "v(out)", "i(vdd)"]
ARM = "v(arm)"
RAIL = "v(xdut.vddv)"

MIN_VPP = 60e-3
# half an LSB at the smallest full scale that the delay rows allow (150 ps over 15 steps)
DELAY_TOLERANCE = 5e-12
PULSE_SPAN = 0.5e-9
WINDOW = 1e-9
WINDOW_STEP = 0.1e-9
QUIET_VPP = 30e-3
SETTLE_GUARD = 2e-9
SKIPPED_PULSES = 2
MIN_ARMED = 8
TAIL = 60e-9
SAMPLE_CLEARANCE = 0.2e-9
TRIGGER_CLEARANCE = 1e-9
# the sequencer's output path to the header: d_cosim delay, bridge edge and kit buffer
SLEEP_ALLOWANCE = 1e-9
# The header's leakage grows about tenfold for each 90 mV that its gate sits under the rail,
# so sleep must come within 2% of it.
ASLEEP_LEVEL = 0.98
# arm is read from the first armed trigger to this long after the last, which takes in its pulse
ARM_TAIL = 3e-9
ARMED_LEVEL = 0.9
# the gated rail is read from each armed trigger to this long after it, which takes in its pulse
RAIL_SPAN = 3e-9


def sequence(enable, reset):
    """sleep and arm after each clock edge, given en and rst_n as sampled at the edges.

    This is the sequencer's state table with a settle count of one clock. Reset releases the
    state register on the second edge that samples rst_n high, and en reaches the state register
    one edge after the synchroniser samples it.
    """
    sleep = np.ones(len(enable), dtype=bool)
    arm = np.zeros(len(enable), dtype=bool)
    released = [False, False]
    enable_synchronised = False
    state = "sleep"
    for index, (enable_now, reset_now) in enumerate(zip(enable, reset)):
        if not (reset_now and released[1]):
            state = "sleep"
        elif state == "sleep":
            state = "wake" if enable_synchronised else "sleep"
        elif state == "wake":
            state = "armed"
        elif state == "armed":
            state = "armed" if enable_synchronised else "drain"
        else:
            state = "sleep"
        released = [bool(reset_now), bool(reset_now) and released[0]]
        enable_synchronised = bool(enable_now)
        sleep[index] = state == "sleep"
        arm[index] = state == "armed"
    return sleep, arm


def pulse_centre(grid, pulse):
    """Energy centroid within 0.5 ns of the largest sample.

    The centroid is taken near the peak because a second pulse or a glitch elsewhere in the
    record would pull a centroid of the whole record away from the pulse.
    """
    peak = grid[np.argmax(np.abs(pulse))]
    near = np.abs(grid - peak) <= PULSE_SPAN
    return measure.centre(grid[near], pulse[near])


def quiet_violations(time, out, spans, start, stop):
    """Separate runs of 1 ns windows outside the pulse spans with more than 30 mV peak-to-peak."""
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
        if any(left < end and right > begin for begin, end in spans):
            inside_run = False
            continue
        span = slice(first, first + per_window)
        loud = high[span].max() - low[span].min() > QUIET_VPP
        if loud and not inside_run:
            events += 1
        inside_run = loud
    return events


def check_clearance(events, clock_edges, margin, name):
    for event in events:
        if np.min(np.abs(clock_edges - event)) < margin:
            raise RecordError(f"{name} at {event * 1e9:.3f} ns is too close to a clock edge "
                              "to tell which edge samples it")


def plan(time, clock, reset, enable, threshold):
    """en's rise, the clock edges, and sleep and arm after each edge by the state table."""
    clock_edges = rising_edges(time, clock, threshold)
    if clock_edges.size < 2:
        raise RecordError("the clock has fewer than two rising edges")
    if np.interp(clock_edges[0], time, reset) >= threshold:
        raise RecordError("rst_n is not asserted at the first clock edge")

    rises = rising_edges(time, enable, threshold)
    if rises.size == 0:
        raise RecordError("enable never rises")
    falls = falling_edges(time, enable, threshold)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise RecordError("enable never falls, so the burst has no end in the record")
    if time[-1] < falls[0] + TAIL:
        raise RecordError(f"record ends at {time[-1] * 1e9:.3f} ns, before enable's fall "
                          f"plus {TAIL * 1e9:.0f} ns")
    check_clearance(np.concatenate([rises, falls]), clock_edges, SAMPLE_CLEARANCE, "enable")

    sleep, arm = sequence(np.interp(clock_edges, time, enable) >= threshold,
                          np.interp(clock_edges, time, reset) >= threshold)
    return rises[0], clock_edges, sleep, arm


def armed_triggers(time, trigger, clock_edges, arm, threshold):
    edges = rising_edges(time, trigger, threshold)
    edges = edges[(edges > clock_edges[0]) & (edges + measure.RECORD <= time[-1])]
    check_clearance(edges, clock_edges, TRIGGER_CLEARANCE, "a trigger")
    return edges[arm[np.searchsorted(clock_edges, edges) - 1]]


def sleep_errors(time, sleep, clock_edges, planned, vdd):
    """Clock periods in which sleep is off the level that the state table gives.

    Each period is judged from 1 ns after its edge to the next edge, and the last one to the end
    of the record.
    """
    errors = 0
    ends = np.append(clock_edges[1:], time[-1])
    for edge, end, asleep in zip(clock_edges, ends, planned):
        held = sleep[(time >= edge + SLEEP_ALLOWANCE) & (time <= end)]
        if held.size == 0:
            continue
        if asleep:
            errors += bool(held.min() < ASLEEP_LEVEL * vdd)
        else:
            errors += bool(held.max() > (1 - ASLEEP_LEVEL) * vdd)
    return errors


def arm_dip(time, arm, armed, vdd):
    """Largest fall of arm under its median level while the channel is armed, in volts."""
    held = arm[(time >= armed[0]) & (time <= armed[-1] + ARM_TAIL)]
    if held.size == 0:
        raise RecordError("no arm samples over the armed triggers")
    level = np.median(held)
    if level < ARMED_LEVEL * vdd:
        raise RecordError(f"arm sits at {level:.3f} V over the armed triggers, "
                          f"under {ARMED_LEVEL:.0%} of the supply")
    return float(level - held.min())


def rail_dip(time, rail, armed):
    """Largest fall of the gated rail under its level at an armed trigger, within 3 ns of it, in volts."""
    dips = []
    for edge in armed:
        held = rail[(time >= edge) & (time <= edge + RAIL_SPAN)]
        if held.size == 0:
            raise RecordError(f"no rail samples after the trigger at {edge * 1e9:.3f} ns")
        dips.append(float(np.interp(edge, time, rail) - held.min()))
    return max(dips)


def analyse(time, clock, reset, enable, sleep, trigger, out, current, vdd, arm=None, rail=None):
    threshold = 0.5 * vdd
    enable_time, clock_edges, planned_sleep, planned_arm = plan(
        time, clock, reset, enable, threshold)
    armed = armed_triggers(time, trigger, clock_edges, planned_arm, threshold)
    if len(armed) < MIN_ARMED:
        raise RecordError(f"only {len(armed)} armed triggers in the record, "
                          f"at least {MIN_ARMED} are needed")

    pulses = []
    for edge in armed:
        grid, pulse = resample(time, out, edge, edge + measure.RECORD, measure.STEP)
        pulses.append((grid, pulse))
    # the last full-size pulse is the settled reference
    large = [pulse for _, pulse in pulses if measure.vpp(pulse) >= MIN_VPP]
    if not large:
        raise RecordError(f"no armed pulse reaches {MIN_VPP * 1e3:.0f} mVpp")
    reference = large[-1]

    missed = 0
    first_good = None
    spans = []
    for grid, pulse in pulses:
        good = (measure.vpp(pulse) >= MIN_VPP
                and abs(measure.lag(pulse, reference)) <= DELAY_TOLERANCE)
        if np.any(pulse):
            middle = pulse_centre(grid, pulse)
            spans.append((middle - PULSE_SPAN, middle + PULSE_SPAN))
        if good and first_good is None:
            first_good = measure.centre(grid, pulse)
        missed += not good

    loud = quiet_violations(time, out, spans, time[0] + SETTLE_GUARD, time[-1])
    misplaced = sleep_errors(time, sleep, clock_edges, planned_sleep, vdd)

    start, stop = armed[SKIPPED_PULSES], armed[-1]
    grid, supply = resample(time, current, start, stop, measure.STEP)
    power = -vdd * np.mean(supply)

    figures = {
        "armed_triggers": len(armed),
        "missed_pulses": missed,
        "loud_windows": loud,
        "sleep_errors": misplaced,
        "pulse_errors": missed + loud + misplaced,
        "power_mw": power * 1e3,
    }
    if first_good is not None:
        figures["wake_ns"] = (first_good - enable_time) * 1e9
    if arm is not None:
        figures["arm_dip_mv"] = arm_dip(time, arm, armed, vdd) * 1e3
    if rail is not None:
        figures["vddv_dip_mv"] = rail_dip(time, rail, armed) * 1e3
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
        *columns, arm, rail = read_columns(path, COLUMNS + [ARM, RAIL])
        figures = analyse(*columns, vdd, arm=arm, rail=rail)
    except RecordError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    if "wake_ns" not in figures:
        print("channel: no in-spec pulse, so no wake-up time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
