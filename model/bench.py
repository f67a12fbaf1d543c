# ==============================================================================
# bench.py -- sense model fitted to the transistors at one corner
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from mudsense import headroom, spice
from model import sense

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "model.sp"

FIT_LOADS = ("0.2m", "2m", "5m", "15m", "20m")
HELD_OUT_LOAD = "10m"
LOADS = ("0.2m", "2m", "5m", "10m", "15m", "20m")
NOISE_LOADS = ("0.2m", "20m")
TEMPERATURES = (-40.0, 27.0, 85.0)
TRIM_TEMPERATURE = 27.0

NOISE_START_HZ = 100
NOISE_STOP_HZ = 1e6
NOISE_POINTS_PER_DECADE = 20
NOISE_POINTS = 4 * NOISE_POINTS_PER_DECADE + 1

SCHEMATIC_CORE = ("sense_core", "sense_replica", "ccii", "sense_res")
POLY_RESISTOR = "res_high_po"
POLY_ELEMENTS = ("rbody", "rhead")

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?nan|[+-]?inf", re.IGNORECASE)


def load_value(text):
    scale = {"m": 1e-3, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def load_tag(text):
    return text.replace(".", "p")


def reading_key(temperature, load):
    return round(temperature, 3), round(load * 1e6, 3)


def number(token, where):
    if not _NUMBER.fullmatch(token):
        raise ValueError(f"{where}: garbled value {token!r}")
    return float(token)


# ------------------------------------------------------------------------------
# Poly resistors of the netlist
# ------------------------------------------------------------------------------

def poly_resistors(cells, top="sense_chain", prefix="xdut"):
    """Paths of every res_high_po under the top, and those shorted as dummies.

    A wrapper of the kit (res_high_po_1p41 and the like) holds its resistor
    as x0. A dummy with both ends on one net carries no signal, so its noise
    is zero by construction and it is listed apart.
    """
    resistors, dummies = [], []

    def walk(name, path):
        if name not in cells:
            raise ValueError(f"the netlist has no subcircuit {name}")
        for instance, nets, model in cells[name]["instances"]:
            here = f"{path}.{instance.lower()}"
            kind = model.lower().removeprefix("sky130_fd_pr__")
            if kind.startswith(POLY_RESISTOR):
                body = here if kind == POLY_RESISTOR else f"{here}.x0"
                (dummies if nets[0].lower() == nets[1].lower() else resistors).append(body)
            elif model in cells:
                walk(model, here)

    walk(top, prefix)
    return resistors, dummies


def read_cells(netlist_text):
    cells = headroom.read_subckts(netlist_text)
    cells.update(headroom.read_subckts(CIRCUIT.read_text(encoding="utf-8")))
    if "sense_core" not in cells:
        for name in SCHEMATIC_CORE:
            cells.update(headroom.read_subckts((ROOT / "ip" / f"{name}.sp").read_text(encoding="utf-8")))
    return cells


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def run_temperatures(corner_temperature, agreement_only=False):
    if agreement_only:
        return [corner_temperature]
    return sorted(set(TEMPERATURES) | {corner_temperature})


def control_block(corner_temperature, agreement_only=False):
    temperatures = run_temperatures(corner_temperature, agreement_only)
    lines = [".control", "set num_threads=1",
             "* .noise needs the sparse solver, KLU breaks it",
             "option sparse"]
    for temperature in temperatures:
        lines += [f"option temp = {temperature:g}", f"foreach load {' '.join(LOADS)}",
                  "  alter ILOAD dc = $load", "  op",
                  "  let load_a = $load", "  let sense_v = v(vsns)", "  let sense_i = i(vmeter)",
                  "  let out_v = v(vout)", "  let load_i = i(vload)",
                  f'  echo "reading {temperature:g} $&load_a $&sense_v $&sense_i $&out_v $&load_i"',
                  "  destroy", "end"]
        if temperature != corner_temperature or agreement_only:
            continue
        for load in NOISE_LOADS:
            tag = load_tag(load)
            lines += [f"alter ILOAD dc = {load}",
                      f"noise v(vsns) iload dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} "
                      f"{NOISE_STOP_HZ:g} 1",
                      f"print all > noise_totals_{tag}.txt",
                      "setplot previous",
                      f"wrdata noise_spectrum_{tag}.txt onoise_spectrum",
                      "destroy all"]
    lines += [f"option temp = {corner_temperature:g}", 'echo "deck done"', ".endc", ".end"]
    return "\n".join(lines)


def build_deck(header, netlist, cells, corner_temperature, agreement_only=False):
    return "\n".join(["mudsense model testbench", f".include {header}", f".include {netlist}"]
                     + spice.bench_circuit(CIRCUIT, cells)
                     + [control_block(corner_temperature, agreement_only)]) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def parse_readings(text, temperatures):
    """{(temperature, load in A): VSNS} from the deck's reading lines, every one present."""
    readings = {}
    for number_, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "reading":
            continue
        where = f"ngspice output line {number_}"
        if len(fields) != 7:
            raise ValueError(f"{where}: garbled reading {line.strip()!r}")
        temperature, load, vsns, isense, vout, iload = (number(field, where) for field in fields[1:])
        if not all(math.isfinite(value) for value in (temperature, load, vsns, isense, vout, iload)):
            raise ValueError(f"{where}: a reading is not finite: {line.strip()!r}")
        if abs(iload - load) > 1e-9 or isense <= 0 or not 1.7 < vout < 1.9:
            raise ValueError(f"{where}: implausible operating point {line.strip()!r}")
        key = reading_key(temperature, load)
        if key in readings:
            raise ValueError(f"{where}: a second reading at {load * 1e3:g} mA and {temperature:g} C")
        readings[key] = vsns

    for temperature in temperatures:
        for load in LOADS:
            if reading_key(temperature, load_value(load)) not in readings:
                raise ValueError(f"no reading at {load}A and {temperature:g} C")
    return readings


def parse_totals(path):
    """{vector: value} of ngspice's integrated noise, as printed by 'print all'."""
    totals = {}
    text = pathlib.Path(path).read_text(encoding="utf-8")
    for number_, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}:{number_}: garbled noise total {line.strip()!r}")
        totals[match.group(1).lower()] = number(match.group(2), f"{path}:{number_}")
    if "onoise_total" not in totals:
        raise ValueError(f"{path}: no onoise_total")
    return totals


