"""Results table for the README from the values that a signoff run leaves in spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    pass


def read_limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {}
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    if not rows:
        raise ResultsError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ResultsError(f"{path}: header {header} is not {COLUMNS}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ResultsError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise ResultsError(f"{path}:{number}: value '{value}' is not a number") from None
            values.append({"row": row, "where": where, "value": number_value,
                           "unit": unit, "netlist": netlist})
    return values


def margin(value, spec):
    """Distance inside the nearest bound; negative outside it."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise ResultsError(f"row {spec['name']} has no bound")
    return min(margins)


def worst(values, spec):
    return min(values, key=lambda entry: margin(entry["value"], spec))


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def table(limits, values, corner):
    lines = ["| Row | Limit | Figure | Where | Netlist | Status |",
             "|---|---|---|---|---|---|"]
    for name, spec in limits.items():
        found = [entry for entry in values
                 if entry["row"] == name and entry["where"].split()[0] == corner]
        if not found:
            lines.append(f"| {name} | {limit_text(spec)} | not run at {corner} | | | open |")
            continue
        entry = worst(found, spec)
        status = "met" if margin(entry["value"], spec) >= 0 else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        figure = f"{entry['value']:.4g} {entry['unit']}".strip()
        lines.append(f"| {name} | {limit_text(spec)} | {figure} | {entry['where']} "
                     f"| {entry['netlist']} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    parser.add_argument("--limits", type=Path, default=Path("signoff/henbias.limits.toml"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        print(table(read_limits(arguments.limits), read_values(arguments.values),
                    arguments.corner))
    except (OSError, ResultsError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
