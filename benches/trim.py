#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hebrailamp import netlist as signoff_netlist, trim  # noqa: E402

SUPPLIES = (2.7, 3.3, 3.6)
TEMPERATURES = (27, -40, 125)
MODES = ("fast", "slow")

DECK = """\
* hebrailamp trim search
.include {header}
.include {netlist}

* One typical mismatch sample needs more than the default 100 Newton steps for its op in slow
* mode at 2.7 V and -40 C; with 500 it converges, to the solution the transient op fallback found.
.option itl1=500

{supplies}
* INPUT AND LOAD
rsource mid inp 1k
rload out mid 2k
cload out 0 20p

{pins}
* CALIBRATION PINS
* The logic supply stays at the corner's value. The calibration rests, as in normal use.
vcore vdd_core 0 {{vdd_core}}
rcal cal 0 1k
rintegrate integrate 0 1k
rstrobe strobe 0 1k
cbias_ok bias_ok 0 5f
cdecision decision 0 5f

* UNITY GAIN
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp

* BIAS CORE GUESS
* The beta-multiplier's zero-current state stalls Newton at some corners, so the op starts from
* a guess near the running core. The start-up branch still decides the state.
.nodeset v(xdut.xbias.ncore)=0.85 v(xdut.xbias.pcore)={{supply-1.1}} v(xdut.bn)=0.85 v(xdut.bp)={{supply-1.05}}
{guess}
.end
"""


# The sign-off netlist holds every block, the drawn core from its extraction (or its schematic
# under --schematic). The top cell only wires them, so it is taken from its file without includes.
ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("hebrailamp_bias", "hebrailamp_calswitch", "hebrailamp_input", "hebrailamp_summing",
          "hebrailamp_classab", "hebrailamp_trim", "hebrailamp_comparator", "hebrailamp_shiftdown",
          "hebrailamp_wires")


def label(phase, supply, temperature, mode, code):
    return f"{phase}_{mode}_code{code}_{supply:g}V_{temperature}C"


STEP_SUPPLIES = """
* STEP PARAMETERS
* Every step is a fresh ngspice run. Steps that followed one another in one session by alterparam
* and reset failed every DC method at 2.7 V and -40 C, where the same step on its own converges.
.param supply={supply} fast_level={fast_level}
.param trim4_level={trim4} trim3_level={trim3} trim2_level={trim2} trim1_level={trim1} trim0_level={trim0}

* SUPPLIES
vdd vdd 0 {{supply}}
vddo vddo 0 {{supply}}
vss vss 0 0
vsso vsso 0 0
vmid mid 0 {{supply/2}}
"""

# In a session of several points every supply-dependent source follows vsupply, so that a dc
# sweep over it moves them all and each point starts from the previous solution. The fast pin and
# the trim pins of set bits follow it by the gain of their E source.
SESSION_SUPPLIES = """\
* SWEPT SOURCES
.param supply={supply}
vsupply supply 0 {supply}
{trim_rail}

* SUPPLIES
evdd vdd 0 supply 0 1
evddo vddo 0 supply 0 1
vss vss 0 0
vsso vsso 0 0
emid mid 0 supply 0 0.5
"""

def control_pins(fast_source, trim_source):
    """The fast pin and the trim pins, each through 1 kOhm from the source that its line names, and
    enable at VDD."""
    lines = ["* CONTROL PINS", fast_source, "rfast fast_drive fast 1k", "venable enable_drive vdd 0", "renable enable_drive enable 1k"]
    for pin in range(4, -1, -1):
        lines += [trim_source(pin), f"rtrim{pin} trim{pin}_drive trim{pin} 1k"]
    return "\n".join(lines) + "\n"


def step_pins():
    return control_pins("vfast fast_drive 0 {fast_level}", lambda pin: f"vtrim{pin} trim{pin}_drive 0 {{trim{pin}_level}}")


def session_pins(code):
    bits = dict(zip(range(4, -1, -1), trim.bits(code)))
    return control_pins("efast fast_drive 0 supply 0 0", lambda pin: f"etrim{pin} trim{pin}_drive 0 trim_rail 0 {bits[pin]}")


# The search sets the trim rail itself, the check makes it follow the supply.
SEARCH_RAIL = "vtrim trim_rail 0 0"
CHECK_RAIL = "etrim trim_rail 0 supply 0 1"


def levels(supply, mode, code):
    fast_level = supply if mode == "fast" else 0
    pins = {f"trim{pin}": f"{bit * supply:g}" for pin, bit in zip(range(4, -1, -1), trim.bits(code))}
    return {"supply": f"{supply:g}", "fast_level": f"{fast_level:g}", **pins}