def parse_spectrum(path):
    """Frequency and output noise density columns of a wrdata file."""
    rows = []
    text = pathlib.Path(path).read_text(encoding="utf-8")
    for number_, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number_}: garbled spectrum line {line.strip()!r}")
        rows.append([number(field, f"{path}:{number_}") for field in fields])
    if len(rows) != NOISE_POINTS:
        raise ValueError(f"{path}: {len(rows)} spectrum points, expected {NOISE_POINTS}")
    frequency, density = np.array(rows).T
    return frequency, density


def check_resistor_noise(totals, resistors):
    """Problems with the thermal noise of the listed resistors and with the total."""
    problems = []
    if not math.isfinite(totals["onoise_total"]) or totals["onoise_total"] <= 0:
        problems.append(f"onoise_total is {totals['onoise_total']}")
    if not resistors:
        problems.append("no res_high_po in the netlist")
    for path in resistors:
        for element in POLY_ELEMENTS:
            name = f"onoise_total_r.{path}.{element}"
            value = totals.get(name)
            if value is None:
                problems.append(f"{name} is missing")
            elif not math.isfinite(value) or value <= 0:
                problems.append(f"{name} is {value}")
    return problems


def unread_devices(totals):
    """Device totals that are not finite, such as a fully-on switch's negative thermal noise."""
    parts = re.compile(r"\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])$|_(thermal|1overf)$")
    return sorted(name.removeprefix("onoise_total").lstrip("._")
                  for name, value in totals.items()
                  if name.startswith("onoise_total") and name != "onoise_total"
                  and not math.isfinite(value) and not parts.search(name))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _at(readings, temperature, loads):
    currents = np.array([load_value(load) for load in loads])
    return currents, np.array([readings[reading_key(temperature, current)] for current in currents])


