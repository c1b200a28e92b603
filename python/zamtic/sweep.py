import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from zamtic import measure


def run_folders(folder):
    """(bench, place, folder) of every run that signoff set up under an out folder, decks and commands."""
    runs = sorted(Path(folder).glob("spec/*/*/run.sp")) + sorted(Path(folder).glob("spec/*/*/command.log.cmd"))
    if not runs:
        raise measure.MeasureError(f"no runs under {folder}")
    return [(deck.parent.parent.name, deck.parent.name, deck.parent) for deck in runs]


def read_runs(folder):
    """Figures of every run under a signoff out folder, from its run.log and its post.log if the bench has a post,
    or from the command.log of a command bench, keyed BENCH.name."""
    values = defaultdict(dict)
    for bench, where, run in run_folders(folder):
        # a place whose runs printed nothing still gets its line
        values[where]
        for log in (run / "run.log", run / "post.log", run / "command.log"):
            if not log.is_file():
                continue
            for line in log.read_text(errors="replace").splitlines():
                found = re.match(r"^(\w+) += +(\S+)$", line)
                if found:
                    try:
                        values[where][f"{bench}.{found[1]}"] = float(found[2])
                    except ValueError:
                        continue
    return values


def crossing_table(values, rows):
    """An rst list-table, a line for each place and a column for each row; 'none' where a row gave nothing."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - where"]
    lines += [f"     - {row}" for row in rows]
    for where in sorted(values):
        lines.append(f"   * - {where}")
        for row in rows:
            value = values[where].get(row)
            lines.append(f"     - {value:.4g}" if value is not None else "     - none")
    return lines


def missing(folder, values, rows):
    """Each place and row with no figure, where the row's bench ran at that place."""
    return [f"{where} {row}" for bench, where, _ in run_folders(folder) for row in rows
            if row.split(".")[0] == bench and row not in values[where]]


def read_samples(folder, bench):
    """Figures that the post of each mismatch sample printed, grouped by corner."""
    runs = sorted(Path(folder).glob(f"spec/{bench}/*_sample_*/post.log"))
    if not runs:
        raise measure.MeasureError(f"no sample runs of {bench} under {folder}")
    values = defaultdict(lambda: defaultdict(list))
    for log in runs:
        corner = log.parent.name.split("_temp_")[0].split("_sample_")[0]
        for line in log.read_text().splitlines():
            found = re.match(r"^(\w+) = (\S+)$", line)
            if not found:
                continue
            try:
                values[corner][found[1]].append(float(found[2]))
            except ValueError:
                raise measure.MeasureError(f"{log}: not a number in '{line}'") from None
    return values


def spread(numbers):
    """Count, least, greatest, mean and three sigma of the samples."""
    numbers = np.asarray(numbers, float)
    if numbers.size < 2 or not np.all(np.isfinite(numbers)):
        raise measure.MeasureError("a spread needs two or more finite samples")
    return len(numbers), numbers.min(), numbers.max(), numbers.mean(), 3 * numbers.std(ddof=1)


def spread_table(values, figures):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - corner", "     - samples",
             "     - least", "     - greatest", "     - mean", "     - 3 sigma"]
    for figure in figures:
        for corner in sorted(values):
            if figure not in values[corner]:
                raise measure.MeasureError(f"no values of {figure} at {corner}")
            count, least, greatest, mean, three_sigma = spread(values[corner][figure])
            lines += [f"   * - {figure}", f"     - {corner}", f"     - {count}", f"     - {least:.4g}",
                      f"     - {greatest:.4g}", f"     - {mean:.4g}", f"     - {three_sigma:.4g}"]
    return lines


def main(kind, source, target, *rows):
    if kind == "runs":
        values = read_runs(source)
        Path(target).write_text("\n".join(crossing_table(values, rows)) + "\n")
        gaps = missing(source, values, rows)
        if gaps:
            raise measure.MeasureError("no figure for " + ", ".join(gaps))
        return
    elif kind == "spread":
        bench, *figures = rows
        lines = spread_table(read_samples(source, bench), figures)
    else:
        raise measure.MeasureError(f"unknown kind {kind}")
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (measure.MeasureError, TypeError) as error:
        sys.exit(f"sweep: {error}")
