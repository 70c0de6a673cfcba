#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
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

# SUPPLY SAGGING TO THE DETECTOR'S THRESHOLD
LOW_START = 1.85             # V, below the lowest rising threshold of bias_ok over corners and samples
LOW_START_RAMP = 5e-6
LOW_CLIMB = 50e3             # V/s, the sag takes back what VDD overshoots while bias_ok rises
LOW_CLIMB_LIMIT = 2.65       # V, the climb stops here even without bias_ok
LOW_SAG = 5e3                # V/s, from the rise of bias_ok until it falls
LOW_SAG_FLOOR = LOW_START    # V, the sag stops here even if bias_ok stays high
LOW_MARGIN = 5e-3            # V, the step back up once bias_ok falls
LOW_HOLD_TOLERANCE = 1e-3    # V, of the held supply against the threshold plus the margin
LOW_LATCH_RISE = 1e8         # V/s of the latch that stops the climb
LOW_LATCH_FALL = 1e7         # V/s of the latch that stops the sag, which sets the step's edge
LOW_READ_SUPPLY = 2.7        # V, the lowest supply of the specification
LOW_RAISE = 2e-6             # from the held supply to the read supply after cal_done
LOW_BIAS_BUDGET = (LOW_CLIMB_LIMIT - LOW_START) / LOW_CLIMB + 2e-6

# ENABLE DROPPED DURING THE SEARCH
ENABLE_DROP = 20e-6          # from cal_start, about half way through the search
ENABLE_HOLD = 10e-6          # shutdown, long enough for every bias line to reach its rail

DECK = """\
* hebrailamp start-up calibration, whole circuit with the logic in Icarus
.include {header}
.include {netlist}

* SUPPLIES
{supplies}
vcore vdd_core 0 {core_source}
vss vss 0 0
vsso vsso 0 0

* INPUT AND LOAD
* Unity gain at mid-supply through the usual source resistance, with the settle bench's load.
rsource mid inp 1k
rload out load 2k
vload load mid 0
cload out 0 20p

* MODE, ENABLE AND MANUAL CODE
vfast fast_drive 0 {fast_level:g}
rfast fast_drive fast 1k
venable enable_drive vdd {enable_source}
renable enable_drive enable 1k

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
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp

* TIME SINCE CAL_DONE
* One volt a microsecond once cal_done is high; the run stops on it and the reads follow it.
btimer 0 timer I = 1u * (v(done_core) > {threshold:g})
ctimer timer 0 1p

.control
set num_threads=1
save v(out) v(inp) v(vdd) v(vdd_core) v(cal) v(bias_ok) v(done_core) v(timer) v(code4_core) v(code3_core) v(code2_core) v(code1_core) v(code0_core){saves}
{stop_rule}
tran 10n {stop:g}
set curplot = const
let cal_rise = -1
let cal_fall = -1
let done_rise = -1
let bias_rise = -1
let supply = 0
let core = 0
let end_time = 0
setplot tran1
let end_time = time[length(time) - 1]
meas tran cal_rise when v(cal)={cal_threshold:g} rise={cal_rise}
meas tran done_rise when v(done_core)={threshold:g} rise=1
meas tran cal_fall when v(cal)={cal_threshold:g} fall=last
meas tran bias_rise when v(bias_ok)={threshold:g} rise=last
echo "cal_rise_s = $&cal_rise"
echo "cal_fall_s = $&cal_fall"
echo "done_rise_s = $&done_rise"
echo "bias_rise_s = $&bias_rise"
echo "end_s = $&end_time"
* A failed meas keeps the value set before it, so every figure starts far outside its range.
let follower_error = v(out) - v(inp)
{reads}
meas tran supply find v(vdd) at=$&read_to
meas tran core find v(vdd_core) at=$&read_to
echo "vdd_end = $&supply"
echo "vdd_core_end = $&core"
{code_reads}
{low_reads}
{enable_reads}
quit 0
.endc
.end
"""

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class CalError(Exception):
    pass


