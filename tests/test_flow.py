import pytest

from zamtic import flow, measure

from test_measure import cases

folder = cases / "flow"


def test_worst_slack_over_both_corners():
    figures = flow.figures(folder / "timing_good.log", folder / "route_clean.json")
    assert figures["setup_slack_ns"] == pytest.approx(249.74043)
    assert figures["hold_slack_ns"] == pytest.approx(0.170985)
    assert figures["violations"] == 0


def test_worst_slack_in_both_orders(tmp_path):
    lines = (folder / "timing_good.log").read_text().splitlines()
    path = tmp_path / "timing.log"
    # the fast corner first, with the worse setup slack now at the fast corner
    path.write_text("\n".join(["slack fast setup -1.5", lines[4], lines[1], lines[2]]) + "\n")
    figures = flow.figures(path, folder / "route_clean.json")
    assert figures["setup_slack_ns"] == pytest.approx(-1.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.170985)


def test_routed_violations_are_counted():
    assert flow.figures(folder / "timing_good.log", folder / "route_three.json")["violations"] == 3


@pytest.mark.parametrize("timing, route", [
    ("timing_missing_fast.log", "route_clean.json"),
    ("timing_gap.log", "route_clean.json"),
    ("timing_garbled.log", "route_clean.json"),
    ("absent.log", "route_clean.json"),
    ("timing_good.log", "route_no_count.json"),
    ("timing_good.log", "absent.json"),
])
def test_missing_or_garbled_reports_fail(timing, route):
    with pytest.raises(measure.MeasureError):
        flow.figures(folder / timing, folder / route)
