from pathlib import Path

import pytest

from measure import flow
from measure.waveform import MeasureError
from synthetic import parse_figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


def test_route_takes_the_last_iteration():
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_violations.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_error.log", "flow error"),
    ("route_unfinished.log", "did not complete"),
    ("route_garbled.log", "unparsed"),
    ("route_no_count.log", "no violation count"),
    ("route_missing.log", "cannot read"),
])
def test_route_log_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        flow.route_violations(case(name))


def test_slacks_setup_and_hold():
    assert flow.slacks(case("sta_setup_worse.log")) == pytest.approx((0.1204, 0.4497))
    assert flow.slacks(case("sta_hold_worse.log")) == pytest.approx((3.2, -0.0502))


@pytest.mark.parametrize("slow, fast", [
    ("sta_setup_worse.log", "sta_hold_worse.log"),
    ("sta_hold_worse.log", "sta_setup_worse.log"),
])
def test_worst_of_setup_and_hold_at_each_corner(slow, fast, capsys):
    assert flow.main([case("route_violations.log"), case(slow), case(fast)]) == 0
    figures = parse_figures(capsys.readouterr().out)

    worst = {"sta_setup_worse.log": 0.1204, "sta_hold_worse.log": -0.0502}
    assert figures["route_violations"] == 3
    assert figures["slack_slow_ns"] == pytest.approx(worst[slow])
    assert figures["slack_fast_ns"] == pytest.approx(worst[fast])


@pytest.mark.parametrize("name, message", [
    ("sta_no_min.log", "no min path report"),
    ("sta_no_hold.log", "no hold slack"),
    ("sta_garbled.log", "unparsed slack line"),
    ("sta_swapped.log", "path report"),
    ("sta_unconstrained.log", "no constrained path"),
    ("sta_unconstrained_endpoint.log", "unconstrained endpoint"),
    ("sta_error.log", "cannot read 6_final.spef"),
    ("sta_missing.log", "cannot read"),
])
def test_timing_report_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        flow.slacks(case(name))


def test_empty_report_fails(tmp_path, capsys):
    empty = tmp_path / "sta_slow.log"
    empty.write_text("")
    assert flow.main([case("route_clean.log"), str(empty), case("sta_setup_worse.log")]) == 1
    assert "empty" in capsys.readouterr().err
