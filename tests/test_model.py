import math

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from hebrailamp import model
from hebrailamp.model import ModelError


def one_pole_loop(gm1=1e-3, compensation=3e-12):
    """The Miller loop with the output pole and the zero pushed far away: gm1 / (s Cc) alone."""
    return model.Loop(
        gm1=gm1,
        gm2=1.0,
        gate_capacitance=1e-18,
        feedthrough_capacitance=0.0,
        load_capacitance=1e-12,
        load_conductance=1e-3,
        miller_capacitance=(compensation / 2, compensation / 2),
        zero_resistance=(0.0, 0.0),
    )


def plan_loop(**changes):
    """Fast mode at typ, with the figures of the model bench's run."""
    values = dict(
        gm1=0.636e-3,
        gm2=9.37e-3,
        gate_capacitance=1.76e-12,
        feedthrough_capacitance=0.26e-12,
        load_capacitance=20.3e-12,
        load_conductance=0.61e-3,
        miller_capacitance=(1.5e-12, 1.5e-12),
        zero_resistance=(2.24e3, 2.24e3),
    )
    values.update(changes)
    return model.Loop(**values)


# LINEAR SETTLING
def test_one_pole_needs_ln_1000_time_constants():
    tau = 5.0
    settled = model.linear_settling(Polynomial([1]), Polynomial([1, tau]), 1.0, 1e-3)
    assert settled == pytest.approx(tau * math.log(1000), rel=1e-6)


def test_one_pole_from_a_smaller_start():
    # From 0.1 V to 1 mV is ln(100) time constants, not ln(1000).
    settled = model.linear_settling(Polynomial([1]), Polynomial([1, 2.0]), 0.1, 1e-3)
    assert settled == pytest.approx(2.0 * math.log(100), rel=1e-6)


def test_miller_loop_reduces_to_one_pole():
    loop = one_pole_loop()
    numerator, denominator = model.closed_loop(loop)
    settled = model.linear_settling(numerator, denominator, 1.0, 1e-3)
    assert settled == pytest.approx(3.0 * math.log(1000), rel=1e-3)


def test_output_pole_without_zero_resistor():
    # With Rz = 0 the open loop has a pole at DC and
    # p2 = (gm2 Cc + GL (C1 + Cc)) / (C1 CL + Cc (C1 + CL)).
    loop = plan_loop(feedthrough_capacitance=0.0, zero_resistance=(0.0, 0.0))
    _, denominator = model.open_loop(loop)
    c1, cc, cl = 1.76e-12, 3e-12, 20.3e-12
    p2 = (9.37e-3 * cc + 0.61e-3 * (c1 + cc)) / (c1 * cl + cc * (c1 + cl))
    poles = sorted(abs(pole) for pole in denominator.roots() / model.NANO)
    assert poles[0] == pytest.approx(0, abs=1e-6 * p2)
    assert poles[1] == pytest.approx(p2, rel=1e-9)


def test_zero_resistor_puts_the_zero_in_the_left_half_plane():
    # The zero of gm2 - Y(s) lies at -1 / (Cc (Rz_branch_parallel - 1 / gm2)).
    loop = plan_loop(feedthrough_capacitance=0.0)
    numerator, _ = model.closed_loop(loop)
    zeros = numerator.roots() / model.NANO
    expected = -1 / (3e-12 * (1.12e3 - 1 / 9.37e-3))
    assert min(zeros.real, key=lambda value: abs(value - expected)) == pytest.approx(expected, rel=1e-6)


def test_unity_gain_is_gm1_over_two_pi_cc():
    # Both branches count: 31.8 MHz, where a single branch would give twice as much.
    ugb, margin = model.unity_gain(one_pole_loop(gm1=0.6e-3, compensation=3e-12))
    assert ugb == pytest.approx(0.6e-3 / (2 * math.pi * 3e-12), rel=1e-3)
    assert margin == pytest.approx(90, abs=0.5)


def test_unstable_loop_fails():
    with pytest.raises(ModelError):
        model.linear_settling(Polynomial([1]), Polynomial([1, -2.0]), 1.0, 1e-3)


