#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hebrailamp import trim  # noqa: E402
from hebrailamp.netlist import NetlistError, amplifier, environment  # noqa: E402

BLOCKS = ("hebrailamp_bias", "hebrailamp_calswitch", "hebrailamp_input", "hebrailamp_summing",
          "hebrailamp_classab", "hebrailamp_trim", "hebrailamp_comparator", "hebrailamp_shiftdown",
          "hebrailamp_wires")
SHIFTER = "hebrailamp_shift"
RTL = (ROOT / "benches" / "cal_cosim.sv", ROOT / "rtl" / "hebrailamp_calibration.sv")

# TIMING OF THE RUN
CLOCK_PERIOD = 100e-9
EDGE = 1e-9
RESET_RELEASE = 0.5e-6
START_PULSE = 1.0e-6
SETTLE_AFTER_DONE = 3e-6     # the buffer settles in normal operation before the offset is read
AVERAGE_WINDOW = 1e-6        # the offset is the average over the run's last microsecond
SEARCH_BUDGET = 50e-6        # a search takes about 42 us from cal_start with the bias up
RAMP = 1e-3                  # the slow supply ramp of the power-up runs
ON_RAMP = 5e-6               # both supplies together, in the run of the row
CODE_IN = 0b01010            # held on code_in, unlike any code the search should end on

DECK = """\
* hebrailamp start-up calibration, whole circuit with the logic in Icarus
.include {header}
.include {netlist}

* SUPPLIES
vdd vdd 0 {vdd_source}
vddo vddo 0 {vdd_source}
vcore vdd_core 0 {core_source}
vss vss 0 0
vsso vsso 0 0
vmid mid 0 {mid:g}

* INPUT AND LOAD
* Unity gain at mid-supply through the usual source resistance, with the settle bench's load.
rsource mid inp 1k
rload out load 2k
vload load mid 0
cload out 0 20p

* MODE AND MANUAL CODE
vfast fast_drive 0 {fast_level:g}
rfast fast_drive fast 1k

* CLOCK AND CONTROL FROM THE CHIP
* A 10 MHz clock and the chip's reset and start, all at the logic supply with 1 ns edges.
vclk clk_a 0 PULSE(0 {core:g} 50n 1n 1n 49n 100n)
vreset reset_a 0 {reset_source}
vstart start_a 0 {start_source}
vloadpin load_a 0 0
{code_in_sources}

* LOGIC
.model to_digital adc_bridge(in_low={threshold:g} in_high={threshold:g})
.model to_analog dac_bridge(out_low=0 out_high={core:g} t_rise=1n t_fall=1n)
* ngspice lowercases sim_args, so the program is named relative to the run folder.
.model calibration d_cosim simulation="ivlng" sim_args=["{vvp}"]
abridge_in [clk_a reset_a start_a load_a code_in4_a code_in3_a code_in2_a code_in1_a code_in0_a bias_ok decision]
+ [d_clk d_reset_n d_cal_start d_load d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_bias_ok d_decision] to_digital
acalibration [d_clk d_reset_n d_cal_start d_load d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_bias_ok d_decision]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_integrate d_strobe d_cal_done] calibration
abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_cal d_integrate d_strobe d_cal_done]
+ [code4_core code3_core code2_core code1_core code0_core cal_core integrate_core strobe_core done_core] to_analog

* LEVEL SHIFTERS UP
xshift4 vdd vss vdd_core code4_core trim4 {shifter}
xshift3 vdd vss vdd_core code3_core trim3 {shifter}
xshift2 vdd vss vdd_core code2_core trim2 {shifter}
xshift1 vdd vss vdd_core code1_core trim1 {shifter}
xshift0 vdd vss vdd_core code0_core trim0 {shifter}
xshiftcal vdd vss vdd_core cal_core cal {shifter}
xshiftint vdd vss vdd_core integrate_core integrate {shifter}
xshiftstrobe vdd vss vdd_core strobe_core strobe {shifter}

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp

.control
set num_threads=1
save v(out) v(inp) v(vdd) v(vdd_core) v(cal) v(bias_ok) v(done_core) v(code4_core) v(code3_core) v(code2_core) v(code1_core) v(code0_core)
tran 10n {stop:g}
set curplot = const
let cal_rise = -1
let cal_fall = -1
let done_rise = -1
let supply = 0
let core = 0
setplot tran1
meas tran cal_rise when v(cal)={cal_threshold:g} rise=1
meas tran done_rise when v(done_core)={threshold:g} rise=1
meas tran cal_fall when v(cal)={cal_threshold:g} fall=last
meas tran supply find v(vdd) at={stop:g}
meas tran core find v(vdd_core) at={stop:g}
echo "cal_rise_s = $&cal_rise"
echo "cal_fall_s = $&cal_fall"
echo "done_rise_s = $&done_rise"
echo "vdd_end = $&supply"
echo "vdd_core_end = $&core"
* A failed meas keeps the value set before it, so every figure starts far outside its range.
let offset_v = 1e30
let follower_error = v(out) - v(inp)
meas tran offset_v avg follower_error from={read_from:g} to={stop:g}
echo "offset_signed_v = $&offset_v"
{code_reads}
quit 0
.endc
.end
"""

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class CalError(Exception):
    pass


