"""Access-width window of the bitcell: divider rules first, then corners and fixed-seed mismatch.

    python3 -m zamline.window [--samples N] [--jobs N] > doc/window.md
"""

import argparse
import itertools
import math
import re
import statistics
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import divider, kit, snm, writetrip

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/cells/bitcell.spice"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SKEWED = ["sf", "fs"]
TEMPS = [-40, 105]
VDD = 1.62
PULL_DOWN = 1.0
PULL_UP = 0.42
CELL_RATIO_MIN = 1.2
PULL_UP_RATIO_MAX = 1.2
ACCESS_WIDTHS = [0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
ACCESS_LENGTHS = [0.15, 0.2]

# LIMITS AND BUDGETS
READ_SNM_NOMINAL = 200.0
READ_SNM_4SIGMA = 60.0
WRITE_TRIP_4SIGMA = 150.0

STRENGTH_DECK = """\
vdd vdd 0 {vdd}
vdn dn 0 {vdd}
xn dn vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp dp 0 0
xp dp 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print -i(vdn)
print i(vdp)
.endc
"""

READ_CURRENT_DECK = """\
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)=0 v(qb)={vdd}
.control
op
print -i(vbl)
.endc
"""


def sized(deck, sizes):
    """A deck body with its bitcell instance given these sizes, for a plain ngspice run."""
    body = []
    for line in deck.split("\n"):
        if line.startswith(".include") and "bitcell.spice" in line or re.match(r"\.param vdd\b", line):
            continue
        if re.match(r"x\w+ .* bitcell\s*$", line):
            line += " " + " ".join(f"{key}={value}" for key, value in sizes)
        body.append(line)
    return f".include {NETLIST}\n" + "\n".join(body)


def bench_text(name):
    """A committed bench less its title line."""
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]


def point(job):
    """One simulation: (bench, sizes, process, temp, seed) -> figure in mV or uA."""
    bench, sizes, process, temp, seed = job
    with tempfile.TemporaryDirectory(prefix="window") as folder:
        header = kit.header(process, temp, VDD, seed)
        if bench == "read_current":
            log = kit.run(f"* read current\n{header}{sized(READ_CURRENT_DECK, sizes)}\n.end\n", folder)
            return float(re.search(r"-i\(vbl\) = (\S+)", log)[1]) * 1e6
        kit.run(f"* {bench}\n{header}{sized(bench_text(bench), sizes)}\n.param vdd={VDD}\n.end\n", folder)
        if bench == "snm":
            return 1e3 * snm.read_snm(snm.load_curve(Path(folder, "curve_q.txt")), snm.load_curve(Path(folder, "curve_qb.txt")), VDD)
        time, values = snm.load_vectors(Path(folder, "ramp.txt"), 3)
        return 1e3 * writetrip.write_trip(time, *values.T)


def strengths():
    with tempfile.TemporaryDirectory(prefix="window") as folder:
        log = kit.run(f"* strengths\n{kit.header('tt', 27, 1.8)}{STRENGTH_DECK}\n.end\n", folder)
    found = [float(value) for value in re.findall(r"(?m)^\S+ = (\S+)$", log)]
    if len(found) != 2:
        raise RuntimeError("the strength deck printed no currents")
    return found


