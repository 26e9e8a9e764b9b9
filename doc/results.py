"""Results table for the README, read from the run logs that a signoff run leaves in spec/."""

import argparse
import itertools
import re
import statistics
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S*)\s*$")


class ResultsError(Exception):
    pass


def read_limits(path):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    if not rows:
        raise ResultsError(f"{path}: no [[spec]] rows")
    return {row["name"]: row for row in rows}


def read_log(path):
    """Figures printed as 'name = number'; a printed figure that is no number is an error."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not text:
            continue
        try:
            figures[name] = float(text)
        except ValueError:
            raise ResultsError(f"{path}: {name} = '{text}' is not a number") from None
    return figures


def run_folders(spec, corner):
    """Run folder names of a row at one corner, as signoff names them."""
    points = spec.get("at", {})
    keys = sorted(points)
    lists = [points[key] if isinstance(points[key], list) else [points[key]] for key in keys]
    folders = []
    for values in itertools.product(*lists):
        folders.append(corner + "".join(f"_{key}_{value}" for key, value in zip(keys, values)))
    return folders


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


def worst(points, spec):
    return min(points, key=lambda point: margin(point[1], spec))


def row_points(spec_dir, spec, corner):
    """(where, value) for each point of the row at the corner, and the points with no value."""
    bench, name = spec["figure"].split(".")
    points, missing = [], []
    for folder in run_folders(spec, corner):
        samples = spec.get("samples")
        logs = ([spec_dir / bench / f"{folder}_sample_{index}" / "run.log"
                 for index in range(1, samples + 1)] if samples else
                [spec_dir / bench / folder / "run.log"])
        values = []
        for log in logs:
            figures = read_log(log) if log.exists() else {}
            if name not in figures:
                missing.append(log.parent.name)
                continue
            values.append(figures[name])
        if missing:
            continue
        if samples:
            statistic = spec.get("statistic")
            if statistic != "sigma/mean":
                raise ResultsError(f"row {spec['name']}: statistic {statistic} is not handled")
            values = [statistics.stdev(values) / statistics.fmean(values)]
        points.append((folder, values[0]))
    return points, missing


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    return f"{text} {unit}".strip()


def table(spec_dir, limits, corners):
    """One line a row: its worst figure over the corners given, and where it was taken."""
    corners = [corners] if isinstance(corners, str) else corners
    lines = ["| Row | Limit | Figure | Where | Status |", "|---|---|---|---|---|"]
    for name, spec in limits.items():
        own = [corner for corner in corners if corner in spec.get("corners", [corner])]
        if spec.get("samples"):
            # mismatch samples are run at the typical corner only
            own = [corner for corner in own if corner == "tt"]
        if not own:
            continue
        points, missing = [], []
        for corner in own:
            found, lost = row_points(spec_dir, spec, corner)
            points += found
            missing += lost
        stretch = " (stretch)" if spec.get("stretch") else ""
        if missing or not points:
            lines.append(f"| {name} | {limit_text(spec)} | no value | {', '.join(missing[:3])} "
                         f"| not measured{stretch} |")
            continue
        where, value = worst(points, spec)
        status = "met" if margin(value, spec) >= 0 else "missed"
        figure = f"{value:.4g} {spec.get('unit', '')}".strip()
        lines.append(f"| {name} | {limit_text(spec)} | {figure} | {where} | {status}{stretch} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="build/signoff/henbias/spec of a signoff run")
    parser.add_argument("--limits", type=Path, action="append",
                        help="limits files (default: the locked limits and the project's own rows)")
    parser.add_argument("--corner", action="append",
                        help="corners to take the worst over, once each (default: tt)")
    arguments = parser.parse_args(argv)
    paths = arguments.limits or [Path("signoff/henbias.limits.toml"), Path("signoff/henbias.toml")]
    try:
        if not arguments.spec_dir.is_dir():
            raise ResultsError(f"{arguments.spec_dir} is not a folder")
        limits = {}
        for path in paths:
            limits.update(read_limits(path))
        print(table(arguments.spec_dir, limits, arguments.corner or ["tt"]))
    except (OSError, ResultsError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
