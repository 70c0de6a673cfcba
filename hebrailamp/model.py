import math
import re
from dataclasses import dataclass, fields

import numpy as np
from numpy.polynomial import Polynomial

# Internal units of the loop: pF, mS and kOhm, so that every time constant comes out in ns.
PICO = 1e-12
MILLI = 1e-3
KILO = 1e3
NANO = 1e-9

TRIM_BITS = 5
TOP_CODE = 2**TRIM_BITS - 1


class ModelError(Exception):
    pass


def finite(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value!r}, not finite")
    if positive and value <= 0:
        raise ModelError(f"parameter {name} is {value!r}, not positive")
    return float(value)


class Parameters:
    """A dataclass base whose fields must all be given as finite numbers."""

    NONNEGATIVE = ()

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.type is tuple:
                if not isinstance(value, (tuple, list)):
                    raise ModelError(f"parameter {field.name} is {value!r}, not a sequence of values")
                checked = tuple(finite(f"{field.name}[{index}]", item, field.name not in self.NONNEGATIVE)
                                for index, item in enumerate(value))
                if not checked:
                    raise ModelError(f"parameter {field.name} is empty")
            else:
                checked = finite(field.name, value, field.name not in self.NONNEGATIVE)
            object.__setattr__(self, field.name, checked)

    @classmethod
    def from_figures(cls, figures):
        """Build from measured figures named as the fields; a missing figure raises."""
        missing = [field.name for field in fields(cls) if field.name not in figures]
        if missing:
            raise ModelError("missing parameters: " + ", ".join(missing))
        return cls(**{field.name: figures[field.name] for field in fields(cls)})


# SETTLING
@dataclass(frozen=True)
class Loop(Parameters):
    """Small signal of the unity-gain loop at one final output level, in SI units.

    gp and gn move together, so the output pair is one gate node with gm2 = gm(MOP) + gm(MON).
    Each Miller branch is a capacitor with its zero resistor in series, from that node to out.
    """

    gm1: float                      # input stage, signal current into the gate node per input volt
    gm2: float                      # output pair
    gate_capacitance: float         # C1, gate node to ground
    feedthrough_capacitance: float  # gate to out of the output pair, with no resistor
    load_capacitance: float         # CL, out to ground with the 20 pF load
    load_conductance: float         # GL, out to ground with the 2 kOhm load
    miller_capacitance: tuple       # Cm of each branch
    zero_resistance: tuple          # Rz of each branch

    NONNEGATIVE = ("zero_resistance", "feedthrough_capacitance")

    def __post_init__(self):
        super().__post_init__()
        if len(self.miller_capacitance) != len(self.zero_resistance):
            raise ModelError("every Miller branch needs one capacitance and one zero resistance")

    @property
    def compensation_capacitance(self):
        """Cc, every capacitor between the gate node and out."""
        return sum(self.miller_capacitance) + self.feedthrough_capacitance


S = Polynomial([0, 1])  # s, in 1/ns


def miller_admittance(loop):
    """Y(s) = s Cf + sum of s Cm / (1 + s Rz Cm), as numerator and denominator."""
    numerator = S * loop.feedthrough_capacitance / PICO
    denominator = Polynomial([1])
    for capacitance, resistance in zip(loop.miller_capacitance, loop.zero_resistance):
        branch = 1 + S * (resistance / KILO) * (capacitance / PICO)
        numerator = numerator * branch + S * (capacitance / PICO) * denominator
        denominator = denominator * branch
    return numerator, denominator


def closed_loop(loop):
    """T(s) = vout / vin of the unity-gain loop, numerator and denominator in s (1/ns).

    Gate node:  -gm1 (vin - vout) = s C1 v1 + Y (v1 - vout)
    Out:        -gm2 v1 + Y (v1 - vout) = (GL + s CL) vout
    which give  T = gm1 (gm2 - Y) / (D + gm1 (gm2 - Y)),  D = (GL + s CL)(s C1 + Y) + Y (s C1 + gm2).
    The first stage is an ideal integrator: its output resistance sets only the DC gain, and the
    band is taken around the final value, as the settling bench takes it.
    """
    gm1 = loop.gm1 / MILLI
    gm2 = loop.gm2 / MILLI
    c1 = loop.gate_capacitance / PICO
    cl = loop.load_capacitance / PICO
    gl = loop.load_conductance / MILLI
    y_numerator, y_denominator = miller_admittance(loop)

    forward = gm1 * (gm2 * y_denominator - y_numerator)
    d = (gl + S * cl) * (S * c1 * y_denominator + y_numerator) + y_numerator * (S * c1 + gm2)
    return forward, d + forward


def open_loop(loop):
    """A(s) = T / (1 - T), the loop gain that the ac benches break at inn."""
    numerator, denominator = closed_loop(loop)
    return numerator, denominator - numerator


