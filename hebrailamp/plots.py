"""Datasheet curves of hebrailamp, drawn from the plot decks and from a sign-off run's values."""
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "plots/hebrailamp_plots.toml"
SETTLE_CORNERS = ("typ", "slow_cold")
CURVE_LINE = re.compile(r"curve (\w+) (\w+) (\S+) (\S+)")


class PlotError(Exception):
    pass


def simulate(bench, corner, out):
    """One plot deck at one corner through signoff sim; the run folder of that deck."""
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise PlotError(f"{bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    folder = out / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{bench} at {corner} left no run folder {folder}")
    return folder


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PlotError(f"missing data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise PlotError(f"garbled data file {path}")
    columns = {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}
    return columns


def read_curves(log, quantities):
    """Points printed as 'curve QUANTITY MODE X Y' in a run log, by quantity and mode."""
    curves = {}
    for quantity, mode, x, y in CURVE_LINE.findall(log.read_text()):
        curves.setdefault((quantity, mode), []).append((float(x), float(y)))
    for quantity in quantities:
        for mode in ("fast", "slow"):
            if (quantity, mode) not in curves:
                raise PlotError(f"no {quantity} curve in {mode} mode in {log}")
    return curves


def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value)."""
    with open(path, newline="") as handle:
        return [(line["row"], line["where"], float(line["value"]))
                for line in csv.DictReader(handle) if line["value"]]


def settle_plot(folders, png):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, folder in folders.items():
        data = read_columns(folder / "settle_wave.txt")
        time = data[next(iter(data))]
        out = data["v(out)"]
        # The band is taken about the output's own final value, 1 ns before the plateau ends.
        for axis, start, end in ((axes[0], 0.5e-6, 2.5e-6), (axes[1], 2.5e-6, 4.5e-6)):
            final = next(v for t, v in zip(time, out) if t >= end - 1e-9)
            pairs = [((t - start) * 1e9, (v - final) * 1e3) for t, v in zip(time, out)
                     if start - 10e-9 <= t <= start + 200e-9]
            axis.plot([p[0] for p in pairs], [p[1] for p in pairs], label=corner)
    for axis, title in zip(axes, ("rising edge, 0.9 V to 1.9 V", "falling edge, 1.9 V to 0.9 V")):
        axis.axhspan(-1, 1, color="0.85")
        axis.set_ylim(-5, 5)
        axis.set_xlabel("time after the edge (ns)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("error (mV), band 1 mV")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def loop_plot(folder, png):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for mode in ("fast", "slow"):
        data = read_columns(folder / f"loop_{mode}.txt")
        gain_axis.semilogx(data["frequency"], data["loop_db"], label=f"{mode} mode")
        phase_axis.semilogx(data["frequency"], data["loop_phase"], label=f"{mode} mode")
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def swing_plot(folder, png):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for mode in ("fast", "slow"):
        data = read_columns(folder / f"swing_{mode}.txt")
        axis.plot(data["v(inp)"], data["error_mv"], label=f"{mode} mode")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("output minus input (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def limit_plot(folder, png):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for mode in ("fast", "slow"):
        source = read_columns(folder / f"limit_source_{mode}.txt")
        sink = read_columns(folder / f"limit_sink_{mode}.txt")
        axis.plot(source["v(out)"], source["source_ma"], label=f"sourced, input high, {mode} mode")
        axis.plot(sink["v(out)"], sink["sink_ma"], label=f"sunk, input low, {mode} mode")
    axis.set_xlabel("forced output (V)")
    axis.set_ylabel("output current (mA)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def common_mode_plot(curves, panels, png):
    """One panel a quantity over the input common mode, both modes, with its limit dashed."""
    figure, axes = plt.subplots(1, len(panels), figsize=(8, 3.2))
    for axis, (quantity, label, limits) in zip(axes, panels):
        for mode in ("fast", "slow"):
            points = curves[(quantity, mode)]
            axis.plot([p[0] for p in points], [p[1] for p in points], label=f"{mode} mode")
        for limit in limits:
            axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_xlabel("input common mode (V)")
        axis.set_ylabel(label)
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def ugb_plot(folder, png):
    curves = read_curves(folder / "run.log", ("ugb", "pm"))
    common_mode_plot(curves, (("ugb", "unity-gain bandwidth (MHz)", (20, 4)),
                              ("pm", "phase margin (deg)", (55,))), png)


def iq_plot(folder, png):
    curves = read_curves(folder / "run.log", ("iq", "idd"))
    common_mode_plot(curves, (("iq", "quiescent current (uA)", ()),
                              ("idd", "supply current (mA)", (1.2,))), png)


def noise_plot(folder, png):
    data = read_columns(folder / "noise_fast.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.loglog(data["frequency"], data["density_nv"])
    axis.axhline(20, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def offset_plot(values, png):
    rows = {"offset_untrimmed": "before trim", "offset_trimmed": "after trim, 27 C",
            "calibration": "after calibration"}
    figure, axis = plt.subplots(figsize=(6, 3.2))
    found = 0
    for offset, (row, label) in enumerate(rows.items()):
        points = [value for name, where, value in values if name == row and "sample" in where]
        if not points:
            continue
        found += 1
        axis.plot([offset + 0.1 * (index % 5) for index in range(len(points))], points, "o",
                  markersize=3, label=f"{label} ({len(points)})")
    if found == 0:
        raise PlotError("the values file holds no offset rows")
    axis.axhline(1, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xticks([])
    axis.set_ylabel("offset magnitude (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of a sign-off run")
    parser.add_argument("--images", default="doc/images")
    parser.add_argument("--work", default="build/plots")
    args = parser.parse_args(argv)
    images = ROOT / args.images
    work = ROOT / args.work
    images.mkdir(parents=True, exist_ok=True)

    offset_plot(read_values(args.values), images / "offset_samples.png")
    settle = {corner: simulate("settle_wave", corner, work / f"settle_{corner}")
              for corner in SETTLE_CORNERS}
    settle_plot(settle, images / "settling.png")
    loop_plot(simulate("loop_gain", "typ", work / "loop"), images / "loop_gain.png")
    swing_plot(simulate("swing_curve", "typ", work / "swing"), images / "swing_error.png")
    limit_plot(simulate("limit_curve", "typ", work / "limit"), images / "limit_current.png")
    ugb_plot(simulate("ugb_cm", "typ", work / "ugb"), images / "ugb_common_mode.png")
    iq_plot(simulate("iq_cm", "typ", work / "iq"), images / "iq_common_mode.png")
    noise_plot(simulate("noise_density", "typ", work / "noise"), images / "noise_density.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
