import subprocess
import sys
from pathlib import Path

import pytest

from zamline.snm import MeasurementError, bench_curves, lobes, main, read_snm

CASES = Path(__file__).parent / "cases" / "snm"
VDD = 1.0

# The butterflies in tests/cases/snm are two piecewise-linear inverters, each at vdd up to a start
# voltage and falling with a gain of 10 to 0 at an end voltage. Both curves are straight between
# their corners, so the largest square in a lobe has one of its corners on a corner of a curve.
# With the q inverter switching over 0.35 to 0.45 V and the qb inverter over 0.45 to 0.55 V (vdd
# 1.0 V), the square of the lobe at high q runs from the qb curve's corner (0.55, 0) to the q
# curve's falling segment, where 0.55 + s = 10 (0.45 - s), so s = 3.95 / 11. The lobe at low q runs
# from the q curve's corner (0, 0.45) to the qb curve, where 0.45 + s = 10 (0.55 - s), so
# s = 5.05 / 11. The corners not on these squares give 0.35 and 0.45 V, smaller in each lobe.
SMALL_LOBE = 3.95 / 11
LARGE_LOBE = 5.05 / 11


def curves(case):
    return bench_curves(CASES / case)


def test_smaller_lobe_first():
    curve_q, curve_qb = curves("small_lobe_first")
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((SMALL_LOBE, LARGE_LOBE), abs=1e-4)
    assert read_snm(curve_q, curve_qb, VDD) == pytest.approx(SMALL_LOBE, abs=1e-4)


def test_smaller_lobe_second():
    curve_q, curve_qb = curves("small_lobe_second")
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((LARGE_LOBE, SMALL_LOBE), abs=1e-4)
    assert read_snm(curve_q, curve_qb, VDD) == pytest.approx(SMALL_LOBE, abs=1e-4)


def test_symmetric_butterfly():
    # Equal inverters switching over 0.45 to 0.55 V: each square runs from a curve's corner at
    # 0.55 V to the other curve's flat top, so s = 1.0 - 0.55.
    curve_q, curve_qb = curves("symmetric")
    assert lobes(curve_q, curve_qb, VDD) == pytest.approx((0.45, 0.45), abs=1e-4)


def test_closed_lobe_reads_zero():
    # The qb inverter never pulls below 0.6 V, so q cannot hold high. The curves then meet only at
    # the one stable state, and that lobe has no square.
    high_q_lobe, low_q_lobe = lobes(*curves("closed_lobe"), VDD)
    assert high_q_lobe == pytest.approx(0.0, abs=1e-9)
    assert low_q_lobe > 0.1


@pytest.mark.parametrize("case", ["truncated_at_0v8", "truncated_10mv_short"])
def test_truncated_sweep_fails(case):
    with pytest.raises(MeasurementError):
        lobes(*curves(case), VDD)


def test_sweep_that_starts_late_fails():
    with pytest.raises(MeasurementError):
        lobes(*curves("starts_late"), VDD)


def test_sweep_at_the_wrong_vdd_fails():
    with pytest.raises(MeasurementError):
        lobes(*curves("small_lobe_first"), 1.8)


# COMMAND LINE
def run(folder, capsys):
    main(["snm", str(folder), str(VDD)])
    return capsys.readouterr().out


def test_command_line(capsys):
    assert "read_snm = 359.09" in run(CASES / "small_lobe_second", capsys).splitlines()


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamline.snm", str(tmp_path), "1.0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")


DAMAGES = ["garbled", "cut_mid_line", "cut_at_line", "emptied", "with_nan", "missing"]


@pytest.mark.parametrize("name", ["curve_q", "curve_qb"])
@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_input_fails(capsys, name, damage):
    with pytest.raises(SystemExit) as failure:
        run(CASES / f"{name}_{damage}", capsys)
    assert str(failure.value.code).startswith("Error:")
