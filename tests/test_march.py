import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/march_polarity.patch"
PATCHES = sorted((ROOT / "tests/faults").glob("march_*.patch"))


def run(bench, folder, root=ROOT, plusargs=(), options=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    return subprocess.run(
        ["sh", str(root / "tb/run.sh"), *options, bench, *plusargs],
        cwd=root,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=300,
    )


def run_bench(bench, folder, root=ROOT, plusargs=(), options=()):
    result = run(bench, folder, root, plusargs, options)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def run_failing_bench(bench, folder, root=ROOT, plusargs=()):
    result = run(bench, folder, root, plusargs)
    assert result.returncode == 1, result.stdout + result.stderr
    count = figure(result.stdout, "failures")
    assert count > 0
    assert f"run.sh: {bench} reports failures = {count}" in result.stderr
    return result.stdout


def copy_tree(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def mutate(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def test_clean_tree_passes_every_case(tmp_path):
    output = run_bench("march", tmp_path)
    assert figure(output, "failures") == 0, output
    assert figure(output, "misses") == 0, output
    cases = re.findall(r"^case (\w+): fail_map", output, re.MULTILINE)
    assert len(cases) == 40
    assert {f"dout_{bit}_stuck_at_{bit % 2}" for bit in range(16)} <= set(cases)
    assert {f"reset_in_m{element}_read" for element in range(1, 6)} <= set(cases)
    assert {f"reset_in_m{element}_write" for element in range(0, 5)} <= set(cases)
    assert "case read_7_never_fires: fail_map 0080 column_map ffff, done in cycle 161" in output


def test_latch_split_below_offset_fails_the_bench(tmp_path):
    output = run_failing_bench("march", tmp_path, plusargs=["+latch_mv=5"])
    assert "FAIL clean: fail_map ffff" in output
    assert "FAIL clean: column_map ffff" in output


def test_figure_option_leaves_the_verdict_to_the_figure(tmp_path):
    plain = run_failing_bench("march", tmp_path / "plain", plusargs=["+latch_mv=5"])
    output = run_bench("march", tmp_path / "figure", plusargs=["+latch_mv=5"], options=["--figure"])
    assert figure(output, "failures") == figure(plain, "failures")


def typical_figures():
    """split_mv, latch_mv and access_ns of the tt, 1.8 V, 27 C row of the model's figures."""
    lines = [line for line in (ROOT / "tb/model_figures.csv").read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    row = next(line.split(",") for line in lines[1:] if line.split(",")[:3] == ["tt", "1.8", "27"])
    return tuple(float(row[header.index(name)]) for name in ("split_mv", "latch_mv", "access_ns"))


def test_split_floor_reads_correctly_above_the_offset(tmp_path):
    # 100 mV of the typical split, scaled to a 300 mV latch split, stays above the 66 mV offset
    split_mv = typical_figures()[0]
    output = run_bench("march", tmp_path, plusargs=["+latch_mv=300"])
    assert f"latch split {100 * 300 / split_mv:.2f} mV, offset 66.00 mV, correct reads expected" in output
    assert "case clean_at_split_floor: fail_map 0000 column_map 0000" in output
    assert figure(output, "failures") == 0, output


CONTROLLER_MUTANTS = {
    "skip_m5": (
        "op_last     = element_end && element == 3'd5;",
        "op_last     = element_end && element == 3'd4;",
        "FAIL clean: done seen in cycle 145, expected 161",
    ),
    "no_compare_in_m1": (
        "check      <= op_read;",
        "check      <= op_read && element != 3'd1;",
        "FAIL soft_errors: fail_map 4188, expected 418a",
    ),
    "no_compare_in_m2": (
        "check      <= op_read;",
        "check      <= op_read && element != 3'd2;",
        "FAIL soft_errors: fail_map 018a, expected 418a",
    ),
    "no_compare_in_m5": (
        "check      <= op_read;",
        "check      <= op_read && element != 3'd5;",
        "FAIL soft_errors: fail_map 410a, expected 418a",
    ),
    "m3_m4_upward": (
        "op_addr     = (element == 3'd3 || element == 3'd4) ? ~word : word;",
        "op_addr     = word;",
        "FAIL clean: 64 cycles off the March C- sequence",
    ),
    "compare_ignores_x": (
        "dout[b] !== compare_bit",
        "dout[b] != compare_bit",
        "FAIL unknown_cell: fail_map 0000, expected 1000",
    ),
    "solid_background": (
        "op_data     = op_bit ^ op_addr[0];",
        "op_data     = op_bit;",
        "FAIL clean: 40 cycles off the March C- sequence",
    ),
    "column_map_last_read_only": (
        "column_map <= column_map | mismatch;",
        "column_map <= mismatch;",
        "FAIL soft_errors: column_map 0000, expected 8a14",
    ),
    # The five controller slips of the design review (DR31)
    "done_pulse": (
        "done <= 1'b1;",
        "done <= 1'b1;\n      else\n        done <= 1'b0;",
        "FAIL stuck_at_0: done, pass or a map moved at 64 edges after done",
    ),
    "pass_without_done": (
        "assign pass = done && fail_map == 16'd0 && column_map == 16'd0;",
        "assign pass = fail_map == 16'd0 && column_map == 16'd0;",
        "FAIL clean: pass high at 322 edges while done was low",
    ),
    "no_stop_after_done": (
        "          if (op_last)\n            running <= 1'b0;\n",
        "",
        "FAIL clean: 105 cycles off the March C- sequence",
    ),
    "dout_0_not_compared": (
        "mismatch[b] = dout[b] !== compare_bit;",
        "mismatch[b] = b != 0 && dout[b] !== compare_bit;",
        "FAIL dout_0_stuck_at_0: fail_map 0000, expected ffff",
    ),
    "reset_leaves_compare_pending": (
        "      compare      <= 1'b0;\n",
        "",
        "FAIL reset_in_m1_read: fail_map 0001, expected 0000",
    ),
}


@pytest.mark.parametrize("name", CONTROLLER_MUTANTS)
def test_controller_mutant_is_caught(tmp_path, name):
    old, new, message = CONTROLLER_MUTANTS[name]
    copy = copy_tree(tmp_path)
    mutate(copy / "rtl/march_c.sv", old, new)

    output = run_failing_bench("march", tmp_path / "run", root=copy)
    assert message in output


@pytest.mark.parametrize("patch, marker, message", [
    ("march_polarity.patch", "op_bit = 1'b1;", "FAIL clean:"),
    ("march_reset_pending.patch", None, "FAIL reset_in_m1_read:"),
])
def test_march_patch_is_caught(tmp_path, patch, marker, message):
    copy = copy_tree(tmp_path)
    subprocess.run(["git", "apply", str(ROOT / "tests/faults" / patch)], cwd=copy, check=True)
    text = (copy / "rtl/march_c.sv").read_text()
    assert text != (ROOT / "rtl/march_c.sv").read_text()
    if marker:
        assert marker in text

    output = run_failing_bench("march", tmp_path / "run", root=copy)
    assert message in output


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_deliberate(patch):
    header = patch.read_text().split("diff --git")[0]
    assert header.startswith("Deliberate test bug")


def test_model_flags_late_inputs(tmp_path):
    output = run_bench("timing", tmp_path)
    for name in ("addr", "we", "din"):
        assert f"zamline_model: setup violation on {name}" in output
        assert f"zamline_model: hold violation on {name}" in output
    assert "window boundaries: 12 changes, 6 reports expected, 6 seen" in output
    assert "model reports: 4 setup and 4 hold violations" in output
    assert figure(output, "failures") == 0, output


MODEL_MUTANTS = {
    "setup_8_ns": ("parameter real SETUP_NS  = 2.0,", "parameter real SETUP_NS  = 8.0,"),
    "hold_0_6_ns": ("parameter real HOLD_NS   = 1.0,", "parameter real HOLD_NS   = 0.6,"),
    "fixed_access": ("#(access_ns);", "#(1.0);"),
}


@pytest.mark.parametrize("name", MODEL_MUTANTS)
def test_timing_mutant_is_caught(tmp_path, name):
    old, new = MODEL_MUTANTS[name]
    copy = copy_tree(tmp_path)
    mutate(copy / "rtl/zamline_model.sv", old, new)

    run_failing_bench("timing", tmp_path / "run", root=copy)


def test_latch_split_decides_the_read(tmp_path):
    copy = copy_tree(tmp_path)
    mutate(copy / "rtl/zamline_model.sv", " * latch_mv / split_mv;", ";")

    output = run_failing_bench("march", tmp_path / "run", root=copy)
    assert "FAIL split_below_offset: fail_map 0000, expected ffff" in output


def test_access_delay_moves_dout(tmp_path):
    output = run_bench("timing", tmp_path, plusargs=["+access_ns=3.5"])
    assert figure(output, "failures") == 0, output


@pytest.mark.parametrize("access", ["4.5", "0", "fast"])
def test_access_outside_the_limit_is_refused(tmp_path, access):
    result = run("march", tmp_path, plusargs=[f"+access_ns={access}"])
    assert result.returncode != 0
    assert f"access_ns {access} is not above 0 ns and within the 4 ns read access limit" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("column", ["split_mv", "latch_mv", "access_ns"])
def test_missing_figure_column_fails(tmp_path, column):
    copy = copy_tree(tmp_path)
    table = copy / "tb/model_figures.csv"
    rows = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    drop = rows[0].split(",").index(column)
    table.write_text("".join(
        ",".join(field for i, field in enumerate(row.split(",")) if i != drop) + "\n" for row in rows))

    result = run("march", tmp_path / "run", root=copy)
    assert result.returncode != 0
    assert f"no column {column}" in result.stderr


def test_empty_tt_figure_fails(tmp_path):
    copy = copy_tree(tmp_path)
    table = copy / "tb/model_figures.csv"
    lines = table.read_text().splitlines()
    header = next(line for line in lines if not line.startswith("#")).split(",")
    latch = header.index("latch_mv")
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[:3] == ["tt", "1.8", "27"]:
            fields[latch] = ""
            lines[number] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")

    result = run("march", tmp_path / "run", root=copy)
    assert result.returncode != 0
    assert "no latch_mv at tt" in result.stderr


def test_columns_are_found_by_name(tmp_path):
    copy = copy_tree(tmp_path)
    table = copy / "tb/model_figures.csv"
    rows = [line.split(",") for line in table.read_text().splitlines() if not line.startswith("#")]
    table.write_text("".join(",".join(reversed(row)) + "\n" for row in rows))

    split_mv, latch_mv, access_ns = typical_figures()
    output = run_bench("march", tmp_path / "run", root=copy)
    assert f"split {split_mv:.2f} mV, latch split {latch_mv:.2f} mV, offset 66.00 mV, access {access_ns:.3f} ns" in output
    assert figure(output, "failures") == 0, output


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("reset", tmp_path)
    assert "55 of 55 output bits unknown before reset" in output
    assert figure(output, "unknown_outputs") == 0, output


def test_unknown_option_is_refused(tmp_path):
    result = run("march", tmp_path, options=["--fast"])
    assert result.returncode == 2
    assert "usage: tb/run.sh" in result.stderr


def test_timing_bench_has_no_gate_run(tmp_path):
    result = run("timing", tmp_path, options=["--gates"])
    assert result.returncode == 2
    assert "the timing bench has no controller to synthesise" in result.stderr


# SYNTHESISED NETLIST
# The flow's synthesis in the run folder, then the same benches on the kit's cell models.
def test_gate_level_march_lists_its_one_miss(tmp_path):
    output = run_bench("march", tmp_path, options=["--gates"])
    assert re.search(r"^netlist: .*1_2_yosys\.v, \d+ cells$", output, re.MULTILINE), output
    assert figure(output, "failures") == 0, output
    assert figure(output, "misses") == 3, output
    assert set(re.findall(r"^MISS (\w+):", output, re.MULTILINE)) == {"unknown_cell"}
    assert "MISS unknown_cell: fail_map X000, expected 1000" in output
    assert len(re.findall(r"^case \w+: fail_map", output, re.MULTILINE)) == 40


def test_gate_level_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("reset", tmp_path, options=["--gates"])
    assert "55 of 55 output bits unknown before reset" in output
    assert figure(output, "unknown_outputs") == 0, output


def test_figure_option_still_fails_a_broken_run(tmp_path):
    copy = copy_tree(tmp_path)
    mutate(copy / "rtl/march_c.sv", "endmodule", "")

    result = run("march", tmp_path / "run", root=copy, options=["--figure"])
    assert result.returncode == 1
    assert "run.sh: compilation of march failed" in result.stderr
    assert "failures =" not in result.stdout
