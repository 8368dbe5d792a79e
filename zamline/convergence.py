"""Step-control check of the transient benches: each under several settings, at ss, fs and its rows' own points.

    python3 -m zamline.convergence [--jobs N] [--keep] [--bench NAME ...] > doc/convergence.md
"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .runtimes import seconds_of
from .window import figures_of

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zamline.toml"
BENCH_FOLDER = ROOT / "benches"
OUT = ROOT / "build/convergence"
# Points by name: the process is the name's first word.
CORNERS = {"ss": (1.62, -40), "fs": (1.62, 105), "sf": (1.62, -40), "ff": (1.98, 105), "tt": (1.8, 27),
           "ss_hot": (1.62, 105), "sf_hot": (1.62, 105)}
TOLERANCE = 0.02

# SETTINGS
# method, reltol and the largest time step; None keeps the print step, ngspice's default.
SETTINGS = {
    "default": ("trap", "1e-3", None),
    "reltol": ("trap", "1e-4", None),
    "reltol50": ("trap", "1e-4", "50p"),
    "gear50": ("gear", "1e-3", "50p"),
    "gear": ("gear", "1e-3", "20p"),
    "both50": ("gear", "1e-4", "50p"),
    "both": ("gear", "1e-4", "20p"),
    "finest": ("gear", "1e-5", "10p"),
    "ultra": ("gear", "1e-6", "5p"),
}

# BENCHES
# Figures compared, each with the smallest difference that counts (the bench's resolution).
BENCHES = {
    "read": {"split": 0.0, "latch_split": 0.0, "transfer": 0.0, "access": 0.0, "wl_delay": 0.0},
    "timing": {"bit_errors": 0.0, "latch_margin": 0.0},
    "power": {"supply_power": 0.0},
    "hold": {"leakage_per_bit": 0.0},
    "write": {"write_trip": 0.0},
    "sense": {f"offset_{sample}": 2.0 for sample in range(1, 5)},  # the stepped split moves in 2 mV steps
    "macro": {"bit_errors": 0.0},
}

# The power row is met by less than 2%, so the power bench is held to a quarter of its margin.
TOLERANCES = {"power": 0.005}

# A nominal amplifier has no offset to compare, so the sense bench runs four mismatch samples.
# Beside ss and fs, a bench also runs at the corner of a row that sits elsewhere.
SAMPLES = {"sense": 4}
BENCH_CORNERS = {"sense": ["ss", "fs", "ss_hot", "sf", "sf_hot"], "power": ["ss", "fs", "tt"], "hold": ["ss", "fs", "ff"]}

# The last setting that a bench runs is its reference. The function bench counts bit errors, so
# it runs at the default and tightest settings only, and so does the hold bench, whose idle
# current is all but DC. The read bench, which CI runs most often and whose latch split lies
# closest to its row, also runs the 50 ps settings and is held to two finer references.
RUN_SETTINGS = {
    "macro": ["default", "both"],
    "hold": ["default", "both"],
    "read": list(SETTINGS),
}
COMMON_SETTINGS = ["default", "reltol", "gear50", "gear", "both"]

OPTIONS = re.compile(r"^\.options\s+(.*)$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^(\.?tran)[ \t]+(\S+)[ \t]+(\S+)((?:[ \t]+\S+){0,2})[ \t]*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^(\.include)[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


class ConvergenceError(RuntimeError):
    pass


# DECKS
def deck_setting(text):
    """(method, reltol, largest step) that a deck states, with ngspice's defaults where it states none."""
    options = " ".join(OPTIONS.findall(text)).lower()
    method = re.search(r"\bmethod\s*=\s*(\w+)", options)
    reltol = re.search(r"\breltol\s*=\s*(\S+)", options)
    trans = TRAN.findall(text)
    if not trans:
        raise ConvergenceError("the deck has no transient analysis")
    steps = {fields[3].split()[1] if len(fields[3].split()) == 2 else None for fields in trans}
    if len(steps) != 1:
        raise ConvergenceError("the deck's transient analyses give different largest steps")
    return (method[1] if method else "trap", reltol[1] if reltol else "1e-3", steps.pop())


