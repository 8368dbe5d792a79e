"""Divider model of a 6T cell and the access-width window that its rules allow."""

import argparse
from typing import NamedTuple


class EmptyWindowError(ValueError):
    pass


class Window(NamedTuple):
    low: float
    high: float


def zero_node(vdd, *, pull_down, access):
    """Voltage of the stored 0 in a read, with the access device pulling it towards the bit line at vdd."""
    if pull_down <= 0 or access <= 0:
        raise ValueError("resistances must be positive")
    return vdd * pull_down / (pull_down + access)


def access_window(*, pull_down_width, pull_up_width_n, cell_ratio_min=1.2, pull_up_ratio_max=1.2):
    """Access widths that meet the read rule (cell ratio) and the write rule (pull-up to access ratio).

    pull_up_width_n is the pull-up's NMOS-equivalent width. Raises EmptyWindowError when the write
    rule's lower bound lies above the read rule's upper bound.
    """
    if min(pull_down_width, pull_up_width_n, cell_ratio_min, pull_up_ratio_max) <= 0:
        raise ValueError("widths and ratios must be positive")
    high = pull_down_width / cell_ratio_min
    low = pull_up_width_n / pull_up_ratio_max
    if low > high:
        raise EmptyWindowError(f"no access width meets both rules: write needs >= {low:.4g}, read needs <= {high:.4g}")
    return Window(low, high)


def aspect(device):
    """W/L of a (width, length) pair."""
    width, length = device
    if width <= 0 or length <= 0:
        raise ValueError("widths and lengths must be positive")
    return width / length


def cell_ratio(*, pull_down, access):
    return aspect(pull_down) / aspect(access)


def pull_up_ratio(*, pull_up_n, access):
    """pull_up_n is the pull-up with its width scaled to an NMOS of equal strength."""
    return aspect(pull_up_n) / aspect(access)


def access_widths(*, pull_down, pull_up_n, access_length, cell_ratio_min=1.2, pull_up_ratio_max=1.2):
    """Access widths at one length that meet both rules, each device's strength taken as its W/L."""
    window = access_window(pull_down_width=aspect(pull_down), pull_up_width_n=aspect(pull_up_n),
                           cell_ratio_min=cell_ratio_min, pull_up_ratio_max=pull_up_ratio_max)
    if access_length <= 0:
        raise ValueError("lengths must be positive")
    return Window(window.low * access_length, window.high * access_length)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zamline.divider", description="Print the access-width window in um.")
    parser.add_argument("--pull-down", type=float, required=True, help="pull-down width, um")
    parser.add_argument("--pull-up-n", type=float, required=True, help="NMOS-equivalent pull-up width, um")
    parser.add_argument("--cell-ratio", type=float, default=1.2, help="least pull-down to access ratio")
    parser.add_argument("--pull-up-ratio", type=float, default=1.2, help="largest pull-up to access ratio")
    arguments = parser.parse_args(argv)
    try:
        window = access_window(
            pull_down_width=arguments.pull_down,
            pull_up_width_n=arguments.pull_up_n,
            cell_ratio_min=arguments.cell_ratio,
            pull_up_ratio_max=arguments.pull_up_ratio,
        )
    except ValueError as error:
        raise SystemExit(f"Error: {error}") from None
    print(f"access_min = {window.low:.4f}")
    print(f"access_max = {window.high:.4f}")


if __name__ == "__main__":
    main()
