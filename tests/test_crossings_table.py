"""Crossings table tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(folder, bench, text):
    path = folder / bench / "spec" / "table.md"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def run(folder, *benches):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "crossings_table.py"), str(folder), *benches],
                          capture_output=True, text=True)


def test_rows_in_bench_order(tmp_path):
    table(tmp_path, "loop", HEADER + "| Phase margin | at least 50 | 48.1 | deg | ff_wcs_cold vdd=1.32 | 48.1 | 80 | missed on the schematic |\n")
    table(tmp_path, "ac_0u", HEADER + "| Transimpedance | at least 15 | 16.2 | kOhm | ss_bcs_hot vdd=1.08 | 16.2 | 19 | met on the schematic |\n")
    result = run(tmp_path, "ac_0u", "loop")
    assert result.returncode == 0
    assert result.stdout.index("Transimpedance") < result.stdout.index("Phase margin")
    assert "48.1 deg" in result.stdout and "missed on the schematic" in result.stdout


def test_escaped_bar_in_a_row_name(tmp_path):
    table(tmp_path, "prbs_500u", HEADER + "| Pulse-width distortion \\|tPLH - tPHL\\|, 500 uA | at most 3 | 2.4 | ns | ss_bcs_hot vdd=1.32 | 0.3 | 2.4 | met on the schematic |\n")
    result = run(tmp_path, "prbs_500u")
    assert result.returncode == 0
    assert "|tPLH - tPHL|, 500 uA" in result.stdout and "2.4 ns" in result.stdout


def test_missing_table_fails(tmp_path):
    result = run(tmp_path, "loop")
    assert result.returncode != 0 and "no table for loop" in result.stderr


def test_garbled_table_fails(tmp_path):
    table(tmp_path, "loop", HEADER + "| Phase margin | at least 50 | 48.1 |\n")
    result = run(tmp_path, "loop")
    assert result.returncode != 0
