#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hebrailamp import model, trim  # noqa: E402
from hebrailamp.netlist import NetlistError, amplifier, environment  # noqa: E402
from hebrailamp.model import ModelError  # noqa: E402

# The one instance of the whole amplifier in every deck of this bench.
AMPLIFIER = "xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp"

# STEP OF THE ROW
LOW_LEVEL = 0.9
ROW_STEP = 1.0
BAND_FRACTION = 1e-3
INPUT_EDGE = 1e-9
RISE_TIME = 0.5e-6
FALL_TIME = 2.5e-6
END_TIME = 4.5e-6
FINAL_OFFSET = 1e-9        # the final value is read this long before the plateau ends
FINAL_TOLERANCE = 0.05     # V, a dead or clipped output also has a final value

# MEASUREMENT
GM_FREQUENCY = 100e3
BRANCH_FREQUENCY = 10e6
NOISE_FREQUENCY = 100e3
NOISE_BAND = (1e3, 100e3)  # a 5 us integration passes up to 1 / (2 T)
HOLD_TOLERANCE = 1e-3      # held core output current against the MOP current
FOLLOWER_TOLERANCE = 0.01  # V, out against inp at an operating point

# CALIBRATION
COMPARATOR_OFFSET = 20e-3  # V at out, 3 sigma
INTEGRATION_TIME = 5e-6

HELD_NODES = ("bp", "bn", "nfold_l", "nfold_r", "pfold_l", "pfold_r", "flp", "fln", "gp", "gn")
BLOCKS = ("hebrailamp_bias", "hebrailamp_calswitch", "hebrailamp_input", "hebrailamp_summing", "hebrailamp_classab",
          "hebrailamp_trim", "hebrailamp_comparator", "hebrailamp_shiftdown")
WIRE_BLOCK = "hebrailamp_wires"

# Current that the input stage pushes into gp and gn, from the held folding nodes. The bottom
# mirror copies the left branch into the right one, so each pair acts through the difference of
# its drain currents. Raising inp draws current out of the gate node.
SIGNAL = "(i(vnfold_r) - i(vnfold_l) + i(vpfold_r) - i(vpfold_l))"

BIAS_GUESS = ".nodeset v(xbias.ncore)=0.9 v(xbias.pcore)={vdd-1.1}"

# The supply detector's hysteresis loop is bistable. At fast with the input at 1.9 V every DC
# method stalled between its states, so the whole amplifier's op starts from the running state.
SUPPLY_GOOD_GUESS = (".nodeset v(xdut.xbias.sense)=0 v(xdut.xbias.supply_low)=0 "
                     "v(xdut.xbias.supply_good)={vdd} v(xdut.xbias.supply_bad)=0")


class BenchError(Exception):
    pass


class Simulator:
    """Runs each deck as its own ngspice session and checks that it ran at the corner."""

    def __init__(self, directory, header, netlist, supply, temperature):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.temperature = temperature
        self.runs = 0

    def run(self, name, title, body, control):
        deck = self.directory / f"{name}.sp"
        deck.write_text(
            f"* {title}\n.include {self.header}\n.include {self.netlist}\n\n{body}\n\n"
            ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n"
        )
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.directory / f"{name}.log").write_text(text)
        self.runs += 1
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} in {name}")
        found = trim.failures(text)
        if found:
            raise BenchError(f"{name}: ngspice reported {len(found)} failures, first: " + " | ".join(found[:3]))
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if temperatures != {self.temperature}:
            raise BenchError(f"{name} ran at {sorted(temperatures)} C, not at the corner's {self.temperature} C")
        figures = model.parse_figures(text)
        supply = model.require(figures, ["vdd"])[0]
        if abs(supply - self.supply) > 1e-6:
            raise BenchError(f"{name} ran at {supply} V, not at the corner's {self.supply} V")
        print(f"note: {name} took {time.monotonic() - started:.1f} s", file=sys.stderr)
        return figures


def prints(*names):
    return "print " + " ".join(f"model_{name}" for name in names)


