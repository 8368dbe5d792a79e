"""Wall time of each simulation in a sign-off folder, from its deck and log times.

    python3 -m zamline.runtimes build/signoff/zamline [--over 60]
"""

import sys
from pathlib import Path


def runtimes(folder):
    """(run folder relative to folder, seconds) for every deck that has a log."""
    times = []
    for deck in sorted(Path(folder).rglob("run.sp")):
        log = deck.with_name("run.log")
        if log.exists():
            times.append((str(deck.parent.relative_to(folder)), log.stat().st_mtime - deck.stat().st_mtime))
    return times


def main(argv):
    folder = Path(argv[0])
    over = float(argv[argv.index("--over") + 1]) if "--over" in argv else 0.0
    times = runtimes(folder)
    if not times:
        print(f"no simulation runs in {folder}")
        return
    long_runs = [(name, seconds) for name, seconds in times if seconds >= over]
    for name, seconds in sorted(long_runs, key=lambda item: -item[1]):
        print(f"{seconds:8.0f} s  {name}")
    if len(long_runs) < len(times):
        print(f"{len(times) - len(long_runs)} shorter runs, {sum(s for _, s in times) - sum(s for _, s in long_runs):.0f} s in all")


if __name__ == "__main__":
    main(sys.argv[1:])