# SLEWING
def test_slew_limited_step():
    # 100 uA into 3 pF is 33.3 V/us. Slewing ends at 0.1 V of error, 27 ns after the edge, and the
    # linear tail takes ln(0.1 / 1 mV) time constants of 3 ns.
    loop = one_pole_loop()
    edge = model.Edge(step=1.0, band=1e-3, input_edge=1e-9, slew_current=100e-6)
    assert model.slew_rate(edge, loop) == pytest.approx(100e-6 / 3e-12)
    assert model.linear_error(edge, loop) == pytest.approx(0.1)
    expected = 0.5e-9 + 0.9 / (100e-6 / 3e-12) + 3e-9 * math.log(100)
    assert model.settling(edge, loop) == pytest.approx(expected, rel=1e-3)


def test_small_step_does_not_slew():
    loop = one_pole_loop()
    edge = model.Edge(step=0.05, band=0.05e-3, input_edge=0.0, slew_current=100e-6)
    assert model.settling(edge, loop) == pytest.approx(3e-9 * math.log(1000), rel=1e-3)


def test_half_the_tail_current_slews_twice_as_long():
    loop = one_pole_loop()
    full = model.settling(model.Edge(step=1.0, band=1e-3, input_edge=0.0, slew_current=100e-6), loop)
    half = model.settling(model.Edge(step=1.0, band=1e-3, input_edge=0.0, slew_current=50e-6), loop)
    # Slewing 27 ns against 57 ns, linear tail 13.8 ns against 11.7 ns.
    assert full == pytest.approx(27e-9 + 3e-9 * math.log(100), rel=1e-3)
    assert half == pytest.approx(57e-9 + 3e-9 * math.log(50), rel=1e-3)


def test_plan_loop_settles_near_the_transistors():
    # The model bench's typ figures: the transistors settle in 62.1 ns.
    edge = model.Edge(step=1.0, band=1e-3, input_edge=1e-9, slew_current=94.7e-6)
    assert 50e-9 < model.settling(edge, plan_loop()) < 65e-9


# WORST EDGE AND ERROR
def test_worst_edge_in_both_orders():
    assert model.worst_edge({"rise": 62e-9, "fall": 59e-9}) == ("rise", 62e-9)
    assert model.worst_edge({"fall": 59e-9, "rise": 62e-9}) == ("rise", 62e-9)
    assert model.worst_edge({"rise": 50e-9, "fall": 70e-9}) == ("fall", 70e-9)
    assert model.worst_edge({"fall": 70e-9, "rise": 50e-9}) == ("fall", 70e-9)


def test_worst_edge_needs_edges():
    with pytest.raises(ModelError):
        model.worst_edge({})
    with pytest.raises(ModelError):
        model.worst_edge({"rise": float("nan"), "fall": 60e-9})


def test_error_is_against_the_transistors():
    assert model.settle_error_pct(55e-9, 62.5e-9) == pytest.approx(12.0)
    assert model.settle_error_pct(70e-9, 62.5e-9) == pytest.approx(12.0)
    assert model.settle_error_pct(50e-9, 100e-9) == pytest.approx(50.0)
    assert model.settle_error_pct(100e-9, 50e-9) == pytest.approx(100.0)


# TRANSISTOR WAVEFORM
def exponential_step(tau, start, final, edge_time, end_time, sample=0.1e-9):
    times = np.arange(0, end_time + sample / 2, sample)
    values = np.where(times < edge_time, start, final + (start - final) * np.exp(-(times - edge_time) / tau))
    return times, values


def test_waveform_settling_of_an_exponential():
    times, values = exponential_step(10e-9, 0.9, 1.9, 0.5e-6, 2.5e-6)
    final, settled = model.settling_from_waveform(times, values, 0.5e-6, 2.5e-6 - 1e-9, 1e-3)
    assert final == pytest.approx(1.9, abs=1e-9)
    assert settled == pytest.approx(10e-9 * math.log(1000), abs=0.11e-9)


