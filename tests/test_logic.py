import pytest

from zamtic import logic, measure


def test_count_reads_the_one_figure():
    assert logic.count("checks = 80\nfailures = 3\n", "failures") == 3
    assert logic.count("failures = 0\nchecks = 12\n", "checks") == 12


def test_count_fails_on_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        logic.count("checks = 80\n", "failures")


def test_count_fails_on_a_garbled_figure():
    with pytest.raises(measure.MeasureError):
        logic.count("failures = 3x\n", "failures")
    with pytest.raises(measure.MeasureError):
        logic.count("failures = -1\n", "failures")


def test_count_fails_on_a_repeated_figure():
    with pytest.raises(measure.MeasureError):
        logic.count("failures = 0\nfailures = 2\n", "failures")
