"""Bench cycles of the macro and the PWL stimulus that drives them."""

import sys
from pathlib import Path
from typing import NamedTuple

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
PERIOD = 20e-9
EDGE = 150e-12
SOURCE_RESISTANCE = 200
SETTLE = 5e-9  # after the last falling edge, so the latch margin of the last cycle is seen
ALL_ONES = (1 << BITS) - 1
POWER_WORDS = 3
POWER_CYCLES = 8  # measured, after the warm-up
SETUP = 2e-9
HOLD = 1e-9
TIMING_WORDS = [0, 15, 5, 10, 6, 9]
TIMING_DATA = [0x3C5A, 0xC3A5, 0x0FF0, 0xF00F, 0x6699, 0x9966]


class Cycle(NamedTuple):
    we: int
    address: int
    data: int  # din, also driven on reads


def rising_edge(cycle):
    return PERIOD / 2 + PERIOD * cycle


def falling_edge(cycle):
    return rising_edge(cycle) + PERIOD / 2


def stop_time(cycles):
    return falling_edge(len(cycles) - 1) + SETTLE


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(data):
    return data ^ ALL_ONES


def macro_cycles():
    """Checkerboard up, then read each word and write its inverse going up, then read the inverse going down.

    Every read expects the inverse of the read before it, so a read that never fires shows, and
    words that differ only in their upper address bits hold different data when they are read.
    A read drives din with the inverse of the word that it expects, so a read taken as a write
    also shows.
    """
    cycles = [Cycle(1, word, checkerboard(word)) for word in range(WORDS)]
    for word in range(WORDS):
        cycles.append(Cycle(0, word, inverse(checkerboard(word))))
        cycles.append(Cycle(1, word, inverse(checkerboard(word))))
    for word in reversed(range(WORDS)):
        cycles.append(Cycle(0, word, checkerboard(word)))
    return cycles


def expected_reads(cycles):
    """(cycle index, expected word) of every read, from the writes before it."""
    memory = {}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.we:
            memory[cycle.address] = cycle.data
        elif cycle.address in memory:
            reads.append((index, memory[cycle.address]))
        else:
            raise ValueError(f"cycle {index} reads word {cycle.address} before any write to it")
    return reads


def input_levels(cycles):
    """Logic level of every input node in every cycle."""
    levels = {"we": [cycle.we for cycle in cycles]}
    for bit in range(ADDRESS_BITS):
        levels[f"a{bit}"] = [(cycle.address >> bit) & 1 for cycle in cycles]
    for bit in range(BITS):
        levels[f"din{bit}"] = [(cycle.data >> bit) & 1 for cycle in cycles]
    return levels


def pwl_points(initial, changes):
    """PWL points from a level at t = 0 and (time, level) changes, each a ramp of EDGE centred on its time."""
    points = [(0.0, initial)]
    level = initial
    for time, new_level in changes:
        if new_level == level:
            continue
        points.append((time - EDGE / 2, level))
        points.append((time + EDGE / 2, new_level))
        level = new_level
    return points


def source_lines(node, points):
    def value(level):
        return "{vdd}" if level else "0"

    text = [f"{time * 1e9:.3f}n {value(level)}" for time, level in points]
    lines = [f"v{node} {node}_src 0 PWL("]
    for start in range(0, len(text), 8):
        lines.append("+ " + " ".join(text[start:start + 8]))
    lines[-1] += ")"
    lines.append(f"r{node} {node}_src {node} {SOURCE_RESISTANCE}")
    return lines


