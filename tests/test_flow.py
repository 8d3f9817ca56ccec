import importlib.util
from pathlib import Path

import pytest

# loaded by path, because the logic tests have a module named run of their own
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
ReportError = flow.ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_met_setup_report():
    assert flow.worst_slack(case("flow_setup_met.rpt")) == pytest.approx(195.9662)


def test_violated_hold_report():
    assert flow.worst_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.3677)


@pytest.mark.parametrize("name", ["flow_truncated.rpt", "flow_no_paths.rpt"])
def test_incomplete_report_fails(name):
    with pytest.raises(ReportError):
        flow.worst_slack(case(name))


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_empty_report_fails(text):
    with pytest.raises(ReportError):
        flow.worst_slack(text)


@pytest.mark.parametrize("old,new", [
    ("195.9662   slack", "195.9x62   slack"),
    ("195.9662   slack (MET)", "195.9662   slack (MET"),
    ("195.9662   slack (MET)", "-195.9662   slack (MET)"),
    ("195.9662   slack (MET)", "195.9662   slack (VIOLATED)"),
])
def test_garbled_slack_line_fails(old, new):
    text = case("flow_setup_met.rpt")
    assert old in text
    with pytest.raises(ReportError):
        flow.worst_slack(text.replace(old, new))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow.read_report(tmp_path / "slow_setup.rpt")


def test_unannotated_drivers():
    names = flow.unannotated(case("flow_annotation.rpt"))
    assert names == ["code_in[0]", "code_in[1]", "_268_/SUM", "_269_/SUM", "clkload0/X", "clkload1/Y", "clkload2/Y"]


def test_partly_annotated_or_short_list_fails():
    text = case("flow_annotation.rpt")
    with pytest.raises(ReportError):
        flow.unannotated(text.replace("Found 0 partially", "Found 2 partially"))
    with pytest.raises(ReportError):
        flow.unannotated(text.replace("Found 7 unannotated", "Found 9 unannotated"))
    with pytest.raises(ReportError):
        flow.unannotated("")


def test_count_needs_exactly_one_line():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    pattern = r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"
    assert flow.one_number(pattern, log, "antenna nets") == 3
    with pytest.raises(ReportError):
        flow.one_number(pattern, log + log, "antenna nets")
    with pytest.raises(ReportError):
        flow.one_number(pattern, "", "antenna nets")
