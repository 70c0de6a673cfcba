import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "double_injection.inc"

# A loop with a known answer: a gain of -100 behind 1 kOhm drives the break, and the far side of
# the break is 10 kOhm in parallel with 1 pF, then a pole at 10 MHz back to the driver's input.
# Loaded, T(s) = 100 Z / (1k + Z) / (1 + s / (2 pi 10 MHz)) with Z = 10k || 1 pF.
LOOP = """double injection on a loop with a known answer
edrive drive 0 0 pole {gain}
rdrive drive out 1k
rload inn 0 10k
cload inn 0 1p
epole polein 0 inn 0 1
rpole polein pole 1k
cpole pole 0 15.915494309e-12
{sources}
.control
save v(out) v(inn) vinject#branch vprobe#branch
set loop_sweep = "dec 20 1k 1g"
set op_probe = "v(out)"
.include {include}
let voltage_only = tv
set wr_singlescale
wrdata result.txt loop_gain voltage_only
.endc
.end
"""
SOURCES = """vinject break out dc 0 ac 1
iinject 0 break dc 0 ac 0
vprobe break inn dc 0
"""


def known_loop(frequency):
    s = 2j * np.pi * frequency
    load = 1 / (1 / 10e3 + s * 1e-12)
    return 100 * load / (1e3 + load) / (1 + s / (2 * np.pi * 10e6))


def run_loop(tmp_path, include=INCLUDE, sources=SOURCES, gain=100):
    deck = LOOP.format(gain=gain, sources=sources, include=include)
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in output or not (tmp_path / "result.txt").exists():
        raise RuntimeError(f"ngspice failed:\n{output}")
    data = np.loadtxt(tmp_path / "result.txt")
    frequency = data[:, 0]
    loop_gain = data[:, 1] + 1j * data[:, 2]
    voltage_only = data[:, 3] + 1j * data[:, 4]
    return frequency, loop_gain, voltage_only


def phase_margin(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    index = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    crossing = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    return 180 + np.degrees(np.angle(known_loop(np.array([crossing]))[0])), crossing


@pytest.fixture(autouse=True)
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_double_injection_matches_the_known_loop(tmp_path):
    frequency, loop_gain, _ = run_loop(tmp_path)
    expected = known_loop(frequency)
    assert np.max(np.abs(loop_gain / expected - 1)) < 1e-6


def test_voltage_injection_alone_reads_the_loaded_loop_wrong(tmp_path):
    frequency, loop_gain, voltage_only = run_loop(tmp_path)
    expected = known_loop(frequency)
    assert np.max(np.abs(voltage_only / expected - 1)) > 0.5
    margin, _ = phase_margin(frequency, expected)
    measured_margin, _ = phase_margin(frequency, loop_gain)
    assert abs(measured_margin - margin) < 0.01


def test_a_factor_of_two_in_the_loop_is_seen(tmp_path):
    frequency, loop_gain, _ = run_loop(tmp_path, gain=200)
    expected = known_loop(frequency)
    assert np.min(np.abs(loop_gain / expected - 1)) > 0.5


@pytest.mark.parametrize(
    "old, new",
    [
        ("let ti = i(vinject) / i(vprobe)", "let ti = -i(vinject) / i(vprobe)"),
        ("let ti = i(vinject) / i(vprobe)", "let ti = i(vprobe) / i(vinject)"),
        ("(tv * ti - 1) / (tv + ti + 2)", "(tv * ti + 1) / (tv + ti + 2)"),
    ],
)
def test_a_slip_in_the_formula_is_seen(tmp_path, old, new):
    text = INCLUDE.read_text()
    assert old in text
    slipped = tmp_path / "slipped.inc"
    slipped.write_text(text.replace(old, new))
    frequency, loop_gain, _ = run_loop(tmp_path, include=slipped)
    assert np.max(np.abs(loop_gain / known_loop(frequency) - 1)) > 1e-2


def test_a_reversed_probe_is_seen(tmp_path):
    sources = SOURCES.replace("vprobe break inn", "vprobe inn break")
    frequency, loop_gain, _ = run_loop(tmp_path, sources=sources)
    assert np.max(np.abs(loop_gain / known_loop(frequency) - 1)) > 1e-2


def test_a_failed_current_run_fails(tmp_path):
    text = INCLUDE.read_text()
    old = "alter iinject acmag = 1\nac $loop_sweep\n"
    assert old in text
    broken = tmp_path / "broken.inc"
    broken.write_text(text.replace(old, "alter iinject acmag = 1\nac dec 20 1g 1k\n"))
    with pytest.raises(RuntimeError):
        run_loop(tmp_path, include=broken)


def test_a_missing_probe_fails(tmp_path):
    sources = SOURCES.replace("vprobe break inn dc 0\n", "rjoin break inn 1e-3\n")
    with pytest.raises(RuntimeError):
        run_loop(tmp_path, sources=sources)
