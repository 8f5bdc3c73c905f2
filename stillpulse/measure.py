import numpy as np

from .record import RecordError

STEP = 1e-12
RECORD = 8e-9
FFT_POINTS = 65536
EDGE_FRACTION = 0.05


def check_ends(pulse):
    """A record must start and end within 5% of its peak of zero, or it was truncated."""
    peak = np.max(np.abs(pulse))
    if peak == 0:
        raise RecordError("record holds no pulse")
    for name, level in (("starts", pulse[0]), ("ends", pulse[-1])):
        if abs(level) > EDGE_FRACTION * peak:
            raise RecordError(
                f"record {name} at {abs(level) / peak:.1%} of its peak, so it is truncated")


def vpp(pulse):
    return float(np.max(pulse) - np.min(pulse))


def net_area_pct(pulse):
    return float(100 * np.sum(pulse) / np.sum(np.abs(pulse)))


def lag(pulse, reference, step=STEP):
    """Delay of pulse after reference, by cross-correlation refined by a parabola."""
    correlation = np.correlate(pulse, reference, mode="full")
    best = int(np.argmax(correlation))
    shift = float(best - (len(reference) - 1))
    if 0 < best < len(correlation) - 1:
        left, middle, right = correlation[best - 1:best + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            shift += 0.5 * (left - right) / curvature
    return shift * step


def linearity(delays):
    """Full scale, DNL and INL of delays against code, endpoint fit.

    delays are relative to code 0 and ordered by code.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 3:
        raise RecordError("linearity needs at least three codes")
    fullscale = delays[-1] - delays[0]
    if fullscale <= 0:
        raise RecordError("delay does not grow from the first code to the last")
    lsb = fullscale / (delays.size - 1)
    codes = np.arange(delays.size)
    dnl = np.max(np.abs(np.diff(delays) / lsb - 1))
    inl = np.max(np.abs((delays - delays[0]) / lsb - codes))
    return float(fullscale), float(dnl), float(inl)


def spectrum(pulse, step=STEP, points=FFT_POINTS):
    """Frequencies and magnitude in dB of a pulse zero-padded to points samples."""
    if pulse.size > points:
        raise RecordError(f"record of {pulse.size} samples is longer than the {points}-point FFT")
    magnitude = np.abs(np.fft.rfft(pulse, n=points))
    frequency = np.fft.rfftfreq(points, d=step)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude)
    return frequency, level


def bandwidth_10db(frequency, level):
    """Width of the contiguous band around the peak within 10 dB of it."""
    peak = int(np.argmax(level))
    floor = level[peak] - 10
    low = peak
    while low > 0 and level[low - 1] >= floor:
        low -= 1
    high = peak
    while high < level.size - 1 and level[high + 1] >= floor:
        high += 1
    upper = _crossing(frequency, level, high, high + 1, floor)
    lower = _crossing(frequency, level, low, low - 1, floor)
    return float(upper - lower)


def _crossing(frequency, level, inside, outside, floor):
    if outside < 0 or outside >= level.size:
        return frequency[inside]
    fraction = (level[inside] - floor) / (level[inside] - level[outside])
    return frequency[inside] + fraction * (frequency[outside] - frequency[inside])


def below_1ghz_db(frequency, level, limit=1e9):
    """Peak level less the highest level from 0 to 1 GHz.

    The band closes at exactly 1 GHz, interpolated between the bins around it, because the bin
    just under 1 GHz reads low on a spectrum that rises through it.
    """
    if not frequency[0] <= limit < frequency[-1]:
        raise RecordError(f"spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not span {limit:.4g} Hz")
    edge = np.interp(limit, frequency, level)
    return float(np.max(level) - max(np.max(level[frequency <= limit]), edge))


def centre(time, pulse):
    """Energy centroid of a pulse."""
    energy = pulse ** 2
    return float(np.sum(time * energy) / np.sum(energy))
