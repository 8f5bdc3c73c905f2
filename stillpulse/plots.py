"""Render the datasheet's curves from the records of one signoff run.

usage: python3 -m stillpulse.plots build/signoff/stillpulse/spec OUT_DIR
"""
import csv
import os
import sys

import numpy as np

from . import measure
from .record import RecordError, read_columns, resample, rising_edges

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
WIDTH, HEIGHT, DPI = 6.4, 3.4, 100
SHOWN_CODE = 8


def lowest_corner(values, row):
    """The corner where a row's figure was lowest, read from the run's values.csv."""
    path = os.path.join(values, "values.csv")
    try:
        with open(path) as handle:
            figures = [(float(entry["value"]), entry["where"])
                       for entry in csv.DictReader(handle) if entry["row"] == row]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not figures:
        raise RecordError(f"{path}: no figures for row {row}")
    return min(figures)[1]


def model_delays(spec, corner):
    """Per-code delays of the model and the transistors from the model bench's record."""
    path = os.path.join(spec, "model", corner, "delays.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if header[:3] != ["code", "model_ps", "transistor_ps"] or table.shape[0] != 16:
        raise RecordError(f"{path}: not a table of 16 codes with model and transistor delays")
    return table[:, 0], table[:, 1], table[:, 2]


def delay_figure(spec, output, pyplot):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(WIDTH, HEIGHT), dpi=DPI)
    for corner in CORNERS:
        code, model, transistor = model_delays(spec, corner)
        line, = left.plot(code, model, "-", linewidth=1, label=corner)
        left.plot(code, transistor, "o", markersize=3, color=line.get_color())
        fullscale = transistor[-1] - transistor[0]
        right.plot(code, 100 * (model - transistor) / fullscale, "-o", markersize=3,
                   color=line.get_color(), label=corner)
    left.set_xlabel("code")
    left.set_ylabel("trig to delayed (ps)")
    right.set_xlabel("code")
    right.set_ylabel("model less transistors (% of full scale)")
    for limit in (-5, 5):
        right.axhline(limit, color="grey", linewidth=0.5)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "delay.png"))
    pyplot.close(figure)


def sweep_pulse(spec, corner, code):
    time, trigger, out = read_columns(os.path.join(spec, "sweep", corner, "sweep.txt"),
                                      ["v(trig)", "v(out)"])
    edges = rising_edges(time, trigger, 0.5 * np.max(trigger))
    if edges.size < code + 2:
        raise RecordError(f"sweep at {corner}: {edges.size} trigger edges")
    grid, pulse = resample(time, out, edges[code + 1], edges[code + 1] + measure.RECORD,
                           measure.STEP)
    return grid - grid[0], pulse


def pulse_figure(spec, output, pyplot):
    worst = lowest_corner(spec, "bandwidth")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(WIDTH, HEIGHT), dpi=DPI)
    for corner, style in (("tt", "-"), (worst, "--")):
        grid, pulse = sweep_pulse(spec, corner, SHOWN_CODE)
        frequency, level = measure.spectrum(pulse)
        left.plot(grid * 1e9, pulse * 1e3, style, label=corner)
        shown = frequency <= 10e9
        right.plot(frequency[shown] * 1e-9, level[shown] - np.max(level), style, label=corner)
    left.set_xlim(0.5, 3.0)
    left.set_xlabel("time after trigger (ns)")
    left.set_ylabel("out (mV)")
    right.set_ylim(-60, 3)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("level (dB from peak)")
    right.axhline(-10, color="grey", linewidth=0.5)
    right.axvline(1, color="grey", linewidth=0.5)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "pulse.png"))
    pyplot.close(figure)


def wake_figure(spec, output, pyplot):
    time, enable, arm, out = read_columns(os.path.join(spec, "channel", "tt", "channel.txt"),
                                          ["v(en)", "v(arm)", "v(out)"])
    shown = time <= 80e-9
    figure, (logic, port) = pyplot.subplots(2, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True)
    logic.plot(time[shown] * 1e9, enable[shown], label="en")
    logic.plot(time[shown] * 1e9, arm[shown], label="arm")
    logic.set_ylabel("V")
    logic.legend(fontsize=8, loc="upper left")
    port.plot(time[shown] * 1e9, out[shown] * 1e3, linewidth=0.7)
    port.set_ylabel("out (mV)")
    port.set_xlabel("time (ns)")
    for axis in (logic, port):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "wake.png"))
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 1
    spec, output = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(output, exist_ok=True)
    try:
        delay_figure(spec, output, pyplot)
        pulse_figure(spec, output, pyplot)
        wake_figure(spec, output, pyplot)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
