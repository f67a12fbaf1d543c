# ==============================================================================
# headroom.py -- Vds less Vdsat of the devices that must stay saturated
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

from mudsense import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "benches" / "headroom.sp"
CORE_FILE = ROOT / "ip" / "sense_core.sp"

# regulation loop devices, by path under the top and kit device
LOOP_DEVICES = [
    ("xea.xmi1", "nfet_05v0_nvt"), ("xea.xmi2", "nfet_05v0_nvt"),
    ("xea.xmt1", "nfet_g5v0d10v5"), ("xea.xmt2", "nfet_g5v0d10v5"),
    ("xea.xmf1", "pfet_g5v0d10v5"), ("xea.xmf2", "pfet_g5v0d10v5"),
    ("xea.xmc1", "pfet_g5v0d10v5"), ("xea.xmc2", "pfet_g5v0d10v5"),
    ("xea.xmls", "pfet_g5v0d10v5"),
    ("xea.xmnc1", "nfet_g5v0d10v5"), ("xea.xmnc2", "nfet_g5v0d10v5"),
    ("xea.xmm1", "nfet_g5v0d10v5"), ("xea.xmm2", "nfet_g5v0d10v5"),
    ("xea.xmn1c", "nfet_g5v0d10v5"), ("xea.xmn1", "nfet_g5v0d10v5"),
    ("xea.xmn2", "nfet_g5v0d10v5"),
    ("xea.xmp1c", "pfet_g5v0d10v5"), ("xea.xmp1", "pfet_g5v0d10v5"),
    ("xbuf.xmn3", "nfet_05v0_nvt"), ("xbuf.xmn2", "nfet_g5v0d10v5"),
    ("xpass.xm1", "pfet_g5v0d10v5"),
]

