import subprocess
import sys

import numpy as np
import pytest

from zamline.snm import MeasurementError, lobes, main, read_snm

VDD = 1.0
SWEEP = np.linspace(0.0, VDD, 1001)

# Butterflies of two piecewise-linear inverters, each at vdd up to `start`, falling with a gain of
# 10 to 0 at `end`. Both curves are straight between their corners, so the largest square in a lobe
# has one of its corners on a corner of a curve. With the q inverter switching over 0.35 to 0.45 V
# and the qb inverter over 0.45 to 0.55 V (vdd 1.0 V), the square of the lobe at high q runs from
# the qb curve's corner (0.55, 0) to the q curve's falling segment, where 0.55 + s = 10 (0.45 - s),
# so s = 3.95 / 11. The lobe at low q runs from the q curve's corner (0, 0.45) to the qb curve,
# where 0.45 + s = 10 (0.55 - s), so s = 5.05 / 11. The corners not on these squares give 0.35
# and 0.45 V, smaller in each lobe.
SMALL_LOBE = 3.95 / 11
LARGE_LOBE = 5.05 / 11


def inverter(start, end):
    return VDD * np.clip((end - SWEEP) / (end - start), 0.0, 1.0)


def butterfly(q_switch, qb_switch):
    return (SWEEP, inverter(*q_switch)), (SWEEP, inverter(*qb_switch))


def test_smaller_lobe_first():
    curve_q, curve_qb = butterfly((0.35, 0.45), (0.45, 0.55))
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((SMALL_LOBE, LARGE_LOBE), abs=1e-4)
    assert read_snm(curve_q, curve_qb, VDD) == pytest.approx(SMALL_LOBE, abs=1e-4)


def test_smaller_lobe_second():
    curve_q, curve_qb = butterfly((0.45, 0.55), (0.35, 0.45))
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((LARGE_LOBE, SMALL_LOBE), abs=1e-4)
    assert read_snm(curve_q, curve_qb, VDD) == pytest.approx(SMALL_LOBE, abs=1e-4)


def test_symmetric_butterfly():
    # Equal inverters switching over 0.45 to 0.55 V: each square runs from a curve's corner at
    # 0.55 V to the other curve's flat top, so s = 1.0 - 0.55.
    curve_q, curve_qb = butterfly((0.45, 0.55), (0.45, 0.55))
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((0.45, 0.45), abs=1e-4)


def test_closed_lobe_reads_zero():
    # The qb inverter never pulls below 0.6 V, so q cannot hold high. The curves then meet only at
    # the one stable state, and that lobe has no square.
    curve_q = (SWEEP, inverter(0.35, 0.45))
    curve_qb = (SWEEP, np.maximum(inverter(0.45, 0.55), 0.6))
    high_q_lobe, low_q_lobe = lobes(curve_q, curve_qb, VDD)
    assert high_q_lobe == pytest.approx(0.0, abs=1e-9)
    assert low_q_lobe > 0.1


@pytest.mark.parametrize("stop", [0.8, VDD - 0.01])
def test_truncated_sweep_fails(stop):
    curve_q, curve_qb = butterfly((0.35, 0.45), (0.45, 0.55))
    kept = SWEEP <= stop
    with pytest.raises(MeasurementError):
        lobes((curve_q[0][kept], curve_q[1][kept]), curve_qb, VDD)


def test_sweep_that_starts_late_fails():
    curve_q, curve_qb = butterfly((0.35, 0.45), (0.45, 0.55))
    kept = SWEEP >= 0.1
    with pytest.raises(MeasurementError):
        lobes(curve_q, (curve_qb[0][kept], curve_qb[1][kept]), VDD)


def test_sweep_at_the_wrong_vdd_fails():
    curve_q, curve_qb = butterfly((0.35, 0.45), (0.45, 0.55))
    with pytest.raises(MeasurementError):
        lobes(curve_q, curve_qb, 1.8)


# COMMAND LINE
def write_curves(folder, curve_q, curve_qb):
    for name, (swept, output) in (("curve_q.txt", curve_q), ("curve_qb.txt", curve_qb)):
        np.savetxt(folder / name, np.column_stack((swept, output)), fmt="%.10e")


def run(folder, capsys):
    main(["snm", str(folder), str(VDD)])
    return capsys.readouterr().out


def test_command_line(tmp_path, capsys):
    write_curves(tmp_path, *butterfly((0.45, 0.55), (0.35, 0.45)))
    assert "read_snm = 359.09" in run(tmp_path, capsys).splitlines()


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamline.snm", str(tmp_path), "1.0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")


def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = "1.0e+00 ** 2.0e+00"
    path.write_text("\n".join(lines) + "\n")


def cut_short(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0])


def cut_at_line(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:600]) + "\n")


def empty(path):
    path.write_text("")


def with_nan(path):
    lines = path.read_text().splitlines()
    lines[300] = "3.0e-01 nan"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", ["curve_q.txt", "curve_qb.txt"])
@pytest.mark.parametrize("damage", [garble, cut_short, cut_at_line, empty, with_nan, lambda path: path.unlink()])
def test_damaged_input_fails(tmp_path, capsys, name, damage):
    write_curves(tmp_path, *butterfly((0.35, 0.45), (0.45, 0.55)))
    damage(tmp_path / name)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, capsys)
    assert str(failure.value.code).startswith("Error:")
