from pathlib import Path

import numpy as np
import pytest

from stillpulse import pulse
from stillpulse.record import RecordError
from synthetic import below_1ghz_db, bandwidth_10db, gaussian_fifth, write_wrdata

STEP = 1e-12
PERIOD = 10e-9
SIGMA = 59e-12
LATENCY = 0.9e-9
CASES = Path(__file__).parent / "cases"


def bench_record(amplitudes=(0.02, 0.03, 0.05, 0.04), sigma=SIGMA, offset=0.0, latency=LATENCY):
    """Triggers from 2 ns every 10 ns, each followed by one pulse of its own amplitude."""
    time = np.arange(0, 42e-9, STEP)
    trigger = np.zeros_like(time)
    out = np.zeros_like(time)
    for index, amplitude in enumerate(amplitudes):
        rise = 2e-9 + index * PERIOD
        trigger += 1.8 * np.clip((time - rise) / 100e-12 + 0.5, 0, 1)
        trigger -= 1.8 * np.clip((time - rise - 5e-9) / 100e-12 + 0.5, 0, 1)
        shape = gaussian_fifth(time - rise - latency, sigma, amplitude)
        out += shape + offset * np.abs(shape)
    return time, trigger, out


def test_known_pulse():
    figures = pulse.analyse(*bench_record())
    assert figures["vpp_mv"] == pytest.approx(100, rel=0.01)
    assert figures["bw10_ghz"] * 1e9 == pytest.approx(bandwidth_10db(SIGMA), rel=0.02)
    assert figures["below1g_db"] == pytest.approx(below_1ghz_db(SIGMA), abs=0.5)
    assert figures["net_area_pct"] == pytest.approx(0, abs=0.1)


def test_doubled_width_halves_the_band():
    figures = pulse.analyse(*bench_record(sigma=2 * SIGMA))
    assert figures["bw10_ghz"] * 1e9 == pytest.approx(bandwidth_10db(2 * SIGMA), rel=0.02)
    assert figures["below1g_db"] == pytest.approx(below_1ghz_db(2 * SIGMA), abs=0.5)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_unbalanced_pulse_reads_a_worse_low_band(offset):
    figures = pulse.analyse(*bench_record(offset=offset))
    assert figures["below1g_db"] < 25
    assert np.sign(figures["net_area_pct"]) == np.sign(offset)
    assert abs(figures["net_area_pct"]) > 5


def test_too_few_triggers_fail():
    time, trigger, out = bench_record()
    trigger[time > 20e-9] = 0
    with pytest.raises(RecordError):
        pulse.analyse(time, trigger, out)


def test_pulse_late_in_its_record_fails():
    with pytest.raises(RecordError):
        pulse.analyse(*bench_record(latency=7.8e-9))


def test_command_on_a_file(tmp_path, capsys):
    time, trigger, out = bench_record()
    path = tmp_path / "pulse.txt"
    write_wrdata(path, time, {"v(trig)": trigger, "v(out)": out})
    assert pulse.main(["pulse", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vpp_mv"]) == pytest.approx(100, rel=0.01)
    assert float(printed["below1g_db"]) == pytest.approx(below_1ghz_db(SIGMA), abs=0.5)


@pytest.mark.parametrize("case", ["missing.txt", "sweep_without_out.txt", "garbled_sweep.txt",
                                  "empty.txt"])
def test_command_fails_on_a_bad_file(case, capsys):
    assert pulse.main(["pulse", str(CASES / case)]) == 1
    assert "pulse:" in capsys.readouterr().err
