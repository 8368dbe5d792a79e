"""Time of each ngspice run in a sign-off folder, from its own log.

    python3 -m zamline.runtimes build/signoff/zamline [--over 60]
"""

import subprocess
import sys
from pathlib import Path


class RuntimeRecordError(RuntimeError):
    pass


def is_ngspice_log(path):
    with path.open(errors="replace") as handle:
        return any(line.startswith("Circuit: ") for line in handle)


def seconds_of(folder_or_log):
    """Seconds from the log's creation, when ngspice started writing it, to its last write.

    A deck is written while it waits for a core, so its own time would count the wait too.
    """
    path = Path(folder_or_log)
    log = path / "run.log" if path.is_dir() else path
    done = subprocess.run(["stat", "-c", "%.9W %.9Y", str(log)], capture_output=True, text=True)
    fields = done.stdout.split()
    if done.returncode != 0 or len(fields) != 2 or float(fields[0]) == 0:
        raise RuntimeRecordError(f"no creation time for {log}: {done.stderr.strip() or done.stdout.strip()}")
    return float(fields[1]) - float(fields[0])


def runtimes(folder):
    """(log relative to folder, seconds) for every ngspice log under folder."""
    folder = Path(folder)
    return [(str(log.relative_to(folder)), seconds_of(log))
            for log in sorted(folder.rglob("*.log")) if is_ngspice_log(log)]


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
    print(f"{len(times)} ngspice runs, {sum(s for _, s in times) / 60:.1f} core-minutes")


if __name__ == "__main__":
    main(sys.argv[1:])
