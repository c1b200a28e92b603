import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zamtic import distortion, model
from zamtic.measure import MeasureError

cases = Path(__file__).parent / "cases"


def test_model_output_of_a_record():
    output = model.read_model_output(cases / "model_output_good.txt", [-0.15, 0.0, 0.15])
    assert output == pytest.approx([-0.2966, 1.5e-5, 0.29663])


@pytest.mark.parametrize("name", ["model_output_garbled.txt", "model_output_short.txt", "absent.txt"])
def test_bad_model_output_fails(name):
    with pytest.raises(MeasureError):
        model.read_model_output(cases / name, [-0.15, 0.0, 0.15])


def test_model_output_at_other_levels_fails():
    with pytest.raises(MeasureError):
        model.read_model_output(cases / "model_output_good.txt", [-0.15, 0.0, 0.1])


def test_one_pole_settling_gives_its_time_constant():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.3 - 0.15 * np.exp(-time / 60e-9)
    assert model.settle_tau(time, value, 0.0, 2e-6) == pytest.approx(60e-9, rel=0.01)


def test_staircase_steps_in_the_cycle_before():
    text = model.staircase([0.0, 0.1, -0.2], 3.4e-6)
    values = [float(word) for word in text.split()]
    assert values[:2] == [0.0, 0.0]
    assert values[2:6] == pytest.approx([3.4e-6, 0.0, 3.5e-6, 0.1])
    assert values[6:] == pytest.approx([7.4e-6, 0.1, 7.5e-6, -0.2])


def test_setting_needs_the_signoff_files():
    with pytest.raises(MeasureError):
        model.Setting({"SIGNOFF_CORNER": "tt"})


def run_record(tmp_path, parameters, levels):
    setting = SimpleNamespace(folder=tmp_path)
    clock = model.Clock()
    program = model.compile_model(setting, clock, parameters)
    return model.run_model(setting, clock, program, levels, "record")


def test_model_record_gives_the_third_harmonic_of_its_cubic(tmp_path):
    b1, b3, amplitude = 2.0, -2.0, 0.15
    levels = distortion.coherent_sine(64, 7, amplitude)
    output = run_record(tmp_path, {"HELD_B1": b1, "HELD_B3": b3}, levels)
    expected = 20 * math.log10(abs(b3) * amplitude ** 3 / 4 / (b1 * amplitude + 0.75 * b3 * amplitude ** 3))
    assert distortion.coherent_thd(output, 7) == pytest.approx(expected, abs=0.01)


def test_model_gain_is_sampling_times_held_gain(tmp_path):
    levels = np.array([-0.15, -0.05, 0.05, 0.15])
    output = run_record(tmp_path, {"SAMPLE_A1": 0.99, "HELD_B1": 1.9, "HELD_B0": 0.002}, levels)
    assert output == pytest.approx(0.002 + 0.99 * 1.9 * levels, abs=1e-9)


def test_trim_step_acts_away_from_code_16(tmp_path):
    setting = SimpleNamespace(folder=tmp_path)
    clock = model.Clock()
    program = model.compile_model(setting, clock, {"TRIM_STEP": -1.5e-3, "HELD_B1": 2.0})
    (tmp_path / "zero_in.txt").write_text("0.0\n0.0\n")
    result = model.subprocess.run(["vvp", "-n", str(program), "+input=zero_in.txt", "+output=zero_out.txt",
                                   "+trim=20"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    rows = np.loadtxt(tmp_path / "zero_out.txt", ndmin=2)
    assert rows[:, 2] == pytest.approx([20, 20])
    assert rows[:, 1] == pytest.approx([2.0 * 4 * -1.5e-3] * 2, abs=1e-12)


def test_record_of_garbled_levels_fails(tmp_path):
    setting = SimpleNamespace(folder=tmp_path)
    clock = model.Clock()
    program = model.compile_model(setting, clock, {})
    (tmp_path / "bad_in.txt").write_text("0.1\nhalf\n")
    result = model.subprocess.run(["vvp", "-n", str(program), "+input=bad_in.txt", "+output=bad_out.txt"],
                                  cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0


def test_channel_top_follows_the_bench_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    setting = SimpleNamespace(cells={"zamtic_core", "zamtic_clkgen"})
    assert model.channel_top(setting) == model.ANALOG_TOP
    (tmp_path / "spice/zamtic_channel.sp").write_text(".include zamtic_analog.sp\n")
    with pytest.raises(MeasureError):
        model.channel_top(setting)
    setting.cells.add("zamtic_ctrl")
    assert model.channel_top(setting) == model.LOGIC_TOP


def test_gain_run_takes_the_analog_top_of_the_benches():
    file, line = model.ANALOG_TOP
    words = line.split()
    assert words[0] == ".include" and Path(words[1]) == model.ROOT / "benches/analog.sp"
    instance = next(text.split() for text in Path(words[1]).read_text().splitlines() if text.startswith("x"))
    subckt = next(text.split() for text in (model.ROOT / file).read_text().splitlines() if text.startswith(".subckt"))
    assert instance[-1] == subckt[1] == "zamtic_analog"
    assert len(instance) - 2 == len(subckt) - 2


def test_a_failed_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a 0 nosuch\nr1 a 0 1k\n.control\ntran 1n 10n\nrusage time\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        model.simulate(SimpleNamespace(folder=tmp_path), model.Clock(), deck, "broken")
