# ==============================================================================
# logic.py -- random and reset testbenches of the test mux sequencer
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mudsense_ctl.sv"
RANDOM_BENCH = ROOT / "rtl" / "tb" / "mudsense_ctl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "mudsense_ctl_reset_tb.sv"
TOOLS = ("verilator", "iverilog", "vvp")

_COUNT = re.compile(r"(\w+) = (\S+)")


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def parse_verdict(text, bench, count_name):
    """Return (failures, count) from a testbench's output.

    count_name is the line that says how much the bench checked (checks,
    samples). A missing, repeated, garbled or empty verdict raises ValueError.
    """
    found = {"failures": [], count_name: []}
    for line in text.splitlines():
        match = _COUNT.fullmatch(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
        elif line.strip().startswith(("failures", count_name)):
            raise ValueError(f"{bench}: garbled verdict line {line.strip()!r}")

    values = {}
    for name, tokens in found.items():
        if not tokens:
            raise ValueError(f"{bench}: no '{name} = N' line, the testbench did not finish")
        if len(tokens) > 1:
            raise ValueError(f"{bench}: {len(tokens)} '{name} = N' lines, expected one")
        if not re.fullmatch(r"[0-9]+", tokens[0]):
            raise ValueError(f"{bench}: garbled verdict '{name} = {tokens[0]}'")
        values[name] = int(tokens[0])
    if values[count_name] == 0:
        raise ValueError(f"{bench}: {count_name} = 0, the testbench checked nothing")
    return values["failures"], values[count_name]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log_name):
    """Run a tool in folder, keep its output in log_name and return its stdout."""
    result = subprocess.run([str(part) for part in command], cwd=folder,
                            capture_output=True, text=True, check=False)
    (folder / log_name).write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0:
        raise RuntimeError(f"{pathlib.Path(str(command[0])).name} exited with {result.returncode}, "
                           f"see {folder / log_name}")
    return result.stdout


def random_bench(folder):
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
         "--top-module", "mudsense_ctl_tb", "-Mdir", "random_obj", "-o", "mudsense_ctl_tb",
         RTL, RANDOM_BENCH], folder, "random_build.log")
    output = run([folder / "random_obj" / "mudsense_ctl_tb"], folder, "random.log")
    return parse_verdict(output, "random testbench", "checks")


def reset_bench(folder):
    run(["iverilog", "-g2012", "-o", "reset.vvp", RTL, RESET_BENCH], folder, "reset_build.log")
    output = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    return parse_verdict(output, "reset test", "samples")


def main(argv):
    if len(argv) > 1:
        folder = pathlib.Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        print("logic: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic: {', '.join(missing)} not on PATH", file=sys.stderr)
        return 1

    try:
        random_failures, checks = random_bench(folder)
        reset_failures, samples = reset_bench(folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"random testbench: {random_failures} failures in {checks} checks")
    print(f"reset test: {reset_failures} failures in {samples} samples")
    print(f"failures = {random_failures + reset_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
