import pytest

from stillpulse import datasheet
from stillpulse.record import RecordError

DNL = {"name": "dnl", "figure": "sweep.dnl_lsb", "max": 0.5, "unit": "LSB"}
AMPLITUDE = {"name": "amplitude", "figure": "sweep.vpp_mv", "min": 60, "unit": "mV"}
FULLSCALE = {"name": "fullscale", "figure": "sweep.fullscale_ps", "min": 150, "max": 300,
             "unit": "ps"}


@pytest.mark.parametrize("order", [1, -1])
def test_a_maximum_row_takes_the_highest(order):
    figures = [(0.23, "tt"), (0.41, "ff_cold"), (0.30, "ss_cold")][::order]
    assert datasheet.judge(DNL, figures) == ("0.41", "ff_cold", "met")


@pytest.mark.parametrize("order", [1, -1])
def test_a_minimum_row_takes_the_lowest(order):
    figures = [(228.8, "tt"), (58.0, "ss_cold"), (241.7, "ff_hot")][::order]
    assert datasheet.judge(AMPLITUDE, figures) == ("58", "ss_cold", "missed")


def test_a_two_sided_row_gives_both_ends():
    figures = [(291.5, "ss_cold"), (154.9, "ff_hot"), (188.9, "tt")]
    assert datasheet.judge(FULLSCALE, figures) == ("154.9 to 291.5", "ff_hot, ss_cold", "met")


def test_a_stretch_row_says_so():
    row = dict(DNL, max=0.25, stretch=True)
    assert datasheet.judge(row, [(0.26, "ff_cold")])[2] == "missed (stretch)"


def test_a_row_without_figures_reads_not_measured():
    lines, _ = datasheet.table([DNL], {"amplitude": [(100.0, "tt")]}, "a run")
    assert lines[0][3:6] == ["", "", "not measured"]


def test_a_row_of_an_unknown_bench_fails():
    row = dict(DNL, figure="nokit.dnl_lsb")
    with pytest.raises(RecordError):
        datasheet.table([row], {}, "a run")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt,small,LSB,schematic\n")
    with pytest.raises(RecordError):
        datasheet.read_values(str(path))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_rows(str(tmp_path / "none.toml"))


def test_the_table_lists_every_row_in_order(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "dnl"\nfigure = "sweep.dnl_lsb"\nmax = 0.5\n'
                      '[[spec]]\nname = "seq_bench"\nfigure = "seq.failures"\nmax = 0\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nseq_bench,tt,0,failures,schematic\n"
                      "dnl,tt,0.2,LSB,schematic\ndnl,ff_cold,0.3,LSB,schematic\n")
    lines, caption = datasheet.table(datasheet.read_rows(str(limits)),
                                     datasheet.read_values(str(values)), "run 7")
    assert [line[0] for line in lines] == ["dnl", "seq_bench"]
    assert lines[0][3:5] == ["0.3", "ff_cold"]
    assert lines[1][4] == "no corners"
    assert caption == "Figures from run 7."