# An op that ngspice reached only by its transient fallback is used when it shows the running
# amplifier: the bias line up and the output following the input within the trim range.
STATE_CHECK = [
    f"if v(xdut.bn) < {trim.BIAS_LOW_V}",
    '  echo "error: the bias line is down"',
    "end",
    f"if abs(offset_mv) > {trim.FOLLOW_MV}",
    '  echo "error: the output does not follow the input"',
    "end",
]

DRAW = [f'echo "{trim.DRAW_BEGIN}"', "show n : w l delvto factuo nsmm_rsh nsmm_w nsmm_l",
        "show c : scale", f'echo "{trim.DRAW_END}"']


def control(name, temperature):
    """The step's op, then every device's mismatch draw, which shows that the sample held."""
    return "\n".join(
        [".control", f"option temp={temperature}", "op", "let offset_mv = (v(out) - v(inp)) * 1000"]
        + STATE_CHECK
        + [f'echo "step {name} $curplot $&offset_mv"']
        + DRAW + ["quit 0", ".endc"]
    )


# FURTHER STARTING POINTS
# At -40 C a few mismatch samples fail every DC method from the first guess and converge from
# another one; which guess works changes from sample to sample. The comparator's tail floats
# between its off switch and the input pair, so the extra guesses place it. Each result is held
# to the same state check.
GUESSES = (
    "",
    "* COMPARATOR TAIL GUESS\n.nodeset v(xdut.xcomp.tail)={supply_guess}",
    "* COMPARATOR TAIL AND LATCH GUESS\n.nodeset v(xdut.xcomp.tail)={tail_low} v(xdut.decision_high)=0 v(xdut.xcomp.decision_low)={supply_guess}",
)