def four_sigma(values):
    return statistics.fmean(values) - 4 * statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    if not NETLIST.exists():
        sys.exit(f"Error: {NETLIST} is missing; run make netlists")

    # DIVIDER WINDOW
    current_n, current_p = strengths()
    pull_up_n = PULL_UP * current_p / current_n
    low, high = divider.access_window(pull_down_width=PULL_DOWN, pull_up_width_n=pull_up_n,
                                      cell_ratio_min=CELL_RATIO_MIN, pull_up_ratio_max=PULL_UP_RATIO_MAX)

    # CORNERS AND MISMATCH
    # Widths past the divider window are simulated too, to show where the window really closes.
    candidates = [dict(wax=width, lax=length) for width, length in itertools.product(ACCESS_WIDTHS, ACCESS_LENGTHS)]
    seeds = range(1, args.samples + 1)
    jobs = []
    for number, sizes in enumerate(candidates):
        items = tuple(sizes.items())
        jobs += [("snm", items, process, temp, None) for process in CORNERS for temp in TEMPS]
        jobs += [("write", items, process, temp, None) for process in CORNERS for temp in TEMPS]
        jobs += [("read_current", items, process, temp, None) for process in CORNERS for temp in TEMPS]
        jobs += [(bench, items, process, temp, seed) for bench in ("snm", "write") for process in SKEWED
                 for temp in TEMPS for seed in seeds]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(point, jobs)))

    # TABLE
    print("# Bitcell access-width window\n")
    print(f"Made by `python3 -m zamline.window --samples {args.samples}` (`make window`), on the schematic bitcell with "
          f"pull-down {PULL_DOWN}/0.15 um and pull-up {PULL_UP}/0.15 um at {VDD} V, -40 and 105 C.\n")
    print(f"Divider rules: a 1 um pfet_01v8 carries {current_p / current_n:.3f} of a 1 um nfet_01v8's saturation current "
          f"at tt, 1.8 V, so the pull-up's NMOS-equivalent width is {pull_up_n:.3f} um. A cell ratio of at least {CELL_RATIO_MIN} "
          f"and a pull-up ratio of at most {PULL_UP_RATIO_MAX} give an access width from {low:.3f} to {high:.3f} um.\n")
    print("| AX W/L (um) | cell ratio | divider rules | read SNM min (mV) | at | write trip min (mV) | at | "
          "read current min (uA) | SNM mean-4sigma (mV) | at | write mean-4sigma (mV) | at | passes | margin |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    rows = []
    for sizes in candidates:
        items = tuple(sizes.items())

        def worst(bench, statistic=None):
            if statistic is None:
                found = {(p, t): results[(bench, items, p, t, None)] for p in CORNERS for t in TEMPS}
            else:
                found = {(p, t): statistic([results[(bench, items, p, t, s)] for s in seeds]) for p in SKEWED for t in TEMPS}
            place = min(found, key=found.get)
            return found[place], f"{place[0]} {place[1]} C"

        snm_min, snm_at = worst("snm")
        write_min, write_at = worst("write")
        current_min, _ = worst("read_current")
        snm_4, snm_4_at = worst("snm", four_sigma)
        write_4, write_4_at = worst("write", four_sigma)
        passes = snm_min >= READ_SNM_NOMINAL and snm_4 >= READ_SNM_4SIGMA and write_4 >= WRITE_TRIP_4SIGMA
        margin = min(snm_min / READ_SNM_NOMINAL, snm_4 / READ_SNM_4SIGMA, write_4 / WRITE_TRIP_4SIGMA)
        inside = "inside" if low <= sizes["wax"] <= high else "outside"
        rows.append((passes, margin, sizes))
        print(f"| {sizes['wax']}/{sizes['lax']} | {PULL_DOWN / sizes['wax']:.2f} | {inside} | {snm_min:.0f} | {snm_at} | "
              f"{write_min:.0f} | {write_at} | {current_min:.1f} | {snm_4:.0f} | {snm_4_at} | {write_4:.0f} | {write_4_at} | "
              f"{'yes' if passes else 'no'} | {margin:.2f} |")
    passing = [row for row in rows if row[0]]
    if not passing:
        print("\nNo size passes at every corner and in the mismatch run.")
    else:
        chosen = max(passing, key=lambda row: row[1])[2]
        print(f"\nChosen: access {chosen['wax']}/{chosen['lax']} um, the passing size whose smallest margin is largest. "
              "The margin is the least of nominal read SNM over its 200 mV budget and the two mean-4sigma figures over their limits.")
    print(f"\nMismatch: {args.samples} fixed seeds (1 to {args.samples}) at sf and fs, each temperature end alone. "
          f"Pass: read SNM at least {READ_SNM_NOMINAL:.0f} mV at every corner, and both mean-4sigma figures at their limits.")


if __name__ == "__main__":
    main()
