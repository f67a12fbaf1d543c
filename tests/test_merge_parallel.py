# ==============================================================================
# test_merge_parallel.py -- merging the parallel fingers of an extraction
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import merge_parallel  # noqa: E402  (the tools folder first)

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_either_way_round_merge_with_summed_junctions():
    merged = merge_parallel.merge(
        ".subckt cell A B G VIN\n"
        f"X1 A G B VIN {PFET} ad=2 as=6 pd=10 ps=30 w=20 l=4\n"
        f"X2 B G A VIN {PFET} ad=6 as=2 pd=30 ps=10 w=20 l=4\n"
        f"X3 A G B VIN {PFET} ad=4 as=6 pd=20 ps=30 w=20 l=4\n"
        "C1 A B 1f\n.ends\n")
    rows = devices(merged)
    assert len(rows) == 1
    fields = rows[0]
    assert fields[:6] == ["X1", "A", "G", "B", "VIN", PFET]
    # drain A: 2 + 2 + 4 over three fingers, source B: 6 + 6 + 6
    assert "ad=2.66667" in fields and "as=6" in fields and "pd=13.3333" in fields and "ps=30" in fields
    assert "mult=3" in fields and "m=3" in fields
    assert "C1 A B 1f" in merged and merged.index(".subckt") < merged.index("X1") < merged.index(".ends")


def test_other_width_gate_or_pair_stays_apart():
    merged = merge_parallel.merge(
        f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=10 l=2\n"
        f"X2 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=5 l=2\n"
        f"X3 A H B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=10 l=2\n"
        f"X4 A G C VSS {NFET} ad=1 as=1 pd=1 ps=1 w=10 l=2\n")
    assert [row[0] for row in devices(merged)] == ["X1", "X2", "X3", "X4"]


def test_counts_add_and_suffixes_scale():
    merged = merge_parallel.merge(
        f"X1 A G B VSS {NFET} ad=1 as=1 pd=2k ps=2 w=10 l=2 m=2 mult=2\n"
        f"X2 A G B VSS {NFET} ad=1 as=1 pd=2000 ps=2 w=10 l=2\n")
    fields = devices(merged)[0]
    assert "m=3" in fields and "mult=3" in fields and "pd=2000" in fields


def test_shorted_dummies_split_their_net():
    merged = merge_parallel.merge(
        f"X1 VIN VIN VIN VIN {PFET} ad=2 as=4 pd=2 ps=4 w=25 l=8\n"
        f"X2 VIN VIN VIN VIN {PFET} ad=2 as=4 pd=2 ps=4 w=25 l=8\n")
    fields = devices(merged)[0]
    assert "ad=3" in fields and "as=3" in fields and "m=2" in fields


def test_resistors_and_capacitors_pass_through():
    text = ("X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=10\n"
            "X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=29 w=29\n")
    assert merge_parallel.merge(text) == text


@pytest.mark.parametrize("line, message", [
    (f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=ten l=2", "not a number"),
    (f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w= l=2", "garbled"),
    (f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 w=10 l=2", "has no ps"),
    (f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=10 l=2 m=2 mult=1", "differ"),
    (f"X1 A G B VSS {NFET} ad=1 as=1 pd=1 ps=1 w=10 l=2 nf=2", "does not carry"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(ValueError, match=message):
        merge_parallel.merge(line + "\n")


def test_netlist_without_transistors_fails(tmp_path, monkeypatch):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A\n.ends\n", encoding="utf-8")
    monkeypatch.setattr(sys, "argv", ["merge_parallel.py", str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merge_parallel.main()
