import re
from pathlib import Path

import numpy as np
import pytest

from zamline import offset as measurement

VDD = 1.8
PERIOD = 4e-9


def sweep(splits, true_offset, balanced=None):
    """Waves of the sense bench for a latch that decides 1 above true_offset.

    A step whose split equals balanced stays unresolved, with s and sb 10 mV apart.
    """
    time, columns = [], {name: [] for name in measurement.COLUMNS[1:]}
    dout = 0.0
    for step, split in enumerate(splits):
        bl, blb = VDD - max(0.0, -split), VDD - max(0.0, split)
        if balanced is not None and np.isclose(split, balanced):
            s, sb = 0.7, 0.69
        elif split > true_offset:
            s, sb, dout = VDD, 0.0, VDD
        else:
            s, sb, dout = 0.0, VDD, 0.0
        start = step * PERIOD
        for at, sae, resolved in ((0.0, 0.0, False), (1.5e-9, 0.0, False), (1.65e-9, VDD, False),
                                  (1.9e-9, VDD, True), (3.65e-9, VDD, True), (3.8e-9, 0.0, True),
                                  (3.99e-9, 0.0, True)):
            time.append(start + at)
            columns["v(bl)"].append(bl)
            columns["v(blb)"].append(blb)
            columns["v(sae)"].append(sae)
            columns["v(s)"].append(s if resolved else bl)
            columns["v(sb)"].append(sb if resolved else blb)
            columns["v(dout)"].append(dout if resolved else columns["v(dout)"][-1] if columns["v(dout)"] else 0.0)
    waves = {"time": np.array(time)}
    waves.update({name: np.array(values) for name, values in columns.items()})
    return waves


def interleaved(largest=0.065):
    magnitudes = np.arange(largest, 0, -0.002)
    return [value for magnitude in magnitudes for value in (magnitude, -magnitude)]


def measure(waves):
    return measurement.offset(*measurement.decisions(waves, VDD), VDD)


def write(path, waves, names=measurement.COLUMNS):
    data = np.column_stack([waves[name] for name in measurement.COLUMNS])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data))


def test_known_offset_lies_between_the_two_steps_around_it():
    assert measure(sweep(interleaved(), 0.0042)) == pytest.approx(0.004, abs=1e-6)


def test_negative_offset_keeps_its_sign():
    assert measure(sweep(interleaved(), -0.0121)) == pytest.approx(-0.012, abs=1e-6)


def test_order_of_the_steps_does_not_move_the_offset():
    splits = interleaved()
    rising, falling = sorted(splits), sorted(splits, reverse=True)
    results = [measure(sweep(order, 0.0073)) for order in (splits, rising, falling)]
    assert results == pytest.approx([0.008] * 3, abs=1e-6)


def test_split_is_read_from_the_bit_lines():
    split, early, difference, dout = measurement.decisions(sweep([0.005, -0.003, 0.001, -0.001], 0.0), VDD)
    assert split == pytest.approx([0.005, -0.003, 0.001, -0.001])
    assert list(difference > 0) == [True, False, True, False]


def test_unresolved_step_is_the_offset():
    assert measure(sweep(interleaved(), 0.003, balanced=0.003)) == pytest.approx(0.003, abs=1e-9)


def test_two_unresolved_steps_fail():
    waves = sweep(interleaved(), 0.003, balanced=0.003)
    split, early, difference, dout = measurement.decisions(waves, VDD)
    difference[np.isclose(split, -0.003)] = 0.01
    with pytest.raises(measurement.MeasurementError, match="had not resolved"):
        measurement.offset(split, early, difference, dout, VDD)


def test_offset_outside_the_range_fails():
    with pytest.raises(measurement.MeasurementError, match="never flips"):
        measure(sweep(interleaved(), 0.09))


def test_decisions_out_of_order_fail():
    split, early, difference, dout = measurement.decisions(sweep(interleaved(), 0.0), VDD)
    difference[np.isclose(split, 0.021)] *= -1
    early[np.isclose(split, 0.021)] *= -1
    dout[np.isclose(split, 0.021)] = 0.0
    with pytest.raises(measurement.MeasurementError, match="overlap"):
        measurement.offset(split, early, difference, dout, VDD)


def test_dout_that_does_not_follow_the_latch_fails():
    waves = sweep(interleaved(), 0.0)
    waves["v(dout)"] = np.zeros_like(waves["v(dout)"])
    with pytest.raises(measurement.MeasurementError, match="does not follow"):
        measure(waves)


def test_split_of_one_sign_fails():
    with pytest.raises(measurement.MeasurementError, match="both signs"):
        measure(sweep([0.009, 0.007, 0.005, 0.003], 0.004))


def test_run_folder_gives_the_printed_figure(tmp_path, capsys):
    write(tmp_path / "steps.txt", sweep(interleaved(), -0.0051))
    measurement.main(["offset", str(tmp_path), str(VDD)])
    assert capsys.readouterr().out.strip() == "offset = -6.00"


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="Error"):
        measurement.main(["offset", str(tmp_path), str(VDD)])


def test_truncated_file_fails(tmp_path):
    write(tmp_path / "steps.txt", sweep(interleaved(), 0.0))
    text = (tmp_path / "steps.txt").read_text()
    (tmp_path / "steps.txt").write_text(text[:len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(SystemExit, match="Error"):
        measurement.main(["offset", str(tmp_path), str(VDD)])


def test_wrong_columns_fail(tmp_path):
    write(tmp_path / "steps.txt", sweep(interleaved(), 0.0),
          names=("time", "v(blb)", "v(bl)", "v(sae)", "v(s)", "v(sb)", "v(dout)"))
    with pytest.raises(SystemExit, match="expected the columns"):
        measurement.main(["offset", str(tmp_path), str(VDD)])


def test_sense_enable_that_never_falls_fails():
    waves = sweep(interleaved(), 0.0)
    waves["v(sae)"] = np.where(waves["time"] > 1.6e-9, VDD, 0.0)
    with pytest.raises(measurement.MeasurementError, match="never completes"):
        measure(waves)


def test_sense_bench_closes_iso_after_sae():
    deck = (Path(__file__).parent.parent / "benches/sense.sp").read_text()
    pulses = dict(re.findall(r"^v(sae|iso) \S+ 0 pulse\(([^)]*)\)", deck, re.MULTILINE))
    sae, iso = (pulses[name].split() for name in ("sae", "iso"))
    assert sae[0] == iso[0] == "0" and sae[1] == iso[1] == "{vdd}"
    assert sae[3:] == iso[3:]
    delay = float(iso[2].rstrip("n")) - float(sae[2].rstrip("n"))
    assert delay == pytest.approx(0.04)
    assert re.search(r"^xsa bl blb sae iso s sb vdd 0 sense_amp$", deck, re.MULTILINE)
