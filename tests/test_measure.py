import math
from pathlib import Path

import numpy as np
import pytest

from zamtic import measure

cases = Path(__file__).parent / "cases"


def test_gain_of_two_with_offset():
    vin = np.array([-0.15, -0.05, 0.05, 0.15])
    slope, intercept, residual = measure.gain_fit(vin, 2.0 * vin + 0.01)
    assert slope == pytest.approx(2.0, abs=1e-9)
    assert intercept == pytest.approx(0.01, abs=1e-9)
    assert residual < 1e-12


def test_inverting_gain_keeps_its_sign():
    vin = np.array([-0.1, 0.0, 0.1])
    assert measure.gain_fit(vin, -1.9 * vin)[0] == pytest.approx(-1.9)


def test_gain_needs_distinct_inputs():
    with pytest.raises(measure.MeasureError):
        measure.gain_fit([0.1, 0.1], [0.2, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.gain_fit([0.1], [0.2])


def test_records_from_a_deck():
    rows = measure.read_records(cases / "levels_good.txt", "level", 7)
    slope = measure.gain_fit(rows[:, 2], rows[:, 3])[0]
    assert slope == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("name", ["levels_garbled.txt", "levels_short.txt", "absent.txt"])
def test_bad_records_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_records(cases / name, "level", 7)


def test_records_of_another_tag_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_records(cases / "levels_good.txt", "code", 7)


def test_settling_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    tau = 50e-9
    value = 0.3 * (1 - np.exp(-time / tau))
    # the band is 0.2% of the value at stop, which is itself short of 0.3 by exp(-20)
    expected = tau * math.log(1 / 0.002)
    assert measure.settle_time(time, value, 0.0, 1e-6) == pytest.approx(expected, rel=0.01)


def test_settling_of_a_falling_step():
    time = np.linspace(0, 1e-6, 20001)
    value = -0.3 + 0.6 * np.exp(-time / 20e-9)
    expected = 20e-9 * math.log(0.6 / (0.002 * 0.3))
    assert measure.settle_time(time, value, 0.0, 1e-6) == pytest.approx(expected, rel=0.01)


def test_settling_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.0, 2e-6)


def test_cycle_average_of_a_pulse_train():
    period = 4e-6
    time = np.linspace(0, 5 * period, 50001)
    current = np.where((time % period) < 1e-6, 10e-6, 2e-6)
    assert measure.cycle_average(time, current, 0.0, period, 4) == pytest.approx(4e-6, rel=0.002)


def test_cycle_average_needs_whole_cycles():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(time, time, 0.0, 1e-6, 2)


def test_offset_sign_and_size():
    assert measure.input_offset(0.004, 0.0, 2.0) == pytest.approx(0.002)
    assert measure.input_offset(-0.004, 0.001, 2.0) == pytest.approx(-0.003)
    with pytest.raises(measure.MeasureError):
        measure.input_offset(0.004, 0.0, 0.0)


def test_worst_in_both_orders():
    assert measure.worst([0.3, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.3]) == -0.7
    assert measure.worst([0.9, -0.2]) == 0.9
    assert measure.worst([-0.2, 0.9]) == 0.9
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_noise_adds_in_power_and_refers_the_hold_part():
    total = measure.sampled_noise(30e-6 ** 2, 40e-6 ** 2, (100e-6) ** 2, 2.0)
    assert total == pytest.approx(math.sqrt(30e-6 ** 2 + 40e-6 ** 2 + 50e-6 ** 2))
    with pytest.raises(measure.MeasureError):
        measure.sampled_noise(-1e-12, 0, 0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.sampled_noise(1e-12, 0, 0, 0.0)


def test_waveform_file(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([[0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [0, 1e-9, 2e-9], [1.0, 1.1, 1.2]]))
    time, (first, second) = measure.read_waveform(path, 2)
    assert list(first) == [0.1, 0.2, 0.3] and second[-1] == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path, 3)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "absent.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(cases / name, 1)


def test_analysis_time_takes_the_largest_report(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 4.5\nnoise\nTotal analysis time (seconds) = 12.25\n")
    assert measure.analysis_seconds(log) == pytest.approx(12.25)


def test_analysis_time_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 3\n")
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(log)
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(tmp_path / "absent.log")


def test_command_seconds_of_a_command_bench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("thd_dbc = -70.1\nanalysis_s = 39.25\ncpu_s = 42.5\n")
    assert measure.command_seconds(log) == (pytest.approx(39.25), pytest.approx(42.5))


def test_command_seconds_missing_or_garbled_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("analysis_s = 39.25\ncpu_s = forty\n")
    with pytest.raises(measure.MeasureError):
        measure.command_seconds(log)
    with pytest.raises(measure.MeasureError):
        measure.command_seconds(tmp_path / "absent.log")


def test_spread_takes_the_widest_group_in_both_orders():
    assert measure.spread([[0.0, 1e-6], [2e-6, -3e-6]]) == pytest.approx(5e-6)
    assert measure.spread([[2e-6, -3e-6], [0.0, 1e-6]]) == pytest.approx(5e-6)
    assert measure.spread([[-3e-6, 2e-6, 0.0]]) == pytest.approx(5e-6)


@pytest.mark.parametrize("groups", [[], [[1e-6]], [[0.0, float("nan")]]])
def test_spread_of_too_few_readings_fails(groups):
    with pytest.raises(measure.MeasureError):
        measure.spread(groups)


def test_settled_from_the_last_value_outside_the_band():
    values = [0.0, 0.9, 0.995, 1.0004, 0.9996, 1.0]
    assert measure.settled_from(values, 1e-3) == 3
    assert measure.settled_from([-v for v in values], 1e-3) == 3
    assert measure.settled_from([1.0, 1.0, 1.0], 1e-3) == 0


def test_settled_from_needs_two_values_in_the_band():
    with pytest.raises(measure.MeasureError):
        measure.settled_from([0.0, 0.5, 1.0], 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settled_from([1.0, float("nan"), 1.0, 1.0], 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settled_from([1.0, 1.0], 1e-3)
