from pathlib import Path

import numpy as np
import pytest

from stillpulse import sweep
from stillpulse.record import RecordError
from synthetic import below_1ghz_db, bandwidth_10db, gaussian_fifth, write_wrdata

STEP = 2e-12
PERIOD = 10e-9
SIGMA = 59e-12
LATENCY = 1.2e-9
CASES = Path(__file__).parent / "cases"


def bench_record(delays, amplitudes=None, offsets=None, sigmas=None, count=17):
    """A sweep record: a warm-up trigger at code 0, then one trigger per code."""
    delays = [delays[0]] + list(delays)
    sigmas = [SIGMA] * count if sigmas is None else [sigmas[0]] + list(sigmas)
    amplitudes = [0.05] * count if amplitudes is None else [amplitudes[0]] + list(amplitudes)
    offsets = [0.0] * count if offsets is None else [offsets[0]] + list(offsets)
    time = np.arange(0, count * PERIOD + 9e-9, STEP)
    trigger = np.zeros_like(time)
    out = np.zeros_like(time)
    for index in range(count):
        rise = 5e-9 + index * PERIOD
        trigger += 1.8 * np.clip((time - rise) / 100e-12 + 0.5, 0, 1)
        trigger -= 1.8 * np.clip((time - rise - 2.5e-9) / 100e-12 + 0.5, 0, 1)
        pulse = gaussian_fifth(time - rise - LATENCY - delays[index], sigmas[index], amplitudes[index])
        out += pulse + offsets[index] * np.abs(pulse)
    return time, trigger, out


def ladder(step=14e-12, bent=None):
    steps = np.full(15, step)
    if bent is not None:
        steps[bent[0]] = bent[1]
    return np.concatenate([[0], np.cumsum(steps)])


def test_known_ladder():
    figures = sweep.analyse(*bench_record(ladder(14e-12, (7, 21e-12))))
    lsb = 217e-12 / 15
    assert figures["fullscale_ps"] == pytest.approx(217, abs=0.3)
    assert figures["dnl_lsb"] == pytest.approx(21e-12 / lsb - 1, abs=0.03)
    assert figures["delay_8_ps"] == pytest.approx(8 * 14 + 7, abs=0.3)
    assert figures["vpp_mv"] == pytest.approx(100, rel=0.01)
    assert figures["bw10_ghz"] > 4
    assert figures["below1g_db"] > 50


def test_halved_full_scale():
    figures = sweep.analyse(*bench_record(ladder(7e-12)))
    assert figures["fullscale_ps"] == pytest.approx(105, abs=0.3)
    assert figures["dnl_lsb"] < 0.05


@pytest.mark.parametrize("weak", [3, 12])
def test_smallest_pulse_in_either_order(weak):
    amplitudes = [0.05] * 16
    amplitudes[weak] = 0.02
    amplitudes[15 - weak] = 0.04
    figures = sweep.analyse(*bench_record(ladder(), amplitudes=amplitudes))
    assert figures["vpp_mv"] == pytest.approx(40, rel=0.01)


@pytest.mark.parametrize("wide", [2, 13])
def test_narrowest_band_in_either_order(wide):
    sigmas = [SIGMA] * 16
    sigmas[wide] = 2 * SIGMA
    sigmas[15 - wide] = 1.5 * SIGMA
    figures = sweep.analyse(*bench_record(ladder(), sigmas=sigmas))
    assert figures["bw10_ghz"] * 1e9 == pytest.approx(bandwidth_10db(2 * SIGMA), rel=0.02)
    assert figures["below1g_db"] == pytest.approx(below_1ghz_db(2 * SIGMA), abs=0.5)


@pytest.mark.parametrize("first, second", [(0.1, -0.25), (-0.25, 0.1)])
def test_worst_net_area_keeps_its_sign_in_either_order(first, second):
    offsets = [0.0] * 16
    offsets[4], offsets[11] = first, second
    figures = sweep.analyse(*bench_record(ladder(), offsets=offsets))
    assert figures["net_area_pct"] < -5
    assert figures["below1g_db"] < 30


def test_missing_trigger_fails():
    time, trigger, out = bench_record(ladder())
    trigger[time > 160e-9] = 0
    with pytest.raises(RecordError):
        sweep.analyse(time, trigger, out)


def test_record_cut_short_fails():
    time, trigger, out = bench_record(ladder())
    keep = time < 16 * PERIOD + 9e-9
    with pytest.raises(RecordError):
        sweep.analyse(time[keep], trigger[keep], out[keep])


def test_pulse_late_in_its_record_fails():
    with pytest.raises(RecordError):
        sweep.analyse(*bench_record(ladder() + 6.8e-9))


def test_command_on_a_file(tmp_path, capsys):
    time, trigger, out = bench_record(ladder())
    path = tmp_path / "sweep.txt"
    write_wrdata(path, time, {"v(trig)": trigger, "v(out)": out})
    assert sweep.main(["sweep", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "fullscale_ps = 210" in printed
    assert "dnl_lsb = " in printed


@pytest.mark.parametrize("case", ["missing.txt", "garbled_sweep.txt", "sweep_without_out.txt",
                                  "empty.txt"])
def test_command_fails_on_a_bad_file(case, capsys):
    assert sweep.main(["sweep", str(CASES / case)]) == 1
    assert "sweep:" in capsys.readouterr().err
