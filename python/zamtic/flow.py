import json
import math
import re
import sys
from pathlib import Path

from zamtic import measure

CORNERS = ("slow", "fast")


def slacks(path):
    """{(corner, 'setup' or 'hold'): worst slack in ns} from the timing script's log."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for corner, kind, value in re.findall(r"(?m)^slack (\w+) (setup|hold) (\S+)$", text):
        try:
            found[corner, kind] = float(value)
        except ValueError:
            found[corner, kind] = math.nan
        if not math.isfinite(found[corner, kind]):
            raise measure.MeasureError(f"{path}: no finite slack in 'slack {corner} {kind} {value}'")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if (corner, kind) not in found:
                raise measure.MeasureError(f"{path}: no {kind} slack at the {corner} corner")
    warnings = re.findall(r"(?m)^Warning: There (?:is|are) .*$", text)
    if warnings:
        raise measure.MeasureError(f"{path}: the constraints leave a gap: {warnings[0]}")
    return found


def violations(path):
    """The DRC count that detailed routing left, from its metrics."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        count = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise measure.MeasureError(f"{path} gives no routed DRC count") from None
    if not isinstance(count, int) or count < 0:
        raise measure.MeasureError(f"{path}: {count!r} is not a count")
    return count


def figures(timing_log, route_metrics):
    found = slacks(timing_log)
    return {
        "setup_slack_ns": min(found[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(found[corner, "hold"] for corner in CORNERS),
        "violations": violations(route_metrics),
    }


def main(argv):
    for name, value in figures(argv[1], argv[2]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, IndexError) as error:
        sys.exit(f"flow: {error}")