def write_stimulus(cycles, path, window=False):
    """Write every input source of the cycles to one include file and return the stop time in seconds.

    Inputs change at the falling edges, so cycle k's inputs are set half a period before its
    rising edge. With window, each input holds cycle k's level only from SETUP before to HOLD
    after its rising edge, edges included, and its inverse from the falling edge before to the
    falling edge after, outside that window. The file sets tstop,
    also as a control-section vector.
    """
    cycles = [Cycle(*cycle) for cycle in cycles]
    if not cycles:
        raise ValueError("no cycles")
    for index, cycle in enumerate(cycles):
        if cycle.we not in (0, 1) or not 0 <= cycle.address < WORDS or not 0 <= cycle.data <= ALL_ONES:
            raise ValueError(f"cycle {index} is out of range: {cycle}")

    stop = stop_time(cycles)
    lines = [f".param tstop={stop * 1e9:.3f}n", ".csparam tstop={tstop}", ""]

    # CLOCK
    clock = []
    for index in range(len(cycles)):
        clock += [(rising_edge(index), 1), (falling_edge(index), 0)]
    lines += source_lines("clk", pwl_points(0, clock)) + [""]

    # INPUTS
    for node, levels in input_levels(cycles).items():
        if window:
            changes = []
            for index, level in enumerate(levels):
                changes.append((rising_edge(index) - PERIOD / 2, 1 - level))
                changes.append((rising_edge(index) - SETUP - EDGE / 2, level))
                changes.append((rising_edge(index) + HOLD + EDGE / 2, 1 - level))
            lines += source_lines(node, pwl_points(1 - levels[0], changes))
        else:
            changes = [(rising_edge(index) - PERIOD / 2, level) for index, level in enumerate(levels)]
            lines += source_lines(node, pwl_points(levels[0], changes[1:]))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return stop


def read_cycles():
    """Word 15 written and read twice with inverse data, so column 15 reads 1 and then 0."""
    first, second = checkerboard(0), checkerboard(1)
    return [Cycle(1, 15, first), Cycle(0, 15, inverse(first)), Cycle(1, 15, second), Cycle(0, 15, inverse(second))]


def power_cycles():
    """Four warm-up cycles, then eight of write and read alternating over words 0 to 2.

    The warm-up leaves consecutive words holding inverse checkerboards and dout holding word 2.
    Cycling over an odd number of words, every write then flips every cell that it writes, and
    every read returns the inverse of the read before it.
    """
    memory = {word: checkerboard(word) for word in range(POWER_WORDS)}
    cycles = [Cycle(1, word, data) for word, data in memory.items()]
    cycles.append(Cycle(0, POWER_WORDS - 1, inverse(memory[POWER_WORDS - 1])))
    for step in range(POWER_CYCLES // 2):
        word = step % POWER_WORDS
        memory[word] = inverse(memory[word])
        cycles += [Cycle(1, word, memory[word]), Cycle(0, word, inverse(memory[word]))]
    return cycles


def timing_cycles():
    """Six words written and read back, each pair of addresses the inverse of each other.

    Outside the setup and hold window every input takes its inverse, so a latch that takes the
    address too late writes or reads the inverse word, and one that takes we too late turns a
    write into a read or the reverse. Every word holds different data.
    """
    writes = list(zip(TIMING_WORDS, TIMING_DATA))
    cycles = [Cycle(1, word, data) for word, data in writes]
    cycles += [Cycle(0, word, inverse(data)) for word, data in writes]
    return cycles


def hold_cycles():
    """Every word written once, so no cell idles at its metastable point."""
    return [Cycle(1, word, checkerboard(word)) for word in range(WORDS)]


SEQUENCES = {
    "macro": macro_cycles,
    "read": read_cycles,
    "power": power_cycles,
    "hold": hold_cycles,
    "timing": timing_cycles,
}
WINDOWED = {"timing"}


def main(argv):
    if len(argv) != 3 or argv[1] not in SEQUENCES:
        sys.exit(f"usage: python3 -m zamline.sequence {{{','.join(SEQUENCES)}}} OUT.spice")
    write_stimulus(SEQUENCES[argv[1]](), argv[2], window=argv[1] in WINDOWED)


if __name__ == "__main__":
    main(sys.argv)