# sense core devices, by instance in sense_core and device in its block
CORE_DEVICES = [("XREP", "XM1")] + [("XCONV", name) for name in (
    "XMJX", "XMJXC", "XMJC", "XMJCC", "XMJD", "XMJDC",
    "XMPI", "XMPIC", "XMPZ", "XMPZC", "XMPD", "XMPDC", "XMF",
    "XMS1", "XMSC1", "XMS2", "XMSC2", "XMK", "XMKC", "XME", "XMFS", "XMY",
    "XMB1", "XMB3", "XMB5", "XMB7", "XMB7C")]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def read_subckts(text):
    """Return {subckt: {"ports": [...], "instances": [(name, nets, model)]}}, names as written."""
    lines = spice.logical_lines(text)

    subckts = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"garbled subcircuit line {line!r}")
            current = {"ports": fields[2:], "instances": []}
            subckts[fields[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise ValueError(f"garbled instance line {line!r}")
            current["instances"].append((fields[0], positional[:-1], positional[-1]))
    return subckts


def _kit_device(model):
    return model.lower().removeprefix("sky130_fd_pr__")


def resolve_core(cells, schematic):
    """Map each core device to the paths that simulate it, under the core instance.

    cells holds the subcircuits that the run simulates and schematic those of
    the project's own files. A schematic core keeps its hierarchy; an
    extracted core is flat, so its devices are found by their drain, gate and
    source nets, either way round.
    """
    core = schematic.get("sense_core")
    if core is None:
        raise ValueError("the schematic has no sense_core")
    blocks = {name.upper(): (nets, model) for name, nets, model in core["instances"]}

    # LVS cannot name a net that a symmetry leaves ambiguous (the sink units'
    # two degeneration nodes), so a schematic net missing from the extraction
    # matches any net that the extraction leaves unnamed.
    extracted = set()
    if "sense_core" in cells:
        extracted = {net.lower() for _, nets, _ in cells["sense_core"]["instances"] for net in nets}
    known = set()

    resolved = []
    for block_instance, device in CORE_DEVICES:
        if block_instance not in blocks:
            raise ValueError(f"sense_core has no instance {block_instance}")
        block_nets, block_name = blocks[block_instance]
        block = schematic.get(block_name)
        if block is None:
            raise ValueError(f"the schematic has no subcircuit {block_name}")
        found = [entry for entry in block["instances"] if entry[0].upper() == device]
        if len(found) != 1:
            raise ValueError(f"{block_name} has no device {device}")
        _, device_nets, model = found[0]
        role = f"{block_instance.lower()}.{device.lower()}"

        if "sense_core" not in cells or "ccii" in cells:
            resolved.append((role, [(role, _kit_device(model))]))
            continue

        # block nets as the flat core names them
        ports = dict(zip(block["ports"], block_nets))
        def flat(net):
            if net in ports:
                return ports[net].lower()
            return f"{block_instance.lower()}_{net.lower()}"
        resolved.append((role, [flat(net) for net in device_nets[:3]], _kit_device(model)))
        known.update(flat(net) for _, nets, _ in block["instances"] for net in nets)

    if "sense_core" not in cells or "ccii" in cells:
        return resolved

    def same(schematic_net, extracted_net):
        if schematic_net in extracted:
            return schematic_net == extracted_net
        return extracted_net not in known

    found = []
    for role, (drain, gate, source), kind in resolved:
        paths = []
        for name, nets, flat_model in cells["sense_core"]["instances"]:
            lowered = [net.lower() for net in nets[:3]]
            if _kit_device(flat_model) != kind or not same(gate, lowered[1]):
                continue
            if ((same(drain, lowered[0]) and same(source, lowered[2]))
                    or (same(drain, lowered[2]) and same(source, lowered[0]))):
                paths.append((name.lower(), kind))
        found.append((role, paths))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def control_block(devices):
    """ngspice commands that print one margin a device and the least of them."""
    lines = [".control", "set num_threads=1", "op", "let least = 1e6", "let found = 0"]
    for label, path, kind in devices:
        probe = f"@m.xdut.{path}.msky130_fd_pr__{kind}"
        lines += [
            "let vds = 1e9", "let vdsat = 1e9",
            f"let vds = {probe}[vds]", f"let vdsat = {probe}[vdsat]",
            "if vds < 1e8 & vdsat < 1e8",
            "  let found = found + 1",
            "  let margin = 1000*(abs(vds) - abs(vdsat))",
            f'  echo "margin {label} $&margin"',
            "  if margin < least", "    let least = margin", "  end",
            "end",
        ]
    lines += ['echo "devices_read = $&found"', ".endc", ".end"]
    return "\n".join(lines)


def build_deck(header, netlist, cells, devices):
    return "\n".join(["mudsense headroom testbench", f".include {header}", f".include {netlist}"]
                     + spice.bench_circuit(CIRCUIT, cells) + [control_block(devices)]) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def parse_output(text, listed):
    """Least margin in mV a device, devices read and the least margin of all.

    A device that ngspice could not read fails the least margin.
    """
    margins = {}
    read = None
    for line in text.splitlines():
        match = re.fullmatch(r"margin (\S+) (\S+)", line.strip())
        if match:
            value = float(match.group(2))
            margins[match.group(1)] = min(value, margins.get(match.group(1), value))
        match = re.fullmatch(r"devices_read = (\S+)", line.strip())
        if match:
            read = int(float(match.group(1)))
    if read is None:
        raise ValueError("ngspice printed no device count")
    if read != listed or not margins:
        return margins, read, -9999.0
    return margins, read, min(margins.values())


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"headroom: {missing} is not set", file=sys.stderr)
        return 2

    cells = read_subckts(pathlib.Path(netlist).read_text(encoding="utf-8"))
    schematic = {}
    for name in ("sense_core", "sense_replica", "ccii", "sense_res"):
        schematic.update(read_subckts((ROOT / "ip" / f"{name}.sp").read_text(encoding="utf-8")))

    devices = [(path, path, kind) for path, kind in LOOP_DEVICES]
    missing = 0
    for role, paths in resolve_core(cells, schematic):
        if not paths:
            print(f"headroom: no device of the netlist is {role}")
            missing += 1
        devices += [(role, f"xcore.{path}", kind) for path, kind in paths]

    deck = folder / "headroom.sp"
    deck.write_text(build_deck(header, netlist, cells, devices), encoding="utf-8")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, check=False)
    (folder / "headroom.log").write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0 or "Error:" in result.stdout + result.stderr:
        print("headroom: ngspice failed, see headroom.log", file=sys.stderr)
        return 1

    margins, read, least = parse_output(result.stdout, len(devices))
    if missing:
        least = -9999.0
    for label in sorted(margins, key=margins.get)[:5]:
        print(f"margin of {label}: {margins[label]:.3f} mV")
    print(f"devices_listed = {len(devices)}")
    print(f"devices_read = {read}")
    print(f"min_margin_mv = {least:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
