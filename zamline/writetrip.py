"""Write trip of a 6T cell: the bit-line voltage at which the cell flips on a falling bit-line ramp."""

import sys
from pathlib import Path

import numpy as np

from zamline.snm import MeasurementError, load_vectors

SIDES = ("bl", "blb")


def write_trip(time, bit_line, falling, rising):
    """Bit-line voltage at the last moment the falling node drops through the rising one, in volts.

    For the bl ramp the falling node is q, for the blb ramp it is qb. The cell must start with the
    falling node high and end with it low, and the ramp must reach below a tenth of its starting
    voltage, so a run cut short is not read as a late flip.
    """
    time, bit_line, falling, rising = (np.asarray(vector, float) for vector in (time, bit_line, falling, rising))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if bit_line[-1] > 0.1 * bit_line[0]:
        raise MeasurementError(f"the ramp stops at {bit_line[-1]:.3f} V of {bit_line[0]:.3f} V, so the run was cut short")

    difference = falling - rising
    if difference[0] <= 0:
        raise MeasurementError("the cell does not start in the state that the ramp must overturn")
    if difference[-1] >= 0:
        raise MeasurementError("the cell never flips")

    # Last fall through zero: the cell may wobble before it flips, never after.
    falls = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    index = falls[-1]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return bit_line[index] + fraction * (bit_line[index + 1] - bit_line[index])


def bench_trips(folder):
    """Trip voltage of each side from the two ramps that the write bench writes in its run folder."""
    trips = {}
    for side in SIDES:
        path = Path(folder) / f"ramp_{side}.txt"
        time, values = load_vectors(path, 3)
        try:
            trips[side] = write_trip(time, *values.T)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return trips


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m zamline.writetrip RUN_FOLDER")
    try:
        trips = bench_trips(argv[1])
    except MeasurementError as error:
        sys.exit(f"Error: {error}")
    for side, trip in trips.items():
        print(f"write_trip_{side} = {trip * 1e3:.2f}")
    print(f"write_trip = {min(trips.values()) * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
