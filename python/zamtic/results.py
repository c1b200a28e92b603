import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

from zamtic import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by python/zamtic/results.py from the last signoff run -->"
END = "<!-- end of results -->"


def table(values_csv, limits):
    """README rows: the worst value of each row at each corner."""
    path = Path(values_csv)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing: run signoff first")
    worst = defaultdict(dict)
    units = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            if corner not in CORNERS:
                raise measure.MeasureError(f"{path}: unknown corner in '{entry['where']}'")
            value = float(entry["value"])
            previous = worst[entry["row"]].get(corner)
            worst[entry["row"]][corner] = value if previous is None else measure.worst([previous, value])
            units[entry["row"]] = entry["unit"]
    lines = ["| row | limit | tt | ss_cold | ff_hot | source |", "|---|---|---|---|---|---|"]
    for row, limit in limits.items():
        if row not in worst:
            continue
        cells = [f"{worst[row][corner]:.4g}" if corner in worst[row] else "" for corner in CORNERS]
        unit = f" {units[row]}" if units[row] else ""
        text = limit.replace(" (stretch)", f"{unit} (stretch)") if "(stretch)" in limit else limit + unit
        lines.append(f"| {row} | {text} | " + " | ".join(cells) + " | schematic |")
    return lines


def limits_of(*configs):
    found = {}
    for config in configs:
        for block in re.findall(r"(?ms)^\[\[spec\]\]\n(.*?)(?=^\[|\Z)", Path(config).read_text()):
            name = re.search(r'^name = "(\w+)"', block, re.M)[1]
            low = re.search(r"^min = (\S+)", block, re.M)
            high = re.search(r"^max = (\S+)", block, re.M)
            if low and high:
                limit = f"{low[1]} to {high[1]}"
            else:
                limit = f"at least {low[1]}" if low else f"at most {high[1]}" if high else ""
            found[name] = limit + " (stretch)" * ("stretch = true" in block)
    return found


def main(values_csv, readme, *configs):
    rows = table(values_csv, limits_of(*configs))
    text = Path(readme).read_text()
    if BEGIN not in text or END not in text:
        raise measure.MeasureError(f"{readme} has no results markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(readme).write_text(head + BEGIN + "\n" + "\n".join(rows) + "\n" + END + tail)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"results: {error}")
