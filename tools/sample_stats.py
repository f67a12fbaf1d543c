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

SAMPLE = re.compile(r"(\S+) sample (\d+)")


def sample_values(path, row):
    """{corner: {sample number: figure}} of one row's mismatch samples in a values.csv."""
    corners = {}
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
            samples = corners.setdefault(match[1], {})
            number = int(match[2])
            if number in samples:
                raise ValueError(f"{row} holds sample {number} at {match[1]} twice")
            samples[number] = value
    if not corners:
        raise ValueError(f"{path} holds no mismatch sample of {row}")
    for corner, samples in corners.items():
        if len(samples) < 2:
            raise ValueError(f"{path} holds one mismatch sample of {row} at {corner}")
    return corners


def summary(samples):
    """(mean, standard deviation, worst sample, its figure), the worst the largest."""
    worst = max(samples, key=samples.get)
    return statistics.mean(samples.values()), statistics.stdev(samples.values()), worst, samples[worst]


def main():
    parser = argparse.ArgumentParser(description="Mean, standard deviation and worst of a row over its "
                                                 "mismatch samples, at each corner.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("row", help="the row whose samples are summed up")
    args = parser.parse_args()
    try:
        corners = sample_values(args.values, args.row)
    except (OSError, ValueError) as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    for corner, samples in corners.items():
        mean, deviation, worst, figure = summary(samples)
        print(f"{args.row} at {corner}: {len(samples)} samples, mean {mean:.3f}, "
              f"standard deviation {deviation:.3f}, worst {figure:.3f} in sample {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
