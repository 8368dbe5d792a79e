import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


# Worst slack above this is OpenSTA's infinity: no path was timed.
UNTIMED_NS = 1e3


class FigureError(Exception):
    pass


def stage_folder(run, kind):
    return run / "orfs" / kind / "sky130hd" / "march_c" / "base"


def read_text(path):
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text(errors="replace")


def read_metric(metrics, key):
    if key not in metrics:
        raise FigureError(f"no {key} in the metrics")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FigureError(f"{key} is not a number: {value!r}")
    return value


def parse_slack(text, checks=("setup", "hold")):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"march_slack (\w+) (\S+)", line.strip())
        if not match:
            continue
        try:
            seconds = float(match.group(2))
        except ValueError:
            raise FigureError(f"unreadable slack line: {line.strip()}") from None
        found[match.group(1)] = seconds * 1e9
    for check in checks:
        if check not in found:
            raise FigureError(f"no {check} slack line")
        if not abs(found[check]) < UNTIMED_NS:
            raise FigureError(f"{check} slack {found[check]:g} ns: no path was timed")
    return found


def count_drc_items(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"unreadable DRC database: {error}") from None
    if root.tag != "report-database":
        raise FigureError(f"not a KLayout report database: {root.tag}")
    items = root.find("items")
    if items is None:
        raise FigureError("DRC database has no items section")
    return len(items.findall("item"))


def violations(run):
    logs = stage_folder(run, "logs")
    reports = stage_folder(run, "reports")
    route = json.loads(read_text(logs / "5_2_route.json"))
    routing = read_metric(route, "detailedroute__route__drc_errors")
    antenna = read_metric(route, "detailedroute__antenna__violating__nets")
    klayout = count_drc_items(read_text(reports / "6_drc.lyrdb"))
    return int(routing + antenna + klayout)


def size(run):
    logs = stage_folder(run, "logs")
    final = json.loads(read_text(logs / "6_report.json"))
    area = read_metric(final, "finish__design__core__area")
    cells = read_metric(final, "finish__design__instance__count__stdcell")
    taps = read_metric(final, "finish__design__instance__count__class:tap_cell")
    return area, int(cells - taps)


def main(argv):
    floor = None
    if "--floor" in argv:
        at = argv.index("--floor")
        floor = argv[at + 1] if at + 1 < len(argv) else None
        argv = argv[:at] + argv[at + 2:]
        if floor is None:
            argv = []
    if len(argv) < 2:
        print("usage: figures.py RUN_DIR CORNER... [--floor CORNER]", file=sys.stderr)
        return 2
    run = Path(argv[0])
    failed = False

    def emit(name, compute, text):
        nonlocal failed
        try:
            value = compute()
        except (FigureError, json.JSONDecodeError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            return
        print(f"{name} = {text(value)}")

    emit("violations", lambda: violations(run), str)

    def worst(check):
        slacks = [parse_slack(read_text(run / f"slack_{corner}.log"))[check] for corner in argv[1:]]
        return min(slacks)

    emit("setup_slack", lambda: worst("setup"), lambda value: f"{value:.3f}")
    emit("hold_slack", lambda: worst("hold"), lambda value: f"{value:.3f}")
    # The low-voltage floor is timed after the flow, for the compare of dout alone.
    if floor is not None:
        def floor_slack(check):
            return parse_slack(read_text(run / f"slack_{floor}.log"), (check,))[check]

        emit(f"dout_setup_slack_{floor}", lambda: floor_slack("dout_setup"), lambda value: f"{value:.3f}")
        emit(f"dout_hold_slack_{floor}", lambda: floor_slack("dout_hold"), lambda value: f"{value:.3f}")
        emit(f"setup_slack_{floor}", lambda: floor_slack("setup"), lambda value: f"{value:.3f}")

    emit("area_um2", lambda: size(run)[0], lambda value: f"{value:.1f}")
    emit("cells", lambda: size(run)[1], str)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
