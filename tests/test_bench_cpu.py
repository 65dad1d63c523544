"""Known answers for the CPU table of a signoff run."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_cpu  # noqa: E402


def write_log(spec, bench, point, text, wall=60.0):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "command.log.cmd").write_text(f"cd /project && python3 benches/{bench}.py\n")
    os.utime(folder / "command.log.cmd", (1.0e9, 1.0e9))
    os.utime(folder / "command.log", (1.0e9 + wall, 1.0e9 + wall))


def test_each_run_in_its_row(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec, "line", "tt_temp_-40", "# a log line\ntmin_ps = 246\ncpu_s = 303.5\n")
    write_log(spec, "loop", "ss", "locked = 1\ncpu_s = 2324\nheld_cpu_s = 1200\n")
    table = bench_cpu.collect(spec)
    assert table == {("line", "tt_temp_-40"): 303.5, ("loop", "ss"): 2324.0}


def test_total_printed(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_log(spec, "a", "tt", "cpu_s = 10\n")
    write_log(spec, "b", "ff", "cpu_s = 32.5\n")
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split() == ["total", "42.5"]


@pytest.mark.parametrize("text", ["tmin_ps = 1\n", "cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = -3\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    spec = tmp_path / "spec"
    write_log(spec, "good", "tt", "cpu_s = 5\n")
    write_log(spec, "bad", "tt", text)
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 1


def test_no_logs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 1
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path / "absent")]) == 1


def test_wall_from_the_command_start_to_the_last_write_of_the_log(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_log(spec, "loop", "ss", "cpu_s = 2655.6\n", wall=2288.0)
    write_log(spec, "line", "ss_temp_-40", "cpu_s = 423.2\n", wall=843.0)
    assert bench_cpu.walls(spec) == {("line", "ss_temp_-40"): 843.0, ("loop", "ss"): 2288.0}
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert rows == [["line", "ss_temp_-40", "423.2", "843"], ["loop", "ss", "2655.6", "2288"], ["total", "3078.8"]]


def test_run_without_its_command_file_or_written_before_it_fails(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec, "model", "tt", "cpu_s = 5\n", wall=-30.0)
    assert bench_cpu.main(["bench_cpu.py", str(tmp_path)]) == 1
    write_log(spec, "model", "ff", "cpu_s = 5\n")
    (spec / "model" / "ff" / "command.log.cmd").unlink()
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.run_wall(spec / "model" / "ff" / "command.log")
