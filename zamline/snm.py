"""Read static noise margin from the two half-cell curves of a 6T cell."""

import math
import sys
import warnings
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class MeasurementError(ValueError):
    pass


def load_vectors(path, count):
    """Scale and values of count vectors from a wrdata file, which pairs every vector with its own scale column."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file only warns
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise MeasurementError(f"{path}: needs {2 * count} columns and more than one row, holds {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not a number")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise MeasurementError(f"{path}: the scale columns differ, so the vectors were not written together")
    return scale, data[:, 1::2]


def load_curve(path):
    """Swept input and output of one DC sweep, as `wrdata FILE v(node)` writes it."""
    swept, values = load_vectors(path, 1)
    return swept, values[:, 0]


def check_sweep(swept, output, vdd, name):
    swept, output = np.asarray(swept, float), np.asarray(output, float)
    if swept.shape != output.shape or swept.size < 20:
        raise MeasurementError(f"{name}: a sweep needs at least 20 points")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(output))):
        raise MeasurementError(f"{name}: the sweep holds a value that is not a number")
    if np.any(np.diff(swept) <= 0):
        raise MeasurementError(f"{name}: the swept input must rise monotonically")
    step = (swept[-1] - swept[0]) / (swept.size - 1)
    if abs(swept[0]) > step or abs(swept[-1] - vdd) > step:
        raise MeasurementError(f"{name}: the sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V, not 0 to {vdd:.3f} V")
    return swept, output


def lobes(curve_q, curve_qb, vdd):
    """Side of the largest square in each lobe, in volts.

    curve_q is (v(qb) forced, v(q) read) and curve_qb is (v(q) forced, v(qb) read). In the plane
    x = v(q), y = v(qb), both are turned by 45 degrees; the largest square in a lobe has its diagonal
    along x = y, so its side is the largest vertical gap between the turned curves over sqrt(2).
    A lobe that has closed gives zero or less.
    """
    forced_qb, read_q = check_sweep(*curve_q, vdd, "curve of q")
    forced_q, read_qb = check_sweep(*curve_qb, vdd, "curve of qb")
    u_a, v_a = (read_q - forced_qb) / ROOT2, (read_q + forced_qb) / ROOT2
    u_b, v_b = (forced_q - read_qb) / ROOT2, (forced_q + read_qb) / ROOT2
    order_a, order_b = np.argsort(u_a), np.argsort(u_b)
    low, high = max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max())
    if high <= low:
        raise MeasurementError("the two curves do not overlap")
    # Both curves are piecewise linear between samples, so the gap is largest at one of their samples.
    u = np.concatenate(([low, high], u_a, u_b))
    u = np.unique(u[(u >= low) & (u <= high)])
    gap = np.interp(u, u_a[order_a], v_a[order_a]) - np.interp(u, u_b[order_b], v_b[order_b])
    return gap.max() / ROOT2, (-gap).max() / ROOT2


def read_snm(curve_q, curve_qb, vdd):
    return min(lobes(curve_q, curve_qb, vdd))


def bench_curves(folder):
    """The two half-cell curves that the snm bench writes in its run folder."""
    folder = Path(folder)
    return load_curve(folder / "curve_q.txt"), load_curve(folder / "curve_qb.txt")


def main(argv):
    """Print read_snm in mV from the curves that the snm bench wrote in its run folder."""
    if len(argv) != 3:
        sys.exit("usage: python3 -m zamline.snm RUN_FOLDER VDD")
    folder, vdd = Path(argv[1]), float(argv[2])
    try:
        first, second = lobes(*bench_curves(folder), vdd)
    except MeasurementError as error:
        sys.exit(f"Error: {error}")
    print(f"snm_lobe_q = {first * 1e3:.2f}")
    print(f"snm_lobe_qb = {second * 1e3:.2f}")
    print(f"read_snm = {min(first, second) * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
