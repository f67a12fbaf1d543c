# ==============================================================================
# test_headroom.py -- device lookup and margin of the headroom testbench
# ==============================================================================

import pathlib

import pytest

from mudsense import headroom

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def schematic():
    subckts = {}
    for name in ("sense_core", "sense_replica", "ccii", "sense_res"):
        subckts.update(headroom.read_subckts((ROOT / "ip" / f"{name}.sp").read_text()))
    return subckts


def extracted():
    return headroom.read_subckts((CASES / "headroom_extracted.spice").read_text())


# netlists

def test_reads_continuation_and_parameters():
    subckts = headroom.read_subckts(
        ".subckt cell A B\nX1 A B\n+ C sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 $ note\n* X2 A A A x\n.ends\n")
    assert subckts["cell"]["ports"] == ["A", "B"]
    assert subckts["cell"]["instances"] == [("X1", ["A", "B", "C"], "sky130_fd_pr__nfet_g5v0d10v5")]


def test_garbled_instance_fails():
    with pytest.raises(ValueError, match="garbled"):
        headroom.read_subckts(".subckt cell A\nX1 w=1\n.ends\n")


# core devices

def test_schematic_core_keeps_hierarchy():
    resolved = dict(headroom.resolve_core({"ccii": {}}, schematic()))
    assert resolved["xconv.xmpi"] == [("xconv.xmpi", "pfet_g5v0d10v5")]
    assert resolved["xrep.xm1"] == [("xrep.xm1", "pfet_g5v0d10v5")]
    assert resolved["xconv.xmy"] == [("xconv.xmy", "nfet_05v0_nvt")]


def test_extracted_core_found_by_nets_either_way_round():
    resolved = dict(headroom.resolve_core(extracted(), schematic()))
    assert resolved["xrep.xm1"] == [("x0", "pfet_g5v0d10v5")]
    assert resolved["xconv.xmjd"] == [("x5", "pfet_g5v0d10v5")]
    assert resolved["xconv.xmpdc"] == [("x12", "pfet_g5v0d10v5"), ("x13", "pfet_g5v0d10v5")]
    assert resolved["xconv.xms2"] == [("x17", "nfet_g5v0d10v5")]
    assert resolved["xconv.xmy"] == [("x22", "nfet_05v0_nvt")]


def test_devices_on_one_gate_and_source_split_by_drain():
    resolved = dict(headroom.resolve_core(extracted(), schematic()))
    assert resolved["xconv.xmfs"] == [("x21", "nfet_g5v0d10v5")]
    assert resolved["xconv.xme"] == [("x20", "nfet_g5v0d10v5")]
    assert resolved["xconv.xmb7c"] == [("x27", "pfet_g5v0d10v5")]


def test_unnamed_net_stands_for_a_net_missing_from_the_extraction():
    resolved = dict(headroom.resolve_core(extracted(), schematic()))
    assert resolved["xconv.xms2"] == [("x17", "nfet_g5v0d10v5")]
    assert resolved["xconv.xms1"] == [("x15", "nfet_g5v0d10v5")]


def test_missing_device_resolves_to_nothing():
    cells = extracted()
    cells["sense_core"]["instances"] = [entry for entry in cells["sense_core"]["instances"]
                                        if entry[0] != "X0"]
    assert dict(headroom.resolve_core(cells, schematic()))["xrep.xm1"] == []


# margins

def test_least_margin_in_either_order():
    text = (CASES / "headroom_output.txt").read_text()
    margins, read, least = headroom.parse_output(text, 4)
    assert (read, least) == (4, 48.25)
    assert margins["xea.xmi1"] == 75.0
    reordered = "\n".join(reversed(text.splitlines()))
    assert headroom.parse_output(reordered, 4)[2] == 48.25


def test_unread_device_fails_the_margin():
    text = (CASES / "headroom_output.txt").read_text()
    assert headroom.parse_output(text, 5)[2] == -9999.0


def test_output_without_count_fails():
    with pytest.raises(ValueError, match="no device count"):
        headroom.parse_output("margin xea.xmi1 120.5\n", 1)
