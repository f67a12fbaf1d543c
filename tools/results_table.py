#!/usr/bin/env python3
# ==============================================================================
# results_table.py -- results tables of README and datasheet
# ==============================================================================

import csv
import pathlib
import sys
import tomllib

from extracted import read_extracted

CONFIGS = {
    "mudsense": [pathlib.Path("signoff/mudsense.limits.toml"), pathlib.Path("signoff/mudsense.toml")],
    "sense_core": [pathlib.Path("signoff/sense_core.limits.toml"), pathlib.Path("signoff/sense_core.toml")],
}
SOURCES = {"schematic": "schematic", "layout": "extracted layout"}
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
RST_BEGIN = ".. results: begin"
RST_END = ".. results: end"

FURTHER_BEGIN = ".. further: begin"
FURTHER_END = ".. further: end"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# figures that the testbenches print without a row of their own
FURTHER = [
    ("step", "sense_settle_us", "VSNS settling to 1 % FS after a 2 to 20 mA step with 1 us edges", "us"),
    ("release", "sense_settle_us", "VSNS settling to 1 % FS after a 20 to 0.2 mA release with 1 us edges", "us"),
    ("psrr", "psrr_1khz_0p2ma_db", "PSRR, VIN to VOUT, at 1 kHz and 0.2 mA", "dB"),
    ("psrr", "psrr_1khz_20ma_db", "PSRR, VIN to VOUT, at 1 kHz and 20 mA", "dB"),
    ("psrr", "psrr_1mhz_0p2ma_db", "PSRR, VIN to VOUT, at 1 MHz and 0.2 mA", "dB"),
    ("psrr", "psrr_1mhz_20ma_db", "PSRR, VIN to VOUT, at 1 MHz and 20 mA", "dB"),
    ("line", "fast_peak_pct", "VOUT peak on VIN steps of 2.4 to 3.6 V with 1 us edges, 0.2 and 20 mA", "%"),
    ("line", "fast_under_mv", "VOUT undershoot on the VIN step back with 1 us edges, 0.2 and 20 mA", "mV"),
    ("loop", "ugf_mhz", "regulation loop crossover, 0.2 and 20 mA", "MHz"),
    ("model", "noise_0p2ma_uv", "VSNS noise, 100 Hz to 1 MHz, at 0.2 mA, an estimate from .noise", "uV rms"),
    ("model", "noise_20ma_uv", "VSNS noise, 100 Hz to 1 MHz, at 20 mA, an estimate from .noise", "uV rms"),
    ("model", "vsns_tc_ppm_per_k", "VSNS temperature coefficient at 20 mA, -40 to 85 C", "ppm/K"),
    ("model", "gain_error_pct_fs", "model gain error g, fitted", "% FS"),
    ("model", "offset_pct_fs", "model offset o, fitted", "% FS"),
    ("model", "bend_pct_fs", "model bend b, fitted", "% FS"),
]

# rows whose figure is not a transistor simulation of its own
DERIVED = {"model": "model, fitted to ", "logic": "RTL", "flow": "routed controller"}


def read_rows(values_path):
    rows = {}
    with open(values_path, newline="", encoding="utf-8") as stream:
        for record in csv.DictReader(stream):
            rows.setdefault(record["row"], []).append(record)
    return rows


def read_status(table_path):
    status = {}
    for line in pathlib.Path(table_path).read_text(encoding="utf-8").splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def value_text(records):
    if not records:
        return "not run"
    samples = [record for record in records if "sample" in record["where"]]
    if samples:
        values = [float(record["value"]) for record in samples]
        count = len({record["where"].rsplit(" sample ", 1)[1] for record in samples})
        points = len(values) // count
        over = f"{count} samples" if points == 1 else f"{count} samples at {points} points each"
        return f"{min(values):.4g} to {max(values):.4g} over {over}"
    return ", ".join(f"{float(record['value']):.4g}" + (f" ({record['where'][3:]})" if record["where"] != "tt" else "")
                     for record in records)


def source_text(records, extracted, bench=""):
    kinds = sorted({record.get("netlist", "") for record in records})
    if not kinds or "" in kinds:
        return "not run"
    if bench in ("logic", "flow"):
        return DERIVED[bench]
    texts = []
    for kind in kinds:
        text = SOURCES.get(kind, kind)
        if kind == "schematic" and extracted:
            text += " with " + ", ".join(extracted) + " extracted"
        elif kind == "configured" and extracted:
            # a testbench of the drawn cells alone, as the configuration lists them
            text = "extracted layout of " + ", ".join(extracted)
        texts.append(text)
    if bench == "model":
        return DERIVED[bench] + " and ".join(texts)
    return " and ".join(texts)


def collect(values_paths):
    """One dict a row of every configuration, in the order of the files."""
    collected = []
    for values_path in values_paths:
        run_name = values_path.parent.parent.name
        specs = [spec for config in CONFIGS[run_name]
                 for spec in tomllib.loads(config.read_text(encoding="utf-8")).get("spec", [])]
        rows = read_rows(values_path)
        status = read_status(values_path.with_name("table.md"))
        # each bench's cells.spice files are read once, for all of its rows
        extracted = {}
        for spec in specs:
            bench = spec["figure"].split(".")[0]
            if bench not in extracted:
                extracted[bench] = read_extracted(values_path.parent / bench)
            records = rows.get(spec["name"], [])
            typical = [record for record in records if record["where"].split()[0] == "tt"]
            worst = max(records, key=lambda record: _badness(spec, float(record["value"])), default=None)
            collected.append({
                "name": spec["name"] + (" (stretch)" if spec.get("stretch") else ""),
                "figure": spec["figure"],
                "limit": limit_text(spec),
                "unit": spec.get("unit", ""),
                "typical": value_text(typical),
                "worst": f"{float(worst['value']):.4g} ({worst['where']})" if worst else "not run",
                "run": run_name,
                "source": source_text(records, extracted[bench], bench),
                "status": status.get(spec.get("about", ""), "not run"),
            })
    return collected


