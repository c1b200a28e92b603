import shutil

import pytest

from zamtic import measure, post, runtime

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


def test_drift_search_with_code_0_alone_after_it(tmp_path):
    # the drift bench reads code 0 alone after the search, and chooses the same code 19
    folder = folder_with(tmp_path, **{"trim.txt": "trim_search_drift.txt", "drift.txt": "drift_good.txt"})
    figures = post.drift(folder)
    assert figures["code"] == 19
    assert figures["drift_uv_per_c"] == pytest.approx(-3.0, abs=1e-3)
    with pytest.raises(measure.MeasureError, match="never read code 15"):
        post.trim(folder)


def test_trim_spread_of_the_zero_input(tmp_path):
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_spread.txt"}))
    # the zero-pressure readings run from -3 to +2 uV; the half-scale reading is apart
    assert figures["input_spread_uv"] == pytest.approx(5.0, abs=1e-6)
    assert post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search.txt"}))["input_spread_uv"] == 0


def test_trim_code_shift_is_the_chosen_code_against_code_16(tmp_path):
    # code 16 reads +2 uV and the chosen code 19 reads 0 uV; with code 19 at -4 uV the shift is 6 uV
    figures = post.trim(folder_with(tmp_path, **{"trim.txt": "trim_search_spread.txt"}))
    assert figures["code"] == 19
    assert figures["input_code_shift_uv"] == pytest.approx(2.0, abs=1e-6)
    text = (cases / "trim_search_spread.txt").read_text().replace("search 19 0 -1.000000e-03", "search 19 -4e-06 -1.000000e-03")
    text = text.replace("code 19 0 -1.000000e-03", "code 19 -4e-06 -1.000000e-03")
    (tmp_path / "trim.txt").write_text(text)
    assert post.trim(tmp_path)["input_code_shift_uv"] == pytest.approx(6.0, abs=1e-3)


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


def test_channel_from_readings(tmp_path):
    figures = post.channel(folder_with(tmp_path, **{"readings.txt": "readings_good.txt"}))
    assert figures["gain"] == pytest.approx(2.0, abs=1e-9)
    assert figures["residual_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sensor_mv_per_pct"] == pytest.approx(10.2, abs=1e-3)
    assert figures["out_cm_v"] == pytest.approx(1.25)
    assert figures["gate_margin_v"] == pytest.approx(0.19)
    assert figures["sample_error_uv"] == pytest.approx(12.0)
    assert figures["input_drift_uv"] == pytest.approx(4.0)
    # the first reading after enable is 0.3 mV off, the first after the re-enable 0.4 mV
    assert figures["ready_error_first_mv"] == pytest.approx(0.3)
    assert figures["ready_error_again_mv"] == pytest.approx(0.4)
    assert figures["ready_error_mv"] == pytest.approx(0.4)
    assert figures["input_spread_uv"] == pytest.approx(8.0)
    assert figures["readings"] == 18
    assert figures["ready_us"] == pytest.approx(21.0)
    assert figures["ready_again_us"] == pytest.approx(18.9)
    assert figures["ready_early_us"] == pytest.approx(18.9)
    assert figures["ready_late_us"] == pytest.approx(21.0)
    assert figures["ready_fall_ns"] == pytest.approx(0.5)
    assert figures["ready_follows_en"] == 1


def edited_readings(tmp_path, *pairs):
    text = (cases / "readings_good.txt").read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "readings.txt").write_text(text)
    return tmp_path


def test_ready_error_takes_the_worst_in_either_order(tmp_path):
    # the first enable's reading now 0.5 mV off, past the re-enable's 0.4 mV
    folder = edited_readings(tmp_path, ("reading 5 2.399e-05 0 -3e-06 0.0003", "reading 5 2.399e-05 0 -3e-06 -0.0005"))
    figures = post.channel(folder)
    assert figures["ready_error_mv"] == pytest.approx(0.5)
    assert figures["ready_error_first_mv"] == pytest.approx(0.5)


def test_readings_before_ready_are_not_judged(tmp_path):
    folder = edited_readings(tmp_path, ("reading 3 1.599e-05 0 0 0.005 1.25 2e-06 1e-06 0", "reading 3 1.599e-05 0 0 0.005 1.25 2e-06 1e-06 1"))
    assert post.channel(folder)["ready_error_mv"] == pytest.approx(5.0)


