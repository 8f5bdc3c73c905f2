import numpy as np
import pytest

from stillpulse import measure
from stillpulse.record import RecordError
from synthetic import below_1ghz_db, bandwidth_10db, gaussian_fifth

SIGMA = 59e-12


def record(sigma=SIGMA, centre=2e-9, amplitude=0.05):
    time = np.arange(0, measure.RECORD + measure.STEP / 2, measure.STEP)
    return gaussian_fifth(time - centre, sigma, amplitude)


def test_ideal_pulse_spectrum_matches_closed_form():
    frequency, level = measure.spectrum(record())
    assert measure.bandwidth_10db(frequency, level) == pytest.approx(bandwidth_10db(SIGMA), rel=0.01)
    assert measure.below_1ghz_db(frequency, level) == pytest.approx(below_1ghz_db(SIGMA), abs=0.02)
    peak = frequency[np.argmax(level)]
    assert peak == pytest.approx(np.sqrt(5) / (2 * np.pi * SIGMA), rel=0.01)


@pytest.mark.parametrize("sigma", [2 * SIGMA, SIGMA / 2])
def test_doubled_or_halved_width_moves_the_band(sigma):
    frequency, level = measure.spectrum(record(sigma))
    bandwidth = measure.bandwidth_10db(frequency, level)
    assert bandwidth == pytest.approx(bandwidth_10db(sigma), rel=0.01)
    assert bandwidth != pytest.approx(bandwidth_10db(SIGMA), rel=0.3)
    assert measure.below_1ghz_db(frequency, level) == pytest.approx(below_1ghz_db(sigma), abs=0.02)


def test_unbalanced_pulse_raises_the_low_band():
    pulse = record()
    frequency, level = measure.spectrum(pulse + 0.1 * np.abs(pulse))
    assert measure.below_1ghz_db(frequency, level) < 25


def test_low_band_closes_at_exactly_1ghz():
    frequency = np.array([0, 0.6e9, 1.2e9, 6e9, 9e9])
    rising = np.array([-40.0, -30.0, -20.0, 0.0, -10.0])
    assert measure.below_1ghz_db(frequency, rising) == pytest.approx(30 - 10 * 0.4 / 0.6)
    falling = np.array([-20.0, -30.0, -40.0, 0.0, -10.0])
    assert measure.below_1ghz_db(frequency, falling) == pytest.approx(20)


def test_low_band_needs_a_spectrum_past_1ghz():
    with pytest.raises(RecordError):
        measure.below_1ghz_db(np.array([0, 0.5e9, 0.9e9]), np.array([-3.0, 0.0, -1.0]))


def test_vpp_and_net_area():
    pulse = record(amplitude=0.04)
    assert measure.vpp(pulse) == pytest.approx(0.08, rel=0.01)
    assert measure.net_area_pct(pulse) == pytest.approx(0, abs=0.1)
    assert measure.net_area_pct(np.abs(pulse)) == pytest.approx(100)
    assert measure.net_area_pct(-np.abs(pulse)) == pytest.approx(-100)


@pytest.mark.parametrize("shift", [13.37e-12, -7.6e-12, 212.4e-12])
def test_lag_sign_and_size(shift):
    reference = record(centre=2e-9)
    later = record(centre=2e-9 + shift)
    assert measure.lag(later, reference) == pytest.approx(shift, abs=0.3e-12)
    assert measure.lag(reference, later) == pytest.approx(-shift, abs=0.3e-12)


def test_linearity_of_a_known_ladder():
    steps = np.full(15, 14e-12)
    steps[7] = 21e-12
    delays = np.concatenate([[0], np.cumsum(steps)])
    fullscale, dnl, inl = measure.linearity(delays)
    lsb = (14 * 14e-12 + 21e-12) / 15
    assert fullscale == pytest.approx(217e-12)
    assert dnl == pytest.approx(21e-12 / lsb - 1)
    assert inl == pytest.approx(abs(delays[7] / lsb - 7), rel=1e-6)


def test_linearity_picks_the_worst_step_in_either_order():
    steps = np.full(15, 14e-12)
    steps[2], steps[12] = 10e-12, 18e-12
    forward = measure.linearity(np.concatenate([[0], np.cumsum(steps)]))
    backward = measure.linearity(np.concatenate([[0], np.cumsum(steps[::-1])]))
    lsb = np.sum(steps) / 15
    assert forward[1] == pytest.approx(backward[1])
    assert forward[1] == pytest.approx(4e-12 / lsb, rel=1e-6)


def test_falling_delay_fails():
    with pytest.raises(RecordError):
        measure.linearity(np.linspace(0, -200e-12, 16))


@pytest.mark.parametrize("centre", [0.1e-9, 7.9e-9])
def test_truncated_record_fails(centre):
    with pytest.raises(RecordError):
        measure.check_ends(record(centre=centre))


def test_empty_record_fails():
    with pytest.raises(RecordError):
        measure.check_ends(np.zeros(100))


def test_centre_of_a_pulse():
    time = np.arange(0, measure.RECORD, measure.STEP)
    pulse = gaussian_fifth(time - 3.2e-9, SIGMA)
    assert measure.centre(time, pulse) == pytest.approx(3.2e-9, abs=1e-12)
