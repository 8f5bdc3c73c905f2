import numpy as np
import pytest

from stillpulse import steps
from stillpulse.record import RecordError


def log(values, pattern="r_{}_ohm", extra=""):
    lines = [f"{pattern.format(code)} = {value:.6g}" for code, value in enumerate(values)]
    return "ngspice output\n" + "\n".join(lines) + "\n" + extra


def ladder(step_at_8):
    steps_ohm = np.full(15, 180.0)
    steps_ohm[7] = step_at_8
    return np.concatenate([[440.0], 440.0 + np.cumsum(steps_ohm)])


def test_ladder_with_a_short_carry():
    figures = steps.analyse("ladder", log(ladder(90.0)))
    lsb = (14 * 180.0 + 90.0) / 15
    assert figures == {"r_dnl_lsb": pytest.approx(1 - 90.0 / lsb)}


def test_long_and_short_carry_read_the_same_size_either_way():
    long_step = steps.analyse("ladder", log(ladder(270.0)))["r_dnl_lsb"]
    short_step = steps.analyse("ladder", log(ladder(90.0)))["r_dnl_lsb"]
    assert long_step == pytest.approx(270.0 / ((14 * 180.0 + 270.0) / 15) - 1)
    assert short_step == pytest.approx(1 - 90.0 / ((14 * 180.0 + 90.0) / 15))


def test_delay_full_scale_and_dnl():
    delays = 250.0 + 13.0 * np.arange(16)
    delays[9:] += 6.5
    figures = steps.analyse("delay", log(delays, "delay_{}_ps"))
    assert figures["fullscale_ps"] == pytest.approx(15 * 13.0 + 6.5)
    assert figures["dnl_lsb"] == pytest.approx(19.5 / ((15 * 13.0 + 6.5) / 15) - 1)


def test_a_missing_code_fails():
    text = log(ladder(180.0)).replace("r_12_ohm", "r_twelve_ohm")
    with pytest.raises(RecordError):
        steps.analyse("ladder", text)


def test_a_code_printed_twice_fails():
    with pytest.raises(RecordError):
        steps.analyse("ladder", log(ladder(180.0), extra="r_3_ohm = 900\n"))


def test_a_garbled_value_fails():
    text = log(ladder(180.0)).replace("r_5_ohm = 1340", "r_5_ohm = 1340x")
    with pytest.raises(RecordError):
        steps.analyse("ladder", text)


def test_a_falling_ladder_fails():
    with pytest.raises(RecordError):
        steps.analyse("ladder", log(ladder(180.0)[::-1]))


def test_main_needs_a_known_bench_and_a_readable_log(tmp_path):
    assert steps.main(["steps", "nobench", str(tmp_path / "run.log")]) == 1
    assert steps.main(["steps", "ladder", str(tmp_path / "missing.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(log(ladder(180.0)))
    assert steps.main(["steps", "ladder", str(path)]) == 0
