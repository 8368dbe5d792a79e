import pytest

from zamline import convergence
from zamline.convergence import ConvergenceError, agrees, deck_setting, inlined, report, seconds, variant

DECK = """* bench
.include ../build/benches/read_stimulus.spice
.options method=gear reltol=1e-4
.tran 100p 90n 0 20p
.meas tran split param='1'
.end
"""


def test_setting_as_stated():
    assert deck_setting(DECK) == ("gear", "1e-4", "20p")


def test_setting_defaults_to_ngspice():
    assert deck_setting("* bench\n.tran 100p 90n\n.end\n") == ("trap", "1e-3", None)


def test_setting_of_a_control_section():
    assert deck_setting("* bench\n.control\ntran 10p 26n\nwrdata a.txt v(a)\ntran 10p 26n\n.endc\n") == ("trap", "1e-3", None)


def test_two_steps_fail():
    with pytest.raises(ConvergenceError):
        deck_setting("* bench\n.control\ntran 10p 26n 0 5p\ntran 10p 26n\n.endc\n")


def test_no_transient_fails():
    with pytest.raises(ConvergenceError):
        deck_setting("* bench\n.dc v1 0 1 0.1\n.end\n")


def test_seconds():
    assert seconds("20p") == pytest.approx(20e-12)
    assert seconds("1.5n") == pytest.approx(1.5e-9)
    assert seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(ConvergenceError):
        seconds("$&stop")


def test_variant_replaces_options_and_step(tmp_path):
    text = variant(DECK, ("trap", "1e-3", None), tmp_path / "benches")
    assert deck_setting(text) == ("trap", "1e-3", None)
    assert text.splitlines()[0] == "* bench"
    assert f".include {(tmp_path / 'build/benches/read_stimulus.spice').resolve()}" in text
    assert deck_setting(variant(DECK, ("gear", "1e-4", "50p"), tmp_path)) == ("gear", "1e-4", "50p")


def test_variant_never_loosens_a_finer_print_step(tmp_path):
    text = variant("* bench\n.control\ntran 10p 26n\n.endc\n", ("gear", "1e-3", "20p"), tmp_path)
    assert "tran 10p 26n\n" in text
    assert deck_setting(text) == ("gear", "1e-3", None)


def test_bench_includes_are_written_in(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "BENCH_FOLDER", tmp_path.resolve())
    (tmp_path / "ramps.spice").write_text("* shared\n.control\ntran 10p 26n\n.endc\n")
    text = inlined("* bench\n.include ramps.spice\n.include ../cells/cell.spice\n", tmp_path)
    assert "tran 10p 26n" in text
    assert f".include {(tmp_path / '../cells/cell.spice').resolve()}" in text


def test_agreement_is_two_percent_either_way():
    assert agrees(101.9, 100.0, 0.0)
    assert agrees(98.1, 100.0, 0.0)
    assert not agrees(102.1, 100.0, 0.0)
    assert not agrees(97.9, 100.0, 0.0)
    assert agrees(-1.0, 1.0, 2.0)
    assert not agrees(1.0, 0.0, 0.0)


def results(values, seconds_by_setting):
    out = {}
    for name, figure in values.items():
        for corner in convergence.corners_of("read"):
            out["read", name, corner] = ({"split": figure[corner]}, seconds_by_setting[name], "")
    return out


NAMES = ["default", "reltol", "gear50", "gear", "both"]
COST = {"default": 50, "reltol": 70, "gear50": 80, "gear": 140, "both": 170}


@pytest.fixture
def one_figure(monkeypatch):
    monkeypatch.setitem(convergence.BENCHES, "read", {"split": 0.0})
    monkeypatch.setitem(convergence.RUN_SETTINGS, "read", NAMES)


def test_cheapest_agreeing_setting_is_chosen(one_figure):
    values = {"default": {"ss": 300, "fs": 242}, "reltol": {"ss": 359, "fs": 222},
              "gear50": {"ss": 356, "fs": 226}, "gear": {"ss": 361, "fs": 225}, "both": {"ss": 360, "fs": 225}}
    text, choices = report(["read"], {"read": ["default"]}, results(values, COST))
    assert choices == {"read": "reltol"}
    assert "The deck's setting is not the one chosen." in text


def test_one_corner_off_rules_a_setting_out(one_figure):
    values = {"default": {"ss": 360, "fs": 242}, "reltol": {"ss": 360, "fs": 218},
              "gear50": {"ss": 356, "fs": 226}, "gear": {"ss": 361, "fs": 225}, "both": {"ss": 360, "fs": 225}}
    _, choices = report(["read"], {"read": ["gear50"]}, results(values, COST))
    assert choices == {"read": "gear50"}


def test_missing_figure_never_agrees(one_figure):
    values = {name: {"ss": 360, "fs": 225} for name in NAMES}
    runs = results(values, COST)
    runs["read", "default", "fs"] = ({}, 50, "")
    _, choices = report(["read"], {"read": ["default"]}, runs)
    assert choices == {"read": "reltol"}


def test_no_agreement_is_reported(one_figure):
    values = {name: {"ss": 360, "fs": 225} for name in NAMES}
    cost = {name: 10 for name in NAMES}
    runs = results(values, cost)
    runs["read", "both", "ss"] = ({}, None, "1 runs: void")
    text, choices = report(["read"], {"read": ["default"]}, runs)
    assert choices == {}
    assert "No setting agrees" in text


def test_near_tie_goes_to_the_setting_listed_first(one_figure):
    values = {name: {"ss": 360, "fs": 225} for name in NAMES}
    cost = {"default": 11, "reltol": 70, "gear50": 10, "gear": 140, "both": 170}
    _, choices = report(["read"], {"read": ["default"]}, results(values, cost))
    assert choices == {"read": "default"}