def test_spread_leaves_out_the_first_reading_after_a_step(tmp_path):
    folder = edited_readings(tmp_path, ("reading 7 3.199e-05 0.15 0.153 ", "reading 7 3.199e-05 0.15 0.15302 "))
    assert post.channel(folder)["input_spread_uv"] == pytest.approx(8.0)


def test_spread_takes_the_widest_pair(tmp_path):
    folder = edited_readings(tmp_path, ("reading 20 8.399e-05 0 0 ", "reading 20 8.399e-05 0 1.5e-05 "))
    assert post.channel(folder)["input_spread_uv"] == pytest.approx(18.0)


def test_gate_margin_takes_the_nearer_rail(tmp_path):
    folder = edited_readings(tmp_path, ("gates 1.62 -0.01 1.8", "gates 1.98 0.1 1.8"))
    assert post.channel(folder)["gate_margin_v"] == pytest.approx(0.02)


@pytest.mark.parametrize("old, new", [
    ("0.001 0.002 1.8", "0.001 1.79 1.8"),
    ("ready 2.2e-05 8.46005e-05", "ready 2.2e-05 8.36e-05"),
])
def test_ready_high_while_disabled_or_falling_early_is_caught(tmp_path, old, new):
    assert post.channel(edited_readings(tmp_path, (old, new)))["ready_follows_en"] == 0


def test_ready_falling_with_the_en_edge_follows_it(tmp_path):
    folder = edited_readings(tmp_path, ("ready 2.2e-05 8.46005e-05", "ready 2.2e-05 8.45997e-05"))
    figures = post.channel(folder)
    assert figures["ready_fall_ns"] == pytest.approx(-0.3)
    assert figures["ready_follows_en"] == 1


@pytest.mark.parametrize("pairs", [
    [("reading 26 0.00010799 0 0 -0.0004 1.25 2e-06 1e-06 1", "reading 26 0.00010799 0 0 -0.0004 1.25 2e-06 1e-06 0"),
     ("reading 27 0.00011199 0 5e-06 0 1.25 2e-06 1e-06 1", "reading 27 0.00011199 0 5e-06 0 1.25 2e-06 1e-06 0")],
    [("reading 8 3.599e-05 0.15 0.153 0.306", "reading 8 3.599e-05 0.15 0.153 0.3o6")],
    [("reading 19", "reading")],
    [("enable 1e-06 8.46e-05 8.71e-05", "enable 1e-06 8.71e-05 8.46e-05")],
])
def test_channel_with_bad_readings_fails(tmp_path, pairs):
    with pytest.raises(measure.MeasureError):
        post.channel(edited_readings(tmp_path, *pairs))


def test_channel_without_readings_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.channel(tmp_path)


def test_transfer_gain_from_levels(tmp_path):
    figures = post.transfer(folder_with(tmp_path, **{"levels.txt": "levels_good.txt"}))
    assert figures["gain"] == pytest.approx(2.0, rel=0.01)
    assert figures["out_cm_v"] == pytest.approx(1.2533, abs=1e-3)
    assert figures["gate_margin_v"] == pytest.approx(0.19)
    assert figures["sample_error_uv"] == pytest.approx(25.0)
    assert figures["input_drift_uv"] == pytest.approx(8.0)


def test_transfer_gate_margin_takes_the_nearer_rail(tmp_path):
    high = tmp_path / "high.txt"
    high.write_text((cases / "levels_good.txt").read_text().replace("gates 1.1 -0.01 1.62", "gates 1.8 0.1 1.62"))
    shutil.copy(high, tmp_path / "levels.txt")
    assert post.transfer(tmp_path)["gate_margin_v"] == pytest.approx(0.02)


@pytest.mark.parametrize("case", ["levels_garbled.txt", "levels_short.txt", None])
def test_transfer_without_good_levels_fails(tmp_path, case):
    if case:
        folder_with(tmp_path, **{"levels.txt": case})
    with pytest.raises(measure.MeasureError):
        post.transfer(tmp_path)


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


