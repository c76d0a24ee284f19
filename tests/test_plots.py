"""Datasheet plot input tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def curve(path, corner_gain=20e3):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" frequency         zt"]
    for step in range(40):
        frequency = 1e5 * 10 ** (step / 10)
        zt = corner_gain / (1 + (frequency / 100e6) ** 2) ** 0.5
        lines.append(f" {frequency:.10e}  {zt:.10e}")
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, samples=True):
    spec = tmp_path / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"]
    if samples:
        for temp, vdd in ((-40, 1.08), (125, 1.32)):
            lines += [f"threshold,tt temp={temp} vdd={vdd} sample {n},{n * 0.5 + temp / 100},%,schematic"
                      for n in (2, 1, 3)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in CORNERS:
        curve(spec / "ac_0u" / corner / "ac_0u.dat")
    return spec


def test_curve_in_kilohms_and_hertz(tmp_path):
    curve(tmp_path / "ac_0u.dat", corner_gain=19.4e3)
    frequency, zt = plots.transimpedance_curve(tmp_path / "ac_0u.dat")
    assert frequency[0] == pytest.approx(1e5) and frequency[-1] == pytest.approx(1e5 * 10 ** 3.9)
    assert zt[0] == pytest.approx(19.4e3, rel=1e-4)
    assert zt[30] == pytest.approx(19.4e3 / 2 ** 0.5, rel=1e-3)


def test_garbled_curve_fails(tmp_path):
    curve(tmp_path / "ac_0u.dat")
    path = tmp_path / "ac_0u.dat"
    path.write_text(path.read_text().replace("e+05", "e+0x", 1))
    with pytest.raises(ValueError, match="not numeric"):
        plots.transimpedance_curve(path)
    path.write_text(" time  v(out)\n 0 1\n")
    with pytest.raises(ValueError, match="not a transimpedance curve"):
        plots.transimpedance_curve(path)


def test_samples_by_point_in_order(tmp_path):
    values = plots.read_values(run_folder(tmp_path))
    points = plots.threshold_samples(values)
    assert list(points) == [(-40.0, 1.08), (125.0, 1.32)]
    assert points[(-40.0, 1.08)] == [(1, pytest.approx(0.1)), (2, pytest.approx(0.6)), (3, pytest.approx(1.1))]
    assert points[(125.0, 1.32)][0] == (1, pytest.approx(1.75))


def test_no_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="no samples"):
        plots.threshold_samples(plots.read_values(run_folder(tmp_path, samples=False)))
    with pytest.raises(ValueError, match="not a sample"):
        plots.threshold_samples({"threshold": {"tt temp=-40 vdd=1.08": 1.0}})


def draw(folder, images, *names):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(folder), "--images", str(images),
                           "--only", *names], capture_output=True, text=True)


def test_both_new_plots_drawn(tmp_path):
    result = draw(run_folder(tmp_path), tmp_path / "img", "transimpedance", "threshold_error")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "img" / "transimpedance.png").stat().st_size > 1000
    assert (tmp_path / "img" / "threshold_error.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "ac_0u" / "ss_hot" / "ac_0u.dat").unlink()
    result = draw(folder, tmp_path / "img", "transimpedance")
    assert result.returncode != 0 and "ss_hot" in result.stderr