def build_table(values_paths, rows):
    lines = [
        "Figures from the signoff runs " + " and ".join(f"`{path.parent.parent.name}`" for path in values_paths)
        + ", at transistor level; written by tools/results_table.py from each run's "
        "spec/values.csv and spec/table.md. The Source column gives each row's netlist: the "
        "extracted layout, or the schematic with the cells that the row's testbench simulated "
        "from their extraction, read from the head of each run's cells.spice. signoff's status "
        "of a row of the whole circuit says 'on the schematic' because its other blocks are "
        "schematics.",
        "",
        "| Row | Figure | Limit | Unit | At tt | Worst corner | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['name']} | {row['figure']} | {row['limit']} | {row['unit']} "
                     f"| {row['typical']} | {row['worst']} | {row['source']} | {row['status']} |")
    return "\n".join(lines)


def build_rst_table(rows):
    lines = [
        "..",
        "   Generated by tools/results_table.py from the signoff runs' spec/values.csv;",
        "   do not edit between the results markers.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 8 6 18 18 8 16 8",
        "",
        "   * - Parameter (row)",
        "     - Limit",
        "     - Unit",
        "     - Typical (tt)",
        "     - Worst (corner)",
        "     - Run",
        "     - Source",
        "     - Status",
    ]
    for row in rows:
        lines += [f"   * - {row['name']}", f"     - {row['limit']}", f"     - {row['unit'] or '-'}",
                  f"     - {row['typical']}", f"     - {row['worst']}", f"     - {row['run']}",
                  f"     - {row['source']}", f"     - {row['status']}"]
    return "\n".join(lines)


def printed_figures(spec_dir, bench, name):
    """{corner: [values]} of a figure that a testbench printed, nominal runs only."""
    found = {}
    for folder in sorted((spec_dir / bench).glob("*")):
        corner = folder.name.split("_iload_")[0]
        if corner not in CORNERS:
            continue
        for log_name in ("run.log", "command.log"):
            log = folder / log_name
            if not log.is_file():
                continue
            for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
                fields = line.split("=")
                if len(fields) == 2 and fields[0].strip() == name:
                    try:
                        found.setdefault(corner, []).append(float(fields[1]))
                    except ValueError:
                        raise ValueError(f"{log}: unparsed line {line.strip()!r}") from None
    return found


def build_further_table(spec_dir):
    lines = [
        "..",
        "   Generated by tools/results_table.py from the testbenches' logs of the",
        "   signoff run mudsense; do not edit between the further markers.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 46 10 16 16 12",
        "",
        "   * - Figure",
        "     - Unit",
        "     - tt",
        "     - Range over the five corners",
        "     - Testbench",
    ]
    for bench, name, label, unit in FURTHER:
        found = printed_figures(spec_dir, bench, name)
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise ValueError(f"{bench}.{name} was not printed at {', '.join(missing)}")
        values = [value for corner in CORNERS for value in found[corner]]
        typical = ", ".join(f"{value:.4g}" for value in found["tt"])
        lines += [f"   * - {label}", f"     - {unit}", f"     - {typical}",
                  f"     - {min(values):.4g} to {max(values):.4g}", f"     - {bench}"]
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    document = path.read_text(encoding="utf-8")
    if begin not in document or end not in document:
        raise ValueError(f"{path} has no results markers")
    head, rest = document.split(begin, 1)
    tail = rest.split(end, 1)[1]
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}", encoding="utf-8")


def _badness(spec, value):
    if "max" in spec:
        return value - spec["max"]
    return spec["min"] - value


def main(argv):
    if len(argv) < 3:
        print("usage: results_table.py VALUES_CSV [VALUES_CSV ...] README [DATASHEET]", file=sys.stderr)
        return 2
    documents = [pathlib.Path(arg) for arg in argv[1:] if not arg.endswith(".csv")]
    values_paths = [pathlib.Path(arg) for arg in argv[1:] if arg.endswith(".csv")]
    if not values_paths or not 1 <= len(documents) <= 2:
        print("usage: results_table.py VALUES_CSV [VALUES_CSV ...] README [DATASHEET]", file=sys.stderr)
        return 2
    for values_path in values_paths:
        if not values_path.is_file():
            print(f"results_table: {values_path} is missing; run signoff first", file=sys.stderr)
            return 1
        if values_path.parent.parent.name not in CONFIGS:
            print(f"results_table: no configuration for the run {values_path.parent.parent.name}",
                  file=sys.stderr)
            return 1

    try:
        rows = collect(values_paths)
        replace_between(documents[0], BEGIN, END, build_table(values_paths, rows))
        if len(documents) == 2:
            replace_between(documents[1], RST_BEGIN, RST_END, build_rst_table(rows))
            replace_between(documents[1], FURTHER_BEGIN, FURTHER_END,
                            build_further_table(values_paths[0].parent))
    except ValueError as failure:
        print(f"results_table: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