def agreement_figures(readings, corner_temperature):
    """The fit at the corner's temperature and its agreement at the held-out load."""
    transfer = sense.fit_transfer(*_at(readings, corner_temperature, FIT_LOADS))
    held_out = load_value(HELD_OUT_LOAD)
    transistor_error = float(sense.sense_error_pct_fs(held_out, readings[reading_key(corner_temperature, held_out)]))
    model_error = float(sense.sense_error_pct_fs(held_out, transfer.vsns(held_out)))
    return {
        "agree_10ma_pct_fs": abs(model_error - transistor_error),
        "transistor_err_10ma_pct_fs": transistor_error,
        "model_err_10ma_pct_fs": model_error,
        "gain_error_pct_fs": 100 * transfer.gain_error,
        "offset_pct_fs": 100 * transfer.offset,
        "bend_pct_fs": 100 * transfer.bend,
    }


def figures(readings, noise_rms, corner_temperature):
    """The printed figures, from the readings and the integrated noise at each load."""
    def at(temperature, loads):
        return _at(readings, temperature, loads)

    transfers = {}
    for temperature in TEMPERATURES:
        transfers[temperature] = sense.fit_transfer(*at(temperature, LOADS))
    over_temperature = sense.fit_temperature(transfers)
    temperature_error = sense.temperature_error_pct_fs(
        over_temperature, np.linspace(0.2e-3, 20e-3, 199), np.linspace(-40, 85, 126), TRIM_TEMPERATURE)

    full_scale = load_value("20m")
    cold, typical, hot = (readings[reading_key(t, full_scale)] for t in TEMPERATURES)
    tc_ppm = (hot - cold) / typical / (TEMPERATURES[-1] - TEMPERATURES[0]) * 1e6

    return {
        **agreement_figures(readings, corner_temperature),
        "noise_0p2ma_uv": noise_rms["0.2m"] * 1e6,
        "noise_20ma_uv": noise_rms["20m"] * 1e6,
        "dr_db": sense.dynamic_range_db(list(noise_rms.values())),
        "temp_err_pct_fs": temperature_error,
        "vsns_tc_ppm_per_k": tc_ppm,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, header, netlist, corner_temperature, agreement_only=False):
    header_text = pathlib.Path(header).read_text(encoding="utf-8")
    if re.search(r"\bklu\b", header_text, re.IGNORECASE):
        raise ValueError("the header selects KLU, which breaks .noise")

    cells = read_cells(pathlib.Path(netlist).read_text(encoding="utf-8"))
    resistors, dummies = poly_resistors(cells)

    deck = folder / "model.sp"
    deck.write_text(build_deck(header, netlist, cells, corner_temperature, agreement_only), encoding="utf-8")
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, check=False)
    output = result.stdout + result.stderr
    (folder / "model.log").write_text(output, encoding="utf-8")
    if result.returncode != 0 or "Error:" in output or "deck done" not in result.stdout:
        raise RuntimeError("ngspice failed, see model.log")
    if "Using KLU" in output:
        raise RuntimeError("ngspice used KLU, which breaks .noise")

    readings = parse_readings(result.stdout, run_temperatures(corner_temperature, agreement_only))
    if agreement_only:
        return agreement_figures(readings, corner_temperature), resistors, dummies, []

    noise_rms, problems, unread = {}, [], set()
    for load in NOISE_LOADS:
        tag = load_tag(load)
        totals = parse_totals(folder / f"noise_totals_{tag}.txt")
        problems += [f"{load}A: {problem}" for problem in check_resistor_noise(totals, resistors)]
        unread.update(unread_devices(totals))
        noise_rms[load] = sense.integrated_noise(*parse_spectrum(folder / f"noise_spectrum_{tag}.txt"))
    if problems:
        raise ValueError("poly resistor noise: " + "; ".join(problems))

    return figures(readings, noise_rms, corner_temperature), resistors, dummies, sorted(unread)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--agreement"]):
        print("usage: python3 -m model.bench [--agreement]", file=sys.stderr)
        return 2
    agreement_only = arguments == ["--agreement"]

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2

    try:
        results, resistors, dummies, unread = run(folder, header, netlist, corner_temperature, agreement_only)
    except (OSError, ValueError, RuntimeError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    if not agreement_only:
        for name in unread:
            print(f"noise of {name} is not finite")
        print(f"poly_resistors_read = {len(resistors)}")
        print(f"poly_dummies_shorted = {len(dummies)}")
        print(f"noise_devices_unread = {len(unread)}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
