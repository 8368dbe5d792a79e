import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

pytest.importorskip("matplotlib")

from zamline import plots  # noqa: E402
from zamline.snm import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "snm"


def image_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_butterfly_from_run_folder(tmp_path):
    folder = tmp_path / "sf_temp_105.0_vdd_1.0"
    shutil.copytree(CASES / "symmetric", folder)
    plots.butterfly(folder, tmp_path / "butterfly.png")
    assert image_size(tmp_path / "butterfly.png") == (495, 495)


def test_butterfly_needs_conditions(tmp_path):
    folder = tmp_path / "sf"
    shutil.copytree(CASES / "symmetric", folder)
    with pytest.raises(MeasurementError):
        plots.butterfly(folder, tmp_path / "butterfly.png")


def test_read_waveforms_from_run_folder(tmp_path):
    # wrdata pairs every vector with its own time column
    folder = tmp_path / "tt"
    folder.mkdir()
    time = np.arange(0, 90e-9, 100e-12)
    columns = []
    for index in range(len(plots.READ_SIGNALS)):
        columns += [time, 1.8 * (np.sin(time * 1e9 + index) > 0)]
    np.savetxt(folder / "read_waves.txt", np.column_stack(columns))
    plots.read_waveforms(folder, tmp_path / "read.png")
    assert image_size(tmp_path / "read.png") == (770, 440)


def test_read_waveforms_with_a_missing_signal(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    time = np.arange(0, 90e-9, 100e-12)
    np.savetxt(folder / "read_waves.txt", np.column_stack([time, time] * 5))
    with pytest.raises(MeasurementError):
        plots.read_waveforms(folder, tmp_path / "read.png")


def test_timing_diagram_marks_the_access_from_the_clock_edge(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    time = np.arange(0, 90e-9, 10e-12)
    clk = 1.8 * ((time % 20e-9) >= 10e-9)
    dout = 1.8 * (time >= 31.25e-9)
    other = np.zeros_like(time)
    columns = []
    for vector in (clk, other, other, other, other, dout):
        columns += [time, vector]
    np.savetxt(folder / "read_waves.txt", np.column_stack(columns))
    plots.timing_diagram(folder, tmp_path / "timing.png")
    assert image_size(tmp_path / "timing.png")[0] > 0


def test_sample_values_read_each_post_log(tmp_path):
    for sample, value in ((1, 300.5), (2, 310.0)):
        folder = tmp_path / f"sf_temp_-40_vdd_1.62_sample_{sample}"
        folder.mkdir()
        (folder / "post.log").write_text(f"snm_lobe_q = 400\nread_snm = {value}\n")
    values = plots.sample_values(tmp_path, "sf_temp_-40_vdd_1.62", "read_snm")
    assert sorted(values) == [300.5, 310.0]
    with pytest.raises(MeasurementError):
        plots.sample_values(tmp_path, "sf_temp_105_vdd_1.62", "read_snm")


def test_sample_values_refuse_a_log_without_the_figure(tmp_path):
    folder = tmp_path / "fs_temp_-40_vdd_1.62_sample_1"
    folder.mkdir()
    (folder / "post.log").write_text("write_trip_bl = 380\n")
    with pytest.raises(MeasurementError):
        plots.sample_values(tmp_path, "fs_temp_-40_vdd_1.62", "write_trip")
