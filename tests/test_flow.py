import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

TIMING_LOG = """\
Startpoint: edges[1]$_DFFE_PN0P_
                                     0.949   slack (MET)
setup_slack_ns = {setup}
hold_slack_ns = {hold}
"""

DRC_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: vco_cal</description>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
 </categories>
 <cells><cell><name>vco_cal</name></cell></cells>
 <items>{items}</items>
</report-database>
"""

DRC_ITEM = """
  <item><category>'M1.b'</category><cell>vco_cal</cell><visited>false</visited>
   <multiplicity>1</multiplicity><values><value>edge-pair: (1,2;3,4)/(1,5;3,6)</value></values></item>"""


# timing logs

def test_worst_of_setup_and_hold_when_hold_is_worse():
    assert flow.worst_slack(TIMING_LOG.format(setup="0.9493", hold="0.0974")) == pytest.approx(0.0974)


def test_worst_of_setup_and_hold_when_setup_is_worse():
    assert flow.worst_slack(TIMING_LOG.format(setup="-0.2150", hold="0.3000")) == pytest.approx(-0.215)


def test_missing_hold_figure_raises():
    text = TIMING_LOG.format(setup="0.5", hold="0.1").replace("hold_slack_ns", "hold_slack")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(TIMING_LOG.format(setup="0.5", hold="nan"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(TIMING_LOG.format(setup="0.5x", hold="0.1"))


def test_untimed_design_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(TIMING_LOG.format(setup="1e+30", hold="1e+30"))


def test_empty_timing_log_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("")


# flow metrics

def test_known_metric(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": 1.5}))
    assert flow.metric_count(path, "detailedroute__route__drc_errors") == 3


def test_missing_metrics_file_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.metric_count(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")


def test_missing_or_garbled_metric_raises(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": "N/A"}))
    with pytest.raises(flow.FlowError):
        flow.metric_count(path, "detailedroute__route__drc_errors")
    with pytest.raises(flow.FlowError):
        flow.metric_count(path, "detailedroute__antenna__violating__nets")
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError):
        flow.metric_count(path, "detailedroute__route__drc_errors")


# KLayout DRC reports

def test_known_drc_report(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(DRC_REPORT.format(items=DRC_ITEM * 2))
    assert flow.klayout_items(path) == 2


def test_clean_drc_report(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text(DRC_REPORT.format(items=""))
    assert flow.klayout_items(path) == 0


def test_missing_or_garbled_drc_report_raises(tmp_path):
    path = tmp_path / "drc.lyrdb"
    with pytest.raises(flow.FlowError):
        flow.klayout_items(path)
    path.write_text(DRC_REPORT.format(items="")[:200])
    with pytest.raises(flow.FlowError):
        flow.klayout_items(path)
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(flow.FlowError):
        flow.klayout_items(path)


# flow variables

def test_library_list_from_make():
    text = "make: Entering directory '/flow'\nSLOW_LIB_FILES: /lib/slow.lib \nmake: Leaving directory\n"
    assert flow.make_variable(text, "SLOW_LIB_FILES") == ["/lib/slow.lib"]


def test_empty_library_list_raises():
    with pytest.raises(flow.FlowError):
        flow.make_variable("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")
