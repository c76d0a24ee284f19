"""Trim logic bench script"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def run_bench(rtl, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(
        ["sh", "benches/logic/run.sh", str(rtl)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
    )


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1
    return int(values[0])


def test_clean_logic_passes(tmp_path):
    completed = run_bench(ROOT / "rtl" / "photorx_trim.sv", tmp_path)
    assert completed.returncode == 0
    assert figure(completed.stdout, "failures") == 0
    assert figure(completed.stdout, "unknown_outputs") == 0


def test_planted_rounding_fault_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "trim_mean_rounds_down.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    completed = run_bench(copy / "rtl" / "photorx_trim.sv", tmp_path / "work")
    assert completed.returncode == 0
    assert figure(completed.stdout, "failures") > 0


def test_compile_error_fails(tmp_path):
    completed = run_bench(CASES / "broken_trim.sv", tmp_path)
    assert completed.returncode != 0
    assert "failures = " not in completed.stdout


def test_hung_bench_fails_without_a_figure(tmp_path):
    completed = run_bench(CASES / "stuck_trim.sv", tmp_path)
    assert completed.returncode != 0
    assert "failures = " not in completed.stdout
