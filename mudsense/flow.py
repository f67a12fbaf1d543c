# ==============================================================================
# flow.py -- slack and routing figures of the controller's flow
# ==============================================================================

import argparse
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
BASE = pathlib.Path("sky130hd") / "mudsense_ctl" / "base"

DERATE = {"early": 0.95, "late": 1.05}
SECTIONS = {"max": "max_delay/setup", "min": "min_delay/hold"}

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S+)")
_ROW = re.compile(rf"(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)")
_WORST = re.compile(r"worst slack (max|min) (\S+)")
_DERATE = re.compile(r"derate set_timing_derate -(early|late) (\S+)")


class ReportError(Exception):
    pass


def _number(token, where):
    if not re.fullmatch(_NUMBER, token):
        raise ReportError(f"{where}: garbled number {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise ReportError(f"{where}: {token!r} is not a finite number")
    return value


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

def read_timing(path, corner):
    """Return {"max": worst setup slack, "min": worst hold slack} in ns of one corner's report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no timing report")
    lines = path.read_text(encoding="utf-8").splitlines()

    named = None
    derates = {}
    worst = {}
    rows = {"max": [], "min": []}
    section = None
    in_table = False
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if text.startswith("corner "):
            named = text.split(None, 1)[1]
        elif match := _DERATE.fullmatch(text):
            derates[match[1]] = _number(match[2], where)
        elif match := _WORST.fullmatch(text):
            worst[match[1]] = _number(match[2], where)
        elif match := _GROUP.fullmatch(text):
            section = "max" if match[1] == SECTIONS["max"] else "min"
            in_table = False
        elif section and text.startswith("-----"):
            in_table = True
        elif in_table and not text:
            section, in_table = None, False
        elif in_table:
            match = _ROW.fullmatch(text)
            if not match:
                raise ReportError(f"{where}: garbled endpoint row {text!r}")
            slack = _number(match[5], where)
            if abs(slack) > 1e-4 and (slack < 0) != (match[6] == "VIOLATED"):
                raise ReportError(f"{where}: slack {slack} marked {match[6]}")
            rows[section].append(slack)
        elif text.startswith("worst slack") or "delay/" in text:
            raise ReportError(f"{where}: garbled line {text!r}")

    if named != corner:
        raise ReportError(f"{path}: report is for corner {named}, not {corner}")
    for edge, factor in DERATE.items():
        if edge not in derates:
            raise ReportError(f"{path}: no {edge} derate")
        if abs(derates[edge] - factor) > 1e-6:
            raise ReportError(f"{path}: {edge} derate is {derates[edge]}, not {factor}")

    slacks = {}
    for delay, section_name in SECTIONS.items():
        if not rows[delay]:
            raise ReportError(f"{path}: no {section_name} endpoints")
        if delay not in worst:
            raise ReportError(f"{path}: no worst slack {delay}")
        slacks[delay] = min(rows[delay])
        # report_worst_slack and the endpoint tables print 4 digits each
        if abs(slacks[delay] - worst[delay]) > 2e-4:
            raise ReportError(f"{path}: worst {section_name} endpoint {slacks[delay]} "
                              f"disagrees with worst slack {delay} {worst[delay]}")
    return slacks


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def read_routing(route_json, routing_report):
    """Return {"drc": ..., "antenna": ..., "unrouted": ...} violation counts."""
    route_json, routing_report = pathlib.Path(route_json), pathlib.Path(routing_report)
    if not route_json.is_file():
        raise ReportError(f"{route_json}: no routing metrics")
    try:
        metrics = json.loads(route_json.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{route_json}: garbled JSON, {error}") from None

    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key)
        if value is None:
            raise ReportError(f"{route_json}: no {key}")
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{route_json}: {key} is {value!r}, not a count")
        counts[name] = value

    if not routing_report.is_file():
        raise ReportError(f"{routing_report}: no routing report")
    for number, line in enumerate(routing_report.read_text(encoding="utf-8").splitlines(), start=1):
        fields = line.split()
        if fields[:1] == ["unrouted_nets"]:
            if len(fields) != 2 or not fields[1].isdigit():
                raise ReportError(f"{routing_report}:{number}: garbled count {line.strip()!r}")
            counts["unrouted"] = int(fields[1])
    if "unrouted" not in counts:
        raise ReportError(f"{routing_report}: no unrouted_nets count")
    return counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the controller's slack and routing figures.")
    parser.add_argument("--work", type=pathlib.Path, default=WORK)
    args = parser.parse_args(argv)
    reports = args.work / "reports" / BASE

    try:
        setup = read_timing(reports / "sta_slow.rpt", "slow")["max"]
        hold = read_timing(reports / "sta_fast.rpt", "fast")["min"]
        counts = read_routing(args.work / "logs" / BASE / "5_2_route.json", reports / "routing.rpt")
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"router DRC violations: {counts['drc']}")
    print(f"antenna violations: {counts['antenna']}")
    print(f"unrouted nets: {counts['unrouted']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