def fast_level(mode):
    return "{vdd}" if mode == "fast" else "0"


def held(voltages, nodes):
    return "\n".join(f"V{node} {node} 0 {voltages[node]:.10g}" for node in nodes)


# WHOLE AMPLIFIER
def operating_point(sim, mode, level):
    """Unity gain at one input level. Its node voltages hold the blocks' ports where the
    amplifier holds them, and nothing else of it enters the model."""
    body = f"""Vfast fast_drive 0 {fast_level(mode)}
Vin inp 0 {level:.10g}
{AMPLIFIER}
.include {ROOT / 'benches' / 'fixture.inc'}
{SUPPLY_GOOD_GUESS}"""
    lets = [f"let model_v_{node} = v(xdut.{node})" for node in HELD_NODES]
    control = "\n".join([
        "op",
        "let model_vdd = v(vdd)",
        "let model_v_out = v(out)",
        *lets,
        prints("vdd", "v_out", *[f"v_{node}" for node in HELD_NODES]),
    ])
    figures = sim.run(f"op_{mode}_{level:g}V", f"hebrailamp operating point, {mode} mode, {level:g} V", body, control)
    voltages = dict(zip(HELD_NODES, model.require(figures, [f"v_{node}" for node in HELD_NODES])))
    out = model.require(figures, ["v_out"])[0]
    if abs(out - level) > FOLLOWER_TOLERANCE:
        raise BenchError(f"{mode} mode at {level:g} V: the output sits at {out:.4f} V and does not follow the input")
    voltages["out"] = out
    return voltages


# BLOCKS
def bias_block(mode):
    return f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vfast fast 0 {fast_level(mode)}
Vcal cal 0 0
Venable enable 0 {{vdd}}
xbias vdd vss fast cal enable fastb output_enable output_enb bp bn bt blim bias_ok hebrailamp_bias
{BIAS_GUESS}"""


def input_block(sim, mode, level, voltages, start=None):
    """gm1 at the level, and the signal current with the inputs a whole step apart (inp at the
    level, inn at the start), which is the tail current steered to one side."""
    body = f"""{bias_block(mode)}
xin vdd vss inp inn bp bn fastb enable nfold_l nfold_r pfold_l pfold_r hebrailamp_input
{held(voltages, ("nfold_l", "nfold_r", "pfold_l", "pfold_r"))}
Vinp inp 0 dc {level:.10g} ac 0.5
Vinn inn 0 dc {level:.10g} ac 0.5 180"""
    control = [
        "op",
        "let model_vdd = v(vdd)",
        prints("vdd"),
        f"ac lin 1 {GM_FREQUENCY:g} {GM_FREQUENCY:g}",
        f"let model_gm1 = -real({SIGNAL})",
        prints("gm1"),
    ]
    if start is not None:
        control += [f"alter vinn dc = {start:.10g}", "op", f"let model_slew_signal = -{SIGNAL}", prints("slew_signal")]
    figures = sim.run(f"input_{mode}_{level:g}V", f"hebrailamp_input with its bias, {mode} mode, {level:g} V",
                      body, "\n".join(control))
    gm1 = model.require(figures, ["gm1"])[0]
    if start is None:
        return gm1, None
    signal = model.require(figures, ["slew_signal"])[0]
    if signal * (level - start) <= 0:
        raise BenchError(f"input block at {level:g} V: the step from {start:g} V drives the signal current the wrong way")
    return gm1, abs(signal)


def summing_block(sim, mode, level, voltages):
    """Each Miller branch from the current that reaches the held out when one gate moves, and
    the gate node's own capacitance from the current that does not."""
    ports = HELD_NODES[2:] + ("out",)
    body = f"""{bias_block(mode)}
xsum vdd vss bp bn enable nfold_l nfold_r pfold_l pfold_r flp fln gp gn out hebrailamp_summing
{held(voltages, ports)}"""
    frequency = f"{BRANCH_FREQUENCY:g}"
    control = [
        "op",
        "let model_vdd = v(vdd)",
        prints("vdd"),
        "alter @vgp[acmag] = 1",
        f"ac lin 1 {frequency} {frequency}",
        "let model_p_re = real(i(vout))",
        "let model_p_im = imag(i(vout))",
        prints("p_re", "p_im"),
        "alter @vgp[acmag] = 0",
        "alter @vgn[acmag] = 1",
        f"ac lin 1 {frequency} {frequency}",
        "let model_n_re = real(i(vout))",
        "let model_n_im = imag(i(vout))",
        prints("n_re", "n_im"),
        "alter @vgp[acmag] = 1",
        f"ac lin 1 {frequency} {frequency}",
        "let model_gate_im = imag(-i(vgp) - i(vgn))",
        "let model_both_im = imag(i(vout))",
        prints("gate_im", "both_im"),
    ]
    figures = sim.run(f"summing_{mode}_{level:g}V", f"hebrailamp_summing with its bias, {mode} mode, {level:g} V",
                      body, "\n".join(control))
    omega = 2 * math.pi * BRANCH_FREQUENCY
    branches = []
    for side in ("p", "n"):
        real, imaginary = model.require(figures, [f"{side}_re", f"{side}_im"])
        impedance = 1 / complex(real, imaginary)
        if impedance.real <= 0 or impedance.imag >= 0:
            raise BenchError(f"Miller branch {side} at {level:g} V is no resistor in series with a capacitor: {impedance}")
        branches.append((-1 / (omega * impedance.imag), impedance.real))
    gate, both = model.require(figures, ["gate_im", "both_im"])
    return branches, (gate - both) / omega


