import pytest

from zamtic import measure, sweep

from test_measure import cases


def test_crossing_table_marks_what_is_missing():
    values = {"ff_1v98_70c_low_excitation_3.2025": {"channel.gain": 2.15, "settle.headroom_v": 0.41},
              "ss_1v62_0c_high_excitation_2.8975": {"channel.gain": 1.91}}
    lines = sweep.crossing_table(values, ["channel.gain", "settle.headroom_v"])
    first = lines.index("   * - ff_1v98_70c_low_excitation_3.2025")
    second = lines.index("   * - ss_1v62_0c_high_excitation_2.8975")
    assert lines[first + 1:first + 3] == ["     - 2.15", "     - 0.41"]
    assert lines[second + 1:second + 3] == ["     - 1.91", "     - none"]


def test_spread_of_samples_by_corner():
    values = sweep.read_samples(cases / "samples", "trim")
    count, least, greatest, mean, three_sigma = sweep.spread(values["tt"]["step_mv"])
    assert (count, least, greatest) == (3, pytest.approx(1.60), pytest.approx(1.66))
    assert mean == pytest.approx(1.63)
    assert three_sigma == pytest.approx(0.09)
    count, least, greatest, _, _ = sweep.spread(values["ss_cold"]["offset_trimmed_mv"])
    assert (count, least, greatest) == (2, pytest.approx(-0.8), pytest.approx(0.9))


def test_spread_picks_extremes_in_either_order():
    assert sweep.spread([0.9, -0.8])[1:3] == (pytest.approx(-0.8), pytest.approx(0.9))
    assert sweep.spread([-0.8, 0.9])[1:3] == (pytest.approx(-0.8), pytest.approx(0.9))


def test_spread_table_fails_on_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        sweep.spread_table(sweep.read_samples(cases / "samples", "trim"), ["span_low_mv"])


def test_garbled_or_missing_samples_fail():
    with pytest.raises(measure.MeasureError):
        sweep.read_samples(cases / "samples_garbled", "trim")
    with pytest.raises(measure.MeasureError):
        sweep.read_samples(cases / "samples", "drift")
    with pytest.raises(measure.MeasureError):
        sweep.spread([1.6])


def test_figures_from_the_run_folders():
    values = sweep.read_runs(cases / "runs")
    figures = values["tt_excitation_3.2025"]
    assert figures["settle.t_settle_ns"] == pytest.approx(250)
    assert figures["settle.memory_mv"] == pytest.approx(0.002)
    assert figures["settle.headroom_v"] == pytest.approx(0.32)
    with pytest.raises(measure.MeasureError):
        sweep.read_runs(cases / "samples_garbled")


def test_a_bench_without_a_post_is_read_from_its_run_log():
    values = sweep.read_runs(cases / "runs")
    assert values["tt"]["clkgen.rst_release_max_ns"] == pytest.approx(330)
    assert values["tt"]["clkgen.overlap_max_v"] == pytest.approx(2e-5)
    assert sweep.missing(cases / "runs", values, ["clkgen.rst_release_max_ns", "settle.memory_mv"]) == []


def test_a_missing_or_garbled_figure_is_listed_and_fails(tmp_path):
    rows = ["clkgen.overlap_max_v", "clkgen.early_amplify_edges"]
    values = sweep.read_runs(cases / "runs_missing")
    assert "clkgen.overlap_max_v" not in values["ss_cold"]
    assert sweep.missing(cases / "runs_missing", values, rows) == [
        "ss_cold clkgen.overlap_max_v", "ss_cold clkgen.early_amplify_edges", "tt clkgen.early_amplify_edges"]
    target = tmp_path / "table.rst"
    with pytest.raises(measure.MeasureError):
        sweep.main("runs", cases / "runs_missing", target, *rows)
    assert "     - none" in target.read_text()


def test_a_command_bench_is_read_from_its_command_log():
    values = sweep.read_runs(cases / "runs")
    assert values["ss_lowcap_excitation_3.2025"]["model.thd_dbc"] == pytest.approx(-42.3)
    assert sweep.missing(cases / "runs", values, ["model.thd_dbc"]) == []


def test_a_failed_command_bench_is_listed():
    values = sweep.read_runs(cases / "runs_missing")
    assert "tt model.thd_dbc" in sweep.missing(cases / "runs_missing", values, ["model.thd_dbc"])
