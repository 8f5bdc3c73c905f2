import subprocess
from pathlib import Path

import numpy as np
import pytest

from stillpulse import model
from stillpulse.record import RecordError
from synthetic import gaussian_fifth

CASES = Path(__file__).parent / "cases"
ROOT = Path(model.ROOT)
STEP = 1e-12
SIGMA = 59e-12


def linear_delays(first=250.0, step=12.0):
    return first + step * np.arange(model.CODES)


def printed(delays):
    return "\n".join(f"model_delay_{code}_ps = {value:.4f}" for code, value in enumerate(delays)) + "\n"


def ladder(first=400.0, unit=180.0, tau_first=20.0, tau_step=6.0, tau_bend=0.25):
    """A ladder of known resistance and input time constant M/R at every code."""
    code = np.arange(model.CODES)
    resistances = first + unit * code
    moments = resistances * (tau_first + tau_step * code + tau_bend * code * code)
    return resistances, moments


def test_fit_known_answer():
    resistances, moments = ladder()
    delays = model.model_delays(180.0, 0.05, 0.3, resistances, moments)
    t0, slope, charge = model.fit_delay(dict(enumerate(delays)), resistances, moments)
    assert (t0, slope, charge) == pytest.approx((180.0, 0.05, 0.3))


def test_fit_with_a_bent_time_constant_follows_the_bend():
    resistances, moments = ladder()
    moments[7] *= 1.4
    delays = model.model_delays(180.0, 0.05, 0.3, resistances, moments)
    t0, slope, charge = model.fit_delay({code: delays[code] for code in (0, 7, 15)}, resistances, moments)
    assert (t0, slope, charge) == pytest.approx((180.0, 0.05, 0.3))
    assert model.model_delays(t0, slope, charge, resistances, moments) == pytest.approx(delays)


def test_model_delays_known_answer():
    assert model.model_delays(180.0, 0.05, 0.5, [400.0, 1000.0], [8000.0, 50000.0]) == pytest.approx(
        [200.0 - 10.0, 230.0 - 25.0])


@pytest.mark.parametrize("swap", [(0, 15), (0, 7), (7, 15)])
def test_fit_needs_the_ladder_and_the_delay_to_grow(swap):
    resistances, moments = ladder()
    delays = dict(enumerate(model.model_delays(180.0, 0.05, 0.3, resistances, moments)))
    low, high = swap
    shuffled = dict(delays)
    shuffled[low], shuffled[high] = delays[high], delays[low]
    with pytest.raises(RecordError):
        model.fit_delay(shuffled, resistances, moments)
    flipped = resistances.copy()
    flipped[low], flipped[high] = resistances[high], resistances[low]
    with pytest.raises(RecordError):
        model.fit_delay(delays, flipped, moments)


def test_fit_without_a_code_fails():
    resistances, moments = ladder()
    delays = model.model_delays(180.0, 0.05, 0.3, resistances, moments)
    with pytest.raises(RecordError):
        model.fit_delay({0: delays[0], 15: delays[15]}, resistances, moments)


@pytest.mark.parametrize("which", ["delay", "moment"])
def test_fit_with_a_value_that_is_not_a_number_fails(which):
    resistances, moments = ladder()
    delays = dict(enumerate(model.model_delays(180.0, 0.05, 0.3, resistances, moments)))
    if which == "delay":
        delays[7] = float("nan")
    else:
        moments[15] = float("inf")
    with pytest.raises(RecordError):
        model.fit_delay(delays, resistances, moments)


def test_fit_with_a_time_constant_that_follows_the_resistance_fails():
    resistances, _ = ladder()
    moments = resistances * resistances * 0.02
    delays = dict(enumerate(180.0 + 0.05 * resistances))
    with pytest.raises(RecordError):
        model.fit_delay(delays, resistances, moments)


def test_error_known_answer():
    transistor = linear_delays()
    modelled = transistor.copy()
    modelled[7] += 3.6
    error, code = model.delay_error(modelled, transistor)
    assert error == pytest.approx(100 * 3.6 / 180.0)
    assert code == 7


