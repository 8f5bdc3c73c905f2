import os
import shutil

import pytest

from stillpulse import flow
from stillpulse.record import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# case file: where the flow writes it
LAYOUT = {
    "flow_route.json": os.path.join("logs", flow.STAGE, "5_2_route.json"),
    "flow_finish.json": os.path.join("logs", flow.STAGE, "6_report.json"),
    "flow_drc.lyrdb": os.path.join("reports", flow.STAGE, "6_drc.lyrdb"),
    "flow_corner_slack.rpt": os.path.join("reports", flow.STAGE, "6_corner_slack.rpt"),
}


@pytest.fixture
def run(tmp_path):
    for case, path in LAYOUT.items():
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(CASES, case), tmp_path / path)
    return tmp_path


def rewrite(run, case, text):
    (run / LAYOUT[case]).write_text(text)


def test_known_run(run):
    # 3 routing, 1 antenna, 2 slew, 1 fanout and 2 layout markers
    assert flow.figures(run) == {
        "violations": 9,
        "setup_slack_ns": pytest.approx(0.8514),
        "hold_slack_ns": pytest.approx(-0.0213),
    }


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_either_order(run, order, worse):
    slack = {
        corner: {"setup": 0.4, "hold": 0.03} if corner == worse else {"setup": 2.5, "hold": 0.6}
        for corner in flow.CORNERS
    }
    lines = [f"{corner} {check} {slack[corner][check]}" for corner in order for check in ("hold", "setup")]
    rewrite(run, "flow_corner_slack.rpt", "\n".join(lines) + "\n")
    figures = flow.figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(0.4)
    assert figures["hold_slack_ns"] == pytest.approx(0.03)


def test_a_clean_run_counts_nothing(run):
    rewrite(run, "flow_route.json", '{"detailedroute__route__drc_errors": 0, '
            '"detailedroute__antenna__violating__nets": 0}')
    rewrite(run, "flow_finish.json", '{"finish__timing__drv__max_slew": 0, '
            '"finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 0}')
    text = (run / LAYOUT["flow_drc.lyrdb"]).read_text()
    start, end = text.index("<items>"), text.index("</items>")
    rewrite(run, "flow_drc.lyrdb", text[:start] + "<items>\n " + text[end:])
    assert flow.figures(run)["violations"] == 0


@pytest.mark.parametrize("case", sorted(LAYOUT))
def test_a_missing_report_fails(run, case):
    os.remove(run / LAYOUT[case])
    with pytest.raises(RecordError):
        flow.figures(run)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1.58\n",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1.58\nfast hold\n",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1.58\nfast hold nan\n",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1e+30\nfast hold 0.1\n",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1.58\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 0.85\nslow hold 0.58\nfast setup 1.58\nfast removal 0.1\n",
])
def test_a_garbled_slack_report_fails(run, text):
    rewrite(run, "flow_corner_slack.rpt", text)
    with pytest.raises(RecordError):
        flow.figures(run)


@pytest.mark.parametrize("case, text", [
    ("flow_route.json", '{"detailedroute__route__drc_errors": 3}'),
    ("flow_route.json", '{"detailedroute__route__drc_errors": "ERR", '
     '"detailedroute__antenna__violating__nets": 0}'),
    ("flow_finish.json", '{"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_cap": 0.5, '
     '"finish__timing__drv__max_fanout": 0}'),
    ("flow_finish.json", '{"finish__timing__drv__max_slew": 0,'),
    ("flow_drc.lyrdb", '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n  <item>\n'),
    ("flow_drc.lyrdb", "DRC not supported on this platform\n"),
])
def test_a_garbled_count_fails(run, case, text):
    rewrite(run, case, text)
    with pytest.raises(RecordError):
        flow.figures(run)


def test_main_prints_the_figures(run, capsys):
    assert flow.main(["flow", str(run)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 9",
        "setup_slack_ns = 0.8514",
        "hold_slack_ns = -0.0213",
    ]


def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
