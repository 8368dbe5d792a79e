import re
from pathlib import Path

import numpy as np
import pytest

from zamline.sequence import (
    ALL_ONES, EDGE, Cycle, checkerboard, expected_reads, inverse, macro_cycles, main, power_cycles, read_cycles,
    rising_edge, timing_cycles, write_stimulus,
)

VDD = 1.8


def test_checkerboard():
    assert checkerboard(0) == 0xAAAA
    assert checkerboard(1) == 0x5555
    assert checkerboard(14) == 0xAAAA
    assert inverse(checkerboard(3)) == 0xAAAA


def test_macro_sequence_shape():
    cycles = macro_cycles()
    reads = expected_reads(cycles)
    assert len(cycles) == 64
    assert len(reads) == 32
    assert [cycle.address for cycle in cycles[:16]] == list(range(16))
    assert [cycles[index].address for index, _ in reads] == list(range(16)) + list(range(15, -1, -1))
    assert reads[0] == (16, 0xAAAA)
    assert reads[16] == (48, inverse(checkerboard(15)))


def test_every_read_toggles_every_bit():
    words = [word for _, word in expected_reads(macro_cycles())]
    assert all(previous ^ word == 0xFFFF for previous, word in zip(words, words[1:]))


def test_reads_drive_the_inverse_of_what_they_expect():
    cycles = macro_cycles()
    for index, word in expected_reads(cycles):
        assert cycles[index].data == inverse(word)


# POWER SEQUENCE
WARM_UP = 4


def test_power_sequence_alternates_write_and_read():
    measured = power_cycles()[WARM_UP:]
    assert len(measured) == 8
    assert [cycle.we for cycle in measured] == [1, 0] * 4
    assert all(read.address == write.address for write, read in zip(measured[0::2], measured[1::2]))


def test_power_writes_flip_every_cell_they_write():
    cycles = power_cycles()
    memory = {}
    for index, cycle in enumerate(cycles):
        if cycle.we:
            if index >= WARM_UP:
                assert memory[cycle.address] ^ cycle.data == ALL_ONES
            memory[cycle.address] = cycle.data


def test_power_reads_toggle_every_dout_bit():
    reads = expected_reads(power_cycles())
    assert reads[0][0] < WARM_UP
    words = [word for _, word in reads]
    assert len(words) == 5
    assert all(previous ^ word == ALL_ONES for previous, word in zip(words, words[1:]))


def test_power_warm_up_leaves_consecutive_words_inverse():
    memory = {cycle.address: cycle.data for cycle in power_cycles()[:WARM_UP] if cycle.we}
    assert memory[0] ^ memory[1] == ALL_ONES and memory[1] ^ memory[2] == ALL_ONES


def test_power_bench_averages_the_measured_cycles():
    deck = (Path(__file__).parent.parent / "benches/power.sp").read_text()
    start, stop = (float(value) * 1e-9 for value in re.search(r"avg \S+ from=(\S+)n to=(\S+)n", deck).groups())
    assert start == pytest.approx(rising_edge(WARM_UP))
    assert stop == pytest.approx(rising_edge(len(power_cycles()) - 1) + 20e-9)
    tran_stop = float(re.search(r"^\.tran \S+ (\S+)n", deck, re.MULTILINE)[1]) * 1e-9
    assert tran_stop >= stop


def test_power_bench_charge_windows_are_whole_write_and_read_cycles():
    deck = (Path(__file__).parent.parent / "benches/power.sp").read_text()
    cycles = power_cycles()
    windows = re.findall(r"^\.meas tran (\w+)_(write|read)(\d) integ i\(v\w+\) from=(\S+)n to=(\S+)n", deck, re.MULTILINE)
    blocks = {block for block, *_ in windows}
    assert len(windows) == 8 * len(blocks)
    for block, kind, index, start, stop in windows:
        start, stop = float(start) * 1e-9, float(stop) * 1e-9
        cycle = round((start - rising_edge(0)) / 20e-9)
        assert start == pytest.approx(rising_edge(cycle))
        assert stop == pytest.approx(start + 20e-9)
        assert cycle >= WARM_UP
        assert cycles[cycle].we == (kind == "write")


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        expected_reads([Cycle(1, 0, 5), Cycle(0, 1, 0)])


# STIMULUS
def sources(path):
    """PWL points and series resistor of every source in a stimulus file."""
    text = path.read_text().replace("\n+", " ")
    points = {}
    for node, body in re.findall(r"^v(\w+) \1_src 0 PWL\(([^)]*)\)", text, re.M):
        values = body.split()
        times = [float(value.rstrip("n")) * 1e-9 for value in values[0::2]]
        levels = [VDD if value == "{vdd}" else float(value) for value in values[1::2]]
        points[node] = (np.array(times), np.array(levels))
    resistors = dict(re.findall(r"^r(\w+) \1_src \1 (\S+)$", text, re.M))
    return points, resistors


def level(points, time):
    return np.interp(time, *points)


@pytest.fixture
def stimulus(tmp_path):
    path = tmp_path / "stimulus.spice"
    stop = write_stimulus(macro_cycles(), path)
    return path, stop


def test_every_input_has_a_source_and_resistor(stimulus):
    points, resistors = sources(stimulus[0])
    nodes = {"clk", "we"} | {f"a{bit}" for bit in range(4)} | {f"din{bit}" for bit in range(16)}
    assert set(points) == nodes
    assert resistors == {node: "200" for node in nodes}


def test_stop_time(stimulus):
    path, stop = stimulus
    assert stop == pytest.approx(64 * 20e-9 + 5e-9)
    assert ".param tstop=1285.000n" in path.read_text().splitlines()