def simulate(directory, header, netlist, phase, point):
    supply, temperature, mode, code = point
    name = label(phase, *point)
    deck = directory / f"{name}.sp"
    step_levels = levels(supply, mode, code)
    sources = {"supplies": STEP_SUPPLIES.format(**step_levels), "pins": step_pins()}
    for attempt, guess in enumerate(GUESSES):
        guess = guess.format(supply_guess=f"{supply - 0.3:g}", tail_low=f"{supply - 0.6:g}")
        body = DECK.format(header=header, netlist=netlist, guess=guess, **sources)
        deck.write_text(body.replace(".end\n", control(name, temperature) + "\n.end\n"))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (directory / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise trim.TrimError(f"ngspice exited with {result.returncode} in step {name}")
        found = trim.failures(text)
        if not found or trim.fallback_only(found):
            break
        if attempt + 1 < len(GUESSES):
            print(f"note: step {name}: no op from starting point {attempt + 1}, trying the next", file=sys.stderr)
    if trim.fallback_only(found):
        print(f"note: step {name}: the op came from the transient fallback; its state was checked", file=sys.stderr)
    elif found:
        raise trim.TrimError(f"step {name}: ngspice reported {len(found)} failures, first: " + " | ".join(found[:3]))
    check_temperature(name, text, [temperature])
    offset, = trim.require(trim.parse_steps(text), [name])
    return offset, trim.mismatch_draw(result.stdout)


def check_temperature(name, text, wanted):
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if temperatures != [float(temperature) for temperature in wanted]:
        raise trim.TrimError(f"{name}: the analyses ran at {temperatures} C, not at {wanted} C")


# SESSIONS
# A session holds one temperature. The trim and mode pins switch logic, and a point across their
# threshold costs more than a fresh op, so the search runs an op for each code and mode and the
# check a dc sweep over the supply for each mode. Both supply sweeps run downwards, so the
# slow-mode op at 2.7 V and -40 C, which fails every DC method from a cold start on a few samples,
# starts from the one at 3.0 V.
SUPPLY_SWEEP = (max(SUPPLIES), min(SUPPLIES), -0.3)
MODE_GAINS = {"fast": 1, "slow": 0}

POINT_VECTORS = {
    "offset": "(v(out) - v(inp)) * 1000",
    "bias": "v(xdut.bn)",
    "supply": "v(supply)",
    "fast": "v(fast_drive)",
    "trim": "v(trim_rail)",
}
POINT_ECHO = 'echo "point $curplot $&point_supply $&point_fast $&point_trim $&point_offset $&point_bias"'


def point_print(analysis):
    """Lines that echo every point of the analysis; an op's vectors are scalars."""
    if analysis == "op":
        return [f"let point_{name} = {vector}" for name, vector in POINT_VECTORS.items()] + [POINT_ECHO]
    return (
        [f"let {name}_values = {vector}" for name, vector in POINT_VECTORS.items()]
        + ["let index = 0", "while index < length(offset_values)"]
        + [f"  let point_{name} = {name}_values[index]" for name in POINT_VECTORS]
        + ["  " + POINT_ECHO, "  let index = index + 1", "end"]
    )


def session_control(temperature, runs):
    lines = [".control", f"option temp={temperature}"]
    for settings, analysis in runs:
        lines += settings + [analysis] + point_print(analysis)
    return "\n".join(lines + DRAW + ["quit 0", ".endc"])


def run_session(directory, header, netlist, name, temperature, supply, code, trim_rail, runs):
    """One session of several points: its log, its listing, and the reason why none of it counts."""
    deck = directory / f"{name}.sp"
    sources = {
        "supplies": SESSION_SUPPLIES.format(supply=f"{supply:g}", trim_rail=trim_rail),
        "pins": session_pins(code),
    }
    body = DECK.format(header=header, netlist=netlist, guess="", **sources)
    deck.write_text(body.replace(".end\n", session_control(temperature, runs) + "\n.end\n"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(text)
    if result.returncode != 0:
        return text, None, f"ngspice exited with {result.returncode}"
    draw = trim.mismatch_draw(result.stdout)
    found = trim.failures(text)
    if found:
        return text, draw, f"ngspice reported {len(found)} failures, first: " + " | ".join(found[:3])
    check_temperature(f"session {name}", text, [temperature] * len(runs))
    return text, draw, None


class Sample:
    """Every step of one mismatch sample, each session checked to carry the first session's draw."""

    def __init__(self, directory, header, netlist):
        self.arguments = (directory, header, netlist)
        self.draw = None

    def hold(self, name, draw):
        if self.draw is None:
            self.draw = draw
        elif draw != self.draw:
            raise trim.TrimError(f"{name}: the devices' mismatch draw changed")

    def single(self, phase, point):
        offset, draw = simulate(*self.arguments, phase, point)
        self.hold(f"step {label(phase, *point)}", draw)
        return offset

    def session(self, phase, temperature, supply, code, trim_rail, runs, points):
        """Offsets of the points, each given with its supply, fast pin and trim rail levels.

        A point that the session did not reach or whose state fails runs as its own step, and
        so does every point of a session in which ngspice reported a failure.
        """
        name = f"{phase}_{temperature}C"
        text, draw, reason = run_session(*self.arguments, name, temperature, supply, code, trim_rail, runs)
        if draw is not None:
            self.hold(f"session {name}", draw)
        if reason:
            print(f"note: session {name}: {reason}; each of its points runs on its own", file=sys.stderr)
            return [self.single(phase, point) for point, _ in points]
        found = trim.parse_points(text)
        offsets = []
        for point, point_levels in points:
            reached = trim.find_point(found, *point_levels)
            if reached is None:
                why = "no such point in its output"
            else:
                why = "; ".join(trim.state_faults(reached.bias_v, reached.offset_mv))
            if why:
                print(f"note: session {name}: {why}; step {label(phase, *point)} runs on its own", file=sys.stderr)
                offsets.append(self.single(phase, point))
            else:
                offsets.append(reached.offset_mv)
        return offsets


def main():
    start = time.monotonic()
    environment = signoff_netlist.environment
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    corner_supply = float(environment("SIGNOFF_VDD"))
    netlist = signoff_netlist.amplifier(environment("SIGNOFF_NETLIST"), directory, BLOCKS)

    sample = Sample(directory, header, netlist)

    # SEARCH
    search = [(corner_supply, 27, mode, code) for mode in MODES for code in (0, trim.TOP_CODE)]
    rails = {0: 0, trim.TOP_CODE: corner_supply}
    runs = [([f"alter efast gain={MODE_GAINS[mode]}", f"alter vtrim dc={rails[code]:g}"], "op")
            for _, _, mode, code in search]
    points = [(point, (corner_supply, corner_supply * MODE_GAINS[point[2]], rails[point[3]])) for point in search]
    fast_low, fast_high, slow_low, slow_high = sample.session(
        "search", 27, corner_supply, trim.TOP_CODE, SEARCH_RAIL, runs, points)
    code = trim.choose_code(fast_low, fast_high, slow_low, slow_high)

    # CHECK THE CODE
    top, bottom, step = SUPPLY_SWEEP
    runs = [([f"alter efast gain={MODE_GAINS[mode]}"], f"dc vsupply {top:g} {bottom:g} {step:g}") for mode in MODES]
    checked = {}
    for temperature in TEMPERATURES:
        checks = [(supply, temperature, mode, code) for supply in SUPPLIES for mode in MODES]
        points = [(point, (point[0], point[0] * MODE_GAINS[point[2]], point[0])) for point in checks]
        offsets = sample.session("check", temperature, top, code, CHECK_RAIL, runs, points)
        checked.update(zip(checks, offsets))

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
    print(f"note: trim bench took {time.monotonic() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, signoff_netlist.NetlistError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
