import tomllib
from pathlib import Path

import pytest

from zamline import window


def test_run_folder_name_is_read_back():
    point = window.point_of("sf_lax_0.2_temp_-40.0_vdd_1.62_wax_0.5_sample_3")
    assert point == {"corner": "sf", "lax": 0.2, "temp": -40.0, "vdd": 1.62, "wax": 0.5, "sample": 3}
    assert window.point_of("tt_temp_27.0_vdd_1.8")["sample"] is None


def test_run_folder_name_with_a_lone_word_fails():
    with pytest.raises(window.SearchError):
        window.point_of("tt_temp_27.0_vdd")


def test_figures_are_read_from_run_and_post_logs(tmp_path):
    (tmp_path / "run.log").write_text("read_current        =  8.62e+01\nbit_line_current =  -8.6e-05 from=  8e-09\n")
    (tmp_path / "post.log").write_text("read_snm = 326.10\n")
    assert window.figures_of(tmp_path) == {"read_current": 86.2, "read_snm": 326.1}


def test_missing_figure_stops_the_search():
    runs = [("window_snm", {"corner": "sf", "sample": 1}, {"read_snm": 300.0}, Path("one")),
            ("window_snm", {"corner": "sf", "sample": 2}, {}, Path("two"))]
    with pytest.raises(window.SearchError, match="printed no read_snm in two"):
        window.figure(runs, "window_snm", "read_snm", corner="sf")


def test_missing_point_stops_the_search():
    runs = [("window_snm", {"corner": "sf", "sample": None}, {"read_snm": 300.0}, Path("one"))]
    with pytest.raises(window.SearchError, match="no run"):
        window.figure(runs, "window_snm", "read_snm", corner="fs")


def test_search_configuration_adds_every_window_bench(tmp_path):
    config = tomllib.loads(window.search_config("signoff/zamline.toml", tmp_path).read_text())
    assert config["include"] == "signoff/zamline.toml"
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == set(window.BENCHES)
    for name, bench in benches.items():
        assert bench["deck"] == f"benches/{name}.sp"
        assert (window.ROOT / bench["deck"]).exists()
    assert "zamline.snm" in benches["window_snm"]["post"]
    assert "zamline.writetrip" in benches["window_write"]["post"]


def fake_figures(margin):
    place = (0.0, "sf 105 C")
    return {"snm": (300.0, "sf 105 C"), "write": place, "current": place, "snm_4": place, "write_4": place,
            "leakage": 1.7, "passes": margin >= 1, "margin": margin}


def test_report_takes_the_divider_rules_with_w_over_l():
    access_table = [(dict(window.CELL, wax=width, lax=length), fake_figures(1.5))
                    for length in window.ACCESS_LENGTHS for width in window.ACCESS_WIDTHS]
    text = window.report("python3 -m zamline.window --samples 40", window.OUT, 40, 0.373, access_table, [],
                         dict(window.CELL), None)
    assert text.splitlines()[0] == "# Bitcell sizing search (`python3 -m zamline.window --samples 40`)"
    assert "| 0.9/0.2 | 1.48 | 0.19 | inside |" in text
    assert "| 1.0/0.2 | 1.33 | 0.17 | inside |" in text
    assert "| 0.9/0.15 | 1.11 | 0.15 | outside |" in text
    assert "`build/window`" in text
