import sys
from collections import defaultdict
from pathlib import Path

from zamtic import measure


def main(folder):
    seconds = defaultdict(list)
    cpu = defaultdict(list)
    for log in sorted(Path(folder).glob("spec/**/run.log")):
        bench = log.relative_to(Path(folder) / "spec").parts[0]
        seconds[bench].append(measure.analysis_seconds(log))
    # a command bench prints the sum over its own simulations or tools
    for log in sorted(Path(folder).glob("spec/**/command.log")):
        bench = log.relative_to(Path(folder) / "spec").parts[0]
        analysis, processor = measure.command_seconds(log)
        seconds[bench].append(analysis)
        cpu[bench].append(processor)
    if not seconds:
        raise measure.MeasureError(f"no bench logs under {folder}/spec")
    print("analysis time of each bench, which is elapsed (wall) time, not CPU time: ngspice's, or a command bench's own tools")
    print("bench        runs  wall s in all  wall s worst run")
    for bench, values in sorted(seconds.items()):
        print(f"{bench:<12} {len(values):>4}  {sum(values):>13.1f}  {max(values):>16.1f}")
    for bench, values in sorted(cpu.items()):
        print(f"{bench}: {sum(values):.1f} s of CPU in all, {max(values):.1f} s in the longest run")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except measure.MeasureError as error:
        sys.exit(f"runtime: {error}")
