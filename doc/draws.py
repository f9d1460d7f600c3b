#!/usr/bin/env python3
"""Writes the record of every sampled row on several mismatch draws, from the folders that make draws leaves.

Each draw's folder holds one signoff sim run a bench (DRAWS/<draw>/<bench>/spec/values.csv); the draw "ci" is
the one that CI runs and the others are signoff sim's --seed.
"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/polar_gauge.toml", ROOT / "signoff/polar_gauge.limits.toml"]
SAMPLE = re.compile(r"^(.*) sample (\d+)$")
STATISTIC = re.compile(r"^(.*), (\S+) of (\d+) samples$")


class RecordError(Exception):
    pass


def limits():
    rows = {}
    for path in CONFIGS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "samples" in spec:
                    rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


def read_draw(folder):
    """Worst sample, or the statistic, of each sampled row and condition in one draw's folders."""
    figures = {}
    samples = defaultdict(list)
    for values in sorted(folder.glob("*/spec/values.csv")):
        with open(values, newline="") as handle:
            for line in csv.DictReader(handle):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{values}: row {line.get('row')} at {line.get('where')} has no number")
                where = line["where"]
                if match := SAMPLE.match(where):
                    samples[line["row"], match[1]].append(value)
                elif match := STATISTIC.match(where):
                    figures[line["row"], f"{match[1]}, {match[2]}"] = [value]
    for key, values in samples.items():
        if len(values) != 30:
            raise RecordError(f"{folder}: {key[0]} at {key[1]} has {len(values)} samples, not 30")
        figures[key] = values
    return figures


def verdict(values, low, high):
    return all((low is None or value >= low) and (high is None or value <= high) for value in values)


def worst(values, low, high):
    if high is not None and (low is None or max(values) - high >= low - min(values)):
        return max(values)
    return min(values)


def number(value):
    return f"{value:.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at most {number(high)}" if high is not None else f"at least {number(low)}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="one sub-folder a draw")
    parser.add_argument("out", type=Path)
    parser.add_argument("--draws", default="ci 2 3 4 5")
    parser.add_argument("--circuit", required=True, help="the circuit the draws ran on, for the text")
    parser.add_argument("--run", required=True, help="the command that made the folders, for the text")
    args = parser.parse_args()

    rows = limits()
    names = args.draws.split()
    draws = {}
    for name in names:
        if not (args.folder / name).is_dir():
            raise RecordError(f"{args.folder / name}: no such draw")
        draws[name] = read_draw(args.folder / name)
    order = list(rows)
    keys = sorted({key for figures in draws.values() for key in figures},
                  key=lambda key: (order.index(key[0]) if key[0] in order else len(order), key))
    if not keys:
        raise RecordError(f"{args.folder}: no sampled row in any draw")

    title = f"Sampled rows on {len(names)} mismatch draws"
    seeds = ", ".join(name for name in names if name != "ci")
    lines = [".. written by doc/draws.py; do not edit", "",
             title, "=" * len(title), "",
             f"Made by ``{args.run}`` on {args.circuit}. Each sampled row of the sign-off configuration runs on",
             f"the draw that CI runs (ci) and on the draws of ``signoff sim --seed`` {seeds}. A cell gives the worst",
             "of the 30 samples, or the row's statistic over them, and is starred where it misses the row's limit.",
             "A dash means that the draw did not run the row.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - conditions", "     - limit", "     - unit",
             *[f"     - {name}" for name in names], "     - draws met"]
    missed = 0
    for row, where in keys:
        low, high, unit = rows.get(row, (None, None, ""))
        if low is None and high is None:
            raise RecordError(f"{row}: no limit in the sign-off configuration")
        cells = []
        met = 0
        for name in names:
            values = draws[name].get((row, where))
            if values is None:
                cells.append("-")
                continue
            good = verdict(values, low, high)
            met += good
            cells.append(number(worst(values, low, high)) + ("" if good else " *"))
        ran = sum(cell != "-" for cell in cells)
        missed += met < ran
        lines += [f"   * - {row}", f"     - {where}", f"     - {limit_text(low, high)}", f"     - {unit}",
                  *[f"     - {cell}" for cell in cells], f"     - {met} of {ran}"]
    lines += ["", f"{missed} of {len(keys)} rows and conditions miss on at least one draw.", ""]
    args.out.write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as error:
        sys.exit(f"draws: {error}")
