"""Bit errors, input-latch margin and write-enable timing of the macro and timing benches."""

import sys
from pathlib import Path

import numpy as np

from zamline.sequence import BITS, PERIOD, SEQUENCES, expected_reads, falling_edge, rising_edge
from zamline.snm import MeasurementError, load_vectors

SAMPLE_DELAY = 9e-9  # after the rising edge, 1 ns before the falling one
HOLD_SAMPLE = 0.5e-9  # before a rising edge, for dout held through a write
UNDECIDED = 0.1  # of vdd either side of the middle
LOW_LEVEL = 0.1  # of vdd, for word line and wen


def load_transient(path, count):
    time, values = load_vectors(path, count)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, values


def sample(time, values, instant):
    """Values of every vector at one instant, interpolated."""
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not {instant * 1e9:.3f} ns")
    return np.array([np.interp(instant, time, column) for column in values.T])


def bit_errors(time, dout, cycles, vdd):
    """Bits on the wrong side of vdd/2, or too near it, at each read's sample instant, and bits
    that a write moves by more than the undecided band, from just before its rising edge to just
    before the next one. The output latch is not gated by sae, so a write must leave it alone."""
    reads = expected_reads(cycles)
    if not reads:
        raise MeasurementError("the sequence has no read")
    errors = 0
    for index, word in reads:
        levels = sample(time, dout, rising_edge(index) + SAMPLE_DELAY)
        for bit, level in enumerate(levels):
            expected = (word >> bit) & 1
            undecided = abs(level - vdd / 2) < UNDECIDED * vdd
            if undecided or (level > vdd / 2) != bool(expected):
                errors += 1
    for index, cycle in enumerate(cycles[:-1]):
        if cycle.we:
            before = sample(time, dout, rising_edge(index) - HOLD_SAMPLE)
            after = sample(time, dout, rising_edge(index + 1) - HOLD_SAMPLE)
            errors += int(np.count_nonzero(np.abs(after - before) > UNDECIDED * vdd))
    return errors


def downward_crossings(time, signal, level):
    below = signal < level
    return _crossings(time, signal, level, ~below[:-1] & below[1:])


def upward_crossings(time, signal, level):
    above = signal > level
    return _crossings(time, signal, level, ~above[:-1] & above[1:])


def _crossings(time, signal, level, mask):
    index = np.flatnonzero(mask)
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def latch_margins(time, word_line, write_enable, latch_enable, latch_enable_b, cycles, vdd):
    """Per active cycle, the time from word line and wen both below LOW_LEVEL to the latches opening.

    A cycle counts as active when the far word line or wen rose above vdd/2 in its high phase. The
    latches open where len first rises or lenb first falls through vdd/2, whichever is earlier.
    Negative means that they opened while a word line or wen was still up.
    """
    last_fall = falling_edge(len(cycles) - 1)
    if time[-1] < last_fall:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last falling edge at {last_fall * 1e9:.3f} ns")
    active = np.maximum(word_line, write_enable)
    openings_n = upward_crossings(time, latch_enable, vdd / 2)
    openings_p = downward_crossings(time, latch_enable_b, vdd / 2)
    margins = []
    for index in range(len(cycles)):
        rise, fall = rising_edge(index), falling_edge(index)
        high_phase = (time > rise) & (time <= fall)
        if not np.any(high_phase) or active[high_phase].max() < vdd / 2:
            continue

        # Search from the rising edge, so latches that open during the high phase give a negative margin.
        opening = None
        for name, all_openings in (("len does not rise", openings_n), ("lenb does not fall", openings_p)):
            openings = all_openings[(all_openings > rise) & (all_openings < fall + PERIOD / 2)]
            if openings.size == 0:
                raise MeasurementError(f"{name} between the rising edge at {rise * 1e9:.3f} ns and half a period after the falling edge")
            opening = openings[0] if opening is None else min(opening, openings[0])

        # The word line or wen may still be up when len rises, so look on to the next rising edge.
        window = (time > rise) & (time < rise + PERIOD)
        if time[-1] < rise + PERIOD and active[-1] >= LOW_LEVEL * vdd:
            raise MeasurementError(f"the run ends before the word line and wen fall after {fall * 1e9:.3f} ns")
        falls = downward_crossings(time[window], active[window], LOW_LEVEL * vdd)
        if falls.size == 0 or active[window][-1] >= LOW_LEVEL * vdd:
            raise MeasurementError(f"the word line or wen is still up a period after the rising edge at {rise * 1e9:.3f} ns")
        margins.append(opening - falls[-1])
    if not margins:
        raise MeasurementError("no falling edge found with a word line or wen high")
    return np.array(margins)


def write_enable_timing(time, word_line, write_enable, precharge_b, cycles, vdd):
    """Over the write cycles, the least time from pre_b rising through 90% of vdd to wen rising
    through 10% (the precharge gap; negative means wen rose while precharge was still on), and the
    least lead of wen's 50% point over the far word line's."""
    gaps, leads = [], []
    for index, cycle in enumerate(cycles):
        if not cycle.we:
            continue
        window = (time > rising_edge(index)) & (time < falling_edge(index))
        if not np.any(window):
            raise MeasurementError(f"the run does not cover the write at {rising_edge(index) * 1e9:.3f} ns")
        span = time[window]
        found = {}
        for name, signal, level in (("pre_b", precharge_b, 0.9), ("wen", write_enable, 0.1),
                                    ("wen_half", write_enable, 0.5), ("word line", word_line, 0.5)):
            rises = upward_crossings(span, signal[window], level * vdd)
            if rises.size == 0:
                raise MeasurementError(f"{name} does not rise through {level:.0%} of vdd in the write at {rising_edge(index) * 1e9:.3f} ns")
            found[name] = rises[0]
        gaps.append(found["wen"] - found["pre_b"])
        leads.append(found["word line"] - found["wen_half"])
    if not gaps:
        raise MeasurementError("the sequence has no write")
    return min(gaps), min(leads)


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[3] not in SEQUENCES):
        sys.exit(f"usage: python3 -m zamline.macrocheck RUN_FOLDER VDD [{'|'.join(SEQUENCES)}]")
    folder, vdd = Path(argv[1]), float(argv[2])
    sequence = argv[3] if len(argv) == 4 else "macro"
    cycles = SEQUENCES[sequence]()
    try:
        time, dout = load_transient(folder / "dout.txt", BITS)
        errors = bit_errors(time, dout, cycles, vdd)
        time, margin_vectors = load_transient(folder / "margin.txt", 4)
        margin = latch_margins(time, *margin_vectors.T, cycles, vdd).min()
        if sequence == "timing":
            time, vectors = load_transient(folder / "write_enable.txt", 3)
            gap, lead = write_enable_timing(time, *vectors.T, cycles, vdd)
    except MeasurementError as error:
        sys.exit(f"Error: {error}")
    print(f"bit_errors = {errors}")
    print(f"latch_margin = {margin * 1e12:.1f}")
    if sequence == "timing":
        print(f"precharge_gap = {gap * 1e12:.1f}")
        print(f"wen_lead = {lead * 1e12:.1f}")


if __name__ == "__main__":
    main(sys.argv)
