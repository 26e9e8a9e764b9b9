#!/usr/bin/env python3
"""Merge parallel MOS fingers of a flat Magic extraction into m=N instances.

Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

Fingers of one model with the same parameters (apart from ad, as, pd, ps) and the same
gate, body and unordered drain/source pair become one instance with m=N mult=N and the
per-finger average of the diffusion areas and perimeters. Every other line is kept as it
is, in order. The merged instance takes the place and the name of the group's first finger.
"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
DIFFUSION = ("ad", "as", "pd", "ps")
QUANTITY = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ParseError(Exception):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise ParseError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def parse_mos(number, tokens):
    models = [index for index, token in enumerate(tokens) if MOS_MODEL.match(token)]
    if len(models) != 1 or models[0] != 5:
        raise ParseError(f"line {number}: a MOS needs drain, gate, source and body before its model")
    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not QUANTITY.match(value):
            raise ParseError(f"line {number}: cannot read parameter '{token}'")
        params[key.lower()] = value
    missing = [key for key in ("w", "l") + DIFFUSION if key not in params]
    if missing:
        raise ParseError(f"line {number}: MOS without {', '.join(missing)}")
    name, drain, gate, source, body, model = tokens[:6]
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "params": params}


def value(text):
    match = QUANTITY.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ParseError(f"cannot read number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def group_key(device):
    fixed = tuple(sorted((key, text) for key, text in device["params"].items()
                         if key not in DIFFUSION))
    pair = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["body"], pair, fixed)


def merged_line(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    totals = dict.fromkeys(DIFFUSION, 0.0)
    for finger in fingers:
        swapped = finger["drain"] != drain
        for key in DIFFUSION:
            # a reversed finger's drain diffusion sits on our source net
            if swapped and key in ("ad", "as"):
                other = "as" if key == "ad" else "ad"
            elif swapped:
                other = "ps" if key == "pd" else "pd"
            else:
                other = key
            totals[key] += value(finger["params"][other])
    count = len(fingers)
    params = dict(first["params"])
    for key in DIFFUSION:
        unit = QUANTITY.match(params[key]).group(2)
        average = totals[key] / count / SCALE[unit.lower()]
        params[key] = f"{average:.6g}{unit}"
    multiplier = value(params.pop("m", "1")) * count
    params.pop("mult", None)
    words = [first["name"], drain, first["gate"], source, first["body"], first["model"]]
    words += [f"{key}={text}" for key, text in params.items()]
    words += [f"m={multiplier:g}", f"mult={multiplier:g}"]
    return " ".join(words)


def merge(text):
    entries = []
    groups = {}
    for number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            entries.append(line)
            continue
        tokens = stripped.split()
        if stripped[0] in "Xx" and any(MOS_MODEL.match(token) for token in tokens):
            device = parse_mos(number, tokens)
            device["line"] = line
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                entries.append(groups[key])
            groups[key].append(device)
        elif stripped[0] in "XxCcRr" and len(tokens) >= 4:
            entries.append(line)
        else:
            raise ParseError(f"line {number}: cannot parse '{stripped}'")

    out = []
    for entry in entries:
        if isinstance(entry, str):
            out.append(entry)
        elif len(entry) == 1:
            out.append(entry[0]["line"])
        else:
            out.append(merged_line(entry))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {source}: {error}", file=sys.stderr)
        return 1
    try:
        lines = merge(text)
    except ParseError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* generated by layout/merge_fingers.py from {source}; do not edit"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
