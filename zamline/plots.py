"""Datasheet plots from signoff sim run folders: python3 -m zamline.plots SNM_RUN READ_RUN MISMATCH_RUN (make plots)."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import snm, window  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"
READ_SIGNALS = ["clk", "wl15", "sae", "bl", "blb", "dout15"]  # in the order of the read bench's wrdata
READ_WINDOW = (29.5, 33.0)  # ns, the read of a 1 at the second rising edge


def conditions(folder):
    """Corner, supply and temperature of a run folder named as signoff sim names it, such as sf_temp_105.0_vdd_1.62."""
    point = window.point_of(Path(folder).name)
    if "vdd" not in point or "temp" not in point:
        raise snm.MeasurementError(f"{folder}: the run folder's name gives no vdd and temp, so run the bench with --at")
    return point["corner"], point["vdd"], point["temp"]


def butterfly(folder, out):
    corner, vdd, temp = conditions(folder)
    curve_q, curve_qb = snm.bench_curves(folder)
    first, second = snm.lobes(curve_q, curve_qb, vdd)

    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(curve_q[1], curve_q[0], label="q inverter (qb forced)")
    axes.plot(curve_qb[0], curve_qb[1], label="qb inverter (q forced)")
    axes.set(xlabel="v(q) (V)", ylabel="v(qb) (V)", xlim=(0, vdd), ylim=(0, vdd), aspect="equal",
             title=f"Read butterfly, {corner}, {vdd:g} V, {temp:g} C\nread SNM {1e3 * min(first, second):.0f} mV")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def window_plot(table, out):
    """Mean minus 4 sigma figures against access width, from the access table of the sizing search."""
    rows = re.findall(r"(?m)^\| ([\d.]+)/([\d.]+) \| [\d.]+ \| [\d.]+ \| \w+ \| (\d+) \| [^|]+ \| (\d+) \| [^|]+ \| [\d.]+ \| (-?\d+) \| [^|]+ \| (-?\d+) \|",
                      Path(table).read_text())
    if not rows:
        sys.exit(f"Error: {table} holds no access table")

    figure, axes = plt.subplots(figsize=(6, 4))
    for length, style in (("0.15", "o-"), ("0.2", "s--")):
        picked = sorted((float(w), int(s4), int(w4)) for w, l, _, _, s4, w4 in rows if l == length)
        widths = [row[0] for row in picked]
        axes.plot(widths, [row[1] for row in picked], style, color="C0", label=f"read SNM, L {length} um")
        axes.plot(widths, [row[2] for row in picked], style, color="C1", label=f"write trip, L {length} um")
    axes.axhline(60, color="C0", lw=0.8, ls=":")
    axes.axhline(150, color="C1", lw=0.8, ls=":")
    axes.set(xlabel="access width (um)", ylabel="mean - 4 sigma, worst skewed corner (mV)",
             title="Access window, 40 mismatch samples, 1.62 V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def read_waveforms(folder, out):
    """Word line, sae, bit lines and dout from the read_waves.txt that the read bench writes."""
    corner = window.point_of(Path(folder).name)["corner"]
    time, values = snm.load_vectors(Path(folder) / "read_waves.txt", len(READ_SIGNALS))

    figure, axes = plt.subplots(figsize=(7, 4))
    for index, name in enumerate(READ_SIGNALS):
        axes.plot(time * 1e9, values[:, index], label=name)
    axes.set(xlim=READ_WINDOW, xlabel="time (ns)", ylabel="V", title=f"Read of a 1, word 15, column 15, {corner}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def timing_diagram(folder, out):
    """clk, the input window, word line, sae and dout of one read, with setup, hold and access marked."""
    corner = window.point_of(Path(folder).name)["corner"]
    time, values = snm.load_vectors(Path(folder) / "read_waves.txt", len(READ_SIGNALS))
    time = time * 1e9
    edge = 30.0  # ns, the rising edge of the read of a 1
    shown = (time > edge - 4) & (time < edge + 12)
    rows = [("clk", 0), ("word line, far column", 1), ("sae", 2), ("dout", 5)]

    figure, axes = plt.subplots(len(rows) + 1, 1, figsize=(7, 4.5), sharex=True)
    inputs = axes[0]
    inputs.fill_between([edge - 2, edge + 1], 0.2, 0.8, color="C0", alpha=0.3)
    inputs.plot([edge - 4, edge - 2, edge - 2, edge + 1, edge + 1, edge + 12], [0.5] * 6, color="grey", lw=0.8)
    inputs.annotate("setup 2 ns", (edge - 1.9, 0.9), fontsize=7)
    inputs.annotate("hold 1 ns", (edge + 0.1, 0.02), fontsize=7)
    inputs.set_ylabel("addr, we,\ndin valid", fontsize=7)
    inputs.set_yticks([])
    inputs.set_ylim(0, 1.1)
    for axis, (name, index) in zip(axes[1:], rows):
        axis.plot(time[shown], values[shown, index], color="C1" if name != "clk" else "black")
        axis.set_ylabel(name, fontsize=7)
        axis.set_yticks([0, 1.8])
        axis.grid(alpha=0.3)
    for axis in axes:
        axis.axvline(edge, color="grey", ls=":", lw=0.8)

    after = (time > edge - 1) & (time < edge + 10)
    clock = time[after][next(i for i, level in enumerate(values[after, 0]) if level > 0.9)]
    crossing = time[after][next(i for i, level in enumerate(values[after, 5]) if level > 0.9)]
    axes[-1].annotate(f"access {crossing - clock:.2f} ns", (crossing + 0.2, 0.3), fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Read cycle, word 15, column 15, {corner}, 1.8 V, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def sample_values(folder, pattern, name):
    """One figure from the post.log of every mismatch sample folder that matches a pattern."""
    values = []
    for log in sorted(Path(folder).glob(f"{pattern}_sample_*/post.log")):
        found = re.findall(rf"(?m)^{name} = (-?[\d.]+)$", log.read_text())
        if len(found) != 1:
            raise snm.MeasurementError(f"{log}: no single {name} line")
        values.append(float(found[0]))
    if not values:
        raise snm.MeasurementError(f"{folder}: no samples match {pattern}")
    return np.array(values)


def mismatch_histograms(folder, out):
    """Read SNM, write trip and sense offset over the mismatch samples of one signoff sim run."""
    panels = [("snm", "sf_temp_{temp}_vdd_1.62", "read_snm", "read SNM, sf, 1.62 V (mV)", 60),
              ("write", "fs_temp_{temp}_vdd_1.62", "write_trip", "write trip, fs, 1.62 V (mV)", 150),
              ("sense", "ss_temp_{temp}", "offset", "sense offset, ss (mV)", None)]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3))
    for axis, (bench, pattern, name, label, limit) in zip(axes, panels):
        for temp, colour in (("-40", "tab:blue"), ("105", "tab:red")):
            values = sample_values(Path(folder) / bench, pattern.format(temp=temp), name)
            axis.hist(values, bins=20, alpha=0.5, color=colour,
                      label=f"{temp} C, {len(values)} samples\nmean {values.mean():.0f}, sigma {values.std(ddof=1):.1f}")
        if limit is not None:
            axis.axvline(limit, color="grey", ls=":", lw=0.8)
        axis.set_xlabel(label, fontsize=8)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m zamline.plots SNM_RUN_FOLDER READ_RUN_FOLDER MISMATCH_RUN_FOLDER")
    try:
        butterfly(argv[1], DOC / "butterfly.png")
        window_plot(DOC / "window.md", DOC / "window.png")
        read_waveforms(argv[2], DOC / "read.png")
        timing_diagram(argv[2], DOC / "timing.png")
        mismatch_histograms(argv[3], DOC / "mismatch.png")
    except (snm.MeasurementError, window.SearchError) as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main(sys.argv)
