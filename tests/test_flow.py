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


def slack_report(slack, views):
    lines = [f"{view} {check} {slack[view, check]}\n" for view in views for check in ("hold", "setup")]
    return "".join(lines)


@pytest.mark.parametrize("order", [flow.VIEWS, flow.VIEWS[::-1]], ids=["forward", "reversed"])
@pytest.mark.parametrize("worse_setup", flow.VIEWS)
@pytest.mark.parametrize("worse_hold", flow.VIEWS)
def test_worst_view_in_either_order(run, order, worse_setup, worse_hold):
    slack = {}
    for rank, view in enumerate(flow.VIEWS):
        slack[view, "setup"] = 0.4 if view == worse_setup else 2.5 + 0.1 * rank
        slack[view, "hold"] = 0.03 if view == worse_hold else 0.6 - 0.1 * rank
    rewrite(run, "flow_corner_slack.rpt", slack_report(slack, order))
    figures = flow.figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(0.4)
    assert figures["hold_slack_ns"] == pytest.approx(0.03)


@pytest.mark.parametrize("missing", flow.VIEWS)
def test_a_missing_view_fails(run, missing):
    lines = (run / LAYOUT["flow_corner_slack.rpt"]).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(missing + " ")]
    assert len(kept) == len(lines) - 2
    rewrite(run, "flow_corner_slack.rpt", "".join(kept))
    with pytest.raises(RecordError, match=missing):
        flow.figures(run)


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


FIRST_LINES = (
    "ss_n40C_1v60 setup 0.85\nss_n40C_1v60 hold 0.58\n"
    "ss_100C_1v60 setup 0.97\nss_100C_1v60 hold 0.51\n"
    "ff_n40C_1v95 setup 1.58\n"
)
FAST_HOT = "ff_100C_1v95 setup 1.61\nff_100C_1v95 hold 0.1\n"
COMPLETE = FIRST_LINES + "ff_n40C_1v95 hold 0.1\n" + FAST_HOT


@pytest.mark.parametrize("text", [
    "",
    FIRST_LINES,
    FIRST_LINES + FAST_HOT,
    FIRST_LINES + "ff_n40C_1v95 hold\n" + FAST_HOT,
    FIRST_LINES + "ff_n40C_1v95 hold nan\n" + FAST_HOT,
    FIRST_LINES + "ff_n40C_1v95 hold 1e+30\n" + FAST_HOT,
    FIRST_LINES + "ff_n40C_1v95 removal 0.1\n" + FAST_HOT,
    COMPLETE + "ff_100C_1v95 hold 0.2\n",
    COMPLETE + "slow setup 0.2\n",
    COMPLETE + "ss_100C_1v40 setup 0.2\n",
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
