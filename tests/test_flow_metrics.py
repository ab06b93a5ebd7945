# ==============================================================================
# test_flow_metrics.py -- flow report parsing on known snippets
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "flow" / "flow_bench.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

ReportError = flow_bench.ReportError

# ------------------------------------------------------------------------------
# Report snippets
# ------------------------------------------------------------------------------

CORNER_SLACK = """\
corner   check  slack_ns
slow     setup  1.7448
slow     hold   0.6437
fast     setup  2.2799
fast     hold   0.1920
"""

CORNER_SLACK_SWAPPED = """\
corner   check  slack_ns
slow     setup  2.2799
slow     hold   0.1920
fast     setup  1.7448
fast     hold   0.6437
"""

ROUTE_DRC = """\
violation type: Short
	srcs: net12 net40
	congestion information: 
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 
	bbox = ( 11.0, 4.5 ) - ( 11.2, 4.6 ) on Layer met2
"""

LYRDB_HEADER = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <categories/>
 <cells/>
"""

LYRDB_CLEAN = LYRDB_HEADER + " <items>\n </items>\n</report-database>\n"

LYRDB_TWO = LYRDB_HEADER + """\
 <items>
  <item><category>'m1.2'</category><cell>trim_search</cell><values/></item>
  <item><category>'m2.2'</category><cell>trim_search</cell><values/></item>
 </items>
</report-database>
"""

# ------------------------------------------------------------------------------
# Slack per corner
# ------------------------------------------------------------------------------


def test_corner_slack_known_answer():
    table = flow_bench.parse_corner_slack(CORNER_SLACK)
    assert table["slow", "setup"] == pytest.approx(1.7448)
    assert table["fast", "hold"] == pytest.approx(0.1920)


@pytest.mark.parametrize("text", [CORNER_SLACK, CORNER_SLACK_SWAPPED])
def test_worst_of_two_corners_in_either_order(text):
    table = flow_bench.parse_corner_slack(text)
    assert flow_bench.worst_slack(table, "setup") == pytest.approx(1.7448)
    assert flow_bench.worst_slack(table, "hold") == pytest.approx(0.1920)


def test_negative_slack_is_kept():
    text = CORNER_SLACK.replace("0.1920", "-0.0315")
    table = flow_bench.parse_corner_slack(text)
    assert flow_bench.worst_slack(table, "hold") == pytest.approx(-0.0315)


@pytest.mark.parametrize("text", [
    "",
    CORNER_SLACK.split("\n", 1)[1],
    CORNER_SLACK.replace("fast     hold   0.1920\n", ""),
    CORNER_SLACK.replace("0.6437", "n/a"),
    CORNER_SLACK.replace("0.6437", "1e+30"),
    CORNER_SLACK.replace("0.6437", "nan"),
    CORNER_SLACK.replace("slow     hold", "slow     setup"),
    CORNER_SLACK.replace("fast     setup  2.2799", "fast     setup"),
    CORNER_SLACK.replace("hold ", "skew "),
])
def test_corner_slack_bad_report_raises(text):
    with pytest.raises(ReportError):
        flow_bench.parse_corner_slack(text)


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------


def test_metric_known_answer():
    metrics = flow_bench.parse_metrics(
        '{"finish__timing__setup__ws": 1.74483, "detailedroute__route__drc_errors": 0}')
    assert flow_bench.metric_value(metrics, "finish__timing__setup__ws") == pytest.approx(1.74483)
    assert flow_bench.metric_count(metrics, "detailedroute__route__drc_errors") == 0


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 1.7', "[1, 2]", ""])
def test_garbled_metrics_raise(text):
    with pytest.raises(ReportError):
        flow_bench.parse_metrics(text)


@pytest.mark.parametrize("value", ['"ERR"', "null", "true", "-1", "2.5"])
def test_bad_count_raises(value):
    metrics = flow_bench.parse_metrics('{"detailedroute__route__drc_errors": %s}' % value)
    with pytest.raises(ReportError):
        flow_bench.metric_count(metrics, "detailedroute__route__drc_errors")


def test_missing_metric_raises():
    with pytest.raises(ReportError):
        flow_bench.metric_value({}, "finish__timing__hold__ws")


# ------------------------------------------------------------------------------
# DRC reports
# ------------------------------------------------------------------------------


def test_route_drc_count():
    assert flow_bench.count_route_drc(ROUTE_DRC) == 2
    assert flow_bench.count_route_drc("") == 0


def test_klayout_drc_count():
    assert flow_bench.count_klayout_drc(LYRDB_CLEAN) == 0
    assert flow_bench.count_klayout_drc(LYRDB_TWO) == 2


@pytest.mark.parametrize("text", [
    "",
    LYRDB_TWO[:-30],
    LYRDB_HEADER + "</report-database>\n",
    "<other><items/></other>",
])
def test_klayout_drc_bad_database_raises(text):
    with pytest.raises(ReportError):
        flow_bench.count_klayout_drc(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.read_text(tmp_path / "6_corner_slack.rpt")


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

FINAL_METRICS = """\
{"finish__timing__setup__ws": 1.74483, "finish__timing__hold__ws": 0.192031,
 "finish__timing__drv__max_slew": 1, "finish__timing__drv__max_cap": 0,
 "finish__timing__drv__max_fanout": 0}
"""

ROUTE_METRICS = """\
{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
"""


def write_run(work, corner_slack=CORNER_SLACK, final=FINAL_METRICS):
    logs = work / "logs" / flow_bench.STAGE_PATH
    reports = work / "reports" / flow_bench.STAGE_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(corner_slack)
    (reports / "5_route_drc.rpt").write_text(ROUTE_DRC)
    (reports / "6_drc.lyrdb").write_text(LYRDB_TWO)
    (logs / "6_report.json").write_text(final)
    (logs / "5_2_route.json").write_text(ROUTE_METRICS)
    return reports


def test_run_known_answer(tmp_path):
    write_run(tmp_path)
    setup, hold, violations = flow_bench.collect(tmp_path)
    assert setup == pytest.approx(1.7448)
    assert hold == pytest.approx(0.1920)
    assert violations == 2 + 1 + 1 + 2


def test_run_disagreeing_with_stock_metric_raises(tmp_path):
    write_run(tmp_path, final=FINAL_METRICS.replace("0.192031", "0.150000"))
    with pytest.raises(ReportError):
        flow_bench.collect(tmp_path)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc.lyrdb"])
def test_run_missing_report_raises(tmp_path, name):
    reports = write_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(ReportError):
        flow_bench.collect(tmp_path)
