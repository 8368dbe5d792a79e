import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow" / "run"
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run_figures(run, corners=("slow", "fast")):
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), *corners],
                            capture_output=True, text=True, check=False)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, lines


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


# WHOLE CASE
def test_case_figures():
    code, lines = run_figures(CASE)
    assert code == 0
    assert lines == {
        "violations": "4",
        "setup_slack": "2.663",
        "hold_slack": "-0.021",
        "area_um2": "4848.4",
        "cells": "273",
    }


def test_one_corner_only():
    code, lines = run_figures(CASE, ("slow",))
    assert code == 0
    assert lines["hold_slack"] == "0.835"


# PARSING
def test_drc_items_counted():
    text = (CASE / "orfs/reports/sky130hd/march_c/base/6_drc.lyrdb").read_text()
    assert figures.count_drc_items(text) == 2


def test_clean_drc_database():
    text = "<report-database><categories/><items>\n</items></report-database>"
    assert figures.count_drc_items(text) == 0


@pytest.mark.parametrize("text", [
    "<report-database><categories/></report-database>",
    "<report-database><items>",
    "<other><items/></other>",
])
def test_bad_drc_database(text):
    with pytest.raises(figures.FigureError):
        figures.count_drc_items(text)


@pytest.mark.parametrize("text", [
    "march_slack setup 1e-9\n",
    "march_slack setup 1e-9\nmarch_slack hold nan-ish\n",
    "march_slack setup 1e+30\nmarch_slack hold 1e-10\n",
    "march_slack setup 1e-9\nmarch_slack hold -1e+30\n",
    "",
])
def test_bad_slack_log(text):
    with pytest.raises(figures.FigureError):
        figures.parse_slack(text)


# FAILURES LEAVE THEIR FIGURE OUT
def test_missing_drc_database(run):
    (run / "orfs/reports/sky130hd/march_c/base/6_drc.lyrdb").unlink()
    code, lines = run_figures(run)
    assert code != 0
    assert "violations" not in lines
    assert lines["setup_slack"] == "2.663"


def test_missing_corner_log(run):
    (run / "slack_fast.log").unlink()
    code, lines = run_figures(run)
    assert code != 0
    assert "setup_slack" not in lines and "hold_slack" not in lines


def test_missing_route_metric(run):
    route = run / "orfs/logs/sky130hd/march_c/base/5_2_route.json"
    route.write_text('{"detailedroute__antenna__violating__nets": 0}')
    code, lines = run_figures(run)
    assert code != 0
    assert "violations" not in lines


def test_truncated_metrics(run):
    final = run / "orfs/logs/sky130hd/march_c/base/6_report.json"
    final.write_text(final.read_text()[:100])
    code, lines = run_figures(run)
    assert code != 0
    assert "area_um2" not in lines and "cells" not in lines


def test_empty_run_folder(tmp_path):
    code, lines = run_figures(tmp_path)
    assert code != 0
    assert lines == {}


# LOW-VOLTAGE FLOOR
FLOOR_LOG = ("march_slack setup -5.283e-9\nmarch_slack hold 6.61e-10\n"
             "march_slack dout_setup 1.449e-9\nmarch_slack dout_hold 6.61e-10\n")


def test_floor_figures(run):
    (run / "slack_low_voltage.log").write_text(FLOOR_LOG)
    code, lines = run_figures(run, ("slow", "fast", "--floor", "low_voltage"))
    assert code == 0
    assert lines["dout_setup_slack_low_voltage"] == "1.449"
    assert lines["dout_hold_slack_low_voltage"] == "0.661"
    assert lines["setup_slack_low_voltage"] == "-5.283"
    assert lines["setup_slack"] == "2.663"


def test_missing_floor_log(run):
    code, lines = run_figures(run, ("slow", "fast", "--floor", "low_voltage"))
    assert code != 0
    assert not any(name.endswith("_low_voltage") for name in lines)
    assert lines["setup_slack"] == "2.663"


def test_floor_log_without_dout_paths(run):
    (run / "slack_low_voltage.log").write_text("march_slack setup 1e-9\nmarch_slack hold 1e-10\n")
    code, lines = run_figures(run, ("slow", "fast", "--floor", "low_voltage"))
    assert code != 0
    assert "dout_setup_slack_low_voltage" not in lines
    assert "dout_hold_slack_low_voltage" not in lines
    assert lines["setup_slack_low_voltage"] == "1.000"


def test_floor_needs_a_corner():
    code, lines = run_figures(CASE, ("slow", "fast", "--floor"))
    assert code == 2
    assert lines == {}
