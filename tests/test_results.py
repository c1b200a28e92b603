import pytest

from zamtic import measure, results

from test_measure import cases

LIMITS = {
    "gain": ("1.76 to 2.24", 1.76, 2.24),
    "offset_trimmed": ("-1 to 1", -1.0, 1.0),
    "headroom": ("at least 0.15", 0.15, None),
    "settling": ("at most 1000", None, 1000.0),
    "noise": ("at most 150", None, 150.0),
}


def run_table():
    return results.table(cases / "values_extracted.csv", cases / "values.csv", LIMITS)[2:]


def test_schematic_and_extracted_side_by_side():
    lines = run_table()
    assert lines[0] == "| gain | 1.76 to 2.24 | 2.02 | 1.95 | 1.96 | 1.88 |  |  |  |  |"


def test_worst_sample_in_both_orders():
    # tt samples +0.4 then -0.7, ss_cold -0.2 then +0.9: the one nearer a limit each time
    assert run_table()[1] == "| offset_trimmed | -1 to 1 mV | -0.7 |  | 0.9 |  |  |  |  |  |"


def test_a_lower_limit_takes_the_least_and_an_upper_the_greatest():
    lines = run_table()
    assert lines[2] == "| headroom | at least 0.15 V |  | 0.22 |  | 0.19 |  |  |  | 0.058 |"
    assert lines[3] == "| settling | at most 1000 ns |  | 310 |  |  |  |  |  |  |"
    assert len(lines) == 4


def test_nearest_limit_in_either_order():
    assert results.nearest_limit([1.80, 2.19], 1.76, 2.24) == 1.80
    assert results.nearest_limit([2.19, 1.80], 1.76, 2.24) == 1.80
    assert results.nearest_limit([2.23, 1.80], 1.76, 2.24) == 2.23


def test_unknown_corner_fails():
    with pytest.raises(measure.MeasureError):
        results.table(cases / "values_bad_corner.csv", cases / "values.csv", LIMITS)


def test_missing_run_fails():
    with pytest.raises(measure.MeasureError):
        results.table(cases / "absent.csv", cases / "values.csv", LIMITS)


def test_each_row_says_what_its_figure_comes_from():
    figures = {"gain": "gain.gain", "offset_trimmed": "model.thd_dbc", "headroom": "logic.failures",
               "settling": "flow.violations", "noise": "noise.vn_in_uv"}
    lines = results.table(cases / "values_extracted.csv", cases / "values.csv", LIMITS, figures)
    assert lines[0].startswith("| row | limit | from | tt schematic |")
    assert lines[2].startswith("| gain | 1.76 to 2.24 | transistors | 2.02 |")
    assert lines[3].startswith("| offset_trimmed | -1 to 1 mV | model |")
    assert lines[4].startswith("| headroom | at least 0.15 V | RTL |")
    assert lines[5].startswith("| settling | at most 1000 ns | routed logic |")


def test_a_row_without_a_figure_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 1\n')
    with pytest.raises(measure.MeasureError):
        results.figures_of(config)
