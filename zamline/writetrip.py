"""Write trip of a 6T cell: the bit-line voltage at which the cell flips on a falling bit-line ramp."""

import sys
from pathlib import Path

import numpy as np

from zamline.snm import MeasurementError, load_vectors


def write_trip(time, bit_line, q, qb):
    """Bit-line voltage at the last moment q falls through qb, in volts.

    The cell must start with q high and end with it low, and the ramp must reach below a tenth of
    its starting voltage, so a run cut short is not read as a late flip.
    """
    time, bit_line, q, qb = (np.asarray(vector, float) for vector in (time, bit_line, q, qb))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if bit_line[-1] > 0.1 * bit_line[0]:
        raise MeasurementError(f"the ramp stops at {bit_line[-1]:.3f} V of {bit_line[0]:.3f} V, so the run was cut short")

    difference = q - qb
    if difference[0] <= 0:
        raise MeasurementError("the cell does not start with q above qb")
    if difference[-1] >= 0:
        raise MeasurementError("the cell never flips")

    # Last fall of q through qb: the cell may wobble before it flips, never after.
    falls = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    index = falls[-1]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return bit_line[index] + fraction * (bit_line[index + 1] - bit_line[index])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m zamline.writetrip RUN_FOLDER")
    try:
        time, values = load_vectors(Path(argv[1]) / "ramp.txt", 3)
        trip = write_trip(time, *values.T)
    except MeasurementError as error:
        sys.exit(f"Error: {error}")
    print(f"write_trip = {trip * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
