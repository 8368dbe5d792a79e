import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/march_polarity.patch"


def run_bench(bench, folder, root=ROOT, plusargs=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    result = subprocess.run(
        ["sh", str(root / "tb/run.sh"), bench, *plusargs],
        cwd=root,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def test_clean_tree_passes_every_case(tmp_path):
    output = run_bench("march", tmp_path)
    assert figure(output, "failures") == 0, output
    assert output.count("case ") == 8


def test_split_below_offset_fails_the_bench(tmp_path):
    output = run_bench("march", tmp_path, plusargs=["+split_mv=5"])
    assert figure(output, "failures") > 0
    assert "FAIL clean: fail_map ffff" in output


def test_polarity_patch_is_caught(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    assert "op_bit = 1'b1;" in (copy / "rtl/march_c.sv").read_text()

    output = run_bench("march", tmp_path / "run", root=copy)
    assert figure(output, "failures") > 0
    assert "FAIL clean:" in output


def test_patch_says_it_is_deliberate():
    header = PATCH.read_text().split("diff --git")[0]
    assert header.startswith("Deliberate test bug")


def test_model_flags_late_inputs(tmp_path):
    output = run_bench("timing", tmp_path)
    assert "zamline_model: setup violation on din" in output
    assert "zamline_model: hold violation on addr" in output
    assert figure(output, "setup_violations") == 1
    assert figure(output, "hold_violations") == 1
    assert figure(output, "failures") == 0, output


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("reset", tmp_path)
    assert "39 of 39 output bits unknown before reset" in output
    assert figure(output, "unknown_outputs") == 0, output