def unity_gain(loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    numerator, denominator = open_loop(loop)

    def gain(frequency):
        s = 2j * math.pi * frequency * NANO
        return numerator(s) / denominator(s)

    low, high = 1e3, 1e11
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise ModelError("the loop gain does not cross unity between 1 kHz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    phase = math.degrees(np.unwrap([np.angle(gain(f)) for f in np.geomspace(1e3, frequency, 2000)])[-1])
    return frequency, 180 + phase


def step_terms(numerator, denominator):
    """Unit step response y(t) = final + sum of amplitude exp(pole t), t in ns."""
    if numerator.degree() >= denominator.degree():
        raise ModelError("the closed loop is not strictly proper")
    poles = denominator.roots()
    if np.any(poles.real >= 0):
        raise ModelError(f"the closed loop is unstable: poles {poles}")
    spread = np.abs(poles[:, None] - poles[None, :])
    np.fill_diagonal(spread, np.inf)
    if len(poles) > 1 and np.min(spread) < 1e-9 * np.max(np.abs(poles)):
        raise ModelError("the closed loop has a repeated pole")
    slope = denominator.deriv()
    amplitudes = numerator(poles) / (poles * slope(poles))
    final = numerator(0) / denominator(0)
    return final, poles, amplitudes


def linear_settling(numerator, denominator, height, band):
    """Time in ns after which a linear step of height stays within band of its final value."""
    height = finite("height", height)
    band = finite("band", band)
    final, poles, amplitudes = step_terms(numerator, denominator)

    def error(times):
        return height * np.real(np.exp(np.outer(times, poles)) @ amplitudes) / final

    # The error's envelope bounds the search, and a grid finer than every pole that can move the
    # error by a tenth of the band finds the last exit before bisection refines it. A far pole
    # of smaller weight would only set the grid step at no gain.
    weights = height * np.abs(amplitudes) / abs(final)
    envelope = np.sum(weights)
    if envelope <= band:
        return 0.0
    significant = poles[weights > band / 10]
    horizon = 1.2 * math.log(envelope / band) / np.min(-significant.real)
    step = 0.02 / np.max(np.abs(significant))
    if horizon / step > 1e7:
        raise ModelError(f"the linear step needs {horizon / step:.3g} samples: its poles {poles} lie too far apart")
    times = np.arange(0, horizon + step, step)
    outside = np.abs(error(times)) > band
    if outside[-1]:
        raise ModelError("the linear step is still outside the band at its horizon")
    last = np.flatnonzero(outside)[-1]
    early, late = times[last], times[last + 1]
    for _ in range(60):
        middle = (early + late) / 2
        if abs(error(np.array([middle]))[0]) > band:
            early = middle
        else:
            late = middle
    return late


@dataclass(frozen=True)
class Edge(Parameters):
    """One edge of the step: its size, the band, the input edge and the slewing current."""

    step: float          # V
    band: float          # V, around the final value
    input_edge: float    # s, rise time of the input ramp
    slew_current: float  # A, the tail current steered wholly to one side

    NONNEGATIVE = ("input_edge",)


def linear_error(edge, loop):
    """Input error at which the pairs leave full steering: I_tail / gm1."""
    return edge.slew_current / loop.gm1


def slew_rate(edge, loop):
    """SR = I_tail / Cc, in V/s."""
    return edge.slew_current / loop.compensation_capacitance


def settling(edge, loop):
    """Settling time in s: half the input edge, slewing at I_tail / Cc until the error has fallen
    to I_tail / gm1, then the closed-loop step of that height into the band."""
    start = min(linear_error(edge, loop), edge.step)
    slewing = (edge.step - start) / slew_rate(edge, loop)
    numerator, denominator = closed_loop(loop)
    tail = linear_settling(numerator, denominator, start, edge.band) * NANO
    return edge.input_edge / 2 + slewing + tail


def worst_edge(times):
    """The slower edge by name, from a mapping of edge name to settling time."""
    if not times:
        raise ModelError("no edges to judge")
    for name, value in times.items():
        finite(f"settling time of the {name} edge", value)
    return max(times.items(), key=lambda item: item[1])


def settle_error_pct(model_time, transistor_time):
    """Model against transistors, in percent of the transistor time."""
    model_time = finite("model settling time", model_time)
    transistor_time = finite("transistor settling time", transistor_time)
    return 100 * abs(model_time - transistor_time) / transistor_time


# OFFSET AND TRIM
@dataclass(frozen=True)
class Trim(Parameters):
    """The trim DAC seen from the input, at mid-supply common mode.

    bit_currents are the differential currents at the folding nodes of each bit alone against code
    0, LSB first, ideally 2, 4, 8, 16 and 32 units; full_scale_current is code 31 against code 0,
    ideally 62 units.
    """

    gm1: float
    full_scale_current: float
    bit_currents: tuple
    comparator_offset: float      # V, 3 sigma at out
    integration_time: float       # s, of one calibration decision
    compensation_capacitance: float
    noise_rms: float              # V at the input, over the band that one integration passes

    def __post_init__(self):
        super().__post_init__()
        if len(self.bit_currents) != TRIM_BITS:
            raise ModelError(f"the trim needs {TRIM_BITS} bit currents, not {len(self.bit_currents)}")


def unit_current(trim):
    """Code c steers (2 c - 31) units across the pair, so codes 0 and 31 lie 62 units apart."""
    return trim.full_scale_current / (2 * TOP_CODE)


def trim_step(trim):
    """Offset of one code: two units over gm1, in V."""
    return 2 * unit_current(trim) / trim.gm1


def trim_range(trim):
    """Largest correction either way, 31 units over gm1, in V."""
    return TOP_CODE * unit_current(trim) / trim.gm1


def code_steps(trim):
    """Offset change of every code to the next, from the bit weights, in V."""
    steps = []
    for code in range(TOP_CODE):
        current = sum(
            (((code + 1) >> bit & 1) - (code >> bit & 1)) * weight
            for bit, weight in enumerate(trim.bit_currents)
        )
        steps.append(current / trim.gm1)
    return steps


def dnl(trim):
    """Largest departure of one code step from the mean step, in V."""
    return max(abs(step - trim_step(trim)) for step in code_steps(trim))


def residual_after_trim(trim):
    return trim_step(trim) / 2 + dnl(trim)


def integration_gain(trim):
    """Open-loop gain of one integration: gm1 T / Cc, which is 2 pi GBW T."""
    return trim.gm1 * trim.integration_time / trim.compensation_capacitance


def decision_error(trim):
    """Comparator offset over the integration gain, plus 3 sigma of input noise."""
    return trim.comparator_offset / integration_gain(trim) + 3 * trim.noise_rms


def residual_after_calibration(trim):
    return trim_step(trim) / 2 + decision_error(trim)


# NOISE
@dataclass(frozen=True)
class Noise:
    """Input noise density (V/rtHz) at rising frequencies (Hz), from .noise."""

    frequencies: tuple
    densities: tuple

    def __post_init__(self):
        frequencies = tuple(finite(f"noise frequency {i}", f) for i, f in enumerate(self.frequencies))
        densities = tuple(finite(f"noise density {i}", d) for i, d in enumerate(self.densities))
        if len(frequencies) < 2 or len(frequencies) != len(densities):
            raise ModelError("the noise spectrum needs two or more points, one density each")
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise ModelError("the noise frequencies do not rise")
        object.__setattr__(self, "frequencies", frequencies)
        object.__setattr__(self, "densities", densities)

    def covers(self, low, high):
        if low < self.frequencies[0] * (1 - 1e-9) or high > self.frequencies[-1] * (1 + 1e-9):
            raise ModelError(f"the noise spectrum {self.frequencies[0]:g} to {self.frequencies[-1]:g} Hz "
                             f"does not cover {low:g} to {high:g} Hz")


def density(noise, frequency):
    """Density at one frequency, interpolated on log scales."""
    noise.covers(frequency, frequency)
    return float(np.exp(np.interp(math.log(frequency), np.log(noise.frequencies), np.log(noise.densities))))


def rms(noise, low, high):
    """Integrated noise over low to high (Hz), in V rms: sqrt of the integral of density squared."""
    noise.covers(low, high)
    inside = [f for f in noise.frequencies if low < f < high]
    grid = np.array([low, *inside, high])
    power = np.array([density(noise, f) for f in grid]) ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


# NGSPICE FIGURES
def parse_figures(text, prefix="model_"):
    """Values of lines 'PREFIXNAME = VALUE', as ngspice's print writes them; a garbled, repeated or
    non-finite value raises."""
    line_pattern = re.compile(rf"^{re.escape(prefix)}(\w+) = (\S+)$")
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(prefix):
            continue
        match = line_pattern.match(line)
        if not match:
            raise ModelError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"figure {name}: {value!r} is not a number") from None
        figures[name] = finite(name, number, positive=False)
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


# TRANSISTOR SETTLING
def settling_from_waveform(times, values, edge_time, final_time, band):
    """Settling of a sampled output after an input edge: from the edge to the band exit, which is
    interpolated between the last sample outside the band and the next one. The final value is
    the output at final_time."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 3:
        raise ModelError("the waveform needs matching time and value samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ModelError("the waveform holds a non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise ModelError("the waveform's time does not rise")
    if not times[0] <= edge_time < final_time <= times[-1]:
        raise ModelError(f"the waveform from {times[0]:g} to {times[-1]:g} s does not hold "
                         f"the edge at {edge_time:g} s and the final value at {final_time:g} s")
    final = float(np.interp(final_time, times, values))
    window = (times >= edge_time) & (times <= final_time)
    outside = window & (np.abs(values - final) > band)
    if not outside.any():
        raise ModelError("the output never left the band")
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(times) or times[last + 1] >= final_time:
        raise ModelError("the output does not stay in the band")
    excess_outside = abs(values[last] - final) - band
    excess_inside = abs(values[last + 1] - final) - band
    exit_time = times[last] + (times[last + 1] - times[last]) * excess_outside / (excess_outside - excess_inside)
    return final, exit_time - edge_time