def core_block(sim, mode, level, voltages):
    """The extracted core between held ports, with the estimated wiring of the amplifier:
    gm2 and the gate-to-out capacitance from the held out's current when both gates move, the
    gate node's capacitance from the gates' current, and the load seen at out."""
    # The core's own fixture feeds its lines from ideal 10 uA sources, which do not follow the
    # corner's bias, so this deck feeds them from the bias block and holds the branch nets at the
    # amplifier's operating point.
    body = f"""{bias_block(mode)}
Vddo vddo 0 {{vdd}}
Vsso vsso 0 0
xab vdd vss vddo vsso output_enable output_enb blim bp bn flp fln gp gn out hebrailamp_classab
* The wire estimates of nets outside the core go to ground.
xwires vss fastb enable output_enable output_enb blim bp bn bt vss vss vss vss flp fln gp gn out vss vss vss vss vss vss vss vss {WIRE_BLOCK}
{held(voltages, ("flp", "fln", "gp", "gn"))}
Vout out 0 {voltages['out']:.10g}
Vmid mid 0 {{vdd/2}}
Rload out mid 2k
Cload out 0 20p"""
    frequency = f"{BRANCH_FREQUENCY:g}"
    control = [
        "op",
        "let model_vdd = v(vdd)",
        "let model_hold = i(vout)",
        "let model_mop = -i(vddo)",
        prints("vdd", "hold", "mop"),
        "alter @vgp[acmag] = 1",
        "alter @vgn[acmag] = 1",
        f"ac lin 1 {frequency} {frequency}",
        "let model_out_re = real(i(vout))",
        "let model_out_im = imag(i(vout))",
        "let model_gate_im = imag(-i(vgp) - i(vgn))",
        prints("out_re", "out_im", "gate_im"),
        "alter @vgp[acmag] = 0",
        "alter @vgn[acmag] = 0",
        "alter @vout[acmag] = 1",
        f"ac lin 1 {frequency} {frequency}",
        "let model_load_re = real(-i(vout))",
        "let model_load_im = imag(-i(vout))",
        prints("load_re", "load_im"),
    ]
    figures = sim.run(f"core_{mode}_{level:g}V", f"hebrailamp_classab extracted, ports held, {mode} mode, {level:g} V",
                      body, "\n".join(control))
    hold, mop = model.require(figures, ["hold", "mop"])
    if abs(hold) > HOLD_TOLERANCE * abs(mop):
        raise BenchError(f"core at {level:g} V: the held out takes {hold * 1e6:.3f} uA against {mop * 1e6:.1f} uA "
                         "in MOP, so the held ports are not the amplifier's operating point")
    omega = 2 * math.pi * BRANCH_FREQUENCY
    out_re, out_im, gate_im, load_re, load_im = model.require(
        figures, ["out_re", "out_im", "gate_im", "load_re", "load_im"])
    feedthrough = out_im / omega
    return {
        "gm2": -out_re,
        "feedthrough_capacitance": feedthrough,
        "core_gate_capacitance": gate_im / omega - feedthrough,
        "load_conductance": load_re,
        "load_capacitance": load_im / omega,
    }


