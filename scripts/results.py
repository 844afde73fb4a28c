#!/usr/bin/env python3
"""Results table by corner."""

import argparse
from collections import namedtuple
import csv
import math
from pathlib import Path
import re
import sys
import tomllib

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/toprailbias.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = ("tt", "typ", "typ", "typ")

Config = namedtuple("Config", "files corners rows")
Where = namedtuple("Where", "corner settings sample statistic")


class ResultsError(Exception):
    pass


def progress(message):
    print(message, flush=True)


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


# Configuration

def read_config(path, root=ROOT, seen=()):
    """Corners and rows of a configuration, those of its included files first."""
    path = Path(root, path)
    if path in seen:
        raise ResultsError(f"{shown(path)} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"cannot read {shown(path)}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{shown(path)} is not valid TOML: {error}") from None

    files, corners, rows = [], [], []
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = read_config(other, root, (*seen, path))
        files += part.files
        corners += part.corners
        rows += part.rows
    files.append(path)
    corners += table.get("corner", [])
    rows += table.get("spec", [])

    # Check the names once every file is in
    if not seen:
        for kind, entries in (("corner", corners), ("row", rows)):
            names = [entry.get("name") for entry in entries]
            if None in names:
                raise ResultsError(f"a {kind} in {shown(path)} has no name")
            if repeated := sorted({name for name in names if names.count(name) > 1}):
                raise ResultsError(f"{kind} {', '.join(repeated)} is given twice in {shown(path)}")
    return Config(files, corners, rows)


def row_corners(row, corners):
    """Corners at which a row runs, in the order of the configuration."""
    names = [corner["name"] for corner in corners]
    if wanted := row.get("corners"):
        if unknown := [name for name in wanted if name not in names]:
            raise ResultsError(f"row {row['name']} names corner {', '.join(unknown)}, "
                               "which is not configured")
        return [name for name in names if name in wanted]

    # Mismatch samples run at the typical corner alone unless the row names its corners
    if row.get("samples"):
        typical = [corner["name"] for corner in corners
                   if tuple(corner.get(part, "typ") for part in ("process", "res", "cap", "hbt")) == TYPICAL]
        return (typical or names)[:1]
    return names


# Values

def parse_where(text):
    """Corner, settings, sample and statistic of a place in values.csv."""
    place, _, summary = text.partition(", ")
    words = place.split()
    if not words:
        raise ValueError("it is empty")
    settings, sample = {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise ValueError("'sample' has no number after it")
            sample = int(number)
        elif re.fullmatch(r"\w+=\S+", word):
            name, value = word.split("=")
            settings[name] = value
        else:
            raise ValueError(f"'{word}' is neither a setting nor a sample")
    statistic = None
    if summary:
        match = re.fullmatch(r"(\S+) of \d+ samples", summary)
        if not match:
            raise ValueError(f"'{summary}' is not a statistic of samples")
        statistic = match[1]
    return Where(words[0], settings, sample, statistic)


def read_values(path, config):
    """Values of each row at each corner, as {row: {corner: [value, ...]}}."""
    rows = {row["name"]: row for row in config.rows}
    runs = {name: row_corners(row, config.corners) for name, row in rows.items()}
    found = {name: {} for name in rows}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise ResultsError(f"{shown(path)} is missing; the spec check of a signoff run writes it") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ResultsError(f"cannot read {shown(path)}: {error}") from None
    if not lines or [word.strip() for word in lines[0]] != list(COLUMNS):
        raise ResultsError(f"{shown(path)} does not begin with the header {','.join(COLUMNS)}")

    unknown = []
    for number, line in enumerate(lines[1:], start=2):
        at = f"{shown(path)} line {number}"
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise ResultsError(f"{at} has {len(line)} fields, not {len(COLUMNS)}")
        name, text, value = line[:3]
        if name not in rows:
            unknown.append(name)
            continue
        row = rows[name]

        # Read the value
        try:
            value = float(value)
        except ValueError:
            raise ResultsError(f"{at}: the value '{value}' of row {name} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{at}: the value of row {name} is {value}")

        # Place it at its corner
        try:
            where = parse_where(text)
        except ValueError as error:
            raise ResultsError(f"{at}: cannot read where '{text}' of row {name}: {error}") from None
        if where.corner not in runs[name]:
            raise ResultsError(f"{at}: row {name} has a value at {where.corner}, "
                               f"but runs only at {', '.join(runs[name])}")
        statistic = row.get("statistic", "worst")
        if (where.statistic or "worst") != statistic:
            raise ResultsError(f"{at}: row {name} takes the statistic {statistic}, "
                               f"and values.csv gives {where.statistic or 'single values'}")
        found[name].setdefault(where.corner, []).append(value)

    if unknown:
        raise ResultsError(f"{shown(path)} has rows that the configuration does not have: "
                           f"{', '.join(dict.fromkeys(unknown))}")
    if empty := [name for name, values in found.items() if not values]:
        raise ResultsError(f"{shown(path)} has no value for the rows {', '.join(empty)}")
    for name, values in found.items():
        if missing := [corner for corner in runs[name] if corner not in values]:
            raise ResultsError(f"{shown(path)} has no value of row {name} at {', '.join(missing)}")
    return found


# Worst values

def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0.0)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


# Table

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def row_text(row):
    notes = [row["unit"]] if row.get("unit") else []
    if row.get("samples"):
        notes.append(f"{row.get('statistic', 'worst')} of {row['samples']} samples")
    text = row.get("about") or row["name"]
    return (text + f" ({', '.join(notes)})" * bool(notes)).replace("|", r"\|")


def table(config, found):
    corners = [corner["name"] for corner in config.corners]
    lines = ["| " + " | ".join(["Row", "Limit", *corners]) + " |", "|---" * (len(corners) + 2) + "|"]
    for row in config.rows:
        values = found[row["name"]]
        cells = [number(worst(row, values[corner])) if corner in values else "" for corner in corners]
        lines.append("| " + " | ".join([row_text(row), limit_text(row), *cells]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the worst value of every row at every corner.")
    parser.add_argument("config", nargs="?", default=CONFIG,
                        help=f"sign-off configuration, from the project's root (default {CONFIG})")
    parser.add_argument("--values",
                        help="values.csv of a spec run (default build/signoff/NAME/spec/values.csv)")
    args = parser.parse_args()

    config = read_config(args.config)
    names = ", ".join(corner["name"] for corner in config.corners)
    progress(f"results: read {' and '.join(map(shown, config.files))}, {len(config.rows)} rows at {names}")

    # Default to the folder that signoff names after the configuration
    name = Path(args.config).stem
    values = Path(args.values) if args.values else ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    found = read_values(values, config)
    count = sum(len(entries) for corners in found.values() for entries in corners.values())
    progress(f"results: read {shown(values)}, {count} values of {len(found)} rows")
    print()
    print(table(config, found))


if __name__ == "__main__":
    try:
        main()
    except ResultsError as error:
        sys.exit(f"results: {error}")
