#!/usr/bin/env python3
# ==============================================================================
# sample_stats.py -- spread of a row's figure over its mismatch samples
# ==============================================================================

import argparse
import csv
import math
import re
import statistics
import sys

SAMPLE = re.compile(r"\S+ sample (\d+)$")


def sample_values(path, row):
    """{sample number: figure} of one row's mismatch samples in a values.csv."""
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        for record in reader:
            if record["row"] != row:
                continue
            match = SAMPLE.fullmatch(record["where"] or "")
            if not match:
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{row} {record['where']} reads {record['value']}")
            number = int(match[1])
            if number in values:
                raise ValueError(f"{row} holds sample {number} twice")
            values[number] = value
    if len(values) < 2:
        raise ValueError(f"{path} holds {len(values)} mismatch samples of {row}")
    return values


def summary(values):
    """(mean, standard deviation, worst sample, its figure), the worst the largest."""
    worst = max(values, key=values.get)
    return statistics.mean(values.values()), statistics.stdev(values.values()), worst, values[worst]


def main():
    parser = argparse.ArgumentParser(description="Mean, standard deviation and worst of a row over its mismatch samples.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("row", help="the row whose samples are summed up")
    args = parser.parse_args()
    try:
        values = sample_values(args.values, args.row)
    except (OSError, ValueError) as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    mean, deviation, worst, figure = summary(values)
    print(f"{args.row}: {len(values)} samples, mean {mean:.3f}, standard deviation {deviation:.3f}, "
          f"worst {figure:.3f} in sample {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
