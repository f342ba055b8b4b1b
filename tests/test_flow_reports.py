import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

FlowError = flow_bench.FlowError


def test_slack_figures_keep_their_sign(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("corner = fast\nsetup_slack_ns = 78.5872\nhold_slack_ns = -0.1288\n")
    assert flow_bench.slack_figures(path) == {"setup_slack_ns": 78.5872, "hold_slack_ns": -0.1288}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 78.5\n",
    "setup_slack_ns = 78.5\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
    "setup_slack_ns = 78.5\nhold_slack_ns = n/a\n",
    "setup_slack_ns = 78.5\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1\n",
    "",
])
def test_missing_garbled_or_untimed_slack(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises(FlowError):
        flow_bench.slack_figures(path)
    with pytest.raises(FlowError):
        flow_bench.slack_figures(tmp_path / "absent.txt")


def marker(kind, layer):
    return (f"violation type: {kind}\n\tsrcs: net:_012_ net:_031_ \n"
            f"\tbbox = ( 20.1, 31.5 ) - ( 20.3, 31.7 ) on Layer {layer}\n")


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_route_markers_against_the_last_iteration():
    report = marker("Short", "Metal2") + marker("Metal Spacing", "Metal3") + marker("Short", "Metal2")
    assert flow_bench.route_violations(report, route_log(25, 7, 3)) == 3
    assert flow_bench.route_violations("", route_log(25, 7, 0)) == 0
    assert flow_bench.route_violations(marker("Short", "Metal2"), route_log(0, 1)) == 1


def test_route_report_and_log_disagree_or_log_silent():
    with pytest.raises(FlowError):
        flow_bench.route_violations(marker("Short", "Metal2"), route_log(1, 0))
    with pytest.raises(FlowError):
        flow_bench.route_violations("", route_log(0, 2))
    with pytest.raises(FlowError):
        flow_bench.route_violations("", "detailed routing crashed\n")


def database(items):
    item = ("<item><tags/><category>'M1.a'</category><cell>dpa_cal</cell><multiplicity>1</multiplicity>"
            "<values><value>edge-pair: (0,0;0,2)|(0.1,2;0.1,0)</value></values></item>")
    body = f"<items>{item * items}</items>" if items is not None else ""
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database><top-cell>dpa_cal</top-cell>"
            f"<categories><category><name>M1.a</name></category></categories><cells/>{body}"
            f"</report-database>\n")


def test_drc_markers_counted():
    assert flow_bench.drc_markers(database(2)) == 2
    assert flow_bench.drc_markers(database(0)) == 0


@pytest.mark.parametrize("text", [database(None), database(2)[:200], "", "<html></html>"])
def test_drc_database_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow_bench.drc_markers(text)


def test_missing_tool_or_setting(monkeypatch):
    monkeypatch.setattr(flow_bench.shutil, "which", lambda name: None)
    with pytest.raises(FlowError):
        flow_bench.tool("openroad")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        flow_bench.setting("FLOW_HOME")
