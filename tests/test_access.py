import math
from pathlib import Path

import pytest

from zamline import access

CASES = Path(__file__).parent / "cases" / "access"
NS, PS, FF, UA = 1e-9, 1e-12, 1e-15, 1e-6


# EQUATIONS

def test_access_is_the_sum_of_its_four_terms():
    assert access.access_time(0.15 * NS, 0.6 * NS, 0.07 * NS, 0.4 * NS) == pytest.approx(1.22 * NS)


def test_split_runs_from_the_far_word_line_to_sae():
    value = access.split(75 * UA, t_sae=0.66 * NS, t_wl_far=0.55 * NS, t_wl_fall=0.79 * NS, c_bl=24 * FF)
    assert value == pytest.approx(75e-6 * 0.11e-9 / 24e-15)


def test_split_stops_when_the_word_line_falls_first():
    value = access.split(75 * UA, t_sae=0.90 * NS, t_wl_far=0.55 * NS, t_wl_fall=0.79 * NS, c_bl=24 * FF)
    assert value == pytest.approx(75e-6 * 0.24e-9 / 24e-15)


def test_split_is_zero_when_sae_comes_before_the_word_line():
    assert access.split(75 * UA, t_sae=0.50 * NS, t_wl_far=0.55 * NS, t_wl_fall=0.79 * NS, c_bl=24 * FF) == 0


def test_capacitance_from_a_ramp():
    assert access.ramp_capacitance(50 * UA, 40 * PS, 0.2) == pytest.approx(10 * FF)


def test_access_error_is_percent_of_the_transistor_figure():
    assert access.access_error(1.2, 1.28) == pytest.approx(6.25)
    assert access.access_error(1.36, 1.28) == pytest.approx(6.25)


# NETLIST

@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2meg", 2e6), ("3e-15", 3e-15), ("10p", 1e-11)])
def test_spice_values(text, value):
    assert access.spice_value(text) == pytest.approx(value)


def test_node_capacitance_counts_coupling_and_continued_lines():
    netlist = (CASES / "netlist.spice").read_text()
    assert access.node_capacitance(netlist, "column", "wl15") == pytest.approx(0.75 * FF)
    assert access.node_capacitance(netlist, "column", "sae") == pytest.approx(3 * FF)
    assert access.node_capacitance(netlist, "bitcell", "wl") == pytest.approx(0.25 * FF)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        access.node_capacitance("", "column", "bl")


def test_loads_put_the_far_row_on_a_strap_ladder():
    netlist = (CASES / "netlist.spice").read_text()
    lines = access.loads(netlist, 1.32).splitlines()
    straps = [line for line in lines if line.startswith("rstrap")]
    cells = [line for line in lines if line.startswith("xcell")]
    assert len(straps) == 15 and len(cells) == 16
    assert straps[0].split()[1:3] == ["wl15", "wl15_1"] and straps[-1].split()[2] == "wl15_15"
    # the cell's own word-line wire is not counted twice
    assert float(next(line for line in lines if line.startswith("cwl15")).split()[3]) == pytest.approx(0.5 * FF)
    assert sum(line.startswith("xsa") for line in lines) == 16
    assert sum(line.startswith("xlatch") for line in lines) == 21
    sae = [float(line.split()[3]) for line in lines if line.startswith("csae")]
    assert sum(sae) == pytest.approx(16 * 3 * FF)


# LOGS AND WAVEFORMS

def test_figures_skip_failed_measures():
    log = "\n".join(["t_sae               =   2.75110e-09",
                     "wl_peak             =  1.579072e+00 at=  2.690000e-09",
                     " .meas tran t_latch_sb when v(xcol.sb)= 9.0e-01 fall=1 failed!",
                     "i_read = 1.2320828321e-04"])
    found = access.figures(log)
    assert found == {"t_sae": 2.7511e-9, "wl_peak": 1.579072, "i_read": 1.2320828321e-4}


def test_need_names_what_is_missing():
    with pytest.raises(RuntimeError, match="t_dout"):
        access.need({"t_sae": 1.0}, ["t_sae", "t_dout"], "column sense")


def test_replay_keeps_the_edges_and_thins_the_flat_parts(tmp_path):
    rows = []
    for step in range(601):
        time = step * 10 * PS
        wl = 0.0 if time < 2 * NS else min(1.5, (time - 2 * NS) / (0.3 * NS) * 1.5)
        rows.append(f"{time:.6e} {wl:.6f} {time:.6e} 0.0 {time:.6e} 1.8")
    waves = tmp_path / "front_waves.txt"
    waves.write_text("\n".join(rows) + "\n")
    lines = access.replay_sources(waves, ["wl_far", "sae_far", "pre_far"]).splitlines()[1:]
    points = [[float(word) for word in line.split("PWL(")[1].rstrip(")").split()] for line in lines]
    wl = list(zip(points[0][0::2], points[0][1::2]))
    assert wl[0] == (0.0, 0.0) and wl[-1] == pytest.approx((6 * NS, 1.5))
    assert any(abs(time - 2.15 * NS) < 20 * PS and abs(value - 0.75) < 0.02 for time, value in wl)
    assert len(wl) < 100
    assert len(points[1]) // 2 < 40


# STIMULI OF THE BLOCK DECKS

def test_front_end_reads_word_15():
    deck = (access.MODEL_DECKS / "front.sp").read_text()
    for bit in range(4):
        assert f"va{bit} a{bit} 0 {{vdd}}" in deck and f"va{bit}b a{bit}b 0 0" in deck
    assert "vwel we_l 0 0" in deck and "vrd rd 0 {vdd}" in deck
    assert "v(wl15_15)" in deck


def test_column_reads_word_15_with_the_latch_at_the_inverse():
    deck = (access.MODEL_DECKS / "column_sense.sp").read_text()
    instance = next(line for line in deck.splitlines() if line.startswith("xcol")).split()
    assert instance[16] == "wl15" and instance[1:16] == ["0"] * 15
    assert "v(xcol.q15)={stored * vdd}" in deck and "v(xcol.xol_qo)={(1 - stored) * vdd}" in deck


def test_cell_stores_either_value_and_reads_both_bit_lines():
    for name in ("cell.sp", "cell_window.sp"):
        deck = (access.MODEL_DECKS / name).read_text()
        assert "v(q)={stored * vdd}" in deck and "v(qb)={(1 - stored) * vdd}" in deck
        assert "i(vbl)" in deck and "i(vblb)" in deck


def test_slope_window_starts_below_the_word_line_rise():
    deck = (access.MODEL_DECKS / "column_slope.sp").read_text()
    assert access.SLOPE_START >= 0.3 and access.SLOPE_END > access.SLOPE_START
    assert "'vdd - slope_start'" in deck and "'vdd - slope_end'" in deck
