import subprocess
import sys
from pathlib import Path

import pytest

from zamline.snm import MeasurementError, load_vectors
from zamline.writetrip import bench_trips, main, write_trip

CASES = Path(__file__).parent / "cases" / "write"
VDD = 1.62

# The ramps in tests/cases/write take each bit line from 1.62 V at 4 ns to 0 at 24 ns. The storage
# nodes cross straight through vdd/2 at the flip, so a flip at t ns trips at 1.62 (24 - t) / 20 V:
# 542.7 mV at 17.3 ns, 785.7 mV at 14.3 ns, 1296 mV at 8 ns and 324 mV at 20 ns.
LATE_FLIP = 0.5427
EARLY_FLIP = 0.7857


def ramp(case, side):
    time, values = load_vectors(CASES / case / f"ramp_{side}.txt", 3)
    return (time, *values.T)


def printed(case, capsys):
    main(["writetrip", str(CASES / case)])
    return capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("side", ["bl", "blb"])
def test_known_flip_each_side(side):
    assert write_trip(*ramp("bl_lower", side)) == pytest.approx(LATE_FLIP if side == "bl" else EARLY_FLIP, abs=0.5e-3)
    assert write_trip(*ramp("blb_lower", side)) == pytest.approx(EARLY_FLIP if side == "bl" else LATE_FLIP, abs=0.5e-3)


def test_early_and_late_flips_differ():
    assert write_trip(*ramp("flips_at_8ns", "bl")) == pytest.approx(VDD * 16 / 20, abs=0.5e-3)
    assert write_trip(*ramp("flips_at_20ns", "bl")) == pytest.approx(VDD * 4 / 20, abs=0.5e-3)


def test_wobble_before_the_flip_is_ignored():
    assert bench_trips(CASES / "wobble_before_flip") == pytest.approx({"bl": EARLY_FLIP, "blb": LATE_FLIP}, abs=0.5e-3)


def test_cell_that_never_flips_fails():
    with pytest.raises(MeasurementError, match="never flips"):
        bench_trips(CASES / "blb_never_flips")


def test_cell_that_starts_the_wrong_way_fails():
    with pytest.raises(MeasurementError, match="does not start"):
        bench_trips(CASES / "bl_starts_flipped")


def test_run_cut_short_fails():
    with pytest.raises(MeasurementError, match="cut short"):
        bench_trips(CASES / "blb_cut_short")


# COMMAND LINE
@pytest.mark.parametrize("case, lower", [("bl_lower", "bl"), ("blb_lower", "blb")])
def test_lower_side_is_printed(case, lower, capsys):
    trips = {lower: "542.70", "bl" if lower == "blb" else "blb": "785.70"}
    assert printed(case, capsys) == [f"write_trip_bl = {trips['bl']}", f"write_trip_blb = {trips['blb']}", "write_trip = 542.70"]


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamline.writetrip", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")


DAMAGES = ["garbled", "cut_mid_line", "cut_at_line", "emptied", "with_nan", "missing", "one_vector_less", "scales_apart"]


@pytest.mark.parametrize("side", ["bl", "blb"])
@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_input_fails(capsys, side, damage):
    with pytest.raises(SystemExit) as failure:
        printed(f"ramp_{side}_{damage}", capsys)
    assert str(failure.value.code).startswith("Error:")
    assert f"ramp_{side}.txt" in str(failure.value.code)