def test_waveform_settling_is_interpolated_between_samples():
    times, values = exponential_step(10e-9, 0.9, 1.9, 0.5e-6, 2.5e-6, sample=0.5e-9)
    _, settled = model.settling_from_waveform(times, values, 0.5e-6, 2.5e-6 - 1e-9, 1e-3)
    assert settled == pytest.approx(10e-9 * math.log(1000), abs=0.02e-9)


def test_waveform_settling_of_a_falling_edge():
    times, values = exponential_step(20e-9, 1.9, 0.9, 0.5e-6, 2.5e-6)
    _, settled = model.settling_from_waveform(times, values, 0.5e-6, 2.5e-6 - 1e-9, 1e-3)
    assert settled == pytest.approx(20e-9 * math.log(1000), abs=0.11e-9)


def test_waveform_that_never_leaves_the_band_fails():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ModelError):
        model.settling_from_waveform(times, np.full_like(times, 1.9), 0.2e-6, 0.9e-6, 1e-3)


def test_waveform_that_never_settles_fails():
    times = np.linspace(0, 1e-6, 1001)
    ringing = 1.9 + 0.01 * np.sin(2 * np.pi * 50e6 * times)
    with pytest.raises(ModelError):
        model.settling_from_waveform(times, ringing, 0.2e-6, 1e-6, 1e-3)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_garbled_waveform_fails(damage):
    times, values = exponential_step(10e-9, 0.9, 1.9, 0.5e-6, 2.5e-6)
    if damage == "nan":
        values[100] = np.nan
    elif damage == "backwards":
        times[200], times[201] = times[201], times[200]
    else:
        times, values = times[:2], values[:2]
    with pytest.raises(ModelError):
        model.settling_from_waveform(times, values, 0.5e-6, 2.5e-6 - 1e-9, 1e-3)


# OFFSET AND TRIM
def ideal_trim(**changes):
    unit = 0.25e-6
    values = dict(
        gm1=0.625e-3,
        full_scale_current=62 * unit,
        bit_currents=tuple(2 * unit * 2**bit for bit in range(5)),
        comparator_offset=20e-3,
        integration_time=5e-6,
        compensation_capacitance=3.125e-12,
        noise_rms=10e-6,
    )
    values.update(changes)
    return model.Trim(**values)


def test_trim_step_is_two_units_over_gm1():
    trim = ideal_trim()
    assert model.unit_current(trim) == pytest.approx(0.25e-6)
    assert model.trim_step(trim) == pytest.approx(0.8e-3)
    assert model.trim_range(trim) == pytest.approx(12.4e-3)
    assert model.dnl(trim) == pytest.approx(0, abs=1e-12)
    assert model.residual_after_trim(trim) == pytest.approx(0.4e-3)


def test_heavy_msb_moves_the_middle_step():
    # Bit 4 carries 33.6 units instead of 32. Codes 0 to 31 then span 63.6 units, a mean step of
    # 2.0516 units, and code 15 to 16 moves by 3.6 units.
    unit = 0.25e-6
    bits = tuple(2 * unit * 2**bit for bit in range(4)) + (33.6 * unit,)
    trim = ideal_trim(bit_currents=bits, full_scale_current=63.6 * unit)
    assert model.code_steps(trim)[15] == pytest.approx(3.6 * unit / 0.625e-3)
    assert model.dnl(trim) == pytest.approx((3.6 - 63.6 / 31) * unit / 0.625e-3)


def test_calibration_residual():
    # Integration gain 0.625 mS x 5 us / 3.125 pF = 1000: 20 uV from the comparator, 30 uV of noise.
    trim = ideal_trim()
    assert model.integration_gain(trim) == pytest.approx(1000)
    assert model.decision_error(trim) == pytest.approx(50e-6)
    assert model.residual_after_calibration(trim) == pytest.approx(0.45e-3)


def test_trim_needs_five_bits():
    with pytest.raises(ModelError):
        ideal_trim(bit_currents=(1e-6, 2e-6, 4e-6, 8e-6))