def trim_block(sim, mode, voltages):
    """Differential current at the held folding nodes at codes 0 and 31 and with each bit alone."""
    body = f"""{bias_block(mode)}
xtrim vdd vss bt nfold_l nfold_r trim4 trim3 trim2 trim1 trim0 cal hebrailamp_trim
{held(voltages, ("nfold_l", "nfold_r"))}
""" + "\n".join(f"Vtrim{bit} trim{bit} 0 0" for bit in range(model.TRIM_BITS))
    control = ["op", "let model_vdd = v(vdd)", prints("vdd")]
    codes = [0, model.TOP_CODE] + [1 << bit for bit in range(model.TRIM_BITS)]
    for code in codes:
        for bit in range(model.TRIM_BITS):
            level = "{vdd}" if code >> bit & 1 else "0"
            control.append(f"alter vtrim{bit} dc = {level}")
        control += ["op", f"let model_code{code} = i(vnfold_r) - i(vnfold_l)", prints(f"code{code}")]
    # alter takes a number, not an expression, so the supply is written out.
    text = "\n".join(control).replace("{vdd}", f"{sim.supply:.10g}")
    figures = sim.run(f"trim_{mode}", f"hebrailamp_trim with its bias, {mode} mode", body, text)
    currents = dict(zip(codes, model.require(figures, [f"code{code}" for code in codes])))
    full_scale = currents[model.TOP_CODE] - currents[0]
    sign = math.copysign(1, full_scale)
    bits = tuple(sign * (currents[1 << bit] - currents[0]) for bit in range(model.TRIM_BITS))
    return abs(full_scale), bits


def noise_run(sim, mode, level):
    """.noise of the whole amplifier at the level, and the kit's rppd against an ideal resistor."""
    low, high = NOISE_BAND
    body = f"""* KLU breaks .noise.
.option sparse
Vfast fast_drive 0 {fast_level(mode)}
Vcm cm 0 dc {level:.10g} ac 1
Rsource cm inp 50 noisy=0
{AMPLIFIER}
.include {ROOT / 'benches' / 'fixture.inc'}
Ipoly 0 poly dc 1u ac 1
Xrpoly poly 0 0 rppd w=1u l=20u
Iideal 0 ideal dc 1u ac 1
Rideal ideal 0 1k"""
    control = f"""op
let model_vdd = v(vdd)
let model_follower = v(out) - v(inp)
let model_poly_ohm = v(poly) / 1u
{prints("vdd", "follower", "poly_ohm")}
set poly_value = "$&model_poly_ohm"
noise v(out) vcm dec 20 {low:g} {high:g}
let model_inoise_total = inoise_total
{prints("inoise_total")}
setplot noise1
wrdata noise_{mode}.txt inoise_spectrum
alter rideal = $poly_value
noise v(poly) ipoly lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
let model_poly_noise = onoise_spectrum
{prints("poly_noise")}
noise v(ideal) iideal lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
let model_ideal_noise = onoise_spectrum
{prints("ideal_noise")}"""
    figures = sim.run(f"noise_{mode}", f"hebrailamp input noise, {mode} mode", body, control)
    follower, poly_noise, ideal_noise = model.require(figures, ["follower", "poly_noise", "ideal_noise"])
    if abs(follower) > FOLLOWER_TOLERANCE:
        raise BenchError(f"noise run: the output sits {follower * 1e3:.2f} mV from the input")
    ratio = (poly_noise / ideal_noise) ** 2
    if not 0.8 < ratio < 1.25:
        raise BenchError(f"the rppd resistor's noise power is {ratio:.3f} of an ideal resistor's")
    frequencies, densities = read_columns(sim.directory / f"noise_{mode}.txt")
    noise = model.Noise(tuple(frequencies), tuple(densities))
    # ngspice integrates the same sweep by its own rule, which checks the file and the integral.
    total = model.require(figures, ["inoise_total"])[0]
    if abs(model.rms(noise, low, high) / total - 1) > 0.05:
        raise BenchError(f"noise run: {model.rms(noise, low, high):.4g} V rms from the spectrum against "
                         f"{total:.4g} V from ngspice")
    return noise, ratio


