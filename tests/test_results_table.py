"""README results table tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ABOUT = "Pulse-width distortion \\|tPLH - tPHL\\|, 5 uA"


def run_folder(folder, worst, where, status, values):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + f"| {ABOUT} | at most 3 | {worst} | ns | {where} | 1 | {worst} | {status} |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"pwd_5u,{point},{value},ns,schematic\n" for point, value in values))
    return folder


def run(schematic, extracted):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "results_table.py"), str(schematic), str(extracted)],
                          capture_output=True, text=True)


def test_both_runs_side_by_side(tmp_path):
    schematic = run_folder(tmp_path / "a", 2.3, "ss_hot", "met on the schematic", [("tt", 1.6), ("ss_hot", 2.3)])
    extracted = run_folder(tmp_path / "b", 3.1, "ff_hot", "missed on the schematic", [("tt", 1.9), ("ff_hot", 3.1)])
    result = run(schematic, extracted)
    assert result.returncode == 0
    line = next(line for line in result.stdout.splitlines() if line.startswith("| pwd_5u "))
    assert line == "| pwd_5u | at most 3 | 1.6 | 2.3 ns, ss_hot, met | 1.9 | 3.1 ns, ff_hot, missed |"


def test_worst_typical_point_of_a_sweep(tmp_path):
    values = [("tt vdd=1.08", 1.2), ("tt vdd=1.32", 2.1), ("ss_hot", 2.3)]
    folder = run_folder(tmp_path / "a", 2.3, "ss_hot", "met on the schematic", values)
    result = run(folder, folder)
    line = next(line for line in result.stdout.splitlines() if line.startswith("| pwd_5u "))
    assert "| 2.1 (vdd=1.32) |" in line


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "none", tmp_path / "none")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path / "a", 2.3, "ss_hot", "met on the schematic", [("tt", 1.6)])
    (folder / "spec" / "table.md").write_text(HEADER + "| only | three | cells |\n")
    result = run(folder, folder)
    assert result.returncode != 0
