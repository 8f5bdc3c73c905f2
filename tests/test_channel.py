from pathlib import Path

import numpy as np
import pytest

from stillpulse import channel
from stillpulse.record import RecordError
from synthetic import gaussian_fifth, write_wrdata

CASES = Path(__file__).parent / "cases"
STEP = 2e-12
VDD = 1.8
SIGMA = 59e-12
LATENCY = 1.5e-9


def ramp(time, at, edge=100e-12):
    return VDD * np.clip((time - at) / edge + 0.5, 0, 1)


def bench_record(shifts=None, amplitudes=None, glitches=(), current=0.5e-3, stop=210e-9):
    """en rises at 10.5 ns, arm is high from 40 to 140 ns, triggers rise 5 ns after each clock edge."""
    time = np.arange(0, stop, STEP)
    enable = ramp(time, 10.5e-9) - ramp(time, 120.5e-9)
    arm = ramp(time, 40.1e-9) - ramp(time, 140.1e-9)
    trigger = np.zeros_like(time)
    out = np.zeros_like(time)
    armed = 0
    for rise in np.arange(5e-9, stop - 10e-9, 10e-9):
        trigger += ramp(time, rise) - ramp(time, rise + 6e-9)
        if 40.1e-9 < rise < 140.1e-9:
            shift = (shifts or {}).get(armed, 0.0)
            amplitude = (amplitudes or {}).get(armed, 0.05)
            out += gaussian_fifth(time - rise - LATENCY - shift, SIGMA, amplitude)
            armed += 1
    for at, height in glitches:
        out += height * np.exp(-((time - at) / 100e-12) ** 2)
    supply = np.full_like(time, -current)
    return time, enable, arm, trigger, out, supply


def test_clean_burst():
    figures = channel.analyse(*bench_record(), VDD)
    assert figures["armed_triggers"] == 10
    assert figures["pulse_errors"] == 0
    assert figures["wake_ns"] == pytest.approx((45e-9 + LATENCY - 10.5e-9) * 1e9, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)


def test_power_doubles_with_current():
    figures = channel.analyse(*bench_record(current=1e-3), VDD)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_late_first_pulse_is_an_error_and_moves_the_wake():
    figures = channel.analyse(*bench_record(shifts={0: 10e-12}), VDD)
    assert figures["pulse_errors"] == 1
    assert figures["wake_ns"] == pytest.approx((55e-9 + LATENCY - 10.5e-9) * 1e9, abs=0.01)


def test_early_pulse_within_tolerance_passes():
    figures = channel.analyse(*bench_record(shifts={0: -3e-12}), VDD)
    assert figures["pulse_errors"] == 0


@pytest.mark.parametrize("weak", [1, 7])
def test_small_pulse_is_an_error(weak):
    figures = channel.analyse(*bench_record(amplitudes={weak: 0.025}), VDD)
    assert figures["pulse_errors"] == 1
    assert figures["missed_pulses"] == 1


@pytest.mark.parametrize("at", [36e-9, 150e-9, 195.5e-9])
def test_glitch_outside_the_armed_pulses(at):
    figures = channel.analyse(*bench_record(glitches=[(at, 0.04)]), VDD)
    assert figures["loud_windows"] == 1
    assert figures["pulse_errors"] == 1


def test_small_glitch_is_quiet():
    figures = channel.analyse(*bench_record(glitches=[(150e-9, 0.012)]), VDD)
    assert figures["pulse_errors"] == 0


def test_two_glitches_count_twice():
    figures = channel.analyse(*bench_record(glitches=[(150e-9, -0.04), (175e-9, 0.04)]), VDD)
    assert figures["loud_windows"] == 2


def test_enable_that_never_rises_fails():
    time, enable, arm, trigger, out, supply = bench_record()
    with pytest.raises(RecordError):
        channel.analyse(time, enable * 0, arm, trigger, out, supply, VDD)


def test_no_armed_trigger_fails():
    time, enable, arm, trigger, out, supply = bench_record()
    with pytest.raises(RecordError):
        channel.analyse(time, enable, arm * 0, trigger, out, supply, VDD)


def test_command_on_a_file(tmp_path, capsys):
    time, enable, arm, trigger, out, supply = bench_record()
    path = tmp_path / "channel.txt"
    write_wrdata(path, time, {"v(en)": enable, "v(arm)": arm, "v(trig)": trigger, "v(out)": out,
                              "i(Vdd)": supply})
    assert channel.main(["channel", str(path), str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "pulse_errors = 0" in printed
    assert "wake_ns = 36" in printed


def test_command_without_a_pulse_fails(tmp_path, capsys):
    time, enable, arm, trigger, out, supply = bench_record()
    path = tmp_path / "channel.txt"
    write_wrdata(path, time, {"v(en)": enable, "v(arm)": arm, "v(trig)": trigger, "v(out)": out * 0,
                              "i(Vdd)": supply})
    assert channel.main(["channel", str(path), str(VDD)]) == 1


@pytest.mark.parametrize("case", ["missing.txt", "garbled_sweep.txt", "empty.txt"])
def test_command_fails_on_a_bad_file(case, capsys):
    assert channel.main(["channel", str(CASES / case), str(VDD)]) == 1
    assert "channel:" in capsys.readouterr().err