@dataclass
class Case:
    """Sources, length and offset read of one run of the deck."""
    supplies: str
    core_source: str
    reset_source: str
    start_source: str
    stop: float
    read_supply: float
    read_from: float             # s, from cal_done when after_done, else from zero
    after_done: bool
    cal_threshold: float
    cal_rise: str = "1"         # the pin's rise that starts the search
    sag: bool = False           # VDD sags after bias_ok rises, see low_supplies
    enable_source: str = "0"    # enable's drive below VDD
    enable_drop: float = -1.0   # s, enable falls here and rises ENABLE_HOLD later; -1 for never


def compile_logic(directory):
    vvp = directory / "calibration.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "cal_cosim", "-o", str(vvp), *map(str, RTL)],
                            cwd=directory, capture_output=True, text=True)
    (directory / "iverilog.log").write_text(result.stdout + result.stderr)
    # ngspice hangs in the transient when d_cosim finds no program, so a failed build stops here.
    if result.returncode != 0 or not vvp.is_file():
        raise CalError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp.name


def pulse(time, level):
    return (f"PWL(0 0 {time:.9g} 0 {time + EDGE:.9g} {level:.9g} {time + 0.3e-6:.9g} {level:.9g} "
            f"{time + 0.3e-6 + EDGE:.9g} 0)")


def step(time, level):
    return f"PWL(0 0 {time:.9g} 0 {time + EDGE:.9g} {level:.9g})"


def fixed_supplies(source, vdd):
    return f"vdd vdd 0 {source}\nvddo vddo 0 {source}\nvmid mid 0 {vdd / 2:.9g}"


def low_supplies(threshold):
    # VDD climbs slowly from below every threshold until bias_ok rises, then sags slowly until bias_ok
    # falls, and steps back up by LOW_MARGIN, where it holds until cal_done. It then rises to the read
    # supply in LOW_RAISE. Two latches (risen, fallen) end the climb and the sag. Each runs on to 1 V
    # once past half way, because bias_ok rises again during the step and would stop it short.
    raise_us = LOW_RAISE * 1e6
    started = f"(time > {LOW_START_RAMP:.9g})"
    return "\n".join([
        f"vbase base 0 PWL(0 0 {LOW_START_RAMP:.9g} {LOW_START:g})",
        f"bclimb 0 climb I = 1p * {LOW_CLIMB:g} * {started} * (v(risen) < 0.5) * (v(base) + v(climb) < {LOW_CLIMB_LIMIT:g})",
        "cclimb climb 0 1p",
        f"brisen 0 risen I = 1p * {LOW_LATCH_RISE:g} * {started} * max(v(bias_ok) > {threshold:g}, v(risen) > 0.5) * (v(risen) < 1)",
        "crisen risen 0 1p",
        f"bsag 0 sag I = 1p * {LOW_SAG:g} * (v(risen) > 0.5) * (v(fallen) < 0.5) * (v(floor) > {LOW_SAG_FLOOR:g})",
        "csag sag 0 1p",
        "bfloor floor 0 V = v(base) + v(climb) - v(sag)",
        f"bfallen 0 fallen I = 1p * {LOW_LATCH_FALL:g} * (v(risen) > 0.5) * max(v(bias_ok) < {threshold:g}, v(fallen) > 0.5)"
        " * (v(fallen) < 1)",
        "cfallen fallen 0 1p",
        f"bhold hold 0 V = v(floor) + {LOW_MARGIN:g} * min(v(fallen), 1)",
        f"bvdd vdd 0 V = v(hold) + ({LOW_READ_SUPPLY:g} - v(hold)) * min(max(v(timer) / {raise_us:g}, 0), 1)",
        "bvddo vddo 0 V = v(vdd)",
        "bmid mid 0 V = v(vdd) / 2",
    ])