def test_dead_bit_fails():
    with pytest.raises(ModelError):
        ideal_trim(bit_currents=(0.5e-6, 0.0, 2e-6, 4e-6, 8e-6))


# NOISE
def test_flat_noise_rms():
    noise = model.Noise((1e3, 1e4, 1e5), (10e-9, 10e-9, 10e-9))
    assert model.rms(noise, 1e3, 1e5) == pytest.approx(10e-9 * math.sqrt(99e3))
    assert model.density(noise, 1e5) == pytest.approx(10e-9)


def test_flicker_noise_density_interpolates_on_log_scales():
    frequencies = (1e3, 1e4, 1e5)
    noise = model.Noise(frequencies, tuple(100e-9 / math.sqrt(f / 1e3) for f in frequencies))
    assert model.density(noise, 3e4) == pytest.approx(100e-9 / math.sqrt(30), rel=1e-9)


def test_noise_outside_the_spectrum_fails():
    noise = model.Noise((1e3, 1e5), (10e-9, 10e-9))
    with pytest.raises(ModelError):
        model.rms(noise, 100, 1e5)
    with pytest.raises(ModelError):
        model.density(noise, 1e6)


@pytest.mark.parametrize("frequencies, densities", [
    ((1e3, 1e3), (1e-9, 1e-9)),
    ((1e4, 1e3), (1e-9, 1e-9)),
    ((1e3,), (1e-9,)),
    ((1e3, 1e4), (1e-9,)),
    ((1e3, 1e4), (1e-9, float("nan"))),
])
def test_garbled_noise_fails(frequencies, densities):
    with pytest.raises(ModelError):
        model.Noise(frequencies, densities)


# PARAMETERS
LOOP_FIGURES = {
    "gm1": 0.636e-3,
    "gm2": 9.37e-3,
    "gate_capacitance": 1.76e-12,
    "feedthrough_capacitance": 0.26e-12,
    "load_capacitance": 20.3e-12,
    "load_conductance": 0.61e-3,
    "miller_capacitance": (1.5e-12, 1.5e-12),
    "zero_resistance": (2.24e3, 2.24e3),
}


def test_loop_from_figures():
    assert model.Loop.from_figures(LOOP_FIGURES) == plan_loop()


@pytest.mark.parametrize("name", sorted(LOOP_FIGURES))
def test_missing_parameter_fails(name):
    figures = {key: value for key, value in LOOP_FIGURES.items() if key != name}
    with pytest.raises(ModelError, match=name):
        model.Loop.from_figures(figures)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.6m", None, True, -1e-3, 0.0])
def test_garbled_gm1_fails(value):
    with pytest.raises(ModelError, match="gm1"):
        plan_loop(gm1=value)


def test_garbled_branch_fails():
    with pytest.raises(ModelError):
        plan_loop(zero_resistance=(2.24e3, float("nan")))
    with pytest.raises(ModelError):
        plan_loop(zero_resistance=(2.24e3,))
    with pytest.raises(ModelError):
        plan_loop(miller_capacitance=())
    with pytest.raises(ModelError):
        plan_loop(miller_capacitance=3e-12)


# NGSPICE FIGURES
def test_parse_figures():
    text = "Doing analysis\nmodel_vdd = 3.3000000000e+00\nmodel_gm1 = 6.3582e-04\nother = 1\n"
    assert model.parse_figures(text) == {"vdd": 3.3, "gm1": 6.3582e-04}


@pytest.mark.parametrize("line", [
    "model_gm1 = 1.2.3",
    "model_gm1 = ",
    "model_gm1 = nan",
    "model_gm1 = 6.3e-04,1.2e-07",
    "model_gm1 6.3e-04",
])
def test_garbled_figure_fails(line):
    with pytest.raises(ModelError):
        model.parse_figures(f"model_vdd = 3.3\n{line}\n")


def test_repeated_figure_fails():
    with pytest.raises(ModelError):
        model.parse_figures("model_gm1 = 1e-3\nmodel_gm1 = 2e-3\n")


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="gm2"):
        model.require({"gm1": 1e-3}, ["gm1", "gm2"])
