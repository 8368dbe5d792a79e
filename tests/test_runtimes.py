import os
import subprocess

import pytest

from zamline.runtimes import RuntimeRecordError, main, runtimes, seconds_of


def birth(path):
    return float(subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True).stdout)


def make_run(folder, name, seconds, log="run.log", text="Circuit: * deck\n"):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("* deck\n")
    path = run / log
    path.write_text(text)
    started = birth(path)
    os.utime(path, (started + seconds, started + seconds))

    # A deck written long before its run starts must not count.
    os.utime(run / "run.sp", (started - 500, started - 500))
    return path


def test_seconds_from_log_creation_to_last_write(tmp_path):
    make_run(tmp_path, "spec/read/tt", 300)
    make_run(tmp_path, "spec/snm/tt", 2)
    assert dict(runtimes(tmp_path)) == pytest.approx({"spec/read/tt/run.log": 300, "spec/snm/tt/run.log": 2})


def test_logs_of_a_command_bench_count_each_run(tmp_path):
    make_run(tmp_path, "spec/model/tt", 40, log="front.log")
    make_run(tmp_path, "spec/model/tt", 90, log="read_path.log")
    make_run(tmp_path, "spec/model/tt", 140, log="run.log", text="access = 1.2\n")
    assert dict(runtimes(tmp_path)) == pytest.approx({"spec/model/tt/front.log": 40, "spec/model/tt/read_path.log": 90})


def test_run_without_log_is_left_out(tmp_path):
    make_run(tmp_path, "spec/read/tt", 300)
    (tmp_path / "spec/read/ss").mkdir(parents=True)
    (tmp_path / "spec/read/ss/run.sp").write_text("* deck\n")
    assert [name for name, _ in runtimes(tmp_path)] == ["spec/read/tt/run.log"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(RuntimeRecordError):
        seconds_of(tmp_path / "nothing.log")


def test_short_runs_are_counted(tmp_path, capsys):
    make_run(tmp_path, "spec/read/tt", 300)
    make_run(tmp_path, "spec/snm/tt", 6)
    main([str(tmp_path), "--over", "60"])
    out = capsys.readouterr().out
    assert "300 s  spec/read/tt/run.log" in out
    assert "1 shorter runs, 6 s in all" in out
    assert "2 ngspice runs, 5.1 core-minutes" in out


def test_empty_folder_says_so(tmp_path, capsys):
    main([str(tmp_path)])
    assert "no simulation runs" in capsys.readouterr().out
