import pytest

from stillpulse import plots
from stillpulse.record import RecordError

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    (tmp_path / "values.csv").write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return str(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_corner_either_order(tmp_path, order):
    rows = ["bandwidth,tt,4.47,GHz,schematic", "bandwidth,ss_cold,3.13,GHz,schematic",
            "amplitude,ff_hot,1.0,mV,schematic"][::order]
    assert plots.lowest_corner(values(tmp_path, rows), "bandwidth") == "ss_cold"


def test_lowest_corner_without_the_row_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.lowest_corner(values(tmp_path, ["amplitude,tt,228.8,mV,schematic"]), "bandwidth")


def test_lowest_corner_without_values_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.lowest_corner(str(tmp_path), "bandwidth")


def test_lowest_corner_with_a_garbled_value_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.lowest_corner(values(tmp_path, ["bandwidth,tt,fast,GHz,schematic"]), "bandwidth")


def test_model_delays_read_every_code(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    lines = ["code model_ps transistor_ps ladder_ohm"]
    lines += [f"{code} {200 + 12 * code} {201 + 12 * code} {440 + 170 * code}" for code in range(16)]
    (folder / "delays.txt").write_text("\n".join(lines) + "\n")
    code, model, transistor = plots.model_delays(str(tmp_path), "tt")
    assert code[-1] == 15 and model[3] == 236 and transistor[3] == 237


def test_model_delays_with_a_code_missing_fail(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    lines = ["code model_ps transistor_ps ladder_ohm"] + [f"{code} 1 1 1" for code in range(15)]
    (folder / "delays.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        plots.model_delays(str(tmp_path), "tt")
