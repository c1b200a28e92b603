import re
import sys
from collections import defaultdict
from pathlib import Path

from zamtic import measure

RESET = "Reset re-loads circuit"
TIME = re.compile(r"Total (?:analysis|CPU) time \(seconds\) = +([0-9.eE+-]+)")


def run_seconds(log):
    """A run's analysis time: ngspice's rusage counts from the last reset, so each reset starts a
    session whose largest figure is its time, and the run's time is the sum over its sessions."""
    log = Path(log)
    if not log.is_file():
        raise measure.MeasureError(f"{log} is missing")
    sessions = [[]]
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(RESET):
            sessions.append([])
        elif found := TIME.search(line):
            try:
                sessions[-1].append(float(found[1]))
            except ValueError:
                raise measure.MeasureError(f"{log}: unreadable analysis time in '{line.strip()}'") from None
    if not all(sessions):
        raise measure.MeasureError(f"{log} gives no analysis time in one of its {len(sessions)} sessions")
    return sum(max(session) for session in sessions)


def bench_times(spec):
    """Analysis seconds of each run and CPU seconds of each command run, by bench, under a spec folder."""
    seconds = defaultdict(list)
    cpu = defaultdict(list)
    for log in sorted(spec.glob("**/run.log")):
        seconds[log.relative_to(spec).parts[0]].append(run_seconds(log))
    # a command bench prints the sum over its own simulations or tools
    for log in sorted(spec.glob("**/command.log")):
        bench = log.relative_to(spec).parts[0]
        analysis, processor = measure.command_seconds(log)
        seconds[bench].append(analysis)
        cpu[bench].append(processor)
    return seconds, cpu


def print_table(title, seconds, cpu):
    print(title)
    print("bench        runs  wall s in all  wall s worst run")
    for bench, values in sorted(seconds.items()):
        print(f"{bench:<12} {len(values):>4}  {sum(values):>13.1f}  {max(values):>16.1f}")
    for bench, values in sorted(cpu.items()):
        print(f"{bench}: {sum(values):.1f} s of CPU in all, {max(values):.1f} s in the longest run")


def main(folder):
    folder = Path(folder)
    seconds, cpu = bench_times(folder / "spec")
    if not seconds:
        raise measure.MeasureError(f"no bench logs under {folder}/spec")
    print_table("analysis time of each bench, which is elapsed (wall) time, not CPU time: ngspice's, or a "
                "command bench's own tools", seconds, cpu)
    # each planted fault reruns its rows in a copy of the project, after every other check
    for fault in sorted(path for path in folder.glob("faults/*/run/spec") if path.is_dir()):
        seconds, cpu = bench_times(fault)
        if seconds:
            print_table(f"fault {fault.parts[-3]}, rerun after the other checks", seconds, cpu)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except measure.MeasureError as error:
        sys.exit(f"runtime: {error}")
