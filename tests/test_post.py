import shutil

import pytest

from zamtic import measure, post

from test_measure import cases


def folder_with(tmp_path, **files):
    for name, case in files.items():
        shutil.copy(cases / case, tmp_path / name)
    return tmp_path


def test_trim_picks_the_code_nearest_zero(tmp_path):
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search.txt"}))
    assert figures["code"] == 19
    assert figures["offset_trimmed_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["gain"] == pytest.approx(2.0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["span_low_mv"] == pytest.approx(-24.0, abs=1e-3)
    assert figures["span_high_mv"] == pytest.approx(22.5, abs=1e-3)
    assert figures["step_mid_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["carry_dnl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_trim_step_is_the_average_and_the_carry_is_apart(tmp_path):
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_carry.txt"}))
    # codes 0 and 31 read -29 and +17.5 mV, codes 15 and 17 -6.5 and -3 mV
    assert figures["step_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["step_mid_mv"] == pytest.approx(1.75, abs=1e-3)
    assert figures["carry_dnl_lsb"] == pytest.approx(1 / 6, abs=1e-3)


def test_drift_takes_the_worst_slope_from_the_trim(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_good.txt"})
    figures = post.drift(folder)
    assert figures["drift_uv_per_c"] == pytest.approx(-3.0, abs=1e-3)


def test_trim_spread_of_the_zero_input(tmp_path):
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_spread.txt"}))
    # the zero-pressure readings run from -3 to +2 uV; the half-scale reading is apart
    assert figures["input_spread_uv"] == pytest.approx(5.0, abs=1e-6)
    assert post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search.txt"}))["input_spread_uv"] == 0


def test_trim_spread_catches_a_chattering_input(tmp_path):
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_chatter.txt"}))
    assert figures["input_spread_uv"] == pytest.approx(4e5, rel=1e-6)


def test_drift_spread_takes_the_worst_temperature(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_good.txt"})
    assert post.drift(folder)["input_spread_uv"] == pytest.approx(7.0, abs=1e-6)
    lines = (tmp_path / "drift.txt").read_text().splitlines()
    (tmp_path / "drift.txt").write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]) + "\n")
    assert post.drift(folder)["input_spread_uv"] == pytest.approx(7.0, abs=1e-6)


def test_trim_reading_one_code_late_fails(tmp_path):
    # each reading taken with the code of the reading before it, as the first cut's search behind the register
    with pytest.raises(measure.MeasureError, match="labelled code 18 was taken with code 19"):
        post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_late.txt"}))


def test_trim_code_changed_in_the_amplify_phase_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="changed at 2200 ns into its cycle"):
        post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_load_late.txt"}))


def test_trim_code_changed_before_the_load_edge_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text((cases / "trim_search.txt").read_text().replace("load 20 3e-07 3.2e-07", "load 20 3e-07 2.9e-07"))
    with pytest.raises(measure.MeasureError, match="after rst fell at 300 ns"):
        post.trim(tmp_path)


def test_trim_load_times(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text((cases / "trim_search.txt").read_text().replace("load 0 3e-07 3.2e-07", "load 0 3e-07 4.1e-07").replace("load 24 3e-07 3.2e-07", "load 24 2.5e-07 2.6e-07"))
    figures = post.trim(tmp_path)
    assert figures["load_first_ns"] == pytest.approx(260)
    assert figures["load_last_ns"] == pytest.approx(410)


def test_trim_without_the_held_codes_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in (cases / "trim_search.txt").read_text().splitlines()) + "\n")
    with pytest.raises(measure.MeasureError):
        post.trim(tmp_path)


def test_drift_with_the_code_not_yet_loaded_fails(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_unloaded.txt"})
    with pytest.raises(measure.MeasureError, match="codes 16 and 19"):
        post.drift(folder)


def test_drift_code_changed_before_the_load_edge_fails(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_good.txt"})
    path = tmp_path / "drift.txt"
    path.write_text(path.read_text().replace("load 70 2.9e-07 3.5e-07", "load 70 3.6e-07 3.5e-07"))
    with pytest.raises(measure.MeasureError, match="after rst fell at 360 ns"):
        post.drift(folder)


def test_drift_without_the_first_reading_fails(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_short.txt"})
    with pytest.raises(measure.MeasureError):
        post.drift(folder)


def test_drift_at_another_code_fails(tmp_path):
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search.txt", "drift.txt": "drift_wrong_code.txt"})
    with pytest.raises(measure.MeasureError):
        post.drift(folder)


def test_trim_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.trim(tmp_path)


def test_channel_gain_from_levels(tmp_path):
    figures = post.channel(folder_with(tmp_path, **{"levels.txt": "levels_good.txt"}))
    assert figures["gain"] == pytest.approx(2.0, rel=0.01)
    assert figures["out_cm_v"] == pytest.approx(1.2533, abs=1e-3)
    assert figures["gate_margin_v"] == pytest.approx(0.19)
    assert figures["sample_error_uv"] == pytest.approx(25.0)
    assert figures["input_drift_uv"] == pytest.approx(8.0)


def test_gate_margin_takes_the_nearer_rail(tmp_path):
    high = tmp_path / "high.txt"
    high.write_text((cases / "levels_good.txt").read_text().replace("gates 1.1 -0.01 1.62", "gates 1.8 0.1 1.62"))
    shutil.copy(high, tmp_path / "levels.txt")
    assert post.channel(tmp_path)["gate_margin_v"] == pytest.approx(0.02)


def test_settling_from_the_bench_files(tmp_path):
    folder = folder_with(tmp_path, **{"settle.txt": "settle_window.txt", "settle_wave.txt": "settle_wave.txt"})
    # 0.2 V step, band 0.2% of 0.3 V: 40 ns times ln(0.2 / 0.0006) after the edge
    assert post.settle(folder)["t_settle_ns"] == pytest.approx(232.4, abs=3)


def test_noise_refers_the_hold_part_by_the_capacitance_ratio(tmp_path):
    figures = post.noise(folder_with(tmp_path, **{"noise.txt": "noise_good.txt"}))
    assert figures["gain_estimate"] == pytest.approx(1.96)
    assert figures["hold_in_uv"] == pytest.approx(50.0)
    assert figures["vn_in_uv"] == pytest.approx((40 ** 2 + 30 ** 2 + 50 ** 2) ** 0.5, rel=1e-6)


def test_noise_without_the_hold_figure_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.noise(folder_with(tmp_path, **{"noise.txt": "noise_missing_hold.txt"}))
