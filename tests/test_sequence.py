import re

import numpy as np
import pytest

from zamline.sequence import Cycle, checkerboard, expected_reads, inverse, macro_cycles, main, write_stimulus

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
