"""Datasheet table tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_folder(tmp_path, lines, extracted=False):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    if extracted:
        (tmp_path / "run" / "netlists").mkdir()
        (tmp_path / "run" / "netlists" / "tia.spice").write_text("* extracted\n")
    return spec


def table(folder):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_table.py"), str(folder)],
                          capture_output=True, text=True)


def entry(text, about):
    """The cells of the row whose parameter is about, or starts with it when about ends in dots."""
    lines = text.splitlines()
    head = f"   * - {about.removesuffix('...')}"
    start = next(i for i, line in enumerate(lines) if line == head or about.endswith("...") and line.startswith(head))
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 7]]


def test_corners_and_typical_of_a_max_row(tmp_path):
    for order in (1, -1):
        values = ["pwd_5u,tt,1.6,ns,schematic", "pwd_5u,ss_cold,2.9,ns,schematic", "pwd_5u,ff_hot,0.8,ns,schematic"]
        folder = run_folder(tmp_path / str(order), values[::order])
        result = table(folder)
        assert result.returncode == 0
        assert entry(result.stdout, "Pulse-width distortion \\|tPLH - tPHL\\|, 5 uA") == ["0.8", "1.6", "2.9", "at most 3", "ns", "schematic"]


def test_typical_is_the_worst_point_at_tt(tmp_path):
    values = ["zt_0u_supply,tt vdd=1.08,19.1,kOhm,schematic", "zt_0u_supply,tt vdd=1.32,19.7,kOhm,schematic",
              "zt_0u_supply,ss_hot vdd=1.08,20.8,kOhm,schematic", "pwd_20u,tt vdd=1.08,1.2,ns,schematic",
              "pwd_20u,tt vdd=1.32,2.1,ns,schematic"]
    result = table(run_folder(tmp_path, values, extracted=True))
    assert entry(result.stdout, "Transimpedance at 0 uA DC at both...")[:3] == ["19.1", "19.1", "20.8"]
    assert entry(result.stdout, "Pulse-width distortion, 20 uA...")[1] == "2.1"
    assert entry(result.stdout, "Transimpedance at 0 uA DC at both...")[5] == "extracted core"


def test_sources(tmp_path):
    values = ["zt_0u,tt,19.4,kOhm,layout", "trim_model,tt,1,,schematic", "bw_0u,tt,98,MHz,schematic"]
    result = table(run_folder(tmp_path, values))
    assert entry(result.stdout, "Transimpedance at 0 uA DC")[5] == "extracted"
    assert entry(result.stdout, "Search on the model, codes from ideal")[5] == "model"
    assert entry(result.stdout, "-3 dB bandwidth at 0 uA DC")[5] == "schematic"
    assert entry(result.stdout, "Supply current, 5 uA PRBS7...")[5] == "not in this run"


def test_bars_are_escaped(tmp_path):
    result = table(run_folder(tmp_path, ["pwd_5u,tt,1.6,ns,schematic"]))
    assert "\\|tPLH - tPHL\\|" in result.stdout


def test_missing_run_fails(tmp_path):
    result = table(tmp_path / "none")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = table(run_folder(tmp_path, ["pwd_5u,tt,about two,ns,schematic"]))
    assert result.returncode != 0 and "garbled" in result.stderr


def test_logic_rows_name_their_view(tmp_path):
    values = ["logic_bench,tt,0,,configured", "flow_setup,tt,58.7,ns,configured"]
    result = table(run_folder(tmp_path, values))
    assert result.returncode == 0, result.stderr
    assert entry(result.stdout, "Failed checks of the trim logic bench")[5] == "RTL"
    assert entry(result.stdout, "Worst setup slack of the trim logic, slow and fast")[5] == "routed logic"


def test_configured_netlist_of_an_analog_row_fails(tmp_path):
    result = table(run_folder(tmp_path, ["zt_0u,tt,19.4,kOhm,configured"]))
    assert result.returncode == 1
    assert "zt_0u" in result.stderr
