import os

import pytest

from stillpulse import seq

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def outputs(**logs):
    runs = {name: case("seq_pass.log") for name in seq.RUNS}
    runs.update({name: case(log) for name, log in logs.items()})
    return runs


def test_counts_add_over_every_run():
    values = seq.figures(outputs(verilator="seq_fail.log"), case("seq_reset.log"),
                         case("seq_synthesis.log"))
    assert values == {"icarus_failures": 0, "settle2_failures": 0, "verilator_failures": 3,
                      "gate_failures": 0, "fsm_recodings": 0, "en_sync_registers": 1,
                      "failures": 3, "reset_unknowns": 4}


@pytest.mark.parametrize("name", seq.RUNS)
def test_each_run_counts(name):
    values = seq.figures(outputs(**{name: "seq_fail.log"}), case("seq_reset.log"),
                         case("seq_synthesis.log"))
    assert values[f"{name}_failures"] == 3
    assert values["failures"] == 3


def test_a_recoded_state_register_counts_as_two_failures():
    values = seq.figures(outputs(), case("seq_reset.log"), case("seq_synthesis_recoded.log"))
    assert values["fsm_recodings"] == 1
    assert values["en_sync_registers"] == 6
    assert values["failures"] == 2


def test_an_en_sync_that_reaches_no_register_fails():
    log = case("seq_synthesis.log").replace("\n1 objects.", "\n0 objects.")
    values = seq.figures(outputs(), case("seq_reset.log"), log)
    assert values["failures"] == 1


@pytest.mark.parametrize("log", [
    "",
    case("seq_synthesis.log").replace("Executing FSM_RECODE pass", "Executing FSM_MAP pass"),
    case("seq_synthesis.log").replace("en_sync registers\n", ""),
    case("seq_synthesis.log").replace("1 objects.", "one object."),
    case("seq_synthesis.log") + case("seq_synthesis.log"),
])
def test_a_synthesis_log_without_its_checks_fails(log):
    with pytest.raises(seq.BenchError):
        seq.figures(outputs(), case("seq_reset.log"), log)


@pytest.mark.parametrize("name", ["seq_garbled.log", "seq_crashed.log", "empty.txt"])
def test_a_garbled_or_missing_count_fails(name):
    with pytest.raises(seq.BenchError):
        seq.figures(outputs(gate=name), case("seq_reset.log"), case("seq_synthesis.log"))


def test_a_missing_run_fails():
    runs = outputs()
    del runs["gate"]
    with pytest.raises(seq.BenchError, match="gate"):
        seq.figures(runs, case("seq_reset.log"), case("seq_synthesis.log"))


def test_a_missing_reset_count_fails():
    with pytest.raises(seq.BenchError):
        seq.figures(outputs(), case("seq_pass.log"), case("seq_synthesis.log"))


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


def test_a_missing_cell_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(seq.BenchError, match="missing"):
        seq.kit_files()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(seq.BenchError, match="PDK_ROOT"):
        seq.kit_files()


def test_no_build_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq.main([]) == 1
