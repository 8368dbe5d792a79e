import pytest

from zamline.divider import EmptyWindowError, access_window, main, zero_node


def test_zero_node_of_a_comfortable_read():
    assert zero_node(1.0, pull_down=2e3, access=8e3) == pytest.approx(0.20, abs=1e-12)


def test_zero_node_with_resistances_swapped():
    assert zero_node(1.0, pull_down=8e3, access=2e3) == pytest.approx(0.80, abs=1e-12)


def test_zero_node_scales_with_vdd():
    assert zero_node(1.62, pull_down=2e3, access=8e3) == pytest.approx(0.324, abs=1e-12)


def test_zero_node_needs_keywords():
    with pytest.raises(TypeError):
        zero_node(1.0, 2e3, 8e3)


def test_access_window():
    window = access_window(pull_down_width=2.0, pull_up_width_n=1.8)
    assert window.low == pytest.approx(1.5, abs=1e-9)
    assert window.high == pytest.approx(2.0 / 1.2, abs=1e-9)
    assert round(window.high, 3) == 1.667


def test_access_window_follows_each_ratio():
    # A harsher read rule lowers the top only, a looser write rule lowers the bottom only.
    assert access_window(pull_down_width=2.0, pull_up_width_n=1.8, cell_ratio_min=1.3).high == pytest.approx(2.0 / 1.3)
    assert access_window(pull_down_width=2.0, pull_up_width_n=1.8, pull_up_ratio_max=1.5).low == pytest.approx(1.2)


def test_empty_access_window_is_reported():
    with pytest.raises(EmptyWindowError):
        access_window(pull_down_width=1.6, pull_up_width_n=1.8)


def test_command_line(capsys):
    main(["--pull-down", "2.0", "--pull-up-n", "1.8"])
    assert capsys.readouterr().out.splitlines() == ["access_min = 1.5000", "access_max = 1.6667"]


def test_command_line_with_empty_window():
    with pytest.raises(SystemExit) as failure:
        main(["--pull-down", "1.6", "--pull-up-n", "1.8"])
    assert str(failure.value.code).startswith("Error:")