def compile_logic(directory):
    vvp = directory / "calibration.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "cal_cosim", "-o", str(vvp), *map(str, RTL)],
                            cwd=directory, capture_output=True, text=True)
    (directory / "iverilog.log").write_text(result.stdout + result.stderr)
    # ngspice hangs in the transient when d_cosim finds no program, so a failed build stops here.
    if result.returncode != 0 or not vvp.is_file():
        raise CalError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp.name


def supply_sources(power_up, vdd, core):
    """Sources of vdd, vdd_core, reset_n and cal_start for one power-up order."""
    if power_up == "on":
        # Both supplies rise together from zero, so the run needs no operating point of the
        # running amplifier, which some mismatch samples do not find.
        reset_time = ON_RAMP + RESET_RELEASE
        start_time = ON_RAMP + START_PULSE
        return (f"PWL(0 0 {ON_RAMP:.9g} {vdd:.9g})", f"PWL(0 0 {ON_RAMP:.9g} {core:.9g})",
                f"PWL(0 0 {reset_time:.9g} 0 {reset_time + EDGE:.9g} {core:.9g})",
                f"PWL(0 0 {start_time:.9g} 0 {start_time + EDGE:.9g} {core:.9g} {start_time + 0.3e-6:.9g} {core:.9g} {start_time + 0.3e-6 + EDGE:.9g} 0)",
                start_time + SEARCH_BUDGET)
    if power_up == "core_first":
        # The logic supply is up, reset released and the calibration started while VDD ramps.
        ramp_start = 2e-6
        return (f"PWL(0 0 {ramp_start:.9g} 0 {ramp_start + RAMP:.9g} {vdd:.9g})", f"{core:.9g}",
                f"PWL(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + EDGE:.9g} {core:.9g})",
                f"PWL(0 0 {START_PULSE:.9g} 0 {START_PULSE + EDGE:.9g} {core:.9g} {START_PULSE + 0.3e-6:.9g} {core:.9g} {START_PULSE + 0.3e-6 + EDGE:.9g} 0)",
                ramp_start + RAMP + SEARCH_BUDGET)
    if power_up == "vdd_first":
        # VDD ramps with the logic supply absent; the logic comes up once VDD has arrived.
        core_start = RAMP + 20e-6
        reset_time = core_start + 10e-6 + RESET_RELEASE
        start_time = reset_time + 0.5e-6
        return (f"PWL(0 0 {RAMP:.9g} {vdd:.9g})",
                f"PWL(0 0 {core_start:.9g} 0 {core_start + 10e-6:.9g} {core:.9g})",
                f"PWL(0 0 {reset_time:.9g} 0 {reset_time + EDGE:.9g} {core:.9g})",
                f"PWL(0 0 {start_time:.9g} 0 {start_time + EDGE:.9g} {core:.9g} {start_time + 0.3e-6:.9g} {core:.9g} {start_time + 0.3e-6 + EDGE:.9g} 0)",
                start_time + SEARCH_BUDGET)
    raise CalError(f"unknown power-up order {power_up!r}")


def code_reads(stop):
    lines = []
    for bit in range(4, -1, -1):
        lines += [f"let code_level{bit} = 1e30",
                  f"meas tran code_level{bit} find v(code{bit}_core) at={stop:g}",
                  f'echo "code_bit{bit} = $&code_level{bit}"']
    return "\n".join(lines)