def low_reads(threshold):
    """Where bias_ok fell on the sag, the supply of the last search, and the number of searches."""
    return "\n".join([
        "let fallen_end = -1",
        "let floor_end = -1",
        "meas tran fallen_end find v(fallen) at=$&read_to",
        "meas tran floor_end find v(floor) at=$&read_to",
        'echo "fallen_level = $&fallen_end"',
        'echo "vdd_threshold_seen = $&floor_end"',
        "if fallen_end > 0.5",
        "  let fall_seen = -1",
        "  let cal_at_fall = -1",
        "  meas tran fall_seen when v(fallen)=0.5 rise=1",
        "  meas tran cal_at_fall find v(cal_core) at=$&fall_seen",
        '  echo "fall_seen_s = $&fall_seen"',
        '  echo "cal_core_at_fall = $&cal_at_fall"',
        "end",
        "let search_min = 1e30",
        "let search_max = -1e30",
        "meas tran search_min min v(vdd) from=$&cal_rise to=$&done_rise",
        "meas tran search_max max v(vdd) from=$&cal_rise to=$&done_rise",
        'echo "vdd_search_min = $&search_min"',
        'echo "vdd_search_max = $&search_max"',
        # Each rise of the logic's own cal starts a search. Those that start before VDD reaches
        # LOW_START are counted apart, because bias_ok can be high for a moment on the start ramp.
        f"let searching = v(cal_core) gt {threshold:g}",
        "let last_point = length(searching) - 1",
        "let before_last = length(searching) - 2",
        "let change = searching[1,$&last_point] - searching[0,$&before_last]",
        f"let ramped = time[1,$&last_point] gt {LOW_START_RAMP:.9g}",
        "let searches = mean((change gt 0.5) * ramped) * length(change)",
        "let early_searches = mean((change gt 0.5) * (1 - ramped)) * length(change)",
        'echo "searches = $&searches"',
        'echo "early_searches = $&early_searches"',
    ])


def enable_reads(run, threshold):
    """cal at the drop, bias_ok just before the rise, and the number of searches."""
    rise = run.enable_drop + ENABLE_HOLD
    return "\n".join([
        "let cal_at_drop = -1",
        "let bias_ok_at_rise = -1",
        f"meas tran cal_at_drop find v(cal_core) at={run.enable_drop:.9g}",
        f"meas tran bias_ok_at_rise find v(bias_ok) at={rise - 0.1e-6:.9g}",
        'echo "cal_core_at_drop = $&cal_at_drop"',
        'echo "bias_ok_at_rise = $&bias_ok_at_rise"',
        f"let searching = v(cal_core) gt {threshold:g}",
        "let last_point = length(searching) - 1",
        "let before_last = length(searching) - 2",
        "let change = searching[1,$&last_point] - searching[0,$&before_last]",
        "let searches = mean(change gt 0.5) * length(change)",
        'echo "searches = $&searches"',
    ])


