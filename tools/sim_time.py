#!/usr/bin/env python3
# ==============================================================================
# sim_time.py -- summed simulation time of each testbench
# ==============================================================================

import argparse
import pathlib
import sys

from results_table import replace_between

BEGIN = ".. sim-time: begin"
END = ".. sim-time: end"

# start and end files of one run folder: a deck, or a command bench
RUN_FILES = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]

BUDGET_MINUTES = 240
LONGEST_MINUTES = 30


def run_seconds(folder):
    """Seconds from a run folder's first file to its log."""
    for start, end in RUN_FILES:
        if (folder / start).is_file() and (folder / end).is_file():
            seconds = (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{folder} ends before it starts")
            return seconds
    raise ValueError(f"{folder} holds no finished run")


def spec_times(spec, label="{bench}"):
    """{label: [seconds of each run]} of every testbench under a spec folder."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise ValueError(f"{bench} holds no run")
        times[label.format(bench=bench.name)] = [run_seconds(folder) for folder in folders]
    return times


def bench_times(run_dir):
    """{bench: [seconds of each run]} of a signoff run, its planted faults' reruns apart."""
    spec = run_dir / "spec"
    if not spec.is_dir():
        raise ValueError(f"{run_dir} has no spec folder")
    times = spec_times(spec)
    if not times:
        raise ValueError(f"{spec} holds no testbench")
    faults = run_dir / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        # a fault that LVS catches reruns no testbench
        if not (fault / "run").is_dir():
            raise ValueError(f"{fault} has no rerun")
        if (fault / "run" / "spec").is_dir():
            times.update(spec_times(fault / "run" / "spec", f"{{bench}}, fault {fault.name}"))
    return times


def build_table(runs):
    """An RST list-table of every testbench's runs, summed and longest time, in minutes."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 22 12 22 22", "",
             "   * - Run", "     - Testbench", "     - Runs", "     - Summed CPU minutes",
             "     - Longest run, minutes"]
    total = 0.0
    longest = 0.0
    for name, times in runs:
        for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
            total += sum(seconds)
            longest = max(longest, max(seconds))
            lines += [f"   * - ``{name}``", f"     - {bench}", f"     - {len(seconds)}",
                      f"     - {sum(seconds) / 60:.1f}", f"     - {max(seconds) / 60:.1f}"]
    lines += ["   * - all", "     -", f"     - {sum(len(t) for _, times in runs for t in times.values())}",
              f"     - {total / 60:.1f}", f"     - {longest / 60:.1f}"]
    return "\n".join(lines), total / 60, longest / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each testbench's summed simulation time.")
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="signoff run folders")
    parser.add_argument("--datasheet", type=pathlib.Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        runs = [(run.name, bench_times(run)) for run in arguments.runs]
        table, total, longest = build_table(runs)
        replace_between(arguments.datasheet, BEGIN, END, table)
    except (OSError, ValueError) as failure:
        print(f"sim_time: {failure}", file=sys.stderr)
        return 1
    print(f"sim_time: {total:.1f} CPU minutes in all (budget {BUDGET_MINUTES}), "
          f"longest run {longest:.1f} minutes (budget {LONGEST_MINUTES})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
