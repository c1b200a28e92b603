import pytest

from zamtic import measure, results

from test_measure import cases

LIMITS = {"gain": "1.76 to 2.24", "offset_trimmed": "-1 to 1", "noise": "at most 150"}


def test_worst_sample_at_each_corner_in_both_orders():
    lines = results.table(cases / "values.csv", LIMITS)[2:]
    assert lines[0] == "| gain | 1.76 to 2.24 | 2.02 | 1.96 |  | schematic |"
    assert lines[1] == "| offset_trimmed | -1 to 1 mV | -0.7 | 0.9 |  | schematic |"
    assert len(lines) == 2


def test_unknown_corner_fails():
    with pytest.raises(measure.MeasureError):
        results.table(cases / "values_bad_corner.csv", LIMITS)


def test_missing_run_fails():
    with pytest.raises(measure.MeasureError):
        results.table(cases / "absent.csv", LIMITS)
