# ----------------------------------------------------------------------------
# test_flow_reports.py   known-answer tests of the flow report parser
# ----------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_reports  # noqa: E402
import run_flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report(old=None, new=None):
    text = case("flow_sta.rpt")
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return flow_reports.sections(text)


# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------

def test_route_violations_last_iteration():
    assert flow_reports.route_violations(case("flow_route.log")) == 0


def test_route_violations_left_over():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow_reports.route_violations(text) == 7


def test_route_log_without_count_fails():
    text = case("flow_route.log").replace("Number of violations", "Number of wires")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(text)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slacks_known():
    assert flow_reports.worst_slacks(report()) == (1.3682, 0.1744)


def test_negative_slack_keeps_its_sign():
    parts = report("worst slack min 0.1744", "worst slack min -0.0312")
    assert flow_reports.worst_slacks(parts) == (1.3682, -0.0312)


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max"])
def test_unreadable_slack_fails(line):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(report("worst slack max 1.3682", line))


def test_missing_slack_section_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(report("==== worst slack", "==== slack"))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def derate(lines):
    return flow_reports.derate_pct(report("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500",
                                          "\n".join(lines)))


def test_derate_known():
    assert flow_reports.derate_pct(report()) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("lines, expected", [
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0200"], 2.0),
    (["set_timing_derate -early -cell_delay 0.9000", "set_timing_derate -early -net_delay 0.9600",
      "set_timing_derate -late 1.1000"], 4.0),
    (["set_timing_derate -early -net_delay 0.9000", "set_timing_derate -early -cell_delay 0.9600",
      "set_timing_derate -late 1.1000"], 4.0),
])
def test_derate_takes_the_smallest(lines, expected):
    assert derate(lines) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early 0.9500"],
    ["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -late -cell_delay 1.0500"],
    ["set_timing_derate -early -data 0.9500", "set_timing_derate -late -data 1.0500"],
    ["set_timing_derate -early 0.9500 [get_cells {fb*}]", "set_timing_derate -late 1.0500 [get_cells {fb*}]"],
    [],
])
def test_partial_derate_counts_as_none(lines):
    assert derate(lines) == 0.0


@pytest.mark.parametrize("line", ["set_timing_derate -early", "set_timing_derate -early -late 0.95",
                                  "set_timing_derate -early -bogus 0.95", "derate early 0.95"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow_reports.ReportError):
        derate([line, "set_timing_derate -late 1.0500"])


# ----------------------------------------------------------------------------
# Output skew
# ----------------------------------------------------------------------------

def test_arrivals_known():
    found = flow_reports.arrivals(report(), "max", "fall")
    assert found["sin"] == 0.97
    assert found["sout"] == 0.854
    assert found["sel[15]"] == 0.886
    assert len(found) == 19


def test_skew_from_the_wider_early_analysis():
    # late 0.9700 - 0.8540, early 0.9000 - 0.7540
    assert flow_reports.output_skew(report()) == pytest.approx(0.146, abs=1e-9)


def test_skew_from_the_wider_late_analysis():
    parts = report("sin (output)                        2.4000    0.9700    1.4300 (MET)",
                   "sin (output)                        2.4000    1.0540    1.3460 (MET)")
    assert flow_reports.output_skew(parts) == pytest.approx(0.2, abs=1e-9)


def test_skew_takes_rise_against_fall():
    # the earliest late arrival is sout falling, the latest sin rising
    parts = report("sin (output)                        2.4000    0.9600    1.4400 (MET)",
                   "sin (output)                        2.4000    1.0240    1.3760 (MET)")
    assert flow_reports.output_skew(parts) == pytest.approx(1.024 - 0.854, abs=1e-9)


def test_missing_port_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.output_skew(report("sel[7] (output)                     0.0500    0.7700",
                                        "sel[7] (output)                     0.0500    --"))


def test_missing_arrival_section_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.output_skew(report("==== arrival min fall", "==== arrival min"))


# ----------------------------------------------------------------------------
# Power and area
# ----------------------------------------------------------------------------

def test_power_known():
    assert flow_reports.power_uw(report()) == pytest.approx(247.07, abs=1e-6)


def test_power_without_total_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.power_uw(report("Total                1.8657e-04", "Sum                  1.8657e-04"))


def test_area_known():
    assert flow_reports.cell_area(case("flow_metrics.json")) == 3231.45


@pytest.mark.parametrize("text", ["{\"finish__design__die__area\": 19600}", "{\"finish__design__instance__area\": \"n/a\"}",
                                  "{\"finish__design__instance__area\": 0}", "finish__design__instance__area = 3231"])
def test_unreadable_area_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.cell_area(text)


# ----------------------------------------------------------------------------
# Missing reports
# ----------------------------------------------------------------------------

def test_missing_report_fails():
    with pytest.raises(flow_reports.ReportError):
        run_flow.read(os.path.join(CASES, "no_such_report.rpt"))


def test_failed_figure_prints_nothing(capsys):
    def missing():
        raise flow_reports.ReportError("no report")
    assert not run_flow.emit("power_uw", missing)
    assert run_flow.emit("area_um2", lambda: 3231.45)
    printed = capsys.readouterr()
    assert printed.out == "area_um2 = 3231.45\n"
    assert "power_uw" in printed.err
