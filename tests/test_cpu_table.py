"""CPU table tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_run(folder, seconds, start=1000.0):
    folder.mkdir(parents=True)
    first = folder / "run.log.cmd"
    last = folder / "run.log"
    first.write_text("ngspice -b run.sp\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "cpu_table.py"), *map(str, folders)],
                          capture_output=True, text=True)


def rows(output):
    found = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 5 and cells[2].isdigit():
            found[(cells[0], cells[1])] = (int(cells[2]), float(cells[3]), float(cells[4]))
    return found


def test_known_times_and_ratios(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_20u" / "tt", 60)
    make_run(top / "spec" / "prbs_20u" / "ss_hot", 90)
    make_run(top / "spec" / "loop" / "tt iph=5u", 6)
    make_run(top / "spec" / "loop" / "tt iph=50u", 12)
    result = run(top)
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found[("photorx", "prbs_20u")] == (2, 2.5, 2.5)
    assert found[("photorx", "loop")] == (2, 0.3, 0.3)
    assert found[("all", "all")] == (4, 2.8, 2.8)
    assert "60.0 s" in result.stdout


def test_fault_runs_are_named_after_the_fault(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_20u" / "tt", 30)
    make_run(top / "faults" / "slow_tail" / "run" / "spec" / "ac_0u" / "tt", 120)
    found = rows(run(top).stdout)
    assert found[("fault slow_tail", "ac_0u")] == (1, 2.0, 4.0)
    assert found[("photorx", "prbs_20u")] == (1, 0.5, 1.0)


def test_larger_bench_listed_first_in_either_order(tmp_path):
    for first, second in ((10, 40), (40, 10)):
        top = tmp_path / f"{first}" / "photorx"
        make_run(top / "spec" / "prbs_20u" / "tt", 20)
        make_run(top / "spec" / "alpha" / "tt", first)
        make_run(top / "spec" / "beta" / "tt", second)
        lines = [line for line in run(top).stdout.splitlines() if line.startswith("| photorx")]
        assert lines[0].split("|")[2].strip() == ("beta" if second > first else "alpha")


def test_several_configurations(tmp_path):
    main = tmp_path / "photorx"
    other = tmp_path / "tia"
    make_run(main / "spec" / "prbs_20u" / "tt", 50)
    make_run(other / "spec" / "tia_alone" / "tt", 100)
    found = rows(run(main, other).stdout)
    assert found[("tia", "tia_alone")] == (1, 1.7, 2.0)


def test_missing_reference_fails(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_5u" / "tt", 50)
    result = run(top)
    assert result.returncode == 1
    assert "prbs_20u" in result.stderr


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent").returncode == 1


def test_run_folder_with_one_file_fails(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_20u" / "tt", 50)
    lone = top / "spec" / "loop" / "tt"
    lone.mkdir(parents=True)
    (lone / "run.log.cmd").write_text("ngspice\n")
    result = run(top)
    assert result.returncode == 1
    assert "fewer than two files" in result.stderr


def test_no_arguments_fails():
    assert run().returncode == 2


def test_command_bench_folders_count(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_20u" / "tt", 40)
    folder = top / "spec" / "threshold" / "tt_sample_1"
    folder.mkdir(parents=True)
    for name, time in (("command.log.cmd", 1000.0), ("threshold.log", 1020.0)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (time, time))
    found = rows(run(top).stdout)
    assert found[("photorx", "threshold")] == (1, 0.3, 0.5)


def test_older_files_copied_below_a_run_do_not_move_its_start(tmp_path):
    top = tmp_path / "photorx"
    make_run(top / "spec" / "prbs_20u" / "tt", 40)
    make_run(top / "spec" / "flow" / "tt", 80)
    copied = top / "spec" / "flow" / "tt" / "orfs" / "platform.lef"
    copied.parent.mkdir()
    copied.write_text("x\n")
    os.utime(copied, (10.0, 10.0))
    found = rows(run(top).stdout)
    assert found[("photorx", "flow")] == (1, 1.3, 2.0)
