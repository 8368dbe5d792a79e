import subprocess
import sys

import numpy as np
import pytest

from zamline.macrocheck import bit_errors, latch_margins, main, write_enable_timing
from zamline.sequence import expected_reads, falling_edge, inverse, macro_cycles, rising_edge
from zamline.snm import MeasurementError

VDD = 1.62
CYCLES = macro_cycles()
READS = expected_reads(CYCLES)
NS, PS = 1e-9, 1e-12


def word_levels(word, vdd=VDD):
    return np.array([vdd * ((word >> bit) & 1) for bit in range(16)], float)


def dout_waveform(read_levels, start=None, delay=2 * NS, stop=None):
    """Time and 16 dout vectors that step to each read's levels `delay` after its rising edge.

    read_levels holds one row of 16 voltages per read of the macro sequence, or None where the
    read does not fire. The latches start at the inverse of the first expected read.
    """
    current = word_levels(inverse(READS[0][1])) if start is None else start
    times, rows = [0.0], [current]
    for (index, _), levels in zip(READS, read_levels):
        if levels is None:
            continue
        step = rising_edge(index) + delay
        times += [step - 50 * PS, step + 50 * PS]
        rows += [current, levels]
        current = levels
    times.append(falling_edge(len(CYCLES) - 1) + 5 * NS if stop is None else stop)
    rows.append(current)
    return np.array(times), np.array(rows)


def clean_levels():
    return [word_levels(word) for _, word in READS]


def pwl(points, grid):
    times, levels = zip(*points)
    return np.interp(grid, times, levels)


def control_waveform(word_line_low=0.30 * NS, wen_low=0.35 * NS, opening=0.60 * NS, overrides=None, lead=0.0):
    """Time, far word line, wen, len and lenb for the macro sequence.

    Offsets are from each falling edge: word line and wen cross 10% of vdd at theirs, len crosses
    50% at `opening` and lenb at `opening - lead`. overrides maps a cycle to its own
    (word_line_low, wen_low, opening).
    """
    word_line, wen, latch, latch_b = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    for index, cycle in enumerate(CYCLES):
        rise, fall = rising_edge(index), falling_edge(index)
        line_low, enable_low, open_at = (overrides or {}).get(index, (word_line_low, wen_low, opening))
        latch += [(rise + 0.15 * NS, VDD), (rise + 0.25 * NS, 0.0)]
        latch += [(fall + open_at - 50 * PS, 0.0), (fall + open_at + 50 * PS, VDD)]
        latch_b += [(rise + 0.05 * NS, 0.0), (rise + 0.15 * NS, VDD)]
        latch_b += [(fall + open_at - lead - 50 * PS, VDD), (fall + open_at - lead + 50 * PS, 0.0)]
        word_line += [(rise + 0.4 * NS, 0.0), (rise + 0.6 * NS, VDD), (fall + line_low - 180 * PS, VDD), (fall + line_low + 20 * PS, 0.0)]
        if cycle.we:
            wen += [(rise + 0.3 * NS, 0.0), (rise + 0.5 * NS, VDD), (fall + enable_low - 180 * PS, VDD), (fall + enable_low + 20 * PS, 0.0)]
    stop = falling_edge(len(CYCLES) - 1) + 5 * NS
    signals = (word_line, wen, latch, latch_b)
    for signal in signals:
        signal.append((stop, signal[-1][1]))
    grid = np.unique([time for signal in signals for time, _ in signal])
    return (grid, *(pwl(signal, grid) for signal in signals))


def margins(*waveform):
    return latch_margins(*waveform, CYCLES, VDD)


# BIT ERRORS
def test_clean_run_has_no_errors():
    assert bit_errors(*dout_waveform(clean_levels()), CYCLES, VDD) == 0


def test_one_wrong_bit():
    levels = clean_levels()
    levels[7] = levels[7].copy()
    levels[7][11] = VDD - levels[7][11]
    assert bit_errors(*dout_waveform(levels), CYCLES, VDD) == 1


def test_inverted_outputs():
    start = word_levels(READS[0][1])
    levels = [VDD - row for row in clean_levels()]
    assert bit_errors(*dout_waveform(levels, start=start), CYCLES, VDD) == 512


@pytest.mark.parametrize("fraction, errors", [(0.65, 0), (0.55, 1), (0.45, 1), (0.35, 0)])
def test_undecided_band(fraction, errors):
    # Read 0 expects 0xAAAA, so bit 1 expects high and bit 2 low: each level goes to the bit that
    # it is on the right side for.
    levels = clean_levels()
    levels[0] = levels[0].copy()
    levels[0][1 if fraction > 0.5 else 2] = fraction * VDD
    assert bit_errors(*dout_waveform(levels), CYCLES, VDD) == errors


@pytest.mark.parametrize("delay, errors", [(8.8 * NS, 0), (9.2 * NS, 512)])
def test_sample_instant(delay, errors):
    assert bit_errors(*dout_waveform(clean_levels(), delay=delay), CYCLES, VDD) == errors