def test_startup_judged_once_a_cycle(tmp_path):
    figures = post.startup(folder_with(tmp_path, **{"startup.txt": "startup_good.txt"}))
    # both within 1% from the lift at 25.99 us, within 0.1% from 33.99 us; en at 21 us, ready at 42 us
    assert figures["t_start_us"] == pytest.approx(25.99)
    assert figures["t_start_enable_us"] == pytest.approx(4.99)
    assert figures["t_start_fine_us"] == pytest.approx(33.99)
    assert figures["ready_after_start_us"] == pytest.approx(16.01)
    assert figures["enable_hold_us"] == pytest.approx(12.0)
    assert figures["ready_low_before_en"] == 1
    assert figures["vref_return_mv"] == pytest.approx(600.0)
    assert figures["vref_kick_mv"] == pytest.approx(10.0)
    assert figures["vpump_dip_mv"] == pytest.approx(2.5)
    assert figures["clock_stop_vbp_mv"] == pytest.approx(1.0)
    assert figures["clock_stop_vpump_mv"] == pytest.approx(100.0)


def test_startup_kicks_take_the_larger_side(tmp_path):
    text = (cases / "startup_good.txt").read_text()
    text = text.replace("kicks 0.8995 0.2995 0.9005 0.8895", "kicks 0.8995 0.2995 0.9125 0.8985").replace("stopped 0.749 0.7502", "stopped 0.7499 0.7530")
    (tmp_path / "startup.txt").write_text(text)
    figures = post.startup(tmp_path)
    assert figures["vref_kick_mv"] == pytest.approx(13.0)
    assert figures["clock_stop_vbp_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("old, new", [
    ("times 9e-06 2.1e-05 4.2e-05", "times 9e-06 2.1e-05 2e-05"),
    ("cycle 7 2.999e-05 0.7495", "cycle 7 2.999e-05 0.74x5"),
    ("kicks 0.8995 0.2995 0.9005 0.8895 1.2 1.1975", "kicks 0.8995 0.2995 0.9005 0.8895 1.2"),
])
def test_startup_with_bad_records_fails(tmp_path, old, new):
    text = (cases / "startup_good.txt").read_text()
    assert old in text
    (tmp_path / "startup.txt").write_text(text.replace(old, new))
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


# analysis time for the check's table

def log_with(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_run_time_adds_the_sessions_between_resets(tmp_path):
    # the drift bench: the search, then a reset before each temperature
    log = log_with(tmp_path, "Total analysis time (seconds) = 61.2\nReset re-loads circuit * run at tt\n"
                             "Total analysis time (seconds) = 17.0\nReset re-loads circuit * run at tt\n"
                             "Total analysis time (seconds) = 18.5\n")
    assert runtime.run_seconds(log) == pytest.approx(96.7)


def test_run_time_takes_the_last_of_one_session(tmp_path):
    # two analyses with no reset between them: ngspice's figure counts on
    log = log_with(tmp_path, "Total analysis time (seconds) = 33.2\nTotal analysis time (seconds) = 59.0\n")
    assert runtime.run_seconds(log) == pytest.approx(59.0)
    log = log_with(tmp_path, "Total analysis time (seconds) = 59.0\nTotal analysis time (seconds) = 33.2\n")
    assert runtime.run_seconds(log) == pytest.approx(59.0)


@pytest.mark.parametrize("text", [
    "Total analysis time (seconds) = 61.2\nReset re-loads circuit\nno time here\n",
    "Total analysis time (seconds) = half a minute\n",
    "",
])
def test_run_time_without_a_figure_for_each_session_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        runtime.run_seconds(log_with(tmp_path, text))


def test_run_time_of_a_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        runtime.run_seconds(tmp_path / "run.log")


def test_runtime_table_lists_the_faults_apart(tmp_path, capsys):
    for corner, seconds in (("tt", 100.0), ("ss_lowcap", 150.0)):
        run = tmp_path / "spec/settle" / corner
        run.mkdir(parents=True)
        log_with(run, f"Total analysis time (seconds) = {seconds}\n")
    command = tmp_path / "faults/replica_source/run/spec/model/tt"
    command.mkdir(parents=True)
    log_with(command, "thd_dbc = -40\nanalysis_s = 210.5\ncpu_s = 200.25\n", "command.log")
    runtime.main(tmp_path)
    printed = capsys.readouterr().out
    assert "settle          2          250.0             150.0" in printed
    fault = printed.split("fault replica_source")[1]
    assert "model           1          210.5             210.5" in fault
    assert "model: 200.2 s of CPU in all" in fault


def test_runtime_without_bench_logs_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        runtime.main(tmp_path)
