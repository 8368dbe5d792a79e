import numpy as np
import pytest

from test_macrocheck import CYCLES, READS, VDD, dout_waveform
from zamline.macrocheck import bit_errors

WORDS, BITS = 16, 16


def stuck_address_bit(bit, value):
    def rows(address):
        return [(address & ~(1 << bit)) | (value << bit)]

    return rows


def second_word_line(address):
    return [address, address ^ 2]


def replay(rows=lambda address: [address], fires=lambda read: True, seed=1):
    """Dout levels of every read of the macro sequence on a model of the array, None where the read does not fire.

    Every fired row drives the bit lines. A bit line falls when any fired cell holds the value that
    pulls it, so two fired cells that disagree leave both lines low and the sense amplifier
    undecided, which the checker counts as an error. Words that are never written hold random data.
    """
    memory = np.random.default_rng(seed).integers(0, 2, size=(WORDS, BITS))
    read_levels = []
    for cycle in CYCLES:
        selected = rows(cycle.address)
        if cycle.we:
            for row in selected:
                memory[row] = [(cycle.data >> bit) & 1 for bit in range(BITS)]
            continue
        if not fires(len(read_levels)):
            read_levels.append(None)
            continue
        cells = memory[selected]
        bit_line_low = (cells == 0).any(axis=0)
        complement_low = (cells == 1).any(axis=0)
        read_levels.append(np.where(bit_line_low & complement_low, VDD / 2, np.where(complement_low, VDD, 0.0)))
    return read_levels


def errors(read_levels):
    return bit_errors(*dout_waveform(read_levels), CYCLES, VDD)


@pytest.mark.parametrize("seed", [1, 2])
def test_clean_array(seed):
    assert errors(replay(seed=seed)) == 0


# Words that differ only in address bit 1, 2 or 3 have the same parity, so they hold the same
# checkerboard. A stuck bit maps half the words onto the other half. In the upward pass the second
# word of each aliased pair reads the inverse that the first one has just written: 8 reads of 16 bits.
@pytest.mark.parametrize("bit", [1, 2, 3])
@pytest.mark.parametrize("value", [0, 1])
def test_stuck_upper_address_bit(bit, value):
    assert errors(replay(rows=stuck_address_bit(bit, value))) == 128


# A stuck address bit 0 aliases words of opposite parity, so half the reads fail in both passes.
@pytest.mark.parametrize("value", [0, 1])
def test_stuck_address_bit_0(value):
    assert errors(replay(rows=stuck_address_bit(0, value))) == 256


# The word line of address ^ 2 also fires, on writes and reads alike. In the upward pass every word
# with address bit 1 set reads its partner's inverse, written two cycles before.
def test_second_word_line():
    assert errors(replay(rows=second_word_line)) == 128


# A read whose sense enable never fires leaves dout at the previous read, which is the inverse of
# what this read expects, so every bit counts.
@pytest.mark.parametrize("missing", range(len(READS)))
def test_one_read_never_fires(missing):
    assert errors(replay(fires=lambda read: read != missing)) == 16


# With no read firing at all dout keeps its starting value, the inverse of the first read, which
# matches every second read.
def test_no_read_fires():
    assert errors(replay(fires=lambda read: False)) == 256
