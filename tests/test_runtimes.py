import os

from zamline.runtimes import main, runtimes


def make_run(folder, name, seconds):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text("log\n")
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def test_seconds_from_deck_to_log(tmp_path):
    make_run(tmp_path, "spec/read/tt", 300)
    make_run(tmp_path, "spec/snm/tt", 2)
    assert dict(runtimes(tmp_path)) == {"spec/read/tt": 300, "spec/snm/tt": 2}


def test_run_without_log_is_left_out(tmp_path):
    make_run(tmp_path, "spec/read/tt", 300)
    (tmp_path / "spec/read/ss").mkdir(parents=True)
    (tmp_path / "spec/read/ss/run.sp").write_text("* deck\n")
    assert [name for name, _ in runtimes(tmp_path)] == ["spec/read/tt"]


def test_short_runs_are_counted(tmp_path, capsys):
    make_run(tmp_path, "spec/read/tt", 300)
    make_run(tmp_path, "spec/snm/tt", 2)
    main([str(tmp_path), "--over", "60"])
    out = capsys.readouterr().out
    assert "300 s  spec/read/tt" in out
    assert "1 shorter runs, 2 s in all" in out


def test_empty_folder_says_so(tmp_path, capsys):
    main([str(tmp_path)])
    assert "no simulation runs" in capsys.readouterr().out
