import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

from zamtic import measure

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_lowcap")
BEGIN = "<!-- results: written by python/zamtic/results.py from the last signoff runs -->"
END = "<!-- end of results -->"


def nearest_limit(values, low, high):
    """The value with the least margin to its limits; with no limit, the one furthest from zero."""
    if low is None and high is None:
        return measure.worst(values)
    margins = [min(value - low if low is not None else float("inf"),
                   high - value if high is not None else float("inf")) for value in values]
    return values[min(range(len(values)), key=margins.__getitem__)]


def read_run(values_csv):
    """Every value of each row at each corner, and the row's unit."""
    path = Path(values_csv)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing: run signoff first")
    found = defaultdict(lambda: defaultdict(list))
    units = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            if corner not in CORNERS:
                raise measure.MeasureError(f"{path}: unknown corner in '{entry['where']}'")
            try:
                found[entry["row"]][corner].append(float(entry["value"]))
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}: not a number in '{entry['value']}'") from None
            units[entry["row"]] = entry["unit"]
    return found, units


# what each bench's figures come from
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}


def table(extracted_csv, schematic_csv, limits, figures=None):
    """README rows: the value nearest a limit at each corner, schematic and extracted core side by side,
    with what each row's figure comes from where the rows' figures are given."""
    runs = [read_run(schematic_csv), read_run(extracted_csv)]
    units = {**runs[0][1], **runs[1][1]}
    source = "| from " if figures is not None else ""
    header = f"| row | limit {source}| " + " | ".join(f"{corner} {kind}" for corner in CORNERS for kind in ("schematic", "extracted")) + " |"
    lines = [header, "|---|---|" + "---|" * (figures is not None) + "---|" * 2 * len(CORNERS)]
    for row, (text, low, high) in limits.items():
        if not any(row in found for found, _ in runs):
            continue
        cells = []
        for corner in CORNERS:
            for found, _ in runs:
                values = found.get(row, {}).get(corner)
                cells.append(f"{nearest_limit(values, low, high):.4g}" if values else "")
        unit = f" {units[row]}" if units.get(row) else ""
        text = text.replace(" (stretch)", f"{unit} (stretch)") if "(stretch)" in text else text + unit
        if figures is not None:
            bench = figures[row].split(".")[0]
            text += f" | {SOURCES.get(bench, 'transistors')}"
        lines.append(f"| {row} | {text} | " + " | ".join(cells) + " |")
    return lines


def figures_of(*configs):
    """The figure that each row reads."""
    found = {}
    for name, block in spec_rows(*configs):
        figure = re.search(r'^figure = "([\w.]+)"', block, re.M)
        if not figure:
            raise measure.MeasureError(f"row {name} names no figure")
        found[name] = figure[1]
    return found


def spec_rows(*configs):
    """The name and text of every [[spec]] row of the configurations."""
    for config in configs:
        for block in re.findall(r"(?ms)^\[\[spec\]\]\n(.*?)(?=^\[|\Z)", Path(config).read_text()):
            yield re.search(r'^name = "(\w+)"', block, re.M)[1], block


def limits_of(*configs):
    found = {}
    for name, block in spec_rows(*configs):
        low = re.search(r"^min = (\S+)", block, re.M)
        high = re.search(r"^max = (\S+)", block, re.M)
        if low and high:
            text = f"{low[1]} to {high[1]}"
        else:
            text = f"at least {low[1]}" if low else f"at most {high[1]}" if high else ""
        text += " (stretch)" * ("stretch = true" in block)
        found[name] = (text, float(low[1]) if low else None, float(high[1]) if high else None)
    return found


def main(extracted_csv, schematic_csv, readme, *configs):
    rows = table(extracted_csv, schematic_csv, limits_of(*configs), figures_of(*configs))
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
