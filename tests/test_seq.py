import os

import pytest

from stillpulse import seq

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_counts_add_over_both_simulators():
    values = seq.figures(case("seq_pass.log"), case("seq_fail.log"), case("seq_reset.log"))
    assert values == {"icarus_failures": 0, "verilator_failures": 3, "failures": 3,
                      "reset_unknowns": 4}


def test_the_order_of_the_simulators_does_not_matter():
    values = seq.figures(case("seq_fail.log"), case("seq_pass.log"), case("seq_reset.log"))
    assert values["failures"] == 3


@pytest.mark.parametrize("name", ["seq_garbled.log", "seq_crashed.log", "empty.txt"])
def test_a_garbled_or_missing_count_fails(name):
    with pytest.raises(seq.BenchError):
        seq.figures(case("seq_pass.log"), case(name), case("seq_reset.log"))


def test_a_missing_reset_count_fails():
    with pytest.raises(seq.BenchError):
        seq.figures(case("seq_pass.log"), case("seq_pass.log"), case("seq_pass.log"))


def test_two_count_lines_fail():
    doubled = case("seq_pass.log") + case("seq_fail.log")
    with pytest.raises(seq.BenchError):
        seq.count(doubled, "failures", "icarus")


def test_a_missing_simulator_fails(tmp_path):
    with pytest.raises(seq.BenchError, match="not installed"):
        seq.run(["nosim"], str(tmp_path / "run.log"), str(tmp_path))


def test_a_simulator_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(seq.BenchError, match="exited with 1"):
        seq.run(["false"], str(tmp_path / "run.log"), str(tmp_path))


def test_no_build_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq.main([]) == 1
