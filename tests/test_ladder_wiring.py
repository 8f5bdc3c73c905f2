import os

import numpy as np
import pytest

from stillpulse import ladder_wiring
from stillpulse.record import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ladder(step=190.0, offset=540.0):
    return offset + step * np.arange(16)


def log(without, wired, extra=""):
    lines = [f"r_c_{code}_ohm = {value:.8g}" for code, value in enumerate(without)]
    lines += [f"r_rc_{code}_ohm = {value:.8g}" for code, value in enumerate(wired)]
    return "ngspice output\n" + "\n".join(lines) + "\n" + extra


def test_wiring_linear_in_the_code():
    without = ladder()
    wired = without + 20.0 + 1.9 * np.arange(16)
    figures = ladder_wiring.figures(log(without, wired))
    assert figures["wiring_fullscale_pct"] == pytest.approx(100.0 * 15 * 1.9 / (15 * 190.0))
    assert figures["wiring_step_lsb"] == pytest.approx(0.01)
    assert ladder_wiring.failures(figures) == []


def test_wiring_that_shortens_the_ladder_reads_negative():
    without = ladder()
    wired = without - 3.8 * np.arange(16)
    figures = ladder_wiring.figures(log(without, wired))
    assert figures["wiring_fullscale_pct"] == pytest.approx(-2.0)
    assert figures["wiring_step_lsb"] == pytest.approx(-0.02)
    assert len(ladder_wiring.failures(figures)) == 1


def test_the_step_share_is_over_the_lsb_without_wiring():
    without = ladder()
    wired = without.copy()
    wired[8:] += 19.0
    fullscale_pct, steps = ladder_wiring.shares(list(without), list(wired))
    assert fullscale_pct == pytest.approx(100.0 * 19.0 / 2850.0)
    assert steps[7] == pytest.approx(0.1)
    assert steps[:7] == pytest.approx([0.0] * 7)
    assert steps[8:] == pytest.approx([0.0] * 7)


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_worst_step_by_size_in_either_order(order):
    without = ladder()
    long_step, short_step = (3, 11) if order == "long first" else (11, 3)
    wired = without.copy()
    wired[long_step + 1:] += 15.2
    wired[short_step + 1:] -= 11.4
    figures = ladder_wiring.figures(log(without, wired))
    assert figures["wiring_step_lsb"] == pytest.approx(0.08)
    assert figures["wiring_worst_step"] == long_step + 1
    assert figures["wiring_fullscale_pct"] == pytest.approx(100.0 * 3.8 / 2850.0)
    missed = ladder_wiring.failures(figures)
    assert len(missed) == 1 and f"code {long_step} to {long_step + 1}" in missed[0]


def test_swapped_netlists_flip_the_sign():
    without = ladder()
    wired = without + 2.85 * np.arange(16)
    forward = ladder_wiring.figures(log(without, wired))
    backward = ladder_wiring.figures(log(wired, without))
    assert forward["wiring_fullscale_pct"] == pytest.approx(1.5)
    assert backward["wiring_fullscale_pct"] == pytest.approx(-100.0 * 15 * 2.85 / (15 * 192.85))


def test_limits_at_their_edges():
    assert ladder_wiring.failures({"wiring_fullscale_pct": 1.0, "wiring_step_lsb": -0.05, "wiring_worst_step": 8}) == []
    assert len(ladder_wiring.failures({"wiring_fullscale_pct": -1.01, "wiring_step_lsb": 0.0501, "wiring_worst_step": 8})) == 2


def test_a_missing_code_fails():
    text = log(ladder(), ladder()).replace("r_rc_12_ohm", "r_rc_twelve_ohm")
    with pytest.raises(RecordError):
        ladder_wiring.figures(text)


def test_a_missing_netlist_fails():
    text = "\n".join(line for line in log(ladder(), ladder()).split("\n") if not line.startswith("r_c_"))
    with pytest.raises(RecordError):
        ladder_wiring.figures(text)


def test_a_code_printed_twice_fails():
    with pytest.raises(RecordError):
        ladder_wiring.figures(log(ladder(), ladder(), extra="r_c_3_ohm = 1110\n"))


@pytest.mark.parametrize("value", ["1110x", "nan", "-1110", "0"])
def test_a_garbled_or_impossible_value_fails(value):
    text = log(ladder(), ladder()).replace("r_rc_5_ohm = 1490", f"r_rc_5_ohm = {value}")
    assert text != log(ladder(), ladder())
    with pytest.raises(RecordError):
        ladder_wiring.figures(text)


def test_a_falling_ladder_fails():
    with pytest.raises(RecordError):
        ladder_wiring.figures(log(ladder()[::-1], ladder()))


