#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "hebrailamp_calibration.sv"

# Each testbench ends by printing its own count on a line "NAME = N".
TESTBENCHES = {
    "failures": ROOT / "tests" / "logic" / "hebrailamp_calibration_tb.sv",
    "reset_unknowns": ROOT / "tests" / "logic" / "hebrailamp_calibration_reset_tb.sv",
}
SHOWN_LINES = 20


class LogicError(Exception):
    pass


def summary(text, name):
    """The count printed once as 'name = N' on a line of its own."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = ...' in the testbench output, expected exactly one")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def simulate(testbench, directory):
    """Compile the testbench with the RTL in Icarus, run it, and return what it printed."""
    executable = directory / f"{testbench.stem}.vvp"
    # The testbench goes first, so its timescale carries over to the RTL.
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(executable), str(testbench), str(DESIGN)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {testbench.name}:\n{build.stdout}{build.stderr}")
    if build.stderr.strip():
        print(f"note: iverilog on {testbench.name}:\n{build.stderr.strip()}", file=sys.stderr)

    run = subprocess.run(["vvp", "-n", str(executable)], cwd=directory, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (directory / f"{testbench.stem}.log").write_text(text)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {testbench.name}:\n{text[-2000:]}")
    if "$finish called" not in text:
        raise LogicError(f"{testbench.name} did not reach its $finish")
    return text


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    directory.mkdir(parents=True, exist_ok=True)

    counts = {}
    for name, testbench in TESTBENCHES.items():
        text = simulate(testbench, directory)
        counts[name] = summary(text, name)
        shown = [line for line in text.splitlines() if line.startswith(("FAIL", "unknown:", "note:"))]
        for line in shown[:SHOWN_LINES]:
            print(line if line.startswith("note:") else f"note: {line}", file=sys.stderr)
        if len(shown) > SHOWN_LINES:
            print(f"note: {len(shown) - SHOWN_LINES} more lines in {directory / (testbench.stem + '.log')}", file=sys.stderr)

    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
