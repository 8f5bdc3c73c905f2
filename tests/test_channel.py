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


def bench_record(shifts=None, amplitudes=None, glitches=(), current=0.5e-3, stop=210e-9,
                 enable=(10.5e-9, 120.5e-9), arm=(40.1e-9, 140.1e-9),
                 sleep=(30.1e-9, 150.1e-9), echo=None):
    """Clock edges at 0.05 ns and every 10 ns after, rst_n released at 2 ns, a trigger 5 ns
    after each clock edge, and a pulse 1.5 ns after each trigger that arm covers."""
    time = np.arange(0, stop, STEP)
    clock = np.zeros_like(time)
    for rise in np.arange(0.05e-9, stop, 10e-9):
        clock += ramp(time, rise) - ramp(time, rise + 5e-9)
    reset = ramp(time, 2.05e-9)

    rise, fall = enable
    level = ramp(time, rise) - (ramp(time, fall) if fall else 0)
    falls, rises = sleep
    asleep = VDD - ramp(time, falls) + (ramp(time, rises) if rises else 0)

    trigger = np.zeros_like(time)
    out = np.zeros_like(time)
    armed = 0
    for rise in np.arange(5e-9, stop - 10e-9, 10e-9):
        trigger += ramp(time, rise) - ramp(time, rise + 6e-9)
        if arm[0] < rise < arm[1]:
            shift = (shifts or {}).get(armed, 0.0)
            amplitude = (amplitudes or {}).get(armed, 0.05)
            out += gaussian_fifth(time - rise - LATENCY - shift, SIGMA, amplitude)
            if echo:
                out += gaussian_fifth(time - rise - LATENCY - shift - echo, SIGMA, amplitude)
            armed += 1
    for at, height in glitches:
        out += height * np.exp(-((time - at) / 100e-12) ** 2)
    supply = np.full_like(time, -current)
    return time, clock, reset, level, asleep, trigger, out, supply


def burst(enable, reset=None):
    enable = np.array(enable, dtype=bool)
    reset = np.ones_like(enable) if reset is None else np.array(reset, dtype=bool)
    return channel.sequence(enable, reset)


def test_state_table_through_a_burst():
    # en sampled high at edges 2 to 12, rst_n low at edge 0 only, as in the testbench
    enable = [index in range(2, 13) for index in range(18)]
    reset = [index > 0 for index in range(18)]
    sleep, arm = burst(enable, reset)
    assert list(np.nonzero(~sleep)[0]) == list(range(3, 15))
    assert list(np.nonzero(arm)[0]) == list(range(4, 14))


def test_state_table_waits_for_reset_release():
    enable = [True] * 8
    sleep, arm = burst(enable, [False, False, False, True, True, True, True, True])
    assert list(np.nonzero(~sleep)[0]) == [5, 6, 7]
    assert list(np.nonzero(arm)[0]) == [6, 7]


def test_state_table_with_one_enabled_sample():
    sleep, arm = burst([False, False, True, False, False, False, False, False])
    assert list(np.nonzero(~sleep)[0]) == [3, 4, 5]
    assert list(np.nonzero(arm)[0]) == [4]


def test_state_table_stays_asleep_without_enable():
    sleep, arm = burst([False] * 8)
    assert sleep.all() and not arm.any()


def test_clean_burst():
    figures = channel.analyse(*bench_record(), VDD)
    assert figures["armed_triggers"] == 10
    assert figures["pulse_errors"] == 0
    assert figures["sleep_errors"] == 0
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


@pytest.mark.parametrize("at", [36e-9, 47.6e-9, 150e-9, 195.5e-9])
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


@pytest.mark.parametrize("echo", [1e-9, 2e-9])
def test_second_pulse_after_each_armed_one(echo):
    figures = channel.analyse(*bench_record(echo=echo), VDD)
    assert figures["missed_pulses"] == 0
    assert figures["loud_windows"] == 10
    assert figures["pulse_errors"] == 10


def test_late_arm_held_through_drain():
    figures = channel.analyse(*bench_record(arm=(50.1e-9, 150.1e-9)), VDD)
    assert figures["armed_triggers"] == 10
    assert figures["missed_pulses"] == 1
    assert figures["loud_windows"] == 1
    assert figures["pulse_errors"] == 2
    assert figures["wake_ns"] == pytest.approx((55e-9 + LATENCY - 10.5e-9) * 1e9, abs=0.01)


def test_early_disarm_misses_the_last_pulses():
    figures = channel.analyse(*bench_record(arm=(40.1e-9, 120.1e-9)), VDD)
    assert figures["missed_pulses"] == 2
    assert figures["pulse_errors"] == 2


