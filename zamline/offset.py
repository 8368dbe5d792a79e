"""Sense amplifier offset from a stepped bit-line split, one decision a step."""

import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(bl)", "v(blb)", "v(sae)", "v(s)", "v(sb)", "v(dout)")


class MeasurementError(ValueError):
    pass


def load_waves(path):
    """The columns that the sense bench writes with wrdata, by name."""
    try:
        with open(path) as file:
            names = file.readline().split()
            data = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if tuple(names) != COLUMNS:
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}, found {' '.join(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{path}: needs {len(COLUMNS)} columns and more than one row")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time must not run backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    share = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def decisions(waves, vdd, settle=0.4e-9):
    """Per sense enable pulse: split, latch difference s - sb early and at the end, and held dout.

    The split v(bl) - v(blb) is taken as sae rises through 10% of vdd, before its edge reaches
    the isolation devices. The latch difference is taken as sae falls through half of vdd, and
    again settle seconds earlier. dout is taken once the output latch holds, just before the
    next pulse (or at the end of the run).
    """
    time = waves["time"]
    starts = crossings(time, waves["v(sae)"], 0.1 * vdd, True)
    ends = crossings(time, waves["v(sae)"], 0.5 * vdd, False)
    pairs = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if not pairs:
        raise MeasurementError("sae never completes a pulse")
    starts, ends = np.array(pairs).T
    held = np.append(starts[1:], time[-1])

    def sample(name, at):
        return np.interp(at, time, waves[name])

    def difference(at):
        return sample("v(s)", at) - sample("v(sb)", at)

    split = sample("v(bl)", starts) - sample("v(blb)", starts)
    return split, difference(ends - settle), difference(ends), sample("v(dout)", held)


def offset(split, early, difference, dout, vdd):
    """Split at which the decision flips from 0 to 1, in volts.

    A step has resolved when s and sb end more than half of vdd apart, and it decides 1 when s is
    the higher. Where they were that far apart early as well, the held dout must lie within 10%
    of the same rail. The steps may come in any order. The flip lies halfway between the highest
    split that read 0 and the lowest that read 1. A step still unresolved when sae falls lies
    within a small part of a millivolt of the offset, so its split is the offset, provided it is
    the only one and lies between the two groups. A sweep whose decisions overlap, or never
    flip, has no offset.
    """
    split, early, difference, dout = (np.asarray(values, float) for values in (split, early, difference, dout))
    if not split.size == early.size == difference.size == dout.size or split.size < 4:
        raise MeasurementError("needs at least four steps, each with a split, two latch differences and dout")
    if split.min() >= 0 or split.max() <= 0:
        raise MeasurementError("the split must take both signs")
    resolved = np.abs(difference) > 0.5 * vdd
    settled = resolved & (np.abs(early) > 0.5 * vdd) & (np.sign(early) == np.sign(difference))
    for step in np.flatnonzero(settled):
        rail = vdd if difference[step] > 0 else 0.0
        if abs(dout[step] - rail) > 0.1 * vdd:
            raise MeasurementError(f"step {step}: dout held at {dout[step]:.3f} V does not follow the latch")
    decision = difference > 0
    zeros, ones = split[resolved & ~decision], split[resolved & decision]
    if zeros.size == 0 or ones.size == 0:
        raise MeasurementError(f"the decision never flips between {split.min() * 1e3:.1f} and {split.max() * 1e3:.1f} mV")
    if zeros.max() > ones.min():
        raise MeasurementError(f"decisions overlap: 0 at {zeros.max() * 1e3:.1f} mV and 1 at {ones.min() * 1e3:.1f} mV")
    balanced = split[~resolved]
    if balanced.size > 1:
        raise MeasurementError(f"{balanced.size} steps had not resolved when sae fell")
    if balanced.size == 1:
        if not zeros.max() < balanced[0] < ones.min():
            raise MeasurementError(f"the unresolved step at {balanced[0] * 1e3:.1f} mV lies outside the flip")
        return balanced[0]
    return 0.5 * (zeros.max() + ones.min())


def main(argv):
    """Print offset in mV from the waves that the sense bench wrote in its run folder."""
    if len(argv) != 3:
        sys.exit("usage: python3 -m zamline.offset RUN_FOLDER VDD")
    folder, vdd = Path(argv[1]), float(argv[2])
    try:
        result = offset(*decisions(load_waves(folder / "steps.txt"), vdd), vdd)
    except MeasurementError as error:
        sys.exit(f"Error: {error}")
    print(f"offset = {result * 1e3 + 0.0:.2f}")


if __name__ == "__main__":
    main(sys.argv)