@pytest.mark.parametrize("low, high, worst", [(2.0, -5.0, 11), (5.0, -2.0, 3), (-5.0, 2.0, 3)])
def test_the_larger_error_wins_in_either_order(low, high, worst):
    transistor = linear_delays()
    modelled = transistor.copy()
    modelled[3] += low
    modelled[11] += high
    error, code = model.delay_error(modelled, transistor)
    assert error == pytest.approx(100 * 5.0 / 180.0)
    assert code == worst


def test_error_needs_every_code_and_a_growing_delay():
    with pytest.raises(RecordError):
        model.delay_error(linear_delays()[:15], linear_delays()[:15])
    with pytest.raises(RecordError):
        model.delay_error(linear_delays(), linear_delays()[::-1])


def test_figure_read_once():
    text = "pair_delay_0_ps = 247.361\nsrc_level_0_v = 0.2044\n"
    assert model.read_figure(text, "pair_delay_0_ps") == pytest.approx(247.361)


@pytest.mark.parametrize("text", ["src_level_0_v = 0.2044\n",
                                  "pair_delay_0_ps = 247.361\npair_delay_0_ps = 250\n",
                                  "pair_delay_0_ps = 2x47\n",
                                  "pair_delay_0_ps = nan\n"])
def test_a_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(RecordError):
        model.read_figure(text, "pair_delay_0_ps")


def test_simulators_agree():
    delays = linear_delays()
    text = printed(delays)
    assert model.compare_simulators({"icarus": text, "verilator": text}) == pytest.approx(delays)


def test_simulators_that_disagree_fail():
    delays = linear_delays()
    shifted = delays.copy()
    shifted[5] += 0.5
    with pytest.raises(RecordError):
        model.compare_simulators({"icarus": printed(delays), "verilator": printed(shifted)})


@pytest.mark.parametrize("case", ["model_delays_garbled.txt", "model_delays_missing_code.txt", "empty.txt"])
def test_a_broken_model_output_fails(case):
    text = (CASES / case).read_text()
    with pytest.raises(RecordError):
        model.compare_simulators({"icarus": text})


def pulse_record(delayed_at=5.25e-9, latency=440e-12, amplitude=0.1):
    """Triggers every 10 ns from 2 ns, each delayed edge followed by one pulse."""
    time = np.arange(0, 42e-9, STEP)
    trigger = np.zeros_like(time)
    delayed = np.zeros_like(time)
    out = np.zeros_like(time)
    for index in range(4):
        start = index * 10e-9
        trigger += 1.8 * np.clip((time - start - 2e-9) / 100e-12 + 0.5, 0, 1)
        trigger -= 1.8 * np.clip((time - start - 7e-9) / 100e-12 + 0.5, 0, 1)
        delayed += 1.8 * np.clip((time - start - delayed_at) / 50e-12 + 0.5, 0, 1)
        delayed -= 1.8 * np.clip((time - start - 8e-9) / 50e-12 + 0.5, 0, 1)
        out += gaussian_fifth(time - start - delayed_at - latency, SIGMA, amplitude)
    return time, trigger, delayed, out


def test_pulse_known_answer():
    figures = model.pulse_figures(*pulse_record())
    assert figures["latency_ps"] == pytest.approx(440.0, abs=1.0)
    assert figures["vpp_mv"] == pytest.approx(200.0, rel=0.01)


def test_a_pulse_before_its_delayed_edge_fails():
    with pytest.raises(RecordError):
        model.pulse_figures(*pulse_record(delayed_at=3e-9, latency=-0.5e-9))


def test_a_pulse_record_without_delayed_edges_fails():
    time, trigger, delayed, out = pulse_record()
    with pytest.raises(RecordError):
        model.pulse_figures(time, trigger, np.zeros_like(delayed), out)


def test_wake_is_two_clocks_and_the_rail():
    assert model.wake_ns(5.9) == pytest.approx(25.9)


