import csv
from pathlib import Path

import pytest

from zamline.divider import EmptyWindowError, access_widths, access_window, cell_ratio, main, pull_up_ratio, zero_node

CASES = Path(__file__).parent / "cases" / "divider"


def cases(name):
    with open(CASES / name, newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    assert rows, f"{name} holds no case"
    return [{key: value if value == "empty" else float(value) for key, value in row.items()} for row in rows]


@pytest.mark.parametrize("case", cases("zero_node.csv"))
def test_zero_node(case):
    # 2k over 8k at 1.0 V gives 0.20 V, and 0.80 V with the resistances swapped
    found = zero_node(case["vdd"], pull_down=case["pull_down"], access=case["access"])
    assert found == pytest.approx(case["zero_node"], abs=1e-12)


def test_zero_node_needs_keywords():
    with pytest.raises(TypeError):
        zero_node(1.0, 2e3, 8e3)


@pytest.mark.parametrize("case", cases("access_window.csv"))
def test_access_window(case):
    arguments = dict(pull_down_width=case["pull_down"], pull_up_width_n=case["pull_up_n"],
                     cell_ratio_min=case["cell_ratio_min"], pull_up_ratio_max=case["pull_up_ratio_max"])
    if case["low"] == "empty":
        with pytest.raises(EmptyWindowError):
            access_window(**arguments)
    else:
        assert access_window(**arguments) == pytest.approx((case["low"], case["high"]), abs=1e-9)


def test_specification_window_rounds_to_1_667():
    assert round(access_window(pull_down_width=2.0, pull_up_width_n=1.8).high, 3) == 1.667


@pytest.mark.parametrize("case", cases("cell_ratio.csv"))
def test_cell_ratio_uses_w_over_l(case):
    # 0.5/0.15 and 0.5/0.20 um access devices give 2.00 and 2.67, not the same ratio
    ratio = cell_ratio(pull_down=(case["pull_down_w"], case["pull_down_l"]), access=(case["access_w"], case["access_l"]))
    assert ratio == pytest.approx(case["cell_ratio"], rel=1e-9)


def test_pull_up_ratio_follows_its_length():
    assert pull_up_ratio(pull_up_n=(0.6, 0.15), access=(0.5, 0.15)) == pytest.approx(1.2)
    assert pull_up_ratio(pull_up_n=(0.6, 0.30), access=(0.5, 0.15)) == pytest.approx(0.6)


@pytest.mark.parametrize("case", cases("access_widths.csv"))
def test_access_widths(case):
    window = access_widths(pull_down=(case["pull_down_w"], case["pull_down_l"]),
                           pull_up_n=(case["pull_up_n_w"], case["pull_up_n_l"]), access_length=case["access_l"])
    assert window == pytest.approx((case["low"], case["high"]), abs=1e-9)


@pytest.mark.parametrize("device", [(0.0, 0.15), (1.0, 0.0), (-1.0, 0.15)])
def test_size_that_is_not_positive_fails(device):
    with pytest.raises(ValueError):
        cell_ratio(pull_down=device, access=(0.5, 0.2))
    with pytest.raises(ValueError):
        cell_ratio(pull_down=(1.0, 0.15), access=device)


def test_access_length_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        access_widths(pull_down=(1.0, 0.15), pull_up_n=(0.2, 0.18), access_length=0.0)


def test_command_line(capsys):
    main(["--pull-down", "2.0", "--pull-up-n", "1.8"])
    assert capsys.readouterr().out.splitlines() == ["access_min = 1.5000", "access_max = 1.6667"]


def test_command_line_with_empty_window():
    with pytest.raises(SystemExit) as failure:
        main(["--pull-down", "1.6", "--pull-up-n", "1.8"])
    assert str(failure.value.code).startswith("Error:")
