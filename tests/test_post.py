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


def test_enable_cycles_from_known_settling(tmp_path):
    figures = post.enable(folder_with(tmp_path, **{"enable.txt": "enable_good.txt"}))
    # vbp within 0.1% from cycle 2, vpump from cycle 4, the reading within 0.6 mV from cycle 5
    assert figures["vbp_settle_us"] == pytest.approx(8.99)
    assert figures["vpump_settle_us"] == pytest.approx(16.99)
    assert figures["bias_settle_us"] == pytest.approx(16.99)
    assert figures["reading_settle_us"] == pytest.approx(20.99)
    assert figures["reading_settle_cycle"] == 5
    assert figures["ready_us"] == pytest.approx(29.0)
    assert figures["ready_cycle"] == 7
    assert figures["ready_error_mv"] == pytest.approx(0.5)


def test_enable_takes_the_worst_reading_in_either_order(tmp_path):
    text = (cases / "enable_good.txt").read_text()
    text = text.replace(" 0.3005 1", " 0.2999 1").replace(" 0.2996 1", " 0.3007 1")
    (tmp_path / "enable.txt").write_text(text)
    assert post.enable(tmp_path)["ready_error_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["enable_garbled.txt", None])
def test_enable_without_good_records_fails(tmp_path, case):
    if case:
        folder_with(tmp_path, **{"enable.txt": case})
    with pytest.raises(measure.MeasureError):
        post.enable(tmp_path)
