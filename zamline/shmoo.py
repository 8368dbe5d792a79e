"""Read-access model over every process, supply and temperature, beside the crossings' transistor runs.

    python3 -m zamline.shmoo [--jobs N] [--keep]

Writes doc/shmoo.md, doc/shmoo.png and tb/model_figures.csv, the real-number model's figures.
"""
import argparse
import itertools
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .crossings import CONFIG, PROCESSES, ROOT, SUPPLIES, TEMPERATURES

OUT = ROOT / "build/shmoo"
CROSSINGS = ROOT / "doc/crossings.md"
FIGURES = ROOT / "tb/model_figures.csv"


def run(process, vdd, temp, keep=False):
    """The model's terms at one point, or the reason that it gave none."""
    folder = OUT / f"{process}_{vdd}_{temp}"
    found = sorted(folder.glob("spec/shmoo/*/model_terms.json"))
    started = time.time()
    if not (keep and found):
        command = ["signoff", "sim", CONFIG, "shmoo", "--corner", process, "--samples", "0",
                   "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(folder)]
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        found = sorted(folder.glob("spec/shmoo/*/model_terms.json"))
        if finished.returncode != 0 or not found:
            lines = (finished.stdout + finished.stderr).strip().splitlines()
            return None, f"run failed: {lines[-1] if lines else 'no output'}", time.time() - started
    terms = json.loads(found[0].read_text())
    if "access" not in terms:
        return terms, f"the model's read did not resolve: {terms.get('sense_error', '')}", time.time() - started
    return terms, "", time.time() - started


def crossings():
    """Transistor split and access of the read bench by (process, vdd, temp), from doc/crossings.md."""
    points = {}
    table = CROSSINGS.read_text().split("## Read bench")[1].split("## ")[0]
    columns = None
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == "Process":
            columns = {name: index for index, name in enumerate(cells)}
            continue
        if columns is None or len(cells) < len(columns) or cells[0] not in PROCESSES:
            continue
        try:
            points[(cells[0], float(cells[1]), float(cells[2]))] = (float(cells[columns["split"]]),
                                                                     float(cells[columns["read_access"]]))
        except ValueError:
            continue
    return points


def plot(results, transistors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(PROCESSES), figsize=(12, 5), sharex=True, sharey="row")
    colours = {-40: "tab:blue", 27: "tab:green", 105: "tab:red"}
    for column, process in enumerate(PROCESSES):
        for temp in TEMPERATURES:
            points = [(vdd, results[(process, vdd, temp)][0]) for vdd in SUPPLIES]
            points = [(vdd, terms) for vdd, terms in points if terms and "access" in terms]
            axes[0][column].plot([vdd for vdd, _ in points], [terms["access"] * 1e9 for _, terms in points],
                                 "-", color=colours[temp], label=f"model {temp} C")
            axes[1][column].plot([vdd for vdd, _ in points], [terms["split"] * 1e3 for _, terms in points],
                                 "-", color=colours[temp])
            checks = [(vdd, transistors[(process, vdd, temp)]) for vdd in SUPPLIES
                      if (process, vdd, temp) in transistors]
            axes[0][column].plot([vdd for vdd, _ in checks], [value[1] for _, value in checks], "o",
                                 color=colours[temp], markerfacecolor="none", label=f"transistors {temp} C")
            axes[1][column].plot([vdd for vdd, _ in checks], [value[0] for _, value in checks], "o",
                                 color=colours[temp], markerfacecolor="none")
        axes[0][column].set_title(process)
        axes[1][column].set_xlabel("vdd (V)")
    axes[0][0].set_ylabel("read access (ns)")
    axes[1][0].set_ylabel("split (mV)")
    for column in range(len(PROCESSES)):
        axes[0][column].axhline(4, color="grey", linestyle=":")
        axes[1][column].axhline(100, color="grey", linestyle=":")
    axes[0][-1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--keep", action="store_true")
    options = parser.parse_args(argv)

    points = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES))
    with ThreadPoolExecutor(options.jobs) as pool:
        outcomes = list(pool.map(lambda point: run(*point, keep=options.keep), points))
    results = {point: (terms, failure) for point, (terms, failure, _) in zip(points, outcomes)}
    minutes = sum(seconds for _, _, seconds in outcomes) / 60
    transistors = crossings()

    out = ["# Read-access model over process, supply and temperature", "",
           "The model ran its block simulations at every process, at 1.62, 1.8 and 1.98 V and at -40, 27",
           "and 105 C, on the extracted column and bitcell. Beside each point are the read bench's figures",
           "on the whole macro from `make crossings` (doc/crossings.md), where that table holds the point.", "",
           f"Made by `make shmoo` (`python3 -m zamline.shmoo --jobs {options.jobs}"
           f"{' --keep' if options.keep else ''}`), {len(points)} runs, {minutes:.0f} core-minutes.", "",
           "| Process | vdd (V) | temp (C) | Model access (ns) | Transistor access (ns) | Error (%) "
           "| Model split (mV) | Transistor split (mV) | Error (%) | Model latch split (mV) | Result |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = ["# typed out by zamline/shmoo.py from the read-access model; the real-number model's figures",
            "process,vdd,temp,split_mv,latch_mv,access_ns"]
    for point in points:
        terms, failure = results[point]
        process, vdd, temp = point
        transistor = transistors.get(point)
        access = f"{terms['access'] * 1e9:.3f}" if terms and "access" in terms else "none"
        split = f"{terms['split'] * 1e3:.0f}" if terms and "split" in terms else "none"
        check_access = f"{transistor[1]:.3f}" if transistor else "none"
        check_split = f"{transistor[0]:.0f}" if transistor else "none"
        error = (f"{100 * (terms['access'] * 1e9 - transistor[1]) / transistor[1]:+.1f}"
                 if transistor and terms and "access" in terms else "none")
        split_error = (f"{100 * (terms['split'] * 1e3 - transistor[0]) / transistor[0]:+.0f}"
                       if transistor and terms and "split" in terms else "none")
        latch = f"{terms['latch_split'] * 1e3:.0f}" if terms and "latch_split" in terms else "none"
        out.append(f"| {process} | {vdd} | {temp} | {access} | {check_access} | {error} | {split} "
                   f"| {check_split} | {split_error} | {latch} | {failure or 'model ran'} |")
        if terms and "access" in terms:
            rows.append(f"{process},{vdd},{temp},{terms['split'] * 1e3:.1f},{terms['latch_split'] * 1e3:.1f},"
                        f"{terms['access'] * 1e9:.4f}")
    (ROOT / "doc/shmoo.md").write_text("\n".join(out) + "\n")
    FIGURES.write_text("\n".join(rows) + "\n")
    plot(results, transistors, ROOT / "doc/shmoo.png")
    failures = [point for point in points if results[point][1]]
    if failures:
        sys.exit(f"{len(failures)} points gave no model figure")


if __name__ == "__main__":
    main(sys.argv[1:])
