import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SHARING_MV = 1e3 * 3.05 * (2.2 / 8.2 - 1.8 / 7.8)


def run_sensor_deck(folder, options=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / "sensor_alone.sp").read_text()
    sensor = (CASES.parent.parent / "benches" / "sensor.sp").resolve()
    text = text.replace("../../benches/sensor.sp", str(sensor))
    text = text.replace(".control", options + "\n.control", 1)
    deck = folder / "sensor_alone.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"^sensor_mv (\S+) (\S+)$", result.stdout, re.M)
    if result.returncode or not found:
        pytest.fail(f"the sensor deck gave no reading:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(found[1]), float(found[2])


@pytest.mark.parametrize("options", ["", ".options reltol=1e-5"])
def test_sensor_matches_charge_sharing(tmp_path, options):
    first, third = run_sensor_deck(tmp_path, options)
    assert first == pytest.approx(SHARING_MV, abs=0.01)
    assert third == pytest.approx(SHARING_MV, abs=0.01)


def test_known_answer():
    assert SHARING_MV == pytest.approx(114.447, abs=0.001)