def test_clock(stimulus):
    clock = sources(stimulus[0])[0]["clk"]
    assert level(clock, 0) == 0
    for cycle in (0, 1, 37, 63):
        rise = 10e-9 + 20e-9 * cycle
        assert level(clock, rise - 76e-12) == 0
        assert level(clock, rise) == pytest.approx(VDD / 2)
        assert level(clock, rise + 76e-12) == VDD
        assert level(clock, rise + 10e-9 - 76e-12) == VDD
        assert level(clock, rise + 10e-9) == pytest.approx(VDD / 2)
        assert level(clock, rise + 10e-9 + 76e-12) == 0


def test_inputs_hold_each_cycle_around_its_rising_edge(stimulus):
    points = sources(stimulus[0])[0]
    for index, cycle in enumerate(macro_cycles()):
        for time in (20e-9 * index + 76e-12, 10e-9 + 20e-9 * index, 20e-9 * (index + 1) - 76e-12):
            assert level(points["we"], time) == VDD * cycle.we
            address = sum(1 << bit for bit in range(4) if level(points[f"a{bit}"], time) == VDD)
            data = sum(1 << bit for bit in range(16) if level(points[f"din{bit}"], time) == VDD)
            assert (address, data) == (cycle.address, cycle.data)


def test_edges_are_150_ps(stimulus):
    for times, levels in sources(stimulus[0])[0].values():
        steps = np.flatnonzero(np.diff(levels) != 0)
        assert np.allclose(times[steps + 1] - times[steps], 150e-12, atol=1e-15)


def test_out_of_range_cycle_is_refused(tmp_path):
    with pytest.raises(ValueError):
        write_stimulus([Cycle(1, 16, 0)], tmp_path / "stimulus.spice")
    with pytest.raises(ValueError):
        write_stimulus([Cycle(1, 0, 0x10000)], tmp_path / "stimulus.spice")


def test_command_line(tmp_path):
    main(["sequence", "macro", str(tmp_path / "macro.spice")])
    assert (tmp_path / "macro.spice").read_text().count(" PWL(") == 22


# SETUP AND HOLD WINDOW
@pytest.fixture
def windowed(tmp_path):
    path = tmp_path / "timing.spice"
    write_stimulus(timing_cycles(), path, window=True)
    return sources(path)[0]


def full_level(points, time):
    value = level(points, time)
    assert value == pytest.approx(0, abs=1e-6) or value == pytest.approx(VDD, abs=1e-6)
    return int(value > VDD / 2)


def cycle_inputs(points, time):
    we = full_level(points["we"], time)
    address = sum(full_level(points[f"a{bit}"], time) << bit for bit in range(4))
    data = sum(full_level(points[f"din{bit}"], time) << bit for bit in range(16))
    return we, address, data


def test_timing_inputs_hold_only_in_the_window(windowed):
    for index, cycle in enumerate(timing_cycles()):
        edge = rising_edge(index)
        for time in (edge - 2e-9, edge, edge + 1e-9):
            assert cycle_inputs(windowed, time) == (cycle.we, cycle.address, cycle.data)
        for time in (edge - 2e-9 - EDGE - 1e-12, edge + 1e-9 + EDGE + 1e-12, edge + 10e-9 - EDGE, edge - 10e-9 + EDGE):
            assert cycle_inputs(windowed, time) == (1 - cycle.we, 15 - cycle.address, inverse(cycle.data))


def test_timing_sequence_reads_back_distinct_words():
    cycles = timing_cycles()
    assert len(cycles) <= 12
    reads = expected_reads(cycles)
    assert len(reads) == len(cycles) // 2
    assert len({word for _, word in reads}) == len(reads)
    addresses = {cycle.address for cycle in cycles}
    assert all(15 - address in addresses for address in addresses)


def test_read_bench_reads_are_the_second_and_fourth_cycles():
    # benches/read.sp measures the reads at the 2nd and 4th rising clock edge
    cycles = read_cycles()
    assert [cycle.we for cycle in cycles] == [1, 0, 1, 0]
    assert {cycle.address for cycle in cycles} == {15}
    expected = [cycles[0].data, cycles[2].data]
    assert [(cycle.data ^ 0xFFFF) for cycle in cycles[1::2]] == expected
    assert [(data >> 15) & 1 for data in expected] == [1, 0]


def test_read_bench_takes_every_node_of_the_transfer_at_sae_10_percent():
    deck = (Path(__file__).parent.parent / "benches/read.sp").read_text()
    finds = dict(re.findall(r"^\.meas tran (\w+) find v\(\S+\) when v\(xdut\.xcore\.sae\)='0\.1 \* vdd' rise=(\d)$", deck, re.MULTILINE))
    transfer = re.search(r"^\.meas tran transfer param='(.*)'$", deck, re.MULTILINE)[1]
    names = set(re.findall(r"[a-z]+\d", transfer))
    assert names == {"s1", "sb1", "bl1", "blb1", "s2", "sb2", "bl2", "blb2"}
    assert all(finds[name] == name[-1] for name in names)


def test_read_bench_searches_dout_from_each_read_edge():
    deck = (Path(__file__).parent.parent / "benches/read.sp").read_text()
    delays = [float(value) * 1e-9 for value in re.findall(r"^\.meas tran tout\d when v\(dout15\)\S+ \w+=1 td=(\S+)n$", deck, re.MULTILINE)]
    reads = [index for index, cycle in enumerate(read_cycles()) if not cycle.we]
    assert delays == pytest.approx([rising_edge(index) for index in reads])
