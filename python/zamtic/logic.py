import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from zamtic import measure

ROOT = Path(__file__).resolve().parents[2]

# each testbench, its sources and the figure that it prints last
TESTS = (
    ("reset", "unknown_outputs", ("benches/logic/reset_test.sv", "rtl/zamtic_ctrl.sv")),
    ("channel", "failures", ("benches/logic/channel_test.sv", "model/zamtic_channel.sv", "rtl/zamtic_ctrl.sv")),
)


def count(text, name):
    """The one whole number that a testbench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"'{name} = N' printed {len(found)} times, once expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise measure.MeasureError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def simulate(folder, test, sources):
    binary = folder / f"{test}.vvp"
    log = folder / f"{test}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                               *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        log.write_text(compiled.stdout + compiled.stderr)
        raise measure.MeasureError(f"iverilog failed on the {test} test; see {log}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    log.write_text(compiled.stderr + run.stdout + run.stderr)
    if run.returncode:
        raise measure.MeasureError(f"vvp ended with {run.returncode} in the {test} test; see {log}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    for test, name, sources in TESTS:
        text = simulate(folder, test, sources)
        print(f"{name} = {count(text, name)}")
        print(f"{test}_checks = {count(text, 'checks')}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"analysis_s = {time.monotonic() - start:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"logic: {error}")