def read_columns(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise BenchError(f"{path.name}: garbled line {line!r}") from None
    if len(rows) < 3 or any(len(row) != 2 for row in rows):
        raise BenchError(f"{path.name} holds no two-column table")
    return [row[0] for row in rows], [row[1] for row in rows]


def transistor_settling(sim, low, high):
    """The whole amplifier with the settle bench's drive and load: worse edge, in s."""
    body = f"""Vfast fast_drive 0 {{vdd}}
Vin in_drive 0 PWL(0 {low:g} {RISE_TIME:g} {low:g} {RISE_TIME + INPUT_EDGE:g} {high:g} {FALL_TIME:g} {high:g} {FALL_TIME + INPUT_EDGE:g} {low:g})
Rin in_drive inp 50
{AMPLIFIER}
.include {ROOT / 'benches' / 'fixture.inc'}"""
    # The settle bench's largest step of 0.5 ns, with the band exit interpolated between samples.
    control = f"""save v(out) v(vdd)
tran 0.1n {END_TIME:g} 0 0.5n
let model_vdd = v(vdd)[0]
{prints("vdd")}
set wr_singlescale
wrdata settle.txt v(out)"""
    sim.run("settle", "hebrailamp fast-mode settling of the row's step", body, control)
    times, values = read_columns(sim.directory / "settle.txt")
    band = BAND_FRACTION * (high - low)
    results = {}
    for name, edge_time, end_time, target in (("rise", RISE_TIME, FALL_TIME, high), ("fall", FALL_TIME, END_TIME, low)):
        final, settled = model.settling_from_waveform(times, values, edge_time, end_time - FINAL_OFFSET, band)
        if abs(final - target) > FINAL_TOLERANCE:
            raise BenchError(f"settle {name}: final value {final:.4f} V is not near {target:g} V")
        results[name] = settled
    return results


# MODEL
class Corner:
    """Block runs at one corner and mode, each level run once."""

    def __init__(self, sim, mode):
        self.sim = sim
        self.mode = mode
        self.voltages = {}
        self.loops = {}

    def held(self, level):
        if level not in self.voltages:
            self.voltages[level] = operating_point(self.sim, self.mode, level)
        return self.voltages[level]

    def loop(self, level, start=None):
        if (level, start) not in self.loops:
            self.loops[level, start] = self.measure(level, start)
        return self.loops[level, start]

    def measure(self, level, start):
        voltages = self.held(level)
        gm1, slew_current = input_block(self.sim, self.mode, level, voltages, start)
        branches, summing_gate = summing_block(self.sim, self.mode, level, voltages)
        core = core_block(self.sim, self.mode, level, voltages)
        figures = {
            "gm1": gm1,
            "gm2": core["gm2"],
            "gate_capacitance": core["core_gate_capacitance"] + summing_gate,
            "feedthrough_capacitance": core["feedthrough_capacitance"],
            "load_capacitance": core["load_capacitance"],
            "load_conductance": core["load_conductance"],
            "miller_capacitance": tuple(capacitance for capacitance, _ in branches),
            "zero_resistance": tuple(resistance for _, resistance in branches),
        }
        return model.Loop.from_figures(figures), slew_current

    def step(self, low, high):
        """Model settling of both edges, with the parameters of each."""
        edges = {}
        for name, final, start in (("rise", high, low), ("fall", low, high)):
            loop, slew_current = self.loop(final, start)
            edge = model.Edge(step=high - low, band=BAND_FRACTION * (high - low), input_edge=INPUT_EDGE,
                              slew_current=slew_current)
            edges[name] = (edge, loop, model.settling(edge, loop))
        return edges

    def offset(self, supply):
        middle = supply / 2
        loop, _ = self.loop(middle)
        full_scale, bits = trim_block(self.sim, self.mode, self.held(middle))
        noise, ratio = noise_run(self.sim, self.mode, middle)
        parameters = model.Trim(
            gm1=loop.gm1,
            full_scale_current=full_scale,
            bit_currents=bits,
            comparator_offset=COMPARATOR_OFFSET,
            integration_time=INTEGRATION_TIME,
            compensation_capacitance=loop.compensation_capacitance,
            noise_rms=model.rms(noise, *NOISE_BAND),
        )
        return loop, parameters, noise, ratio


def loop_figures(prefix, loop):
    ugb, margin = model.unity_gain(loop)
    return {
        f"{prefix}_gm1_ms": loop.gm1 * 1e3,
        f"{prefix}_gm2_ms": loop.gm2 * 1e3,
        f"{prefix}_c1_pf": loop.gate_capacitance * 1e12,
        f"{prefix}_cf_pf": loop.feedthrough_capacitance * 1e12,
        f"{prefix}_cl_pf": loop.load_capacitance * 1e12,
        f"{prefix}_gl_ms": loop.load_conductance * 1e3,
        f"{prefix}_cm1_pf": loop.miller_capacitance[0] * 1e12,
        f"{prefix}_cm2_pf": loop.miller_capacitance[1] * 1e12,
        f"{prefix}_rz1_kohm": loop.zero_resistance[0] * 1e-3,
        f"{prefix}_rz2_kohm": loop.zero_resistance[1] * 1e-3,
        f"{prefix}_ugb_mhz": ugb * 1e-6,
        f"{prefix}_pm_deg": margin,
    }


def step_figures(prefix, edges):
    figures = {}
    for name, (edge, loop, settled) in edges.items():
        figures.update(loop_figures(f"{prefix}{name}", loop))
        figures[f"{prefix}{name}_slew_current_ua"] = edge.slew_current * 1e6
        figures[f"{prefix}{name}_slew_rate_v_us"] = model.slew_rate(edge, loop) * 1e-6
        figures[f"{prefix}{name}_linear_error_mv"] = model.linear_error(edge, loop) * 1e3
        figures[f"{prefix}t_model_{name}_ns"] = settled * 1e9
    return figures


def offset_figures(prefix, loop, parameters, noise, ratio):
    figures = loop_figures(f"{prefix}mid", loop)
    figures.update({
        f"{prefix}unit_current_na": model.unit_current(parameters) * 1e9,
        f"{prefix}trim_step_mv": model.trim_step(parameters) * 1e3,
        f"{prefix}trim_range_mv": model.trim_range(parameters) * 1e3,
        f"{prefix}dnl_mv": model.dnl(parameters) * 1e3,
        f"{prefix}residual_trim_mv": model.residual_after_trim(parameters) * 1e3,
        f"{prefix}decision_error_mv": model.decision_error(parameters) * 1e3,
        f"{prefix}residual_cal_mv": model.residual_after_calibration(parameters) * 1e3,
        f"{prefix}en_100k_nv": model.density(noise, NOISE_FREQUENCY) * 1e9,
        f"{prefix}noise_rms_uv": model.rms(noise, *NOISE_BAND) * 1e6,
        f"{prefix}rppd_noise_ratio": ratio,
    })
    return figures


def asked():
    """Mode and step of make model, for the extra figures; the row stays on fast mode and 1 V."""
    mode = os.environ.get("MODEL_MODE", "fast")
    if mode not in ("fast", "slow"):
        raise BenchError(f"MODEL_MODE is {mode!r}, not fast or slow")
    text = os.environ.get("MODEL_STEP", f"{ROW_STEP:g}")
    try:
        step = float(text)
    except ValueError:
        raise BenchError(f"MODEL_STEP is {text!r}, not a number of volts") from None
    if not math.isfinite(step) or step <= 0:
        raise BenchError(f"MODEL_STEP is {text!r}, not a positive step")
    return mode, step


def main():
    started = time.monotonic()
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    blocks = Path(environment("SIGNOFF_NETLIST"))
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    mode, step = asked()
    if LOW_LEVEL + step > supply - 0.3:
        raise BenchError(f"a step of {step:g} V from {LOW_LEVEL:g} V leaves the input range at {supply:g} V")

    netlist = amplifier(blocks, directory, BLOCKS + (WIRE_BLOCK,))
    sim = Simulator(directory, header, netlist, supply, temperature)
    figures = {}

    # ROW: FAST MODE, 1 V
    fast = Corner(sim, "fast")
    edges = fast.step(LOW_LEVEL, LOW_LEVEL + ROW_STEP)
    figures.update(step_figures("", edges))
    worst_name, model_time = model.worst_edge({name: settled for name, (_, _, settled) in edges.items()})
    transistor = transistor_settling(sim, LOW_LEVEL, LOW_LEVEL + ROW_STEP)
    transistor_name, transistor_time = model.worst_edge(transistor)
    figures.update({
        "t_transistor_rise_ns": transistor["rise"] * 1e9,
        "t_transistor_fall_ns": transistor["fall"] * 1e9,
        "t_model_ns": model_time * 1e9,
        "t_transistor_ns": transistor_time * 1e9,
        "settle_error_pct": model.settle_error_pct(model_time, transistor_time),
    })
    if worst_name != transistor_name:
        print(f"note: the model's worse edge is the {worst_name}, the transistors' the {transistor_name}",
              file=sys.stderr)

    # OFFSET AND NOISE, FAST MODE
    figures.update(offset_figures("", *fast.offset(supply)))

    # MODE AND STEP OF MAKE MODEL
    corner = fast if mode == "fast" else Corner(sim, mode)
    asked_edges = corner.step(LOW_LEVEL, LOW_LEVEL + step)
    _, asked_time = model.worst_edge({name: settled for name, (_, _, settled) in asked_edges.items()})
    asked_figures = {"step_v": step, "t_settle_ns": asked_time * 1e9}
    asked_figures.update({f"t_{name}_ns": settled * 1e9 for name, (_, _, settled) in asked_edges.items()})
    if mode == "fast":
        asked_offset = {key: figures[key] for key in ("trim_step_mv", "trim_range_mv", "residual_trim_mv",
                                                      "residual_cal_mv", "en_100k_nv", "noise_rms_uv")}
    else:
        offset = offset_figures("", *corner.offset(supply))
        asked_offset = {key: offset[key] for key in ("trim_step_mv", "trim_range_mv", "residual_trim_mv",
                                                     "residual_cal_mv", "en_100k_nv", "noise_rms_uv")}
    asked_figures.update(asked_offset)
    figures.update({f"{mode}_{key}": value for key, value in asked_figures.items()})

    for name, value in figures.items():
        model.finite(name, value, positive=False)
        print(f"{name} = {value:.6g}")
    summary = [f"model of hebrailamp at {os.environ.get('SIGNOFF_CORNER', '?')}, {mode} mode, {step:g} V step "
               f"from {LOW_LEVEL:g} V, band 0.1%"]
    summary += [f"  {key:<20} {value:10.4g}" for key, value in asked_figures.items()]
    (directory / "model.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)
    print(f"note: model bench made {sim.runs} ngspice runs in {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
