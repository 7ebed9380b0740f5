import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"
CORNERS = (CASES / "corners_met.rpt").read_text()


def sections(text):
    """The report cut into its four corner sections, in file order."""
    heads = [index for index, line in enumerate(text.splitlines(keepends=True)) if line.startswith("=== ")]
    lines = text.splitlines(keepends=True)
    bounds = heads + [len(lines)]
    return ["".join(lines[start:end]) for start, end in zip(bounds, bounds[1:])]


def with_slack(text, old, new):
    """The report with the slack line that reads old replaced by a line that reads new."""
    line = f"{old}   slack (MET)"
    assert text.count(line) == 1
    verdict = "VIOLATED" if new.startswith("-") else "MET"
    return text.replace(line, f"{new}   slack ({verdict})")


# Known answers of the routed sequencer: setup 5.5106 ns at slow (req to cen_n), hold 0.0953 ns at fast

def test_known_report():
    assert run_flow.worst_slacks(CORNERS) == (5.5106, 0.0953)


def test_section_order_does_not_matter():
    assert run_flow.worst_slacks("".join(reversed(sections(CORNERS)))) == (5.5106, 0.0953)


def test_worst_path_first_in_its_section():
    # The recovery path leads each section, so a violation there must win over the later clk path.
    text = with_slack(CORNERS, "7.6341", "-0.2500")
    text = with_slack(text, "2.0897", "0.0500")
    assert run_flow.worst_slacks(text) == (-0.25, 0.05)


def test_worst_path_last_in_its_section():
    text = with_slack(CORNERS, "5.7407", "-1.2000")
    assert run_flow.worst_slacks(text) == (-1.2, 0.0953)


def test_worst_corner_either_way():
    slow_worse = with_slack(CORNERS, "0.3763", "0.0200")
    assert run_flow.worst_slacks(slow_worse) == (5.5106, 0.02)
    fast_worse = with_slack(CORNERS, "5.5106", "6.0000")
    assert run_flow.worst_slacks(fast_worse) == (5.7407, 0.0953)


def test_a_miss_below_the_printed_digits_stays_negative():
    setup, hold = run_flow.worst_slacks(with_slack(CORNERS, "0.0953", "-0.0000"))
    assert setup == 5.5106 and -1e-4 < hold < 0


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("5.5106   slack (MET)", "5.5106   slack (MET"),
    lambda text: text.replace("0.0953   slack (MET)", "0.0953   slack (VIOLATED)"),
    lambda text: text.replace("5.5106   slack (MET)", "-5.5106   slack (MET)"),
    lambda text: text.replace("0.0953   slack (MET)", "nan   slack (MET)"),
    lambda text: text.replace("=== corner fast path_delay min", "=== corner fast path_delay max"),
    lambda text: text.replace("=== corner slow path_delay max", "=== corner typical path_delay max"),
    lambda text: text.replace("Corner: fast", "Corner: slow", 1),
    lambda text: "".join(sections(text)[:3]),
    lambda text: "".join(sections(text)[:3]) + "=== corner fast path_delay min\nNo paths found.\n",
    lambda text: text.replace("slack (MET)", "(MET)"),
    lambda text: "",
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(garble(CORNERS))


def route_case(name):
    return (CASES / f"{name}.log").read_text(), (CASES / f"{name}_drc.rpt").read_text()


def test_clean_route():
    assert run_flow.route_violations(*route_case("route_clean")) == 0


def test_two_shorts_left_after_one_iteration():
    # The first iteration's count of 48 must not be taken for the last one's.
    assert run_flow.route_violations(*route_case("route_two_shorts")) == 2


def test_antenna_nets_count_as_violations():
    log, report = route_case("route_clean")
    log = log.replace("Found 0 net violations.", "Found 3 net violations.")
    assert run_flow.route_violations(log, report) == 3


@pytest.mark.parametrize("garble", [
    lambda log, report: (log, ""),
    lambda log, report: (log, report + "violation type: Short\n"),
    lambda log, report: (log, report + "Metal2 spacing at (1, 2)\n"),
    lambda log, report: (log.replace("Number of violations", "Violations"), report),
    lambda log, report: (log.replace("Complete detail routing", "Stopped"), report),
    lambda log, report: (log.replace("[INFO ANT-0002]", "[INFO ANT-0003]"), report),
])
def test_garbled_route_reports_fail(garble):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(*garble(*route_case("route_two_shorts")))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing report"):
        run_flow.figures(tmp_path)


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    # A flow that stops early leaves no final report, so the runner must exit non-zero and print nothing.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert run_flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_constraints_hold_the_clock_and_derate():
    text = (ROOT / "flow/constraint.sdc").read_text()
    assert "set clock_period 10.0" in text
    assert "set_timing_derate -early 0.95" in text and "set_timing_derate -late 1.05" in text
    config = (ROOT / "flow/config.mk").read_text()
    assert "export CORNERS = slow fast" in config