def code_in_sources(core):
    lines = []
    for bit in range(4, -1, -1):
        level = core if CODE_IN >> bit & 1 else 0
        lines.append(f"vcodein{bit} code_in{bit}_a 0 {level:g}")
    return "\n".join(lines)


def parse(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise CalError(f"{name} = {value!r} is not a number") from None
    return figures


def judge(figures, vdd, core, stop):
    """Checks that the calibration ran and finished; the signed offset and the code."""
    needed = ["cal_rise_s", "cal_fall_s", "done_rise_s", "vdd_end", "vdd_core_end"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CalError("missing figures: " + ", ".join(missing))
    if abs(figures["vdd_end"] - vdd) > 1e-6 or abs(figures["vdd_core_end"] - core) > 1e-6:
        raise CalError(f"the run ended at {figures['vdd_end']} V and {figures['vdd_core_end']} V, "
                       f"not at the corner's {vdd} V and {core} V")
    if figures["cal_rise_s"] <= 0 or figures["done_rise_s"] <= 0:
        raise CalError("the calibration never ran to cal_done")
    if figures["cal_fall_s"] <= figures["cal_rise_s"] or figures["cal_fall_s"] > figures["done_rise_s"] + 1e-6:
        raise CalError("cal did not fall at the end of the search")
    if figures["done_rise_s"] > stop - AVERAGE_WINDOW - SETTLE_AFTER_DONE:
        raise CalError(f"cal_done rose at {figures['done_rise_s'] * 1e6:.2f} us, too late to read the offset")
    bits = [f"code_bit{bit}" for bit in range(4, -1, -1)]
    if "offset_signed_v" not in figures or any(bit not in figures for bit in bits):
        raise CalError("no offset or code was read after cal_done")
    if not math.isfinite(figures["offset_signed_v"]) or abs(figures["offset_signed_v"]) > 0.1:
        raise CalError(f"the offset read {figures['offset_signed_v']} V: its meas failed or the output does not follow")
    offset = figures["offset_signed_v"] * 1000
    code = 0
    for bit in bits:
        level = figures[bit] / core
        if not -0.1 < level < 1.1:
            raise CalError(f"{bit} read {figures[bit]} V: its meas failed")
        if 0.1 < level < 0.9:
            raise CalError(f"{bit} rests at {figures[bit]} V, between the logic levels")
        code = 2 * code + (level > 0.5)
    return offset, code


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-circuit calibration run at one corner and sample")
    parser.add_argument("--power-up", default=os.environ.get("CAL_POWER_UP", "on"),
                        choices=("on", "core_first", "vdd_first"))
    parser.add_argument("--fast-pin", default=os.environ.get("CAL_FAST_PIN", "high"), choices=("high", "low"))
    args = parser.parse_args(argv)

    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = amplifier(environment("SIGNOFF_NETLIST"), directory, BLOCKS + (SHIFTER,))
    vdd = float(environment("SIGNOFF_VDD"))
    core = float(environment("SIGNOFF_VDD_CORE"))
    vdd_source, core_source, reset_source, start_source, stop = supply_sources(args.power_up, vdd, core)
    vvp = compile_logic(directory)
    if vvp != vvp.lower():
        raise CalError(f"the logic's program {vvp} holds a capital, which ngspice would lowercase")
    deck = directory / "cal.sp"
    deck.write_text(DECK.format(
        header=header, netlist=netlist, vdd_source=vdd_source, core_source=core_source,
        reset_source=reset_source, start_source=start_source, mid=vdd / 2, core=core,
        threshold=core / 2, cal_threshold=vdd / 2, fast_level=vdd if args.fast_pin == "high" else 0,
        code_in_sources=code_in_sources(core), vvp=vvp, shifter=SHIFTER,
        stop=stop, read_from=stop - AVERAGE_WINDOW, code_reads=code_reads(stop)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (directory / "cal.log").write_text(text)
    if result.returncode != 0:
        raise CalError(f"ngspice exited with {result.returncode}")
    found = trim.failures(text)
    if found:
        raise CalError(f"ngspice reported {len(found)} failures, first: " + " | ".join(found[:3]))
    figures = parse(text)
    offset, code = judge(figures, vdd, core, stop)
    print(f"code = {code}")
    print(f"search_us = {(figures['done_rise_s'] - figures['cal_rise_s']) * 1e6:.3f}")
    print(f"offset_signed_mv = {offset:.4f}")
    print(f"offset_mv = {abs(offset):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CalError, NetlistError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
