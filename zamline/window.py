"""Access-width window of the bitcell: divider rules first, then corners and fixed-seed mismatch.

    python3 -m zamline.window [--samples N] [--jobs N] > doc/window.md
"""

import argparse
import itertools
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
PULL_UP_LENGTHS = [0.15, 0.18, 0.25, 0.35]

# LIMITS AND BUDGETS
READ_SNM_NOMINAL = 200.0
READ_SNM_4SIGMA = 60.0
WRITE_TRIP_4SIGMA = 150.0
CELL_LEAKAGE = 4.0  # nA at ff, 1.98 V, 105 C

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

LEAKAGE_DECK = """\
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)=0 v(qb)={vdd}
.control
op
print -i(vdd)-i(vbl)-i(vblb)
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
    """One simulation: (bench, sizes, process, temp, seed) -> figure in mV, uA (read current) or nA (leakage)."""
    bench, sizes, process, temp, seed = job
    with tempfile.TemporaryDirectory(prefix="window") as folder:
        if bench == "leakage":
            log = kit.run(f"* leakage\n{kit.header(process, temp, 1.98)}{sized(LEAKAGE_DECK, sizes)}\n.end\n", folder)
            return float(re.search(r"(?m)^-i\(vdd\).* = (\S+)", log)[1]) * 1e9
        header = kit.header(process, temp, VDD, seed)
        if bench == "read_current":
            log = kit.run(f"* read current\n{header}{sized(READ_CURRENT_DECK, sizes)}\n.end\n", folder)
            return float(re.search(r"-i\(vbl\) = (\S+)", log)[1]) * 1e6
        kit.run(f"* {bench}\n{header}{sized(bench_text(bench), sizes)}\n.param vdd={VDD}\n.end\n", folder)
        if bench == "snm":
            return 1e3 * snm.read_snm(*snm.bench_curves(folder), VDD)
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


def jobs_for(sizes, seeds):
    items = tuple(sizes.items())
    jobs = [(bench, items, process, temp, None) for bench in ("snm", "write", "read_current")
            for process in CORNERS for temp in TEMPS]
    jobs += [(bench, items, process, temp, seed) for bench in ("snm", "write") for process in SKEWED
             for temp in TEMPS for seed in seeds]
    return jobs + [("leakage", items, "ff", 105, None)]


def summary(results, sizes, seeds):
    """Worst figures of one size over the corners and the mismatch run, with where each was worst."""
    items = tuple(sizes.items())

    def worst(bench, statistic=None):
        if statistic is None:
            found = {(p, t): results[(bench, items, p, t, None)] for p in CORNERS for t in TEMPS}
        else:
            found = {(p, t): statistic([results[(bench, items, p, t, s)] for s in seeds]) for p in SKEWED for t in TEMPS}
        place = min(found, key=found.get)
        return found[place], f"{place[0]} {place[1]} C"

    figures = {"snm": worst("snm"), "write": worst("write"), "current": worst("read_current"),
               "snm_4": worst("snm", four_sigma), "write_4": worst("write", four_sigma),
               "leakage": results[("leakage", items, "ff", 105, None)]}
    figures["passes"] = (figures["snm"][0] >= READ_SNM_NOMINAL and figures["snm_4"][0] >= READ_SNM_4SIGMA
                         and figures["write_4"][0] >= WRITE_TRIP_4SIGMA)
    figures["margin"] = min(figures["snm"][0] / READ_SNM_NOMINAL, figures["snm_4"][0] / READ_SNM_4SIGMA,
                            figures["write_4"][0] / WRITE_TRIP_4SIGMA)
    return figures


def row(label, figures):
    cells = [label] + [f"{figures[key][0]:.0f} | {figures[key][1]}" for key in ("snm", "write")]
    cells += [f"{figures['current'][0]:.1f}"] + [f"{figures[key][0]:.0f} | {figures[key][1]}" for key in ("snm_4", "write_4")]
    cells += [f"{figures['leakage']:.2f}", "yes" if figures["passes"] else "no", f"{figures['margin']:.2f}"]
    return "| " + " | ".join(cells) + " |"


HEADER = ("read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | "
          "write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    if not NETLIST.exists():
        sys.exit(f"Error: {NETLIST} is missing; run make netlists")
    seeds = range(1, args.samples + 1)
    pool = ProcessPoolExecutor(args.jobs)

    def simulate(candidates):
        jobs = [job for sizes in candidates for job in jobs_for(sizes, seeds)]
        results = dict(zip(jobs, pool.map(point, jobs)))
        return [summary(results, sizes, seeds) for sizes in candidates]

    # DIVIDER WINDOW
    current_n, current_p = strengths()
    pull_up_n = PULL_UP * current_p / current_n
    low, high = divider.access_window(pull_down_width=PULL_DOWN, pull_up_width_n=pull_up_n,
                                      cell_ratio_min=CELL_RATIO_MIN, pull_up_ratio_max=PULL_UP_RATIO_MAX)
    print("# Bitcell sizing search\n")
    print(f"Made by `python3 -m zamline.window --samples {args.samples}` (`make window`), on the schematic bitcell at {VDD} V, "
          f"-40 and 105 C, with the pull-down at {PULL_DOWN}/0.15 um and the pull-up {PULL_UP} um wide.\n")
    print(f"A 1 um pfet_01v8 carries {current_p / current_n:.3f} of a 1 um nfet_01v8's saturation current at tt, 1.8 V, "
          f"so the pull-up's NMOS-equivalent width is {pull_up_n:.3f} um. A cell ratio of at least {CELL_RATIO_MIN} and a "
          f"pull-up ratio of at most {PULL_UP_RATIO_MAX} give the divider window, an access width from {low:.3f} to {high:.3f} um.\n")

    # ACCESS WIDTH AND LENGTH
    # Widths past the divider window are simulated too, to show where the window really closes.
    candidates = [dict(wax=width, lax=length, lpu=PULL_UP_LENGTHS[0])
                  for width, length in itertools.product(ACCESS_WIDTHS, ACCESS_LENGTHS)]
    found = simulate(candidates)
    print("## Access device\n")
    print(f"Pull-up length {PULL_UP_LENGTHS[0]} um.\n")
    print("| AX W/L (um) | cell ratio | divider rules | " + HEADER)
    print("|" + "---|" * 16)
    for sizes, figures in zip(candidates, found):
        inside = "inside" if low <= sizes["wax"] <= high else "outside"
        print(row(f"{sizes['wax']}/{sizes['lax']} | {PULL_DOWN / sizes['wax']:.2f} | {inside}", figures))
    passing = [(figures["margin"], sizes) for sizes, figures in zip(candidates, found) if figures["passes"]]
    if not passing:
        print("\nNo access size passes at every corner and in the mismatch run.")
        return
    access = max(passing, key=lambda pair: pair[0])[1]
    print(f"\nChosen: access {access['wax']}/{access['lax']} um, the passing size whose smallest margin is largest. "
          "The margin is the least of the nominal read SNM over its 200 mV budget and the two mean-4sigma figures over their limits.\n")

    # PULL-UP LENGTH
    candidates = [dict(access, lpu=length) for length in PULL_UP_LENGTHS]
    found = simulate(candidates)
    print("## Pull-up length\n")
    print(f"Access {access['wax']}/{access['lax']} um. Cell leakage is the supply and bit-line current of one cell holding 0 "
          "with the word line low, at ff, 1.98 V, 105 C.\n")
    print("| PU L (um) | " + HEADER)
    print("|" + "---|" * 14)
    for sizes, figures in zip(candidates, found):
        print(row(f"{sizes['lpu']}", figures))
    fitting = [sizes for sizes, figures in zip(candidates, found) if figures["passes"] and figures["leakage"] <= CELL_LEAKAGE]
    if fitting:
        print(f"\nChosen: pull-up length {fitting[0]['lpu']} um, the shortest that passes with a cell leakage within the "
              f"{CELL_LEAKAGE:.0f} nA cell budget of the hold leakage.")
    else:
        print(f"\nNo pull-up length passes within the {CELL_LEAKAGE:.0f} nA cell budget.")
    print(f"\nMismatch: {args.samples} fixed seeds (1 to {args.samples}) at sf and fs, each temperature end alone. "
          f"Pass: read SNM at least {READ_SNM_NOMINAL:.0f} mV at every corner, and both mean-4sigma figures at their limits.")


if __name__ == "__main__":
    main()