def judge_enable(figures, run, core):
    """The shutdown must have cut a running search, and the search that ended in cal_done must start after it."""
    needed = ["cal_core_at_drop", "bias_ok_at_rise", "searches"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CalError("missing figures: " + ", ".join(missing))
    if figures["cal_core_at_drop"] < core / 2:
        raise CalError("no search was running when enable fell")
    if not 0 <= figures["bias_ok_at_rise"] < core / 2:
        raise CalError(f"bias_ok was {figures['bias_ok_at_rise']} V in shutdown")
    if figures["searches"] < 2:
        raise CalError(f"the logic made {figures['searches']:g} searches, so it did not restart after the shutdown")
    if figures["cal_rise_s"] <= run.enable_drop + ENABLE_HOLD:
        raise CalError("the search that ended in cal_done started before enable rose")


def case(power_up, vdd, core):
    """Sources and reads for one power-up order."""
    if power_up == "on":
        # Both supplies rise together from zero, so the run needs no operating point of the
        # running amplifier, which some mismatch samples do not find.
        reset_time = ON_RAMP + RESET_RELEASE
        start_time = ON_RAMP + START_PULSE
        return Case(fixed_supplies(f"PWL(0 0 {ON_RAMP:.9g} {vdd:.9g})", vdd), f"PWL(0 0 {ON_RAMP:.9g} {core:.9g})",
                    step(reset_time, core), pulse(start_time, core), start_time + SEARCH_BUDGET,
                    vdd, SETTLE_AFTER_DONE, True, vdd / 2)
    if power_up == "enable":
        # As the run of the row, with enable low for ENABLE_HOLD in the middle of the search. The
        # search must start again once bias_ok is back.
        reset_time = ON_RAMP + RESET_RELEASE
        start_time = ON_RAMP + START_PULSE
        drop = start_time + ENABLE_DROP
        rise = drop + ENABLE_HOLD
        enable_source = (f"PWL(0 0 {drop:.9g} 0 {drop + EDGE:.9g} {-vdd:.9g} {rise:.9g} {-vdd:.9g} "
                         f"{rise + EDGE:.9g} 0)")
        return Case(fixed_supplies(f"PWL(0 0 {ON_RAMP:.9g} {vdd:.9g})", vdd), f"PWL(0 0 {ON_RAMP:.9g} {core:.9g})",
                    step(reset_time, core), pulse(start_time, core), rise + SEARCH_BUDGET,
                    vdd, SETTLE_AFTER_DONE, True, vdd / 2, "last", enable_source=enable_source,
                    enable_drop=drop)
    if power_up == "low":
        # The logic supply is up and the calibration started before VDD arrives, as in core_first.
        # VDD then sags from where bias_ok rises to where it falls with cal high, and the search that
        # ends in cal_done runs just above that (design review, findings S1 and S8). The budget holds
        # the search that the sag breaks off and the one that follows it.
        stop = (LOW_START_RAMP + LOW_BIAS_BUDGET + 2 * SEARCH_BUDGET + LOW_RAISE + SETTLE_AFTER_DONE
                + AVERAGE_WINDOW)
        # The cal pin can follow VDD while VDD is below about 1 V, so it may rise once before the search.
        return Case(low_supplies(core / 2), f"{core:.9g}", step(RESET_RELEASE, core), pulse(START_PULSE, core),
                    stop, LOW_READ_SUPPLY, LOW_RAISE + SETTLE_AFTER_DONE, True, 0.8, "last", True)
    if power_up == "core_first":
        # The logic supply is up, reset released and the calibration started while VDD ramps.
        ramp_start = 2e-6
        stop = ramp_start + RAMP + SEARCH_BUDGET
        return Case(fixed_supplies(f"PWL(0 0 {ramp_start:.9g} 0 {ramp_start + RAMP:.9g} {vdd:.9g})", vdd), f"{core:.9g}",
                    step(RESET_RELEASE, core), pulse(START_PULSE, core), stop, vdd, stop - AVERAGE_WINDOW,
                    False, vdd / 2, "last")
    if power_up == "vdd_first":
        # VDD ramps with the logic supply absent; the logic comes up once VDD has arrived.
        core_start = RAMP + 20e-6
        reset_time = core_start + 10e-6 + RESET_RELEASE
        start_time = reset_time + 0.5e-6
        stop = start_time + SEARCH_BUDGET
        return Case(fixed_supplies(f"PWL(0 0 {RAMP:.9g} {vdd:.9g})", vdd),
                    f"PWL(0 0 {core_start:.9g} 0 {core_start + 10e-6:.9g} {core:.9g})",
                    step(reset_time, core), pulse(start_time, core), stop, vdd, stop - AVERAGE_WINDOW,
                    False, vdd / 2)
    raise CalError(f"unknown power-up order {power_up!r}")


def stop_rule(run):
    if not run.after_done:
        return ""
    # The run ends once the offset has been read, not at its budget.
    return f"stop when v(timer) > {(run.read_from + AVERAGE_WINDOW) * 1e6:.6g}"


def reads(run):
    if run.after_done:
        lines = [f"let read_from = done_rise + {run.read_from:.9g}",
                 f"let read_to = done_rise + {run.read_from + AVERAGE_WINDOW:.9g}"]
    else:
        lines = [f"let read_from = {run.read_from:.9g}", f"let read_to = {run.read_from + AVERAGE_WINDOW:.9g}"]
    lines += ["let offset_v = 1e30",
              "meas tran offset_v avg follower_error from=$&read_from to=$&read_to",
              'echo "offset_signed_v = $&offset_v"',
              "let read_supply = 1e30",
              "meas tran read_supply find v(vdd) at=$&read_from",
              'echo "read_supply_v = $&read_supply"',
              'echo "read_to_s = $&read_to"']
    for name, moment in (("cal_rise", "cal_rise"), ("done_rise", "done_rise")):
        lines += [f"let supply_{name} = 1e30",
                  f"meas tran supply_{name} find v(vdd) at=$&{moment}",
                  f'echo "vdd_at_{name} = $&supply_{name}"']
    return "\n".join(lines)


def code_reads():
    lines = []
    for bit in range(4, -1, -1):
        lines += [f"let code_level{bit} = 1e30",
                  f"meas tran code_level{bit} find v(code{bit}_core) at=$&read_to",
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


def judge(figures, run, core):
    """Checks that the calibration ran and finished and that the offset was read where it should be."""
    needed = ["cal_rise_s", "cal_fall_s", "done_rise_s", "end_s", "vdd_end", "vdd_core_end", "read_supply_v",
              "read_to_s", "vdd_at_cal_rise", "vdd_at_done_rise"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CalError("missing figures: " + ", ".join(missing))
    if abs(figures["vdd_end"] - run.read_supply) > 1e-6 or abs(figures["vdd_core_end"] - core) > 1e-6:
        raise CalError(f"the run ended at {figures['vdd_end']} V and {figures['vdd_core_end']} V, "
                       f"not at {run.read_supply} V and {core} V")
    if abs(figures["read_supply_v"] - run.read_supply) > 1e-6:
        raise CalError(f"the offset was read at {figures['read_supply_v']} V, not at {run.read_supply} V")
    if figures["cal_rise_s"] <= 0 or figures["done_rise_s"] <= 0:
        raise CalError("the calibration never ran to cal_done")
    if figures["cal_fall_s"] <= figures["cal_rise_s"] or figures["cal_fall_s"] > figures["done_rise_s"] + 1e-6:
        raise CalError("cal did not fall at the end of the search")
    if figures["end_s"] < figures["read_to_s"] - 1e-12:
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


def judge_low(figures, core):
    """The search that ended in cal_done must have run on a supply held just above where bias_ok fell."""
    needed = ["fallen_level", "vdd_threshold_seen", "vdd_search_min", "vdd_search_max", "searches", "early_searches"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CalError("missing figures: " + ", ".join(missing))
    start, end = figures["vdd_at_cal_rise"], figures["vdd_at_done_rise"]
    if not (LOW_START < start < LOW_CLIMB_LIMIT - 0.01):
        raise CalError(f"the search started at {start} V, not on the held supply")
    if abs(end - start) > 2e-3:
        raise CalError(f"VDD moved from {start} V to {end} V during the search")

    # The sag must have reached the threshold, and bias_ok must have fallen with cal high.
    if figures["fallen_level"] < 0.5:
        raise CalError(f"bias_ok never fell on the sag, which ended at {figures['vdd_threshold_seen']} V")
    for name in ("fall_seen_s", "cal_core_at_fall"):
        if name not in figures:
            raise CalError(f"missing figure: {name}")
    threshold = figures["vdd_threshold_seen"]
    if not LOW_SAG_FLOOR + 1e-3 < threshold < LOW_CLIMB_LIMIT:
        raise CalError(f"the sag reached its floor ({threshold} V) before bias_ok fell")
    if figures["cal_core_at_fall"] < core / 2:
        raise CalError(f"bias_ok fell at {threshold} V while cal was low, so not on the threshold with cal high")

    # The last search must start after the fall, on the supply stepped back up.
    if figures["cal_rise_s"] <= figures["fall_seen_s"]:
        raise CalError("the search that ended in cal_done started before bias_ok fell")
    if figures["searches"] < 2:
        raise CalError(f"the logic made {figures['searches']:g} searches, so it did not restart after bias_ok fell")
    low, high = figures["vdd_search_min"], figures["vdd_search_max"]
    if not (threshold + LOW_MARGIN - LOW_HOLD_TOLERANCE < low and high < threshold + LOW_MARGIN + LOW_HOLD_TOLERANCE):
        raise CalError(f"the last search ran from {low} V to {high} V, not within {LOW_MARGIN * 1e3:g} mV "
                       f"above the threshold of {threshold} V")


# d_cosim hands Icarus each analog time point as it is tried. When ngspice then rejects the step,
# the logic has already run to the rejected time and cannot go back, and the shim says so.
# hebrailamp_calibration samples bias_ok and decision through its two-stage synchronisers on the
# 10 MHz clock, so an advance under 1 ns moves the edge at which it sees them by less than 1% of a
# clock period. The calibration rows still judge each run's offset.
REVERSAL = re.compile(r"Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 1e-9


def cosim_reversals(text):
    """Count and strip the shim's time reversals, failing on one that is not small."""
    kept = []
    count = 0
    for line in text.splitlines():
        match = REVERSAL.fullmatch(line.strip())
        if not match:
            kept.append(line)
            continue
        logic_time, analog_time = (float(value) for value in match.groups())
        if not 0 < logic_time - analog_time < REVERSAL_LIMIT:
            raise CalError(f"the logic ran {logic_time - analog_time:.3g} s ahead of the analog time: {line.strip()}")
        count += 1
    return count, "\n".join(kept)


def simulate(directory, name, deck_text):
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise CalError(f"{name}: ngspice exited with {result.returncode}")
    reversals, text = cosim_reversals(text)
    if reversals:
        print(f"note: {name}: {reversals} time reversals in the logic, each under {REVERSAL_LIMIT * 1e9:g} ns",
              file=sys.stderr)
    found = trim.failures(text)
    if found:
        raise CalError(f"{name}: ngspice reported {len(found)} failures, first: " + " | ".join(found[:3]))
    return parse(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-circuit calibration run at one corner and sample")
    # The bench cal runs the power-up of the locked row, cal_low the search held at the supply
    # threshold and cal_enable the search cut by a shutdown. "both" runs the first two in turn,
    # and the slow power-up orders are runs outside CI.
    parser.add_argument("--power-up", default=os.environ.get("CAL_POWER_UP", "on"),
                        choices=("both", "on", "low", "enable", "core_first", "vdd_first"))
    parser.add_argument("--fast-pin", default=os.environ.get("CAL_FAST_PIN", "high"), choices=("high", "low"))
    args = parser.parse_args(argv)

    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = amplifier(environment("SIGNOFF_NETLIST"), directory, BLOCKS + (SHIFTER,))
    vdd = float(environment("SIGNOFF_VDD"))
    core = float(environment("SIGNOFF_VDD_CORE"))
    vvp = compile_logic(directory)
    if vvp != vvp.lower():
        raise CalError(f"the logic's program {vvp} holds a capital, which ngspice would lowercase")
    orders = ("on", "low") if args.power_up == "both" else (args.power_up,)

    results = {}
    for power_up in orders:
        run = case(power_up, vdd, core)
        name = "cal" if power_up in ("on", "both") or len(orders) == 1 else f"cal_{power_up}"
        figures = simulate(directory, name, DECK.format(
            header=header, netlist=netlist, supplies=run.supplies, core_source=run.core_source,
            reset_source=run.reset_source, start_source=run.start_source, core=core, threshold=core / 2,
            cal_threshold=run.cal_threshold, fast_level=vdd if args.fast_pin == "high" else 0,
            cal_rise=run.cal_rise, code_in_sources=code_in_sources(core), vvp=vvp, shifter=SHIFTER, stop=run.stop,
            stop_rule=stop_rule(run), reads=reads(run), code_reads=code_reads(),
            saves=" v(cal_core) v(floor) v(fallen)" if run.sag else " v(cal_core)" if run.enable_drop >= 0 else "",
            low_reads=low_reads(core / 2) if run.sag else "", enable_source=run.enable_source,
            enable_reads=enable_reads(run, core / 2) if run.enable_drop >= 0 else ""))
        results[power_up] = (figures, judge(figures, run, core))
        if run.sag:
            judge_low(figures, core)
        if run.enable_drop >= 0:
            judge_enable(figures, run, core)

    for power_up in orders:
        figures, (offset, code) = results[power_up]
        suffix = "_low" if power_up == "low" and len(orders) > 1 else ""
        print(f"code{suffix} = {code}")
        print(f"search{suffix}_us = {(figures['done_rise_s'] - figures['cal_rise_s']) * 1e6:.3f}")
        if power_up in ("low", "core_first"):
            print(f"vdd_search{suffix}_v = {figures['vdd_at_cal_rise']:.4f}")
        if power_up == "low":
            print(f"vdd_threshold{suffix}_v = {figures['vdd_threshold_seen']:.4f}")
            print(f"vdd_hold_margin{suffix}_mv = {(figures['vdd_search_min'] - figures['vdd_threshold_seen']) * 1e3:.2f}")
            print(f"restarts{suffix} = {figures['searches'] - 1:g}")
            print(f"searches_on_ramp{suffix} = {figures['early_searches']:g}")
        if power_up == "enable":
            print(f"restarts = {figures['searches'] - 1:g}")
        print(f"offset{suffix}_signed_mv = {offset:.4f}")
        print(f"offset{suffix}_mv = {abs(offset):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CalError, NetlistError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
