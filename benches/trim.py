#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hebrailamp import trim  # noqa: E402

SUPPLIES = (2.7, 3.3, 3.6)
TEMPERATURES = (27, -40, 125)
MODES = ("fast", "slow")

# The same op solved again from another starting point moves by far less than this,
# while a new mismatch draw moves the offset by millivolts.
REPEAT_TOLERANCE_MV = 0.01

DECK = """\
* hebrailamp trim search
.include {header}
.include {netlist}

* One typical mismatch sample needs more than the default 100 Newton steps for its op in slow
* mode at 2.7 V and -40 C; with 500 it converges, to the solution the transient op fallback found.
.option itl1=500

* A 1 TOhm shunt on every net (about 3 pA at 3.6 V) keeps the op matrix regular while the
* Miller-zero resistors' internal nodes settle; without it one sample fails every DC method at
* 2.7 V and -40 C in slow mode.
.option rshunt=1e12

* SUPPLIES
vdd vdd 0 {{vdd}}
vddo vddo 0 {{vdd}}
vss vss 0 0
vsso vsso 0 0
vmid mid 0 {{vdd/2}}

* INPUT AND LOAD
rsource mid inp 1k
rload out mid 2k
cload out 0 20p

* CONTROL PINS
vfast fast_drive 0 {{vdd}}
rfast fast_drive fast 1k
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 0
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k

* UNITY GAIN
xdut vdd vss vddo vsso inp out out fast trim4 trim3 trim2 trim1 trim0 hebrailamp
.end
"""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise trim.TrimError(f"{name} is not set")
    return value


def label(phase, supply, temperature, mode, code):
    return f"{phase}_{mode}_code{code}_{supply:g}V_{temperature}C"


def commands(phase, supply, temperature, mode, code):
    fast_level = supply if mode == "fast" else 0
    lines = [
        f"option temp={temperature}",
        f"alter vdd dc={supply:g}",
        f"alter vddo dc={supply:g}",
        f"alter vmid dc={supply / 2:g}",
        f"alter vfast dc={fast_level:g}",
    ]
    for pin, bit in zip(range(4, -1, -1), trim.bits(code)):
        lines.append(f"alter vtrim{pin} dc={bit * supply:g}")
    lines += [
        "op",
        "let offset_mv = (v(out) - v(inp)) * 1000",
        f'echo "step {label(phase, supply, temperature, mode, code)} $curplot $&offset_mv"',
    ]
    return lines


class Session:
    """One ngspice process for the whole sample, so the mismatch draw stays the same."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.transcript = ""
        self.batches = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck.name],
            cwd=deck.parent,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )

    def run(self, lines):
        self.batches += 1
        marker = f"end of batch {self.batches}"
        self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            self.transcript += line
        else:
            raise trim.TrimError(f"ngspice ended before {marker}")
        found = trim.failures(self.transcript)
        if found:
            raise trim.TrimError(f"ngspice reported {len(found)} failures, first: " + " | ".join(found[:3]))
        return trim.parse_steps(self.transcript)

    def close(self):
        try:
            self.process.communicate("quit\n", timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        finally:
            self.log.close()
        return self.process.returncode


def measure(session, phase, points):
    offsets = session.run([line for point in points for line in commands(phase, *point)])
    return trim.require(offsets, [label(phase, *point) for point in points])


def main():
    start = time.monotonic()
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner_supply = float(environment("SIGNOFF_VDD"))
    if not re.search(r"^\.subckt\s+hebrailamp\s", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
        raise trim.TrimError(f"{netlist} holds no subcircuit hebrailamp: the bench's cell must be hebrailamp")

    deck = directory / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist))
    session = Session(deck, directory / "trim.log")
    try:

        # SEARCH
        search = [(corner_supply, 27, mode, code) for mode in MODES for code in (0, trim.TOP_CODE)]
        fast_low, fast_high, slow_low, slow_high = measure(session, "search", search)
        code = trim.choose_code(fast_low, fast_high, slow_low, slow_high)

        # CHECK THE CODE
        checks = [
            (supply, temperature, mode, code)
            for temperature in TEMPERATURES
            for supply in SUPPLIES
            for mode in MODES
        ]
        checked = dict(zip(checks, measure(session, "check", checks)))

        # SAME MISMATCH
        again = measure(session, "again", [(corner_supply, 27, mode, 0) for mode in MODES])
        for mode, first, second in zip(MODES, (fast_low, slow_low), again):
            if abs(second - first) > REPEAT_TOLERANCE_MV:
                raise trim.TrimError(
                    f"{mode} mode, code 0: {first} mV first, {second} mV at the end; the mismatch changed"
                )
    finally:
        returncode = session.close()
    if returncode != 0:
        raise trim.TrimError(f"ngspice exited with {returncode}")

    def worst_of(mode, temperatures):
        return trim.worst(value for point, value in checked.items() if point[2] == mode and point[1] in temperatures)

    figures = {
        "offset_27_mv": trim.worst(value for point, value in checked.items() if point[1] == 27),
        "offset_temp_mv": trim.worst(checked.values()),
        "offset_raw_mv": trim.worst([trim.untrimmed(fast_low, fast_high), trim.untrimmed(slow_low, slow_high)]),
        "code": code,
        "null_code_fast": trim.null_code(fast_low, fast_high),
        "null_code_slow": trim.null_code(slow_low, slow_high),
        "offset_fast_code0_mv": fast_low,
        "offset_fast_code31_mv": fast_high,
        "offset_slow_code0_mv": slow_low,
        "offset_slow_code31_mv": slow_high,
        "offset_27_fast_mv": worst_of("fast", [27]),
        "offset_27_slow_mv": worst_of("slow", [27]),
        "offset_temp_fast_mv": worst_of("fast", TEMPERATURES),
        "offset_temp_slow_mv": worst_of("slow", TEMPERATURES),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    with open(directory / "trim.log", "a") as log:
        log.write(f"trim bench: {time.monotonic() - start:.1f} s\n")


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