def parameters(t0=220.0, slope=0.06, charge=0.25):
    values = {"t0_ps": t0, "k_ps_per_ohm": slope, "m": charge, "latency_ps": 440.0, "vpp_mv": 235.0,
              "rail_ns": 6.0}
    resistances, moments = ladder(360.0, 180.0, 20.0, 6.0, 0.0)
    values.update({f"r{code}_ohm": value for code, value in enumerate(resistances)})
    values.update({f"moment{code}_ohm_ps": value for code, value in enumerate(moments)})
    return values


def test_parameter_file_lists_every_parameter_once():
    lines = model.parameter_text(parameters()).splitlines()
    assert [line.split()[0] for line in lines] == model.PARAMETERS
    assert len(lines) == 38


def test_parameter_file_without_a_value_fails():
    values = parameters()
    del values["vpp_mv"]
    with pytest.raises(RecordError):
        model.parameter_text(values)


@pytest.fixture(scope="module")
def icarus_sweep(tmp_path_factory):
    build = tmp_path_factory.mktemp("icarus") / "delay_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "delay_sweep", "-o", str(build),
                    str(ROOT / "model" / "channel_model.sv"), str(ROOT / "model" / "delay_sweep.sv")],
                   check=True)
    return build


def run_model(build, path):
    return subprocess.run(["vvp", "-n", str(build), f"+channel_params={path}"],
                          capture_output=True, text=True)


def test_model_delay_from_its_parameters(icarus_sweep, tmp_path):
    path = tmp_path / "channel_params.txt"
    path.write_text(model.parameter_text(parameters(t0=220.0, slope=0.06, charge=0.25)))
    result = run_model(icarus_sweep, path)
    assert result.returncode == 0
    delays = model.compare_simulators({"icarus": result.stdout})
    code = np.arange(16)
    assert delays == pytest.approx(220.0 + 0.06 * (360.0 + 180.0 * code) - 0.25 * (20.0 + 6.0 * code), abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("channel_params_without_rail.txt", "37 parameters"),
    ("channel_params_without_m.txt", "37 parameters"),
    ("channel_params_repeated.txt", "r7_ohm given twice"),
    ("channel_params_short_name.txt", "unknown parameter r5 "),
    ("channel_params_short_moment_name.txt", "unknown parameter moment9_ohm "),
    ("empty.txt", "unparsed line"),
])
def test_model_stops_on_a_broken_parameter_file(icarus_sweep, case, message):
    result = run_model(icarus_sweep, CASES / case)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "model_delay_0_ps" not in result.stdout


def test_the_bench_fails_without_its_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    assert model.main(["model"]) == 1


def corner_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* empty\n")
    return model.Corner({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                         "SIGNOFF_NETLIST": str(run / "cells.spice")})


def test_a_deck_copied_to_the_run_folder_keeps_its_includes(tmp_path):
    source = tmp_path / "benches"
    source.mkdir()
    (source / "chain.sp").write_text("* chain\n")
    (source / "bench.sp").write_text("bench title\n.include chain.sp\n.include 'chain.sp'\n.end\n")
    deck = Path(corner_folder(tmp_path).write_deck("bench", str(source / "bench.sp")))
    lines = deck.read_text().splitlines()
    assert lines[0] == "bench title"
    assert lines[1].startswith(".include ") and lines[1].endswith("header.spice")
    assert lines[2].startswith(".include ") and lines[2].endswith("cells.spice")
    assert lines[3] == f".include {source / 'chain.sp'}"
    assert lines[4] == f".include '{source / 'chain.sp'}'"


def test_absolute_and_root_includes_stay_put(tmp_path):
    chain = tmp_path / "chain.sp"
    chain.write_text("* chain\n")
    assert model.resolve_includes(f".include {chain}\n", "/elsewhere") == f".include {chain}\n"
    assert model.resolve_includes(".include $ROOT/cells/taps.spice\n", str(tmp_path)) == (
        f".include {ROOT / 'cells' / 'taps.spice'}\n")


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(model.SimulationError):
        model.resolve_includes(".include missing.sp\n", str(tmp_path))
    with pytest.raises(model.SimulationError):
        model.resolve_includes(".INCLUDE missing.sp\n", str(tmp_path))