def test_main_prints_every_code_and_passes(tmp_path, capsys):
    path = tmp_path / "run.log"
    without = ladder()
    path.write_text(log(without, without + 1.0))
    assert ladder_wiring.main(["ladder_wiring", "judge", f"tt={path}", f"ss_cold={path}"]) == 0
    out = capsys.readouterr().out
    assert "ladder resistance at ss_cold" in out
    assert "wiring_fullscale_pct = 0" in out
    assert len([line for line in out.split("\n") if line.strip().startswith("15 ")]) == 2


def test_main_fails_past_a_limit(tmp_path):
    path = tmp_path / "run.log"
    without = ladder()
    path.write_text(log(without, without + 3.0 * np.arange(16)))
    assert ladder_wiring.main(["ladder_wiring", "judge", f"tt={path}"]) == 1


def test_listed_miss_passes_only_while_pending(tmp_path):
    path = tmp_path / "run.log"
    without = ladder()
    path.write_text(log(without, without + 3.0 * np.arange(16)))
    pending = tmp_path / "pending"
    pending.write_text("other:spec:row    a reason\nresistance:ladder    7.7% of full scale\n")
    assert ladder_wiring.main(["ladder_wiring", "judge", "--pending", str(pending), f"tt={path}"]) == 0
    pending.write_text("other:spec:row    resistance:ladder is named only in a reason\n")
    assert ladder_wiring.main(["ladder_wiring", "judge", "--pending", str(pending), f"tt={path}"]) == 1
    missing = tmp_path / "none"
    assert ladder_wiring.main(["ladder_wiring", "judge", "--pending", str(missing), f"tt={path}"]) == 1


def test_garbled_run_fails_even_when_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("resistance:ladder    7.7% of full scale\n")
    garbled = os.path.join(CASES, "ladder_wiring_garbled.txt")
    assert ladder_wiring.main(["ladder_wiring", "judge", "--pending", str(pending), f"tt={garbled}"]) == 1


def test_main_fails_on_missing_or_garbled_input(tmp_path):
    assert ladder_wiring.main(["ladder_wiring", "judge"]) == 1
    assert ladder_wiring.main(["ladder_wiring", "judge", str(tmp_path / "run.log")]) == 1
    assert ladder_wiring.main(["ladder_wiring", "judge", f"tt={tmp_path / 'missing.log'}"]) == 1
    assert ladder_wiring.main(["ladder_wiring", "judge", f"tt={os.path.join(CASES, 'empty.txt')}"]) == 1
    assert ladder_wiring.main(["ladder_wiring", "judge", f"tt={os.path.join(CASES, 'ladder_wiring_garbled.txt')}"]) == 1


MAGIC = """* NGSPICE file created from ladder.ext - technology: sky130A

.subckt ladder vss src d0 d1 d2 d3 vdd
X0 a_1445_113# d0 src vss sky130_fd_pr__nfet_01v8 ad=0.33p pd=2.33u as=0.62p ps=4.62u w=2u l=0.15u
X1 a_1445_113# vss vss sky130_fd_pr__res_high_po_2p85 l=0.51u
X2 src a_1445_113# sky130_fd_pr__cap_mim_m3_1 l=4.25u w=4.25u
R0 src a_1445_113# 12.5
C0 src vss 1.5f
.ends
"""


def test_magic_netlist_in_the_kit_units_and_port_order():
    text = ladder_wiring.simulable(MAGIC, "ladder_rc")
    lines = text.split("\n")
    assert lines[0] == ".subckt ladder_rc src d0 d1 d2 d3 vdd vss"
    assert lines[1] == "X0 a_1445_113_h d0 src vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15"
    assert lines[2] == "X1 a_1445_113_h vss vss sky130_fd_pr__res_high_po_2p85 l=0.51"
    assert lines[3] == "X2 src a_1445_113_h sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25"
    assert "R0 src a_1445_113_h 12.5" in lines
    assert "C0 src vss 1.5f" in lines
    assert lines[-2] == ".ends ladder_rc"


@pytest.mark.parametrize("broken", [
    MAGIC.replace(" vdd\n", "\n", 1),
    MAGIC.replace(".subckt ladder", "* .subckt ladder"),
    MAGIC + MAGIC,
    MAGIC.replace(".ends\n", ""),
    MAGIC.replace("w=2u", "w=2uu"),
    "\n".join(line for line in MAGIC.split("\n") if not line.startswith("X")),
])
def test_a_broken_magic_netlist_fails(broken):
    with pytest.raises(RecordError):
        ladder_wiring.simulable(broken, "ladder_c")


def test_prepare_writes_both_netlists_and_fails_without_one(tmp_path):
    (tmp_path / "ladder_c.spice").write_text(MAGIC)
    assert ladder_wiring.main(["ladder_wiring", "prepare", str(tmp_path)]) == 1
    (tmp_path / "ladder_rc.spice").write_text(MAGIC)
    assert ladder_wiring.main(["ladder_wiring", "prepare", str(tmp_path)]) == 0
    text = (tmp_path / "ladder_wiring.spice").read_text()
    assert ".subckt ladder_c src" in text and ".subckt ladder_rc src" in text
