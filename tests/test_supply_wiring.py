from pathlib import Path

import pytest

from stillpulse import supply_wiring
from stillpulse.record import RecordError

CASES = Path(__file__).parent / "cases"


def netlist(wiring, fingers=None, contact=97.8):
    """A shaper-like extraction: every pre-driver and lobe driver, and per tap one wire from
    each pin to the lobe driver's source strip, with a contact lump at each source terminal.

    wiring maps (supply, tap) to the wire's ohms; fingers maps (supply, tap) to one wire for each
    finger, where a driver has more than one.
    """
    fingers = fingers or {}
    lines = [".subckt shaper a b c d e out arm vdd_ungated vdd vss"]
    count = 0
    for tap in "abcde":
        drive = f"a_{100 + ord(tap)}_7#"
        lines.append(f"X{count} {drive}.t0 {tap}.t0 vdd.t{count} vdd.t{count} sky130_fd_pr__pfet_01v8 w=1.4u l=0.15u")
        lines.append(f"X{count + 1} vss.t{count + 1} {tap}.t1 {drive}.t1 vss.t{count + 1} sky130_fd_pr__nfet_01v8 w=0.55u l=0.15u")
        count += 2
        for supply, model in (("vdd", "pfet"), ("vss", "nfet")):
            wires = fingers.get((supply, tap), [wiring[(supply, tap)]])
            for finger, ohms in enumerate(wires):
                terminal = f"{supply}.t{count}"
                strip = f"{supply}.n{count}"
                lines.append(f"X{count} lobe_{tap}.t{count} {drive}.t{count} {terminal} {supply}.t{count} "
                             f"sky130_fd_pr__{model}_01v8 ad=0.7p as=0.7p w=2.5u l=0.15u")
                lines.append(f"R{count}a {strip} {terminal} {contact}")
                lines.append(f"R{count}b {supply} {strip} {ohms}")
                count += 1
    lines.append("C1 out vss 1f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def uniform(vdd=1.0, vss=2.0):
    wiring = {}
    for index, tap in enumerate("abcde"):
        wiring[("vdd", tap)] = vdd * (index + 1)
        wiring[("vss", tap)] = vss * (index + 1)
    return wiring


def test_each_driver_reads_its_own_wire():
    figures = supply_wiring.analyse(netlist(uniform()))
    for index, tap in enumerate("abcde"):
        assert figures[f"r_vdd_{tap}_ohm"] == pytest.approx(1.0 * (index + 1), rel=1e-6)
        assert figures[f"r_vss_{tap}_ohm"] == pytest.approx(2.0 * (index + 1), rel=1e-6)


def test_contact_lumps_are_left_out():
    small = supply_wiring.analyse(netlist(uniform(), contact=9.3))
    large = supply_wiring.analyse(netlist(uniform(), contact=585))
    assert small == pytest.approx(large)


def test_supplies_are_not_swapped():
    figures = supply_wiring.analyse(netlist(uniform(vdd=3.0, vss=0.5)))
    assert figures["r_vdd_a_ohm"] == pytest.approx(3.0)
    assert figures["r_vss_a_ohm"] == pytest.approx(0.5)


def test_a_chain_of_wires_adds_up():
    text = netlist(uniform()).replace("R2b vdd vdd.n2 1.0", "R2b vdd.n99 vdd.n2 1.0\nR2c vdd vdd.n99 0.75")
    figures = supply_wiring.analyse(text)
    assert figures["r_vdd_a_ohm"] == pytest.approx(1.75)


@pytest.mark.parametrize("wires", [(1.0, 3.0), (3.0, 1.0)])
def test_the_far_finger_sets_the_figure(wires):
    figures = supply_wiring.analyse(netlist(uniform(), fingers={("vdd", "c"): list(wires)}))
    assert figures["r_vdd_c_ohm"] == pytest.approx(1.5)


def test_fingers_on_one_strip_share_the_current():
    text = netlist(uniform(), fingers={("vss", "b"): [4.0, 4.0]})
    figures = supply_wiring.analyse(text)
    assert figures["r_vss_b_ohm"] == pytest.approx(2.0)


def test_command_on_a_file(tmp_path, capsys):
    path = tmp_path / "shaper_rc.spice"
    path.write_text(netlist(uniform()))
    assert supply_wiring.main(["supply_wiring", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 10
    assert float(printed["r_vss_e_ohm"]) == pytest.approx(10.0)


def test_a_driver_missing_fails():
    text = "\n".join(line for line in netlist(uniform()).splitlines() if "lobe_d" not in line or "nfet" not in line)
    with pytest.raises(RecordError):
        supply_wiring.analyse(text)


def test_a_source_cut_from_its_pin_fails():
    text = netlist(uniform()).replace("R2b vdd vdd.n2 1.0", "R2b vdd.n98 vdd.n2 1.0")
    with pytest.raises(RecordError):
        supply_wiring.analyse(text)


def test_a_netlist_without_resistors_fails():
    text = "\n".join(line for line in netlist(uniform()).splitlines() if not line.startswith("R"))
    with pytest.raises(RecordError):
        supply_wiring.analyse(text)


@pytest.mark.parametrize("case", ["missing.spice", "shaper_rc_garbled.spice", "empty.txt"])
def test_command_fails_on_a_bad_file(case, capsys):
    assert supply_wiring.main(["supply_wiring", str(CASES / case)]) == 1
    assert "supply_wiring:" in capsys.readouterr().err


def test_command_without_a_file_fails(capsys):
    assert supply_wiring.main(["supply_wiring"]) == 1