def test_no_full_size_pulse_fails():
    with pytest.raises(RecordError, match="mVpp"):
        channel.analyse(*bench_record(amplitudes={index: 0.02 for index in range(10)}), VDD)


def test_channel_that_never_sleeps():
    figures = channel.analyse(*bench_record(sleep=(30.1e-9, None)), VDD)
    assert figures["sleep_errors"] == 6
    assert figures["pulse_errors"] == 6


@pytest.mark.parametrize("sleep", [(20.1e-9, 150.1e-9), (40.1e-9, 150.1e-9),
                                   (30.1e-9, 140.1e-9), (30.1e-9, 160.1e-9)])
def test_sleep_one_clock_off(sleep):
    figures = channel.analyse(*bench_record(sleep=sleep), VDD)
    assert figures["sleep_errors"] == 1
    assert figures["pulse_errors"] == 1


def test_sleep_that_wakes_again():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    sleep = sleep - ramp(time, 192e-9) + ramp(time, 197e-9)
    figures = channel.analyse(time, clock, reset, enable, sleep, trigger, out, supply, VDD)
    assert figures["sleep_errors"] == 1


def test_sleep_short_of_the_rail():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    sleep = np.minimum(sleep, 0.95 * VDD)
    figures = channel.analyse(time, clock, reset, enable, sleep, trigger, out, supply, VDD)
    assert figures["sleep_errors"] == 9


def test_sleep_short_of_ground():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    sleep = np.maximum(sleep, 0.05 * VDD)
    figures = channel.analyse(time, clock, reset, enable, sleep, trigger, out, supply, VDD)
    assert figures["sleep_errors"] == 12


@pytest.mark.parametrize("stop", [94e-9, 170e-9])
def test_record_cut_short_fails(stop):
    with pytest.raises(RecordError, match="enable"):
        channel.analyse(*bench_record(stop=stop), VDD)


def test_record_just_long_enough():
    figures = channel.analyse(*bench_record(stop=181e-9), VDD)
    assert figures["pulse_errors"] == 0


def test_seven_armed_triggers_fail():
    record = bench_record(enable=(10.5e-9, 90.5e-9), arm=(40.1e-9, 110.1e-9),
                          sleep=(30.1e-9, 120.1e-9))
    with pytest.raises(RecordError, match="only 7 armed"):
        channel.analyse(*record, VDD)


def test_eight_armed_triggers_pass():
    record = bench_record(enable=(10.5e-9, 100.5e-9), arm=(40.1e-9, 120.1e-9),
                          sleep=(30.1e-9, 130.1e-9))
    figures = channel.analyse(*record, VDD)
    assert figures["armed_triggers"] == 8
    assert figures["pulse_errors"] == 0


def test_enable_that_never_rises_fails():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    with pytest.raises(RecordError):
        channel.analyse(time, clock, reset, enable * 0, sleep, trigger, out, supply, VDD)


def test_enable_that_never_falls_fails():
    with pytest.raises(RecordError, match="never falls"):
        channel.analyse(*bench_record(enable=(10.5e-9, None)), VDD)


def test_enable_beside_a_clock_edge_fails():
    with pytest.raises(RecordError, match="clock edge"):
        channel.analyse(*bench_record(enable=(10.1e-9, 120.5e-9)), VDD)


def test_reset_never_asserted_fails():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    with pytest.raises(RecordError, match="rst_n"):
        channel.analyse(time, clock, reset * 0 + VDD, enable, sleep, trigger, out, supply, VDD)


def test_record_without_a_clock_fails():
    time, clock, reset, enable, sleep, trigger, out, supply = bench_record()
    with pytest.raises(RecordError, match="clock"):
        channel.analyse(time, clock * 0, reset, enable, sleep, trigger, out, supply, VDD)


def columns(record):
    time, clock, reset, enable, sleep, trigger, out, supply = record
    return time, {"v(clk)": clock, "v(rst_n)": reset, "v(en)": enable, "v(sleep)": sleep,
                  "v(arm)": arm_record({0: 0.1}), "v(trig)": trigger, "v(out)": out,
                  "i(Vdd)": supply, "v(xdut.vddv)": rail_record({2: 0.02})}


