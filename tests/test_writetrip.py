import subprocess
import sys

import numpy as np
import pytest

from zamline.snm import MeasurementError
from zamline.writetrip import main, write_trip

VDD = 1.62
RAMP_START, RAMP_END = 1e-9, 21e-9
FLIP = 14.3e-9
SWING = 0.2e-9  # q and qb cross over 0.4 ns about FLIP


def ramp(flip=FLIP, stop=22e-9):
    """bl falls linearly from vdd over 20 ns, q falls and qb rises straight through vdd/2 at `flip`.

    The uneven steps keep the crossing off every sample. At the flip bl stands at
    1.62 x (21 - 14.3) / 20 = 0.5427 V.
    """
    time = np.unique(np.concatenate((np.linspace(0, stop, 701), np.linspace(flip - 1e-9, flip + 1e-9, 37))))
    bit_line = VDD * np.clip((RAMP_END - time) / (RAMP_END - RAMP_START), 0, 1)
    q = VDD * np.clip(0.5 - (time - flip) / (2 * SWING), 0, 1)
    return time, bit_line, q, VDD - q


def test_known_flip():
    assert write_trip(*ramp()) == pytest.approx(VDD * (21 - 14.3) / 20, abs=0.5e-3)


def test_early_and_late_flips_differ():
    early, late = write_trip(*ramp(flip=8e-9)), write_trip(*ramp(flip=18e-9))
    assert early == pytest.approx(VDD * 13 / 20, abs=0.5e-3)
    assert late == pytest.approx(VDD * 3 / 20, abs=0.5e-3)


def test_wobble_before_the_flip_is_ignored():
    time, bit_line, q, qb = ramp()
    # q dips through qb for a moment at 6 ns and recovers
    dip = np.abs(time - 6e-9) < 0.05e-9
    q, qb = q.copy(), qb.copy()
    q[dip], qb[dip] = 0.7, 0.9
    assert write_trip(time, bit_line, q, qb) == pytest.approx(VDD * (21 - 14.3) / 20, abs=0.5e-3)


def test_cell_that_never_flips_fails():
    time, bit_line, q, qb = ramp()
    with pytest.raises(MeasurementError, match="never flips"):
        write_trip(time, bit_line, np.full_like(q, VDD), np.zeros_like(qb))


def test_cell_that_starts_the_wrong_way_fails():
    time, bit_line, q, qb = ramp()
    with pytest.raises(MeasurementError):
        write_trip(time, bit_line, qb, q)


def test_run_cut_short_fails():
    time, bit_line, q, qb = ramp()
    kept = time < 17e-9
    with pytest.raises(MeasurementError, match="cut short"):
        write_trip(time[kept], bit_line[kept], q[kept], qb[kept])


# COMMAND LINE
def write_ramp(folder, vectors):
    time = vectors[0]
    columns = []
    for vector in vectors[1:]:
        columns += [time, vector]
    np.savetxt(folder / "ramp.txt", np.column_stack(columns), fmt="%.8e")


def test_command_line(tmp_path, capsys):
    write_ramp(tmp_path, ramp())
    main(["writetrip", str(tmp_path)])
    assert capsys.readouterr().out == "write_trip = 542.70\n"


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamline.writetrip", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")


def garble(path):
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def cut_mid_line(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 2)[0] + "\n")


def cut_at_line(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500]) + "\n")


def two_vectors(path):
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :4], fmt="%.8e")


def scales_apart(path):
    data = np.loadtxt(path)
    data[:, 2] *= 1.001
    np.savetxt(path, data, fmt="%.8e")


@pytest.mark.parametrize("damage", [garble, cut_mid_line, cut_at_line, two_vectors, scales_apart, lambda path: path.write_text(""), lambda path: path.unlink()])
def test_damaged_input_fails(tmp_path, damage):
    write_ramp(tmp_path, ramp())
    damage(tmp_path / "ramp.txt")
    with pytest.raises(SystemExit) as failure:
        main(["writetrip", str(tmp_path)])
    assert str(failure.value.code).startswith("Error:")
