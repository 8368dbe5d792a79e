"""Read bench at every crossing of process, supply and temperature, and the timing bench at its worst points.

    python3 -m zamline.crossings [--jobs N] [--keep] > doc/crossings.md

With --keep, a run whose record is already in build/crossings is taken from it and not repeated.
"""

import argparse
import csv
import itertools
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .window import figures_of

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/zamline.toml"
OUT = ROOT / "build/crossings"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-40, 27, 105]
READ_ROWS = ["split", "latch_split", "latch_split_budget", "transfer", "read_access", "wl_delay"]
TIMING_ROWS = ["setup_hold", "latch_margin", "wen_after_precharge", "wen_lead"]
ROW_FIGURES = {"setup_hold": "bit_errors", "latch_margin": "latch_margin", "wen_after_precharge": "precharge_gap",
               "wen_lead": "wen_lead"}

# Slow and cold, slow and hot, fast and cold at high supply, fast and hot at low supply, and the
# sign-off corners that CI leaves out of the timing bench's rows.
TIMING_POINTS = [("ss", 1.62, -40), ("ss", 1.62, 105), ("ff", 1.98, -40), ("ff", 1.62, 105),
                 ("tt", 1.8, 27), ("sf", 1.62, -40), ("fs", 1.62, 105)]


VERDICT = re.compile(r"^row (\w+), (met|missed)\b", re.MULTILINE)


def run(bench, process, vdd, temp, keep=False):
    """Figures and signoff's verdicts of one run by row name, or the reason it gave none."""
    folder = OUT / f"{bench}_{process}_{vdd}_{temp}"
    record = OUT / f"{bench}_{process}_{vdd}_{temp}.json"
    values = folder / "spec/values.csv"
    if keep and record.exists() and values.exists():
        result = json.loads(record.read_text())
    else:
        command = ["signoff", "sim", CONFIG, bench, "--corner", process, "--samples", "0",
                   "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(folder)]
        record.unlink(missing_ok=True)
        started = time.time()
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        result = {"returncode": finished.returncode, "stdout": finished.stdout,
                  "stderr": finished.stderr, "seconds": time.time() - started}
        OUT.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(result))
    seconds = result["seconds"]
    if result["returncode"] != 0 or not values.exists():
        lines = (result["stdout"] + result["stderr"]).strip().splitlines()
        return {}, {}, f"run failed: {lines[-1] if lines else 'no output'}", seconds
    with values.open() as handle:
        figures = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    verdicts = dict(VERDICT.findall(result["stdout"]))

    # A row that CI runs at fewer corners judges nothing elsewhere, so its figure is read from the log.
    runs = [path.parent for path in (folder / "spec" / bench).rglob("run.log")]
    if len(runs) == 1:
        printed = figures_of(runs[0])
        for row, name in ROW_FIGURES.items():
            if row not in figures and name in printed:
                figures[row] = printed[name]
                verdicts.setdefault(row, "not judged")
    return figures, verdicts, "", seconds


def table(title, rows, results):
    out = [f"## {title}", "", "| Process | vdd (V) | temp (C) | " + " | ".join(rows) + " | Result |",
           "|---|---|---|" + "---|" * len(rows) + "---|"]
    for (process, vdd, temp), (figures, verdicts, failure, _) in results:
        cells = [f"{figures[row]:.4g}" if row in figures else "none" for row in rows]
        misses = [row for row in rows if verdicts.get(row) == "missed"]
        missing = [row for row in rows if row not in figures or row not in verdicts]
        unjudged = [row for row in rows if verdicts.get(row) == "not judged"]
        verdict = failure or ("missed: " + ", ".join(misses) if misses else "") or (
            "no figure: " + ", ".join(missing) if missing else "") or (
            "not judged, no row here: " + ", ".join(unjudged) if unjudged else "met")
        out.append(f"| {process} | {vdd} | {temp} | " + " | ".join(cells) + f" | {verdict} |")
    return out + [""]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--keep", action="store_true")
    options = parser.parse_args(argv)

    read_points = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES))
    jobs = [("read", *point) for point in read_points] + [("timing", *point) for point in TIMING_POINTS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))
    reads = list(zip(read_points, results[:len(read_points)]))
    timings = list(zip(TIMING_POINTS, results[len(read_points):]))

    hours = sum(result[-1] for result in results) / 3600
    out = ["# Crossings", "",
           "The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the",
           "timing bench at the four points where setup or hold is most at risk and at the sign-off corners",
           "tt, sf and fs, where CI does not run its rows. Every run is on the",
           "extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.",
           "Each verdict is signoff's, against the specification's rows and the project's (latch_split_budget,",
           "transfer, wl_delay, setup_hold, latch_margin, wen_after_precharge). The transfer is the latch split over the bit-line",
           "split, in percent, and wen_lead is the least time from wen's 50% point to the far word line's on a",
           "write, which no row holds. Where no row applies, the figure is read from the run's log and is not judged.", "",
           f"Made by `make crossings` (`python3 -m zamline.crossings --jobs {options.jobs}{' --keep' if options.keep else ''}`), "
           f"{len(jobs)} runs, {hours:.1f} core-hours.", ""]
    out += table("Read bench", READ_ROWS, reads)
    out += table("Timing bench", TIMING_ROWS, timings)
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
