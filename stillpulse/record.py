import os
import sys

import numpy as np


class RecordError(Exception):
    """A record that is missing, garbled or too short to measure."""


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and one array per requested name, in order.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    if not header or header[0].lower() != "time":
        raise RecordError(f"{path}: first line is not a wrdata header with a time column")
    lowered = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two data rows")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise RecordError(f"{path}: line {number} has {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return [time] + [data[:, lowered.index(name.lower())] for name in names]


def resample(time, value, start, stop, step):
    """Linear resampling of value on [start, stop] at a fixed step."""
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"record {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = int(round((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def rising_edges(time, value, threshold):
    """Times where value crosses threshold going up, interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    """Times where value crosses threshold going down, interpolated."""
    return rising_edges(time, -value, -threshold)


def print_figures(figures):
    """Print each figure as 'name = number', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(bench, record, analyse, argv):
    """Run analyse on the trigger and output columns of a record and print its figures.

    The record is argv[1], or the named file in the run folder that signoff gives.
    """
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), record)
    try:
        time, trigger, out = read_columns(path, ["v(trig)", "v(out)"])
        figures = analyse(time, trigger, out)
    except RecordError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