def seconds(value):
    """An ngspice time such as 20p in seconds."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(f|p|n|u|m)?s?", value.lower())
    if not match:
        raise ConvergenceError(f"cannot read the time {value}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}[match[2]]


def inlined(text, folder):
    """The deck with the benches' own includes written in and every other include made absolute.

    A bench may keep its analysis in a shared file (the write ramps), which the setting must reach.
    """
    def include(match):
        path = (folder / match[2]).resolve()
        if path.parent == BENCH_FOLDER:
            return inlined(path.read_text(), path.parent)
        return f"{match[1]} {path}"

    return INCLUDE.sub(include, text)


def variant(text, setting, folder):
    """The deck under one setting, with its includes inlined or made absolute from folder."""
    method, reltol, step = setting
    text = OPTIONS.sub("", inlined(text, folder))

    def tran(match):
        start = match[4].split()[0] if match[4].split() else "0"
        largest = step if step and seconds(step) < seconds(match[2]) else None
        tail = f" {start} {largest}" if largest else (f" {start}" if start != "0" else "")
        return f"{match[1]} {match[2]} {match[3]}{tail}"

    text = TRAN.sub(tran, text)
    lines = text.splitlines()
    return "\n".join([lines[0], f".options method={method} reltol={reltol}", *lines[1:]]) + "\n"


def write_config(benches):
    """A configuration that includes the project's and adds each bench under each setting."""
    project = tomllib.loads((ROOT / CONFIG).read_text())
    posts = {bench["name"]: bench.get("post") for bench in project["bench"]}
    decks = {bench["name"]: ROOT / bench["deck"] for bench in project["bench"] if "deck" in bench}
    folder = OUT / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"include = {json.dumps(CONFIG)}"]
    states = {}
    for bench in benches:
        text = decks[bench].read_text()

        # A setting whose step exceeds the deck's print step runs at the print step, so several
        # names can stand for what the deck states.
        own = deck_setting(inlined(text, decks[bench].parent))
        states[bench] = []
        for name in settings_of(bench):
            deck_text = variant(text, SETTINGS[name], decks[bench].parent)
            if deck_setting(deck_text) == own:
                states[bench].append(name)
            deck = folder / f"{bench}_{name}.sp"
            deck.write_text(deck_text)
            lines += ["", "[[bench]]", f"name = {json.dumps(f'{bench}_{name}')}",
                      f"deck = {json.dumps(str(deck.relative_to(ROOT)))}", "minutes = 120"]
            if posts[bench]:
                lines.append(f"post = {json.dumps(posts[bench])}")
    path = OUT / "convergence.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, states


def corners_of(bench):
    return BENCH_CORNERS.get(bench, ["ss", "fs"])


def settings_of(bench):
    return RUN_SETTINGS.get(bench, COMMON_SETTINGS)


# RUNS
def run(config, bench, setting, corner, keep):
    """Figures and ngspice seconds of one run, or the reason it gave none.

    A bench run with mismatch samples gives each sample's figures with its number appended.
    """
    folder = OUT / "runs" / f"{bench}_{setting}_{corner}"
    record = folder.with_suffix(".json")
    samples = SAMPLES.get(bench, 0)
    if not (keep and record.exists()):
        vdd, temp = CORNERS[corner]
        command = ["signoff", "sim", str(config.relative_to(ROOT)), f"{bench}_{setting}", "--corner", corner.split("_")[0],
                   "--samples", str(samples), "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(folder)]
        record.unlink(missing_ok=True)
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        runs = sorted(path.parent for path in (folder / "spec").rglob("run.log"))
        figures = {}
        if samples and len(runs) == samples:
            for run_folder in runs:
                number = run_folder.name.rsplit("_sample_", 1)[-1]
                figures.update({f"{name}_{number}": value for name, value in figures_of(run_folder).items()})
        elif len(runs) == 1:
            figures = figures_of(runs[0])
        result = {"returncode": finished.returncode, "output": (finished.stdout + finished.stderr)[-2000:],
                  "figures": figures, "seconds": sum(seconds_of(run_folder) for run_folder in runs) if runs else None,
                  "runs": len(runs)}
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(result))
    result = json.loads(record.read_text())
    if result["runs"] != max(samples, 1):
        lines = result["output"].strip().splitlines()
        return {}, None, f"{result['runs']} runs: {lines[-1] if lines else 'no output'}"
    return result["figures"], result["seconds"], ""


def near(seconds, cheapest):
    """Within the spread of a run's time on a busy machine."""
    return seconds <= cheapest * 1.05 + 2.0


