# ==============================================================================
# test_logic.py -- verdicts and failed runs of the logic bench
# ==============================================================================

import pathlib
import stat
import sys

import pytest

from mudsense import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def fake_tool(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n", encoding="utf-8")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


# verdicts

def test_random_fault_count():
    assert logic.parse_verdict(case("logic_random_fault.txt"), "random", "checks") == (26844, 201276)


def test_reset_pass_count():
    assert logic.parse_verdict(case("logic_reset_pass.txt"), "reset", "samples") == (0, 8601)


def test_unfinished_bench_fails():
    with pytest.raises(ValueError, match="no 'failures = N' line"):
        logic.parse_verdict(case("logic_random_unfinished.txt"), "random", "checks")


def test_garbled_verdict_fails():
    with pytest.raises(ValueError, match="garbled verdict 'failures = none'"):
        logic.parse_verdict(case("logic_reset_garbled.txt"), "reset", "samples")


def test_repeated_verdict_fails():
    with pytest.raises(ValueError, match="2 'failures = N' lines"):
        logic.parse_verdict(case("logic_reset_twice.txt"), "reset", "samples")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(ValueError, match="checked nothing"):
        logic.parse_verdict(case("logic_random_empty.txt"), "random", "checks")


def test_wrong_count_name_fails():
    with pytest.raises(ValueError, match="no 'samples = N' line"):
        logic.parse_verdict(case("logic_random_fault.txt"), "random", "samples")


# failed runs

def test_crashed_tool_raises(tmp_path):
    with pytest.raises(RuntimeError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash.log")
    assert (tmp_path / "crash.log").exists()


def test_missing_tool_gives_no_verdict(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "not on PATH" in captured.err
    assert "failures" not in captured.out


def test_compile_error_gives_no_verdict(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "verilator", "echo '%Error: syntax error'; exit 1")
    fake_tool(tools, "iverilog", "exit 0")
    fake_tool(tools, "vvp", "exit 0")
    monkeypatch.setenv("PATH", str(tools))
    assert logic.main(["logic", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "verilator exited with 1" in captured.err
    assert "failures" not in captured.out


def test_bench_without_verdict_fails(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "verilator", "mkdir -p random_obj\n"
              "printf '#!/bin/sh\\necho cycles = 5\\n' > random_obj/mudsense_ctl_tb\n"
              "chmod +x random_obj/mudsense_ctl_tb")
    fake_tool(tools, "iverilog", "exit 0")
    fake_tool(tools, "vvp", "exit 0")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert logic.main(["logic", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "random testbench: no 'failures = N' line" in captured.err
    assert "failures" not in captured.out
