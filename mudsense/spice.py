# ==============================================================================
# spice.py -- SPICE netlist lines and testbench circuits
# ==============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def bench_circuit(path, cells):
    """A testbench circuit's lines after its title, for a deck that a command writes.

    $ROOT becomes the project's root, and the include of the sense core's
    schematic is dropped where the netlist holds the extracted core.
    """
    circuit = pathlib.Path(path).read_text(encoding="utf-8").replace("$ROOT", str(ROOT))
    kept = []
    for line in circuit.splitlines()[1:]:
        if line.lower().startswith(".include") and "sense_core.sp" in line and "sense_core" in cells:
            continue
        kept.append(line)
    return kept
