# ------------------------------------------------------------------------------
# results.py: results table from two sign-off runs
# ------------------------------------------------------------------------------
import csv
import sys
import tomllib
from pathlib import Path

from .ngspice import LOCK


class ResultsError(ValueError):
    """A values file or a limits file that cannot be read as expected."""


def limits(path=LOCK):
    """Each locked row: its min, max, unit and whether it is a stretch row, in file order."""
    with Path(path).open("rb") as file:
        rows = tomllib.load(file).get("spec", [])
    if not rows:
        raise ResultsError(f"{path} has no [[spec]] rows")
    return {row["name"]: {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                          "stretch": row.get("stretch", False)} for row in rows}


def values(path):
    """Figures of one run's values.csv as {row: [(where, value, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values file (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line.get('row')} at {line.get('where')} has no number") from None
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return found


def margin(value, limit):
    """Distance to the nearer limit, positive inside them."""
    sides = [value - limit["min"]] if limit["min"] is not None else []
    sides += [limit["max"] - value] if limit["max"] is not None else []
    if not sides:
        raise ResultsError("a row with neither min nor max")
    return min(sides)


def worst(figures, limit):
    """The figure nearest its limit (or furthest beyond it) as (where, value, netlist, margin).

    The netlist word is the sign-off's, which says schematic while any block of
    the bench has no layout; the table names its two runs instead.
    """
    if not figures:
        return None
    return min(((where, value, netlist, margin(value, limit)) for where, value, netlist in figures),
               key=lambda item: item[3])


def text(value):
    return f"{value:.6g}"


def table(limit_rows, extracted, schematic):
    """Markdown lines: each row's worst figure in both runs and its margin."""
    lines = ["| row | limit | unit | core extracted (worst, where) | margin | all schematic (worst, where) | margin |",
             "|---|---|---|---|---|---|---|"]
    for name, limit in limit_rows.items():
        bound = " to ".join(text(limit[side]) for side in ("min", "max") if limit[side] is not None)
        bound = (">= " if limit["max"] is None else "<= " if limit["min"] is None else "") + bound
        cells = []
        for run in (extracted, schematic):
            found = worst(run.get(name, []), limit)
            cells += ["none", ""] if found is None else [f"{text(found[1])} ({found[0]})", text(found[3])]
        label = f"{name} (stretch)" if limit["stretch"] else name
        lines.append(f"| {label} | {bound} | {limit['unit']} | " + " | ".join(cells) + " |")
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m epiq.results EXTRACTED_VALUES_CSV SCHEMATIC_VALUES_CSV", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(limits(), values(arguments[0]), values(arguments[1]))))
    except ResultsError as fault:
        print(f"results: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