def agrees(value, reference, resolution, tolerance=TOLERANCE):
    return abs(value - reference) <= max(tolerance * abs(reference), resolution)


# REPORT
def report(benches, states, results):
    out = ["# Convergence of the transient benches", "",
           "Each transient bench was run through `signoff sim` of the sign-off configuration at ss (1.62 V, -40 C) "
           "and fs (1.62 V, 105 C), and at the points of its own rows where those lie elsewhere (sense at ss and sf, "
           "1.62 V, -40 and 105 C; power at tt, 1.8 V, 27 C; hold at ff, 1.98 V, 105 C), on the netlists that it "
           "gives (the extracted column and bitcell), with KLU, under each step control below. A setting is kept "
           "when every figure agrees with the bench's last and tightest setting (both, and ultra for the read "
           f"bench) within {TOLERANCE:.0%} (0.5% for power) or the bench's resolution at every point, and the cheapest such "
           "setting is written in the deck (a setting listed earlier wins a near tie). The sense bench runs four "
           "mismatch samples, since a nominal amplifier has no offset, and its stepped split resolves 2 mV. "
           "Seconds are ngspice's own, from each run's log, summed over the samples. "
           "Written by `make convergence` (`zamline/convergence.py`).", "",
           "| Setting | Method | reltol | Largest step |", "|---|---|---|---|"]
    for name, (method, reltol, step) in SETTINGS.items():
        out.append(f"| {name} | {method} | {reltol} | {step or 'print step'} |")
    out.append("")
    choices = {}
    for bench in benches:
        figures = BENCHES[bench]
        tightest = settings_of(bench)[-1]
        out += [f"## {bench}", "", "| Setting | Corner | " + " | ".join(figures) + " | ngspice s | Agrees |",
                "|---|---|" + "---|" * len(figures) + "---|---|"]
        passing, cost = [], {}
        for name in settings_of(bench):
            ok, total = True, 0.0
            for corner in corners_of(bench):
                values, seconds, failure = results[bench, name, corner]
                reference = results[bench, tightest, corner][0]
                cells, verdict = [], failure
                for figure, resolution in figures.items():
                    if figure not in values:
                        cells.append("none")
                        verdict = verdict or f"no {figure}"
                        continue
                    cells.append(f"{values[figure]:.5g}")
                    if figure not in reference:
                        verdict = verdict or f"no {figure} at {tightest}"
                    elif not agrees(values[figure], reference[figure], resolution, TOLERANCES.get(bench, TOLERANCE)):
                        verdict = verdict or f"{figure} off by {values[figure] - reference[figure]:+.4g}"
                ok = ok and not verdict
                total += seconds or 0.0
                spent = "none" if seconds is None else f"{seconds:.0f}"
                out.append(f"| {name} | {corner} | " + " | ".join(cells) + f" | {spent} | {verdict or 'yes'} |")
            cost[name] = total
            if ok:
                passing.append(name)
        state = " or ".join(states[bench]) or "a setting outside the table"
        if passing:
            cheapest = min(cost[name] for name in passing)
            choices[bench] = next(name for name in passing if near(cost[name], cheapest))
            note = f"Cheapest agreeing setting: {choices[bench]}. The deck states {state}."
            if choices[bench] not in states[bench]:
                note += " The deck's setting is not the one chosen."
        else:
            note = f"No setting agrees with {tightest} at every corner. The deck states {state}."
        out += ["", note, ""]
    return "\n".join(out), choices


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--keep", action="store_true", help="take runs already recorded in build/convergence")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    config, states = write_config(benches)
    jobs = [(bench, name, corner) for bench in benches for name in settings_of(bench) for corner in corners_of(bench)]

    # Longest first, so the whole-macro runs of the function bench start at once.
    order = sorted(jobs, key=lambda job: (job[0] != "macro", job[1] != settings_of(job[0])[-1]))
    with ThreadPoolExecutor(args.jobs) as pool:
        done = dict(zip(order, pool.map(lambda job: run(config, *job, args.keep), order)))
    text, choices = report(benches, states, done)
    print(text)
    failed = [job for job, (_, _, failure) in done.items() if failure]
    for job in failed:
        print(f"failed run: {' '.join(job)}: {done[job][2]}", file=sys.stderr)
    missing = [bench for bench in benches if bench not in choices]
    if failed or missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
