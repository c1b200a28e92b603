import pytest

from zamtic import measure, plot


def test_printed_reads_the_last_value_of_a_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv_1 = -23.9\noffset_mv_10 = -9.57\noffset_mv_1 = -24.1\n")
    assert plot.printed(log, "offset_mv_1") == pytest.approx(-24.1)
    assert plot.printed(log, "offset_mv_10") == pytest.approx(-9.57)


def test_printed_fails_on_a_missing_or_garbled_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv_1 = none\n")
    with pytest.raises(measure.MeasureError):
        plot.printed(log, "offset_mv_1")
    with pytest.raises(measure.MeasureError):
        plot.printed(log, "offset_mv_2")


def test_corners_pairs_names_and_folders():
    assert [(corner, str(folder)) for corner, folder in plot.corners(["tt=a/b", "ss_cold=c"])] == [("tt", "a/b"), ("ss_cold", "c")]
    with pytest.raises(measure.MeasureError):
        plot.corners(["tt"])
