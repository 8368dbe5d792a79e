"""Sizing search of the bitcell: the divider window first, then every corner and a fixed-seed mismatch run."""

import argparse
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

from . import divider

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zamline.toml"
OUT = ROOT / "build/window"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SKEWED = ["sf", "fs"]
TEMPS = [-40, 105]
VDD = 1.62
LEAKAGE_AT = {"corner": "ff", "vdd": 1.98, "temp": 105}
STRENGTH_AT = {"corner": "tt", "vdd": 1.8, "temp": 27}
BENCHES = {
    "window_strength": None,
    "window_snm": "python3 -m zamline.snm $SIGNOFF_DIR $SIGNOFF_VDD",
    "window_write": "python3 -m zamline.writetrip $SIGNOFF_DIR",
    "window_read": None,
    "window_leakage": None,
}

# SIZES IN UM
CELL = {"wpd": 1.0, "lpd": 0.15, "wax": 0.5, "lax": 0.2, "wpu": 0.42, "lpu": 0.18}
ACCESS_WIDTHS = [0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
ACCESS_LENGTHS = [0.15, 0.2]
PULL_UP_LENGTHS = [0.15, 0.18, 0.25, 0.35]

# LIMITS AND BUDGETS
CELL_RATIO_MIN = 1.2
PULL_UP_RATIO_MAX = 1.2
READ_SNM_NOMINAL = 200.0  # mV, the mismatch budget of the design review above the 160 mV row
READ_SNM_4SIGMA = 60.0
WRITE_TRIP_4SIGMA = 150.0
CELL_LEAKAGE = 4.0  # nA, the cell's share of the 5 nA hold budget

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SearchError(RuntimeError):
    pass


# SIMULATION
def search_config(base, folder):
    """Configuration that adds the window benches to base, written in folder.

    The window benches are kept out of the sign-off configuration, since no row judges them, so
    the search runs them from a configuration of its own that includes the project's.
    """
    lines = [f"include = {json.dumps(str(base))}"]
    for name, post in BENCHES.items():
        lines += ["", "[[bench]]", f"name = {json.dumps(name)}", f"deck = {json.dumps(f'benches/{name}.sp')}"]
        if post:
            lines.append(f"post = {json.dumps(post)}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "window.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def point_of(folder_name):
    """Corner, conditions and sample of a run folder, such as sf_temp_-40.0_vdd_1.62_wax_0.5_sample_3."""
    corner, *words = folder_name.split("_")
    if len(words) % 2:
        raise SearchError(f"cannot read the run folder name {folder_name}")
    point = {"corner": corner, "sample": None}
    for name, value in zip(words[0::2], words[1::2]):
        point[name] = int(value) if name == "sample" else float(value)
    return point


def figures_of(folder):
    """Every 'name = number' that the deck or its post script printed in one run folder."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    found[match[1].lower()] = float(match[2])
    return found


def simulate(config, benches, corners, at, samples, jobs, out):
    """Run benches through signoff sim on the schematic bitcell and return (bench, point, figures, folder) for each run.

    No row judges the window benches, so signoff sim exits non-zero only when a run is void, and
    that stops the search. Every run folder must be there as well.
    """
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    command += [f"--at={name}={','.join(str(value) for value in values)}" for name, values in at.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SearchError(f"{shlex.join(command)} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
    expected = len(corners) * math.prod(len(values) for values in at.values()) * max(samples, 1)
    runs = []
    for bench in benches:
        folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
        if len(folders) != expected:
            raise SearchError(f"{shlex.join(command)} made {len(folders)} runs of {bench}, not {expected}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        runs += [(bench, point_of(folder.name), figures_of(folder), folder) for folder in folders]
    return runs


def figure(runs, bench, name, **where):
    """Values of one figure over the runs of one bench that match where, in the order of their samples."""
    picked = [(point["sample"] or 0, figures.get(name), folder) for run_bench, point, figures, folder in runs
              if run_bench == bench and all(point.get(key) == value for key, value in where.items())]
    if not picked:
        raise SearchError(f"no run of {bench} at {where}")
    for _, value, folder in picked:
        if value is None:
            raise SearchError(f"{bench} printed no {name} in {folder}")
    return [value for _, value, _ in sorted(picked, key=lambda item: item[0])]


def four_sigma(values):
    return statistics.fmean(values) - 4 * statistics.stdev(values)


# SEARCH
def measure(config, sizes_list, samples, jobs, out):
    """Figures of each candidate size over the corners, the mismatch run and the leakage corner."""
    sweep = {name: sorted({sizes[name] for sizes in sizes_list}) for name in CELL}
    if math.prod(len(values) for values in sweep.values()) != len(sizes_list):
        raise SearchError("the candidate sizes must form a full grid, since signoff sim runs every combination")
    nominal = simulate(config, ["window_snm", "window_write", "window_read"], CORNERS,
                       {"vdd": [VDD], "temp": TEMPS, **sweep}, 0, jobs, out / "corners")
    mismatch = simulate(config, ["window_snm", "window_write"], SKEWED,
                        {"vdd": [VDD], "temp": TEMPS, **sweep}, samples, jobs, out / "mismatch")
    leakage = simulate(config, ["window_leakage"], [LEAKAGE_AT["corner"]],
                       {"vdd": [LEAKAGE_AT["vdd"]], "temp": [LEAKAGE_AT["temp"]], **sweep}, 0, jobs, out / "leakage")
    return [summary(nominal, mismatch, leakage, sizes) for sizes in sizes_list]


def summary(nominal, mismatch, leakage, sizes):
    """Worst figures of one size, each with the corner and temperature where it was worst."""

    def worst(runs, bench, name, corners, statistic):
        found = {(corner, temp): statistic(figure(runs, bench, name, corner=corner, temp=float(temp), **sizes))
                 for corner in corners for temp in TEMPS}
        place = min(found, key=found.get)
        return found[place], f"{place[0]} {place[1]} C"

    for corner in CORNERS:
        for temp in TEMPS:
            q_end, = figure(nominal, "window_read", "q_end", corner=corner, temp=float(temp), **sizes)
            if q_end > VDD / 2:
                raise SearchError(f"the read-current run at {corner} {temp} C lost its 0 for {sizes}")
    held, = figure(leakage, "window_leakage", "q_end", **sizes)
    if held > LEAKAGE_AT["vdd"] / 2:
        raise SearchError(f"the leakage run lost its 0 for {sizes}")

    figures = {
        "snm": worst(nominal, "window_snm", "read_snm", CORNERS, min),
        "write": worst(nominal, "window_write", "write_trip", CORNERS, min),
        "current": worst(nominal, "window_read", "read_current", CORNERS, min),
        "snm_4": worst(mismatch, "window_snm", "read_snm", SKEWED, four_sigma),
        "write_4": worst(mismatch, "window_write", "write_trip", SKEWED, four_sigma),
        "leakage": figure(leakage, "window_leakage", "cell_leakage", **sizes)[0],
    }
    ratios = (figures["snm"][0] / READ_SNM_NOMINAL, figures["snm_4"][0] / READ_SNM_4SIGMA, figures["write_4"][0] / WRITE_TRIP_4SIGMA)
    figures["passes"] = min(ratios) >= 1
    figures["margin"] = min(ratios)
    return figures


def strength_ratio(config, jobs, out):
    runs = simulate(config, ["window_strength"], [STRENGTH_AT["corner"]],
                    {"vdd": [STRENGTH_AT["vdd"]], "temp": [STRENGTH_AT["temp"]]}, 0, jobs, out / "strength")
    nmos, = figure(runs, "window_strength", "nmos_current")
    pmos, = figure(runs, "window_strength", "pmos_current")
    if nmos <= 0 or pmos <= 0:
        raise SearchError(f"the strength bench gave {nmos} and {pmos} uA")
    return pmos / nmos


# TABLES
HEADER = ("read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | "
          "write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |")


def row(label, figures):
    cells = [label] + [f"{figures[key][0]:.0f} | {figures[key][1]}" for key in ("snm", "write")]
    cells += [f"{figures['current'][0]:.1f}"] + [f"{figures[key][0]:.0f} | {figures[key][1]}" for key in ("snm_4", "write_4")]
    cells += [f"{figures['leakage']:.2f}", "yes" if figures["passes"] else "no", f"{figures['margin']:.2f}"]
    return "| " + " | ".join(cells) + " |"


def um(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def size(width, length):
    return f"{um(width)}/{um(length)}"


def report(command, out, samples, strength, access_table, pull_up_table, access, pull_up_length):
    """The engineering note, as markdown, its title naming the command that made it."""
    pull_down = (CELL["wpd"], CELL["lpd"])
    pull_up_n = (CELL["wpu"] * strength, CELL["lpu"])
    out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    lines = [f"# Bitcell sizing search (`{command}`)", ""]
    lines += [f"The bitcell keeps the textbook widths and takes its channel lengths from this search. Its pull-down is "
              f"{size(*pull_down)} um, its access device {size(CELL['wax'], CELL['lax'])} um and its pull-up "
              f"{size(CELL['wpu'], CELL['lpu'])} um."]
    if access and pull_up_length:
        chosen = dict(access, lpu=pull_up_length)
        agrees = all(math.isclose(chosen[name], CELL[name]) for name in CELL)
        lines[-1] += (" The search below chooses the same sizes." if agrees else
                      f" The search below chooses an access device of {size(access['wax'], access['lax'])} um and a "
                      f"pull-up {um(pull_up_length)} um long, which the cell does not have yet.")
    else:
        lines[-1] += " The search below finds no size that passes every limit."
    lines.append("")

    lines += ["## Divider rules", ""]
    lines += [f"A 1.0/0.15 um pfet_01v8 carries {strength:.3f} of the saturation current of a 1.0/0.15 um nfet_01v8 "
              f"(tt, 1.8 V, 27 C), so the {size(CELL['wpu'], CELL['lpu'])} um pull-up is as strong as an NMOS with a W/L "
              f"of {divider.aspect(pull_up_n):.2f}. Every ratio is taken with W/L. The cell ratio is the pull-down's W/L "
              f"({divider.aspect(pull_down):.2f}) over the access device's, and must be at least {CELL_RATIO_MIN}. "
              f"The pull-up ratio is the pull-up's NMOS-equivalent W/L over the access device's, and must be at most "
              f"{PULL_UP_RATIO_MAX}. Together they allow these access widths:", ""]
    lines += ["| AX L (um) | least width (um) | greatest width (um) |", "|---|---|---|"]
    for length in ACCESS_LENGTHS:
        low, high = divider.access_widths(pull_down=pull_down, pull_up_n=pull_up_n, access_length=length,
                                          cell_ratio_min=CELL_RATIO_MIN, pull_up_ratio_max=PULL_UP_RATIO_MAX)
        lines.append(f"| {um(length)} | {low:.3f} | {high:.3f} |")
    lines.append("")

    lines += ["## Access device", ""]
    lines += [f"Each size was simulated on the schematic bitcell at {VDD} V, at -40 and 105 C. Nominal figures are the "
              f"worst of the five corners, and the mean minus 4 sigma figures the worst of sf and fs, each temperature "
              f"end taken alone. The pull-up is {size(CELL['wpu'], CELL['lpu'])} um. Write trip is the lower of the bl "
              f"and blb ramps of each sample. Cell leakage is the supply and bit-line current of one idle cell holding "
              f"0, at {LEAKAGE_AT['corner']}, {LEAKAGE_AT['vdd']} V, {LEAKAGE_AT['temp']} C.", ""]
    lines += ["| AX W/L (um) | cell ratio | pull-up ratio | divider rules | " + HEADER, "|" + "---|" * 16]
    for sizes, figures in access_table:
        access_size = (sizes["wax"], sizes["lax"])
        cell_ratio = divider.cell_ratio(pull_down=pull_down, access=access_size)
        pull_up_ratio = divider.pull_up_ratio(pull_up_n=pull_up_n, access=access_size)
        inside = "inside" if cell_ratio >= CELL_RATIO_MIN and pull_up_ratio <= PULL_UP_RATIO_MAX else "outside"
        lines.append(row(f"{size(*access_size)} | {cell_ratio:.2f} | {pull_up_ratio:.2f} | {inside}", figures))
    lines.append("")
    lines += [f"A size passes with a nominal read SNM of at least {READ_SNM_NOMINAL:.0f} mV, a read SNM mean minus 4 "
              f"sigma of at least {READ_SNM_4SIGMA:.0f} mV and a write-trip mean minus 4 sigma of at least "
              f"{WRITE_TRIP_4SIGMA:.0f} mV. The margin is the least of the three figures over its limit.", ""]
    for length in ACCESS_LENGTHS:
        low, high = divider.access_widths(pull_down=pull_down, pull_up_n=pull_up_n, access_length=length,
                                          cell_ratio_min=CELL_RATIO_MIN, pull_up_ratio_max=PULL_UP_RATIO_MAX)
        passing = [f"{um(sizes['wax'])}" for sizes, figures in access_table if sizes["lax"] == length and figures["passes"]]
        tried = [sizes["wax"] for sizes, _ in access_table if sizes["lax"] == length]
        lines.append(f"- At {um(length)} um long, the divider rules allow {low:.3f} to {high:.3f} um and the simulations pass "
                     + (f"{', '.join(passing)} um" if passing else "none") + f" of the widths tried ({um(min(tried))} to {um(max(tried))} um).")
    lines.append("")
    if access:
        lines += [f"We chose {size(access['wax'], access['lax'])} um, the passing size with the largest margin.", ""]
    else:
        lines += ["No access size passes.", ""]

    if pull_up_table:
        lines += ["## Pull-up length", ""]
        lines += [f"Access device {size(access['wax'], access['lax'])} um, pull-up {um(CELL['wpu'])} um wide.", ""]
        lines += ["| PU W/L (um) | " + HEADER, "|" + "---|" * 13]
        lines += [row(size(sizes["wpu"], sizes["lpu"]), figures) for sizes, figures in pull_up_table]
        lines.append("")
        if pull_up_length:
            lines += [f"We chose {um(pull_up_length)} um, the shortest passing length whose cell leakage is within the "
                      f"{CELL_LEAKAGE:.0f} nA cell budget of the hold leakage.", ""]
        else:
            lines += [f"No pull-up length passes within the {CELL_LEAKAGE:.0f} nA cell budget.", ""]

    lines += ["## How it was run", ""]
    lines += [f"The command in the title writes this note, and `make window` runs the same search. Every simulation is "
              "one of the benches window_snm, window_write, window_read, window_leakage and window_strength, run by "
              f"`signoff sim --schematic` with the device sizes as parameters, from a configuration that adds these "
              f"benches to `{CONFIG}`. The runs are kept in `{out}`. window_snm and window_write "
              "share their stimulus with the snm and write benches, and differ from them only in the sizes given to "
              "the cell. A void run or a missing figure stops the search.", ""]
    lines += [f"Each size has {samples} mismatch samples at sf and fs and at both temperature ends, drawn with "
              f"signoff's fixed seeds 1 to {samples}. The locked rows use 200 samples, so these mean minus 4 sigma "
              "figures carry more sampling error than the sign-off's.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m zamline.window", description=__doc__)
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples at each skewed corner and temperature")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--config", default=CONFIG, help="configuration that holds the window benches")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the runs")
    args = parser.parse_args(argv)
    if not args.out.is_absolute():
        args.out = ROOT / args.out
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    if not (ROOT / "build/cells/bitcell.spice").exists():
        sys.exit("Error: build/cells/bitcell.spice is missing; run make netlists")

    config = search_config(args.config, args.out)
    try:
        strength = strength_ratio(config, args.jobs, args.out)

        # ACCESS WIDTH AND LENGTH
        candidates = [dict(CELL, wax=width, lax=length) for length in ACCESS_LENGTHS for width in ACCESS_WIDTHS]
        found = measure(config, candidates, args.samples, args.jobs, args.out / "access")
        access_table = list(zip(candidates, found))
        passing = [(figures["margin"], sizes) for sizes, figures in access_table if figures["passes"]]
        access = max(passing, key=lambda pair: pair[0])[1] if passing else None

        # PULL-UP LENGTH
        pull_up_table, pull_up_length = [], None
        if access:
            candidates = [dict(access, lpu=length) for length in PULL_UP_LENGTHS]
            found = measure(config, candidates, args.samples, args.jobs, args.out / "pull_up")
            pull_up_table = list(zip(candidates, found))
            fitting = [sizes["lpu"] for sizes, figures in pull_up_table if figures["passes"] and figures["leakage"] <= CELL_LEAKAGE]
            pull_up_length = fitting[0] if fitting else None
    except SearchError as error:
        sys.exit(f"Error: {error}")

    command = shlex.join(["python3", "-m", "zamline.window", *argv])
    print(report(command, args.out, args.samples, strength, access_table, pull_up_table, access, pull_up_length))


if __name__ == "__main__":
    main()