@pytest.mark.parametrize("missing", [0, 15, 16, 31])
def test_read_that_never_fires(missing):
    levels = clean_levels()
    levels[missing] = None
    assert bit_errors(*dout_waveform(levels), CYCLES, VDD) == 16


def test_wrong_vdd_shows():
    assert bit_errors(*dout_waveform(clean_levels()), CYCLES, 2 * VDD) == 256


def test_run_that_ends_before_the_last_sample_fails():
    with pytest.raises(MeasurementError):
        bit_errors(*dout_waveform(clean_levels(), stop=rising_edge(63) + 8 * NS), CYCLES, VDD)


# LATCH MARGIN
def test_margin_of_a_clean_run():
    values = margins(*control_waveform())
    assert len(values) == 64
    assert values.min() == pytest.approx(250 * PS, abs=0.1 * PS)
    assert values.max() == pytest.approx(300 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("word_line_low, wen_low", [(0.30 * NS, 0.45 * NS), (0.45 * NS, 0.30 * NS)])
def test_margin_counts_from_the_later_of_word_line_and_wen(word_line_low, wen_low):
    values = margins(*control_waveform(word_line_low=word_line_low, wen_low=wen_low))
    assert values.min() == pytest.approx(150 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("first, second", [(3, 33), (33, 3)])
def test_margin_takes_the_least(first, second):
    # cycles 3 and 33 are writes, the first one given 100 ps and the second 200 ps
    overrides = {first: (0.30 * NS, 0.50 * NS, 0.60 * NS), second: (0.30 * NS, 0.40 * NS, 0.60 * NS)}
    assert margins(*control_waveform(overrides=overrides)).min() == pytest.approx(100 * PS, abs=0.1 * PS)


def test_latches_opening_before_wen_falls():
    overrides = {21: (0.30 * NS, 0.50 * NS, 0.40 * NS)}
    assert margins(*control_waveform(overrides=overrides)).min() == pytest.approx(-100 * PS, abs=0.1 * PS)


def test_latches_opening_in_the_high_phase():
    overrides = {21: (0.30 * NS, 0.35 * NS, -5.0 * NS)}
    assert margins(*control_waveform(overrides=overrides)).min() == pytest.approx(-5.35 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("lead, least", [(0.1 * NS, 150 * PS), (-0.1 * NS, 250 * PS)])
def test_margin_counts_to_the_earlier_of_lenb_and_len(lead, least):
    assert margins(*control_waveform(lead=lead)).min() == pytest.approx(least, abs=0.1 * PS)


def test_no_active_edge_fails():
    time, word_line, wen, latch, latch_b = control_waveform()
    with pytest.raises(MeasurementError, match="no falling edge"):
        margins(time, 0 * word_line, 0 * wen, latch, latch_b)


def test_latches_that_never_open_fail():
    time, word_line, wen, latch, latch_b = control_waveform()
    latch = np.where(time > rising_edge(30), 0.0, latch)
    with pytest.raises(MeasurementError, match="len does not rise"):
        margins(time, word_line, wen, latch, latch_b)


def test_lenb_that_never_falls_fails():
    time, word_line, wen, latch, latch_b = control_waveform()
    latch_b = np.where(time > rising_edge(30), VDD, latch_b)
    with pytest.raises(MeasurementError, match="lenb does not fall"):
        margins(time, word_line, wen, latch, latch_b)


def test_word_line_left_up_fails():
    time, word_line, wen, latch, latch_b = control_waveform()
    word_line = np.where(time > rising_edge(40) + NS, VDD, word_line)
    with pytest.raises(MeasurementError):
        margins(time, word_line, wen, latch, latch_b)


# COMMAND LINE
def write_vectors(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_run(folder, read_levels=None, control=None):
    time, dout = dout_waveform(clean_levels() if read_levels is None else read_levels)
    write_vectors(folder / "dout.txt", time, dout.T)
    time, *vectors = control_waveform() if control is None else control
    write_vectors(folder / "margin.txt", time, vectors)


def run(folder):
    main(["macrocheck", str(folder), str(VDD)])


def test_command_line(tmp_path, capsys):
    levels = clean_levels()
    levels[3] = None
    write_run(tmp_path, read_levels=levels)
    run(tmp_path)
    assert capsys.readouterr().out.splitlines() == ["bit_errors = 16", "latch_margin = 250.0"]


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamline.macrocheck", str(tmp_path), str(VDD)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "#", 3)
    path.write_text("\n".join(lines) + "\n")


def cut_mid_line(path):
    text = path.read_text()
    path.write_text(text[: len(text) * 3 // 4].rsplit(" ", 3)[0] + "\n")


def cut_at_line(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")


def drop_a_vector(path):
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :-2], fmt="%.10e")


@pytest.mark.parametrize("name", ["dout.txt", "margin.txt"])
@pytest.mark.parametrize("damage", [garble, cut_mid_line, cut_at_line, drop_a_vector, lambda path: path.write_text(""), lambda path: path.unlink()])
def test_damaged_input_fails(tmp_path, name, damage):
    write_run(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path)
    assert str(failure.value.code).startswith("Error:")


# WRITE ENABLE AGAINST PRECHARGE
def write_enable_waveform(precharge_off=0.10 * NS, wen_rise=0.25 * NS, word_line_rise=0.55 * NS, overrides=None):
    """Time, far word line, wen and pre_b for the macro sequence.

    Offsets are from each rising edge: pre_b crosses 90% of vdd at `precharge_off`, wen 10% at
    `wen_rise` on writes, and the word line 50% at `word_line_rise`. Edges are 100 ps from 0 to vdd.
    """
    word_line, wen, precharge_b = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for index, cycle in enumerate(CYCLES):
        rise, fall = rising_edge(index), falling_edge(index)
        pre_at, wen_at, line_at = (overrides or {}).get(index, (precharge_off, wen_rise, word_line_rise))
        precharge_b += [(rise + pre_at - 90 * PS, 0.0), (rise + pre_at + 10 * PS, VDD), (fall + 1 * NS, VDD), (fall + 1.1 * NS, 0.0)]
        word_line += [(rise + line_at - 50 * PS, 0.0), (rise + line_at + 50 * PS, VDD), (fall, VDD), (fall + 0.1 * NS, 0.0)]
        if cycle.we:
            wen += [(rise + wen_at - 10 * PS, 0.0), (rise + wen_at + 90 * PS, VDD), (fall, VDD), (fall + 0.1 * NS, 0.0)]
    stop = falling_edge(len(CYCLES) - 1) + 5 * NS
    signals = (word_line, wen, precharge_b)
    for signal in signals:
        signal.append((stop, signal[-1][1]))
    grid = np.unique([time for signal in signals for time, _ in signal])
    return (grid, *(pwl(signal, grid) for signal in signals))


def test_precharge_gap_and_wen_lead():
    gap, lead = write_enable_timing(*write_enable_waveform(), CYCLES, VDD)
    assert gap == pytest.approx(150 * PS, abs=1 * PS)
    assert lead == pytest.approx(260 * PS, abs=1 * PS)


def test_precharge_gap_takes_the_least_write():
    first_write = next(index for index, cycle in enumerate(CYCLES) if cycle.we)
    waveform = write_enable_waveform(overrides={first_write: (0.30 * NS, 0.25 * NS, 0.55 * NS)})
    gap, _ = write_enable_timing(*waveform, CYCLES, VDD)
    assert gap == pytest.approx(-50 * PS, abs=1 * PS)


def test_wen_that_never_rises_fails():
    time, word_line, wen, precharge_b = write_enable_waveform()
    with pytest.raises(MeasurementError, match="wen does not rise"):
        write_enable_timing(time, word_line, np.zeros_like(wen), precharge_b, CYCLES, VDD)


def test_write_that_moves_dout_counts_its_bits():
    time, dout = dout_waveform(clean_levels())
    write = next(index for index, cycle in enumerate(CYCLES) if cycle.we and index > READS[0][0])
    flip = rising_edge(write) + 12 * NS
    grid = np.union1d(time, [flip - 50 * PS, flip + 50 * PS])
    levels = np.array([np.interp(grid, time, column) for column in dout.T]).T
    after = grid >= flip + 50 * PS
    until = grid < rising_edge(write + 1) + 1 * NS
    levels[after & until, 3] = VDD - levels[after & until, 3]
    assert bit_errors(grid, levels, CYCLES, VDD) == 1


def test_write_that_dips_dout_and_recovers_counts_nothing():
    time, dout = dout_waveform(clean_levels())
    write = next(index for index, cycle in enumerate(CYCLES) if cycle.we and index > READS[0][0])
    dip = rising_edge(write) + 12 * NS
    grid = np.union1d(time, [dip - 50 * PS, dip, dip + 50 * PS])
    levels = np.array([np.interp(grid, time, column) for column in dout.T]).T
    levels[grid == dip, 3] = VDD / 2
    assert bit_errors(grid, levels, CYCLES, VDD) == 0


def test_gap_and_lead_take_a_later_write():
    writes = [index for index, cycle in enumerate(CYCLES) if cycle.we]
    later = writes[len(writes) // 2]
    waveform = write_enable_waveform(overrides={later: (0.20 * NS, 0.25 * NS, 0.40 * NS)})
    gap, lead = write_enable_timing(*waveform, CYCLES, VDD)
    assert gap == pytest.approx(50 * PS, abs=1 * PS)
    assert lead == pytest.approx(110 * PS, abs=1 * PS)


def test_precharge_that_never_ends_fails():
    time, word_line, wen, precharge_b = write_enable_waveform()
    with pytest.raises(MeasurementError, match="pre_b does not rise"):
        write_enable_timing(time, word_line, wen, np.zeros_like(precharge_b), CYCLES, VDD)