def test_command_on_a_file(tmp_path, capsys):
    path = tmp_path / "channel.txt"
    write_wrdata(path, *columns(bench_record()))
    assert channel.main(["channel", str(path), str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "pulse_errors = 0" in printed
    assert "wake_ns = 36" in printed
    assert "arm_dip_mv = 100" in printed
    assert "vddv_dip_mv = 20" in printed


def test_command_without_a_pulse_fails(tmp_path, capsys):
    time, record = columns(bench_record())
    record["v(out)"] = record["v(out)"] * 0
    path = tmp_path / "channel.txt"
    write_wrdata(path, time, record)
    assert channel.main(["channel", str(path), str(VDD)]) == 1


@pytest.mark.parametrize("case", ["missing.txt", "garbled_sweep.txt", "empty.txt",
                                  "channel_without_sleep.txt"])
def test_command_fails_on_a_bad_file(case, capsys):
    assert channel.main(["channel", str(CASES / case), str(VDD)]) == 1
    assert "channel:" in capsys.readouterr().err


def arm_record(dips, arm=(40.1e-9, 140.1e-9), stop=210e-9):
    """arm high over its window, with a dip of the given depth 1.5 ns after chosen triggers."""
    time = np.arange(0, stop, STEP)
    level = ramp(time, arm[0]) - ramp(time, arm[1])
    armed = [rise for rise in np.arange(5e-9, stop - 10e-9, 10e-9) if arm[0] < rise < arm[1]]
    for index, depth in dips.items():
        level -= depth * np.exp(-((time - armed[index] - LATENCY) / 50e-12) ** 2)
    return level


def test_arm_dip_read_at_the_pulse():
    record = bench_record()
    figures = channel.analyse(*record, VDD, arm=arm_record({0: 0.1, 4: 0.1}))
    assert figures["arm_dip_mv"] == pytest.approx(100, abs=1)


@pytest.mark.parametrize("dips", [{1: 0.15, 5: 0.08}, {1: 0.08, 5: 0.15}])
def test_arm_dip_takes_the_deepest(dips):
    figures = channel.analyse(*bench_record(), VDD, arm=arm_record(dips))
    assert figures["arm_dip_mv"] == pytest.approx(150, abs=1.5)


def test_arm_dip_after_the_last_armed_trigger():
    figures = channel.analyse(*bench_record(), VDD, arm=arm_record({9: 0.12}))
    assert figures["arm_dip_mv"] == pytest.approx(120, abs=1.2)


def test_arm_that_never_rises_fails():
    with pytest.raises(RecordError, match="arm sits"):
        channel.analyse(*bench_record(), VDD, arm=arm_record({}) * 0)


def test_command_without_arm_fails(tmp_path):
    time, record = columns(bench_record())
    del record["v(arm)"]
    path = tmp_path / "channel.txt"
    write_wrdata(path, time, record)
    assert channel.main(["channel", str(path), str(VDD)]) == 1


def rail_record(dips, arm=(40.1e-9, 140.1e-9), stop=210e-9, delay=LATENCY, slope=0.0):
    """The gated rail at the supply, drifting by slope volts a second, with a dip of the given
    depth a delay after chosen armed triggers."""
    time = np.arange(0, stop, STEP)
    level = VDD + slope * time
    armed = [rise for rise in np.arange(5e-9, stop - 10e-9, 10e-9) if arm[0] < rise < arm[1]]
    for index, depth in dips.items():
        level -= depth * np.exp(-((time - armed[index] - delay) / 200e-12) ** 2)
    return level


def test_rail_dip_read_at_the_pulse():
    figures = channel.analyse(*bench_record(), VDD, rail=rail_record({3: 0.035}))
    assert figures["vddv_dip_mv"] == pytest.approx(35, abs=0.35)


@pytest.mark.parametrize("dips", [{1: 0.030, 6: 0.012}, {1: 0.012, 6: 0.030}])
def test_rail_dip_takes_the_deepest(dips):
    figures = channel.analyse(*bench_record(), VDD, rail=rail_record(dips))
    assert figures["vddv_dip_mv"] == pytest.approx(30, abs=0.3)


def test_rail_dip_from_the_level_at_each_trigger():
    # a rail that droops 0.1 V over the record adds only its 0.7 mV fall from the trigger
    figures = channel.analyse(*bench_record(), VDD, rail=rail_record({4: 0.02}, slope=-0.1 / 210e-9))
    assert figures["vddv_dip_mv"] == pytest.approx(20.7, abs=0.2)


def test_rail_dip_outside_the_span_is_not_read():
    figures = channel.analyse(*bench_record(), VDD, rail=rail_record({4: 0.05}, delay=5e-9))
    assert figures["vddv_dip_mv"] < 1


def test_command_without_the_rail_fails(tmp_path):
    time, record = columns(bench_record())
    del record["v(xdut.vddv)"]
    path = tmp_path / "channel.txt"
    write_wrdata(path, time, record)
    assert channel.main(["channel", str(path), str(VDD)]) == 1
