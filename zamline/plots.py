"""Datasheet plots: python3 -m zamline.plots READ_RUN_FOLDER (make plots)."""

import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import kit, snm, window  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def butterfly():
    """Read butterfly of the chosen cell at its worst corner, sf, 1.62 V, 105 C."""
    with tempfile.TemporaryDirectory(prefix="plot") as folder:
        deck = window.sized(window.bench_text("snm"), ())
        kit.run(f"* butterfly\n{kit.header('sf', 105, window.VDD)}{deck}\n.param vdd={window.VDD}\n.end\n", folder)
        curve_q, curve_qb = snm.bench_curves(folder)
    first, second = snm.lobes(curve_q, curve_qb, window.VDD)
    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(curve_q[1], curve_q[0], label="q inverter (qb forced)")
    axes.plot(curve_qb[0], curve_qb[1], label="qb inverter (q forced)")
    axes.set(xlabel="v(q) (V)", ylabel="v(qb) (V)", xlim=(0, window.VDD), ylim=(0, window.VDD), aspect="equal",
             title=f"Read butterfly, sf, 1.62 V, 105 C\nread SNM {1e3 * min(first, second):.0f} mV")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "butterfly.png", dpi=110)


def window_plot():
    """Mean minus 4 sigma figures against access width, from the table in doc/window.md."""
    rows = re.findall(r"(?m)^\| ([\d.]+)/([\d.]+) \| [\d.]+ \| \w+ \| (\d+) \| [^|]+ \| (\d+) \| [^|]+ \| [\d.]+ \| (-?\d+) \| [^|]+ \| (-?\d+) \|",
                      (DOC / "window.md").read_text())
    if not rows:
        sys.exit("Error: doc/window.md holds no access table")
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
    figure.savefig(DOC / "window.png", dpi=110)


def read_waveforms(folder):
    """Word line, sae, bit lines and dout, rerunning the deck that signoff wrote for the read bench at tt."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text().replace("\n.end\n", "\n.control\nrun\nwrdata read.txt " + " ".join(
        f"v({node})" for node in ("clk", "xdut.wl15", "xdut.sae", "xdut.xcol15.bl", "xdut.xcol15.blb", "dout15")) + "\n.endc\n.end\n")
    with tempfile.TemporaryDirectory(prefix="plot") as scratch:
        (Path(scratch) / "cells.spice").write_text((folder / "cells.spice").read_text())
        kit.run(deck, scratch)
        data = np.loadtxt(Path(scratch) / "read.txt")
    time = data[:, 0] * 1e9
    names = ["clk", "wl15", "sae", "bl", "blb", "dout15"]
    figure, axes = plt.subplots(figsize=(7, 4))
    for index, name in enumerate(names):
        axes.plot(time, data[:, 2 * index + 1], label=name)
    axes.set(xlim=(29.5, 33), xlabel="time (ns)", ylabel="V", title="Read of a 1, word 15, column 15, tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(DOC / "read.png", dpi=110)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m zamline.plots READ_RUN_FOLDER")
    butterfly()
    window_plot()
    read_waveforms(argv[1])


if __name__ == "__main__":
    main(sys.argv)
