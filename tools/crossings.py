#!/usr/bin/env python3
# ==============================================================================
# crossings.py -- crossings run results and their datasheet
# ==============================================================================

import argparse
import json
import pathlib
import re
import sys
import textwrap
import tomllib

from extracted import read_extracted

BLOCKS = {
    "sense":    "the sense core and the trim",
    "ccii":     "the conveyor's loop",
    "loop":     "the regulation loop's stability",
    "step":     "the regulation loop's load step",
    "reg":      "the DC regulation",
    "release":  "the clamp on a load release",
    "clamp":    "the clamp loop's stability",
    "startup":  "the bias and the soft start",
    "testmux":  "the test mux",
    "headroom": "the headroom of the sense core and the error amplifier",
    "linereg":  "the DC line regulation",
    "ilim":     "the current limit and the overload flag",
    "ilimloop": "the current limit's loop",
    "short":    "the recovery from a short",
}

STATUSES = ("met", "missed", "failed")

ROW_LINE = re.compile(r"^row (?P<name>[^,\s]+), (?P<verdict>met|missed|not measured)"
                      r"(?: on the (?P<netlist>[\w ]+?))?: (?P<detail>.*)$")
ROW_DETAIL = re.compile(r"^(?P<value>\S+) ?(?P<unit>[^(]*?) \((?P<limit>at (?:most|least) [^)]+)\)"
                        r" at (?P<where>[^;]+)(?:; (?P<spread>.+))?$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
TRAILER = re.compile(r"^Not a sign-off\. ")


class ResultError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ResultError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultError(f"{path}: not valid TOML ({error})") from None


def read_rows(path, root, seen=()):
    config = read_toml(path)
    rows = {}
    include = config.get("include")
    if include:
        included = root / include
        if included in seen:
            raise ResultError(f"{path}: includes {include} twice")
        rows.update(read_rows(included, root, seen + (included,)))
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise ResultError(f"{path}: a [[spec]] has no name or figure")
        rows[spec["name"]] = spec["figure"]
    return rows


def read_crossings(path):
    crossings = []
    for corner in read_toml(path).get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ResultError(f"{path}: a [[corner]] has no {key}")
        crossings.append({
            "name":    corner["name"],
            "process": corner["process"],
            "vdd":     corner["vdd"],
            "temp":    corner["temp"],
            "res":     corner.get("res", "typical"),
            "cap":     corner.get("cap", "typical"),
        })
    if not crossings:
        raise ResultError(f"{path}: holds no [[corner]]")
    return crossings


# ------------------------------------------------------------------------------
# One run's log
# ------------------------------------------------------------------------------

def read_exit(path):
    try:
        text = path.read_text(encoding="utf-8").strip()
    except FileNotFoundError:
        raise ResultError(f"{path}: missing, so the run did not finish") from None
    if not re.fullmatch(r"\d+", text):
        raise ResultError(f"{path}: garbled exit status {text!r}")
    return int(text)


def parse_figures(text):
    """Figures of one point, or None for a line that is not all figures.

    signoff prints 'none' for a measure that its bench lists in may_fail,
    which the datasheet shows as such, and LOW..HIGH for a figure that a
    bench prints more than once in a run."""
    figures = []
    for piece in text.split(", "):
        match = FIGURE.match(piece)
        if not match:
            return None
        if match["value"] != "none":
            ends = match["value"].split("..")
            if len(ends) > 2:
                return None
            try:
                [float(end) for end in ends]
            except ValueError:
                return None
        figures.append([match["name"], match["value"]])
    return figures


def parse_log(text, bench, crossing, figures_of):
    points, rows, problems = [], [], []
    prefix = f"{bench} {crossing}"

    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or TRAILER.match(line):
            continue

        row = ROW_LINE.match(line)
        if row:
            record = {"name": row["name"], "verdict": row["verdict"],
                      "figure": figures_of.get(row["name"], ""), "detail": row["detail"]}
            if row["verdict"] == "not measured":
                # the runs' own error lines came first, so repeat the detail only without them
                explained = any(point["error"] for point in points)
                problems.append(f"row {row['name']} not measured" + ("" if explained else f": {row['detail']}"))
            else:
                detail = ROW_DETAIL.match(row["detail"])
                if not detail:
                    problems.append(f"line {number}: unparsed row line {line!r}")
                    continue
                where = detail["where"].strip()
                record.update(value=detail["value"], unit=detail["unit"].strip(),
                              limit=detail["limit"],
                              point=where[len(crossing):].strip() if where.startswith(crossing) else where)
            rows.append(record)
            continue

        if line.startswith(prefix + " ") or line.startswith(prefix + ":"):
            head, separator, rest = line.partition(": ")
            point = head[len(prefix):].strip()
            if not separator or ":" in head:
                problems.append(f"line {number}: unparsed line {line!r}")
                continue
            figures = parse_figures(rest)
            if figures is None:
                points.append({"point": point, "figures": [], "error": rest})
                problems.append(f"{point}: {rest}" if point else rest)
            else:
                points.append({"point": point, "figures": figures, "error": None})
            continue

        problems.append(f"line {number}: unparsed line {line!r}")

    return points, rows, problems


def judge(exit_status, points, rows, problems):
    problems = list(problems)
    missed = any(row["verdict"] == "missed" for row in rows)
    if not any(point["figures"] for point in points):
        problems.append("no figure printed")
    if not rows:
        problems.append("no row verdict printed")
    if exit_status == 0 and missed:
        problems.append("signoff exited 0 with a missed row")
    if exit_status == 1 and not missed and not problems:
        problems.append("signoff exited 1 with every row met")
    if exit_status not in (0, 1):
        problems.append(f"signoff exited {exit_status}")
    if problems:
        return "failed", problems
    return ("missed" if missed else "met"), problems


def collect_run(runs, crossing, bench, figures_of):
    log_path = runs / crossing / f"{bench}.log"
    exit_status = read_exit(runs / crossing / f"{bench}.rc")
    try:
        text = log_path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise ResultError(f"{log_path}: missing, so the run did not finish") from None

    points, rows, problems = parse_log(text, bench, crossing, figures_of)
    status, problems = judge(exit_status, points, rows, problems)
    return {"crossing": crossing, "bench": bench, "log": str(log_path), "exit": exit_status,
            "status": status, "points": points, "rows": rows, "problems": problems,
            "extracted": read_extracted(runs / crossing / bench)}


def collect(config, benches, runs, root):
    crossings = read_crossings(config)
    figures_of = read_rows(config, root, (config,))
    results = [collect_run(runs, crossing["name"], bench, figures_of)
               for crossing in crossings for bench in benches]
    return {"config": str(config), "crossings": crossings, "benches": list(benches), "runs": results}


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

def load_results(path):
    try:
        results = json.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ResultError(f"{path}: missing; run `make crossings` first") from None
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: garbled, line {error.lineno} column {error.colno}: {error.msg}") from None

    def require(record, keys, where):
        if not isinstance(record, dict):
            raise ResultError(f"{path}: garbled, {where} is not a table")
        for key in keys:
            if key not in record:
                raise ResultError(f"{path}: garbled, {where} has no {key!r}")

    require(results, ("config", "crossings", "benches", "runs"), "the file")
    for crossing in results["crossings"]:
        require(crossing, ("name", "process", "vdd", "temp", "res", "cap"), "a crossing")
    for run in results["runs"]:
        require(run, ("crossing", "bench", "exit", "status", "points", "rows", "problems"), "a run")
        place = f"run {run['bench']} at {run['crossing']}"
        if run["status"] not in STATUSES:
            raise ResultError(f"{path}: garbled, {place} has status {run['status']!r}")
        for point in run["points"]:
            require(point, ("point", "figures", "error"), f"a point of {place}")
        for row in run["rows"]:
            require(row, ("name", "verdict", "figure") + (("value", "unit", "limit", "point")
                                                          if row.get("verdict") == "missed" else ()),
                    f"a row of {place}")

    expected = {(crossing["name"], bench) for crossing in results["crossings"] for bench in results["benches"]}
    present = {(run["crossing"], run["bench"]) for run in results["runs"]}
    missing = sorted(expected - present)
    if missing:
        crossing, bench = missing[0]
        raise ResultError(f"{path}: no result for {bench} at {crossing}, and {len(missing) - 1} more"
                          if len(missing) > 1 else f"{path}: no result for {bench} at {crossing}")
    return results


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def list_table(header, body, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for record in [header] + body:
        for column, cell in enumerate(record):
            mark = "*" if column == 0 else " "
            lines.append(f"{indent}   {mark} - {cell}".rstrip())
    return lines


def passives(crossing):
    if crossing["res"] == crossing["cap"]:
        return crossing["res"]
    return f"res {crossing['res']}, cap {crossing['cap']}"


def paragraph(text, first="", rest=""):
    return textwrap.wrap(text, 78, initial_indent=first, subsequent_indent=rest,
                         break_long_words=False, break_on_hyphens=False)


def heading(text, mark):
    return [text, mark * len(text), ""]


def bench_section(number, bench, runs):
    figure_names = []
    for run in runs:
        for point in run["points"]:
            for name, _ in point["figures"]:
                if name not in figure_names:
                    figure_names.append(name)
    swept = any(point["point"] for run in runs for point in run["points"])

    header = ["Crossing"] + (["Point"] if swept else []) + [f"``{name}``" for name in figure_names] + ["Rows"]
    body = []
    for run in runs:
        verdicts = ", ".join(f"{row['name']} {row['verdict']}" for row in run["rows"])
        if run["status"] == "failed":
            verdicts = f"{verdicts}, run failed" if verdicts else "run failed"
        points = run["points"] or [{"point": "", "figures": [], "error": None}]
        for index, point in enumerate(points):
            values = dict(point["figures"])
            cells = [run["crossing"]] + ([point["point"]] if swept else [])
            cells += [values.get(name, "none") for name in figure_names]
            cells.append(verdicts if index == 0 else "")
            body.append(cells)

    block = BLOCKS.get(bench)
    about = f"The {bench} testbench covers {block}. " if block else ""
    lines = heading(f"2.{number} {bench}", "-")
    lines += paragraph(f"{about}Its figures and row verdicts at each crossing are listed below.")
    lines.append("")
    return lines + list_table(header, body) + [""]


def finding(run):
    place = f"``{run['bench']}`` at {run['crossing']}"
    if run["status"] == "failed":
        return paragraph(f"{place} failed: {'; '.join(run['problems'])}.", "- ", "  ")
    lines = []
    for row in run["rows"]:
        if row["verdict"] != "missed":
            continue
        where = f" at {row['point']}" if row.get("point") else ""
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines += paragraph(f"{place} missed row {row['name']} with ``{row['figure']}`` = {row['value']}{unit}"
                           f"{where} ({row['limit']}{unit}).", "- ", "  ")
    return lines


def netlist(runs):
    """Where the runs' figures come from: the schematic, with the cells that
    they simulated from their extraction."""
    sets = {tuple(run.get("extracted", [])) for run in runs}
    if sets == {()}:
        return "on the schematic (transistor level)"
    if len(sets) == 1:
        cells = ", ".join(sets.pop())
        return f"on the schematic (transistor level) with {cells} simulated from its extracted layout"
    cells = ", ".join(sorted({cell for group in sets for cell in group}))
    return (f"on the schematic (transistor level), some runs with {cells} simulated from the "
            f"extracted layout and some without")


def render(results):
    crossings = results["crossings"]
    runs = results["runs"]
    counts = {status: sum(run["status"] == status for run in runs) for status in STATUSES}

    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst -- testbenches at the crossings of the corners",
        ".. " + "=" * 78,
        ".. Generated by tools/crossings.py from the results of `make crossings`. Do not edit.",
        "",
    ]
    lines += ["=" * 40, "mudsense at the crossings of the corners", "=" * 40, ""]

    lines += heading("1. Crossings", "=")
    lines += paragraph(f"Each block's shortest testbench of ``signoff/mudsense.toml`` was run once by "
                       f"``make crossings`` {netlist(runs)}, without mismatch samples, "
                       f"at the {len(crossings)} crossings of process, supply, temperature and passives "
                       f"that the five locked corners leave out. They are defined in "
                       f"``{results['config']}`` and listed below.")
    lines.append("")
    body = [[crossing["name"], crossing["process"], f"{crossing['vdd']:g}", f"{crossing['temp']:g}",
             passives(crossing)] for crossing in crossings]
    lines += list_table(["Crossing", "Process", "VIN (V)", "Temperature (C)", "Resistors and capacitors"], body)
    lines.append("")
    if any(crossing["process"] in ("sf", "fs") for crossing in crossings):
        lines += paragraph("Note that the kit's sf corner makes the g5v0d10v5 NMOS fast and the g5v0d10v5 "
                           "PMOS slow, and its fs corner the reverse, although the head of its "
                           "sky130.lib.spice describes them the other way round. The native NMOS has no "
                           "process corner.")
        lines.append("")

    lines += heading("2. Results", "=")
    lines += paragraph("A row verdict is signoff's own, for the worst point of the run. A figure that a "
                       "run did not print, or a measure that its testbench may fail, is shown as none.")
    lines.append("")
    for number, bench in enumerate(results["benches"], start=1):
        lines += bench_section(number, bench, [run for run in runs if run["bench"] == bench])

    lines += heading("3. Misses and failures", "=")
    lines += paragraph(f"Of the {len(runs)} runs, {counts['met']} met every row, {counts['missed']} missed "
                       f"a row and {counts['failed']} failed.")
    lines.append("")
    findings = [line for run in runs if run["status"] != "met" for line in finding(run)]
    if findings:
        lines.append("The misses and failures are listed below.")
        lines.append("")
        lines += findings
    else:
        lines.append("No row was missed and no run failed.")
    lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the crossing names of a configuration")
    corners.add_argument("config")

    gather = commands.add_parser("collect", help="read every run's log into one results file")
    gather.add_argument("config")
    gather.add_argument("runs")
    gather.add_argument("results")
    gather.add_argument("--benches", required=True)
    gather.add_argument("--root", default=".")

    doc = commands.add_parser("doc", help="write the datasheet from a results file")
    doc.add_argument("results")
    doc.add_argument("output")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "corners":
            print(" ".join(crossing["name"] for crossing in read_crossings(arguments.config)))

        elif arguments.command == "collect":
            benches = arguments.benches.split()
            if not benches:
                raise ResultError("no testbench given")
            results = collect(pathlib.Path(arguments.config), benches, pathlib.Path(arguments.runs),
                              pathlib.Path(arguments.root))
            output = pathlib.Path(arguments.results)
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(json.dumps(results, indent=1) + "\n", encoding="utf-8")

        else:
            results = load_results(arguments.results)
            pathlib.Path(arguments.output).write_text(render(results), encoding="utf-8")
            runs = results["runs"]
            counts = ", ".join(f"{sum(run['status'] == status for run in runs)} {status}" for status in STATUSES)
            print(f"crossings: {len(runs)} runs, {counts}")
    except ResultError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
